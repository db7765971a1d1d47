"""Supply tone at the integrator 1 output, referred to the input"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from maytap import design, measure, model  # noqa: E402

RIPPLE_V = 0.05
LINEAR_LIMIT_V = 0.3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sel = int(float(os.environ.get("SIGNOFF_SEL", "0")))
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    drawn = design.load(Path(__file__).resolve().parents[1] / "build/design/maytap_design.json")

    cycles = {0: 16, 1: 12, 2: 8, 3: 6}[sel]
    record = cycles * round(32 / cycles)

    # read the record, one sample a cycle in the holding phase
    path = folder / "integrator.txt"
    if not path.exists():
        raise SystemExit(f"psr_post: {path} is missing, so the transient wrote no record")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] < 2 or len(table) < record:
        raise SystemExit(f"psr_post: {path} holds {len(table)} samples, not {record}")
    output = table[:record, 1]
    print(f"psr_post: {record} cycles, from {output[0] * 1e3:.3f} mV to {output[-1] * 1e3:.3f} mV")
    if np.abs(output).max() > LINEAR_LIMIT_V:
        raise SystemExit(f"psr_post: the integrator reached {np.abs(output).max():.3f} V, outside +-{LINEAR_LIMIT_V} V")

    # fit the tone and refer it to the input through the realised a1
    angle = 2 * math.pi / cycles
    tone = measure.tone_on_ramp(output, angle)
    a1 = model.realised_loop(drawn, sel, design.TRIM_NOMINAL, cap_corner).a1
    referred = tone / measure.integrator_gain(a1, angle)
    print(f"psr_post: sel {sel}, integrator peak {np.abs(output).max():.4f} V, output tone {tone * 1e6:.2f} uV, "
          f"input referred {referred * 1e6:.2f} uV")
    print(f"psr_output_tone_uv = {tone * 1e6:.4f}")
    print(f"psr_db = {20 * math.log10(RIPPLE_V / referred):.3f}")


if __name__ == "__main__":
    main()
