"""Tone bin of the transistor bitstream against the model"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from maytap import design, measure, model  # noqa: E402

SETTLE = 1024


def read_bitstream(path, vdd):
    """One decision a cycle, from the sampled flip-flop output."""
    if not path.exists():
        raise SystemExit(f"modulator_post: {path} is missing, so the transient wrote no bitstream")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 2 or len(table) < design.TONE_RECORD:
        raise SystemExit(f"modulator_post: {path} holds {len(table)} samples, not {design.TONE_RECORD}")
    levels = table[:design.TONE_RECORD, 1]
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if undecided.any():
        raise SystemExit(f"modulator_post: {undecided.sum()} bitstream samples lie between the logic levels")
    return np.where(levels > vdd / 2, 1.0, -1.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sel = int(float(os.environ.get("SIGNOFF_SEL", "0")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    drawn = design.load(Path(__file__).resolve().parents[1] / "build/design/maytap_design.json")

    print(f"modulator_post: sel {sel}, capacitor corner {cap_corner}")
    bits = read_bitstream(folder / "bitstream.txt", vdd)
    k = measure.coherent_bin(drawn["angles"][sel]["notch_hz"], design.TONE_RECORD, design.SAMPLE_RATE)
    transistor_db = measure.tone_db(bits, k)

    loop = model.realised_loop(drawn, sel, design.TRIM_NOMINAL, cap_corner)
    u = model.tone_input(-6.0, k, design.TONE_RECORD, SETTLE)
    model_bits, _, _ = model.run_loop(loop, u)
    model_db = measure.tone_db(model_bits[SETTLE:], k)

    print(f"tone_db = {transistor_db:.4f}")
    print(f"model_tone_db = {model_db:.4f}")
    print(f"tone_error_db = {abs(transistor_db - model_db):.4f}")


if __name__ == "__main__":
    main()
