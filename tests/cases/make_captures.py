"""Synthetic trim captures"""

import argparse
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from maytap import design, model, trim  # noqa: E402

HERE = Path(__file__).resolve().parent
RING_SAMPLES = 4096
SETTLE = 1024
RING_SHIFT = -0.013
NOISE_SHIFT = 0.007
BITS_PER_LINE = 64


def shifted_loop(drawn, sel, shift, code=design.TRIM_NOMINAL):
    """The drawn loop of one angle with its gB moved by a relative shift, through B."""
    loop = model.realised_loop(drawn, sel, code)
    return dataclasses.replace(loop, B=loop.B * (1 + shift))


def true_notch(loop, sample_rate=design.SAMPLE_RATE):
    return math.acos(1 - loop.gb / 2) * sample_rate / (2 * math.pi)


def ring_stream(drawn, sel, shift, samples=RING_SAMPLES):
    """Open-loop ring after a kick from reset: both DACs idle, sign(x2) as the bitstream."""
    loop = shifted_loop(drawn, sel, shift)
    kick = drawn["kick"] / model.feedback_units(drawn, design.TRIM_NOMINAL)
    open_loop = model.Loop(g=loop.g, B=loop.B, a1=1.0, b1=0.0, b2=0.0)
    u = np.zeros(samples)
    u[0] = kick
    bits, _, _ = model.run_loop(open_loop, u)
    return bits, true_notch(loop)


def noise_stream(drawn, sel, shift, samples=trim.NOISE_SAMPLES, tone_hz=None):
    """Closed-loop capture with the trim stimulus, a -20 dBFS tone below the notch, after a run-in."""
    loop = shifted_loop(drawn, sel, shift)
    tone_hz = trim.tone_frequency(design.ANGLES[sel], samples) if tone_hz is None else tone_hz
    cycles = round(tone_hz * samples / design.SAMPLE_RATE)
    bits, _, _ = model.run_loop(loop, model.tone_input(trim.TONE_DBFS, cycles, samples, SETTLE))
    return bits[SETTLE:], true_notch(loop)


def capture_text(bits, title):
    """0/1 digits, a fixed count a line, under a comment header."""
    digits = "".join("1" if bit > 0 else "0" for bit in bits)
    lines = [f"# {title}", "# written by tests/cases/make_captures.py; do not edit"]
    lines += [digits[start:start + BITS_PER_LINE] for start in range(0, len(digits), BITS_PER_LINE)]
    return "\n".join(lines) + "\n"


def captures(drawn):
    """Every capture file by name, with its text."""
    files = {}
    for sel in range(len(design.ANGLES)):
        bits, notch = ring_stream(drawn, sel, RING_SHIFT)
        files[f"ring_sel{sel}.txt"] = capture_text(bits, f"ringdown of sel {sel}, gB {RING_SHIFT:+.1%}, ring at {notch:.3f} Hz")
        bits, notch = noise_stream(drawn, sel, NOISE_SHIFT)
        files[f"noise_sel{sel}.txt"] = capture_text(bits, f"closed loop of sel {sel}, gB {NOISE_SHIFT:+.1%}, notch at {notch:.3f} Hz")

    # a ring with one sample that is no bit
    text = files["ring_sel2.txt"].splitlines()
    text[10] = text[10][:20] + "2" + text[10][21:]
    files["ring_garbled.txt"] = "\n".join(text) + "\n"
    return files


def main():
    parser = argparse.ArgumentParser(description="Write the synthetic trim captures")
    parser.add_argument("--out", default=str(HERE))
    arguments = parser.parse_args()
    drawn = design.build()
    for name, text in captures(drawn).items():
        (Path(arguments.out) / name).write_text(text)
        print(f"make_captures: wrote {name}")


if __name__ == "__main__":
    main()
