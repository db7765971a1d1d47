"""Spectrum of the whole-modulator tone run, transistors against the model.

Reads the record that `signoff sim ... modulator --at sel=N` left in build/signoff and
writes build/sim/spectrum_selN.{txt,png}: the transistor record (256 cycles after settling),
the ideal model of the same realised coefficients on the same record, and the model on a
long record (2^14 cycles, Hann window) that shows the noise notch itself.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from maytap import design, measure, model  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import modulator_post  # noqa: E402

SETTLE = 1024
LONG_RECORD = 2 ** 14
VDD = 1.8


def find_bitstream(sel):
    runs = sorted((ROOT / "build/signoff/maytap.sim.modulator/spec/modulator").glob(f"tt_sel_{sel}*"))
    if len(runs) != 1:
        raise SystemExit(f"spectrum: expected one tt run of sel {sel} under build/signoff, found {len(runs)}")
    record = modulator_post.read_record(runs[0] / "record.txt", VDD)
    return np.where(record["bs"] > VDD / 2, 1.0, -1.0)


def dbfs_spectrum(bits, window):
    """Single-sided spectrum in dB against a full-scale sine of amplitude 1."""
    w = window(len(bits))
    spectrum = np.fft.rfft(bits * w)
    return 20 * np.log10(np.maximum(2 * np.abs(spectrum) / w.sum(), 1e-12))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sel", type=int, default=0)
    parser.add_argument("--out", type=Path, default=ROOT / "build/sim")
    args = parser.parse_args()

    drawn = design.load(ROOT / "build/design/maytap_design.json")
    fs = design.SAMPLE_RATE
    k = measure.coherent_bin(drawn["angles"][args.sel]["notch_hz"], design.TONE_RECORD, fs)
    bits = find_bitstream(args.sel)

    loop = model.realised_loop(drawn, args.sel, design.TRIM_NOMINAL)
    short_bits, _, _ = model.run_loop(loop, model.tone_input(-6.0, k, design.TONE_RECORD, SETTLE))
    k_long = k * LONG_RECORD // design.TONE_RECORD
    long_bits, _, _ = model.run_loop(loop, model.tone_input(-6.0, k_long, LONG_RECORD, SETTLE))

    rect = np.ones
    transistor = dbfs_spectrum(bits, rect)
    ideal = dbfs_spectrum(short_bits[SETTLE:], rect)
    long_model = dbfs_spectrum(long_bits[SETTLE:], np.hanning)
    f_short = np.arange(len(transistor)) * fs / design.TONE_RECORD
    f_long = np.arange(len(long_model)) * fs / LONG_RECORD

    args.out.mkdir(parents=True, exist_ok=True)
    table = args.out / f"spectrum_sel{args.sel}.txt"
    with table.open("w") as f:
        f.write(f"# written by benches/spectrum.py; sel {args.sel}, tone bin {k} of {design.TONE_RECORD}\n")
        f.write("# frequency_hz transistor_dbfs model_dbfs (schematic at tt against the ideal model)\n")
        for row in zip(f_short, transistor, ideal):
            f.write("%.1f %.3f %.3f\n" % row)
    print(f"spectrum: sel {args.sel}, tone {transistor[k]:.3f} dBFS (transistors), "
          f"{ideal[k]:.3f} dBFS (model); table {table}")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise SystemExit(f"spectrum: matplotlib is missing ({error}); the table is written, the plot is not")
    fig, ax = plt.subplots(figsize=(7, 4))
    ax.plot(f_long / 1e3, long_model, color="0.75", lw=0.8, label=f"model, {LONG_RECORD} cycles, Hann")
    ax.plot(f_short / 1e3, ideal, "o-", ms=2.5, lw=0.8, label=f"model, {design.TONE_RECORD} cycles")
    ax.plot(f_short / 1e3, transistor, "s-", ms=2.5, lw=0.8, label=f"schematic at tt, {design.TONE_RECORD} cycles")
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBFS")
    ax.set_xlim(0, fs / 2e3)
    ax.set_ylim(-120, 5)
    ax.set_title(f"MAYTAP, sel {args.sel}: -6 dBFS tone at {f_short[k] / 1e3:.1f} kHz")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    png = args.out / f"spectrum_sel{args.sel}.png"
    fig.savefig(png, dpi=100)
    print(f"spectrum: plot {png}")


if __name__ == "__main__":
    main()
