"""Datasheet plots"""

import argparse
import csv
import importlib.util
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
from maytap import design, measure, model, trim  # noqa: E402
import long_spectrum  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SAMPLES = 2 ** 16
LEAD = 1024
TONE_DBFS = -6.0
SEED = 1
VDD = 1.8
DPI = 80
SIZE_LIMIT = 100_000
FLOOR_DB = -140.0


def bench_module(name):
    """A bench script loaded as a module of its own, so that benches/model.py does not shadow maytap.model."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise SystemExit(f"plots: {path.name} is {size} bytes, over {SIZE_LIMIT}")
    print(f"plots: wrote {path} ({size // 1000} kB)")


def dbfs(bits):
    """Hann-windowed spectrum in dB against a full-scale sine of amplitude 1."""
    window = np.hanning(len(bits))
    spectrum = np.abs(np.fft.rfft(np.asarray(bits, dtype=float) * window))
    return 20 * np.log10(np.maximum(2 * spectrum / window.sum(), 10 ** (FLOOR_DB / 20)))


def peak_hold(values, width):
    """Largest value in each group of width bins, so a long spectrum keeps its tones in a small picture."""
    groups = len(values) // width
    return values[:groups * width].reshape(groups, width).max(axis=1)


def model_blocks(folder):
    """Block parameters of a model bench run at tt, rebuilt from the tables it wrote; ideal amplifiers without one."""
    if folder is None:
        print("plots: no model bench run given, so the model runs with ideal amplifiers and kT/C noise")
        return model.Blocks(), "ideal amplifiers, kT/C noise"
    bench = bench_module("model")
    for name in ("gain_corner.txt", "settle_corner.txt", "noise_corner.log"):
        if not (folder / name).exists():
            raise SystemExit(f"plots: {folder / name} is missing, so {folder} is no finished model bench run")
    curves = bench.gain_curves(folder / "gain_corner.txt")
    time, traces = bench.read_table(folder / "settle_corner.txt", 2)
    noise, coupling = bench.parse_noise((folder / "noise_corner.log").read_text())
    amplifiers = []
    for index, ((levels, gains), trace) in enumerate(zip(curves, traces)):
        tau, slew, _ = bench.step_figures(time, trace, bench.SMALL_AT, bench.LARGE_AT, bench.SMALL_STEP_V)
        amplifiers.append(model.Amplifier(levels.tolist(), gains.tolist(), tau, slew, noise[index]))
    print(f"plots: block parameters from {folder}")
    return model.Blocks(tuple(amplifiers), 27.0, coupling), "block parameters at tt, noise an estimate"


def model_spectra(drawn, blocks, blocks_label, run, out):
    """Bitstream spectrum of the model at each angle, -6 dBFS tone in the prime bin nearest the notch."""
    code = bench_module("model").trim_code(drawn, blocks, "typ")
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), sharey=True)
    for sel, axis in enumerate(axes.flat):
        notch = drawn["angles"][sel]["notch_hz"]
        k = measure.prime_bin(notch, SAMPLES, design.SAMPLE_RATE)
        tone = model.tone_input(TONE_DBFS, k, SAMPLES, LEAD)
        bits, _, _ = model.simulate(drawn, sel, code, tone, blocks, "typ", SEED)
        bits = bits[LEAD:]
        sndr = model.sndr_db(drawn, sel, bits, k)
        width = 8
        level = peak_hold(dbfs(bits), width)
        frequency = (np.arange(len(level)) * width + width / 2) * design.SAMPLE_RATE / SAMPLES
        axis.plot(frequency / 1e3, level, lw=0.5, color="tab:blue")
        axis.axvline(notch / 1e3, color="0.6", lw=0.6, ls=":")
        axis.set_xlim(0, 1000)
        axis.set_ylim(-130, 5)
        axis.set_title(f"sel {sel}, notch {notch / 1e3:.1f} kHz, SNDR {sndr:.1f} dB in 10 kHz", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, lw=0.4)
        print(f"plots: model sel {sel}: tone bin {k}, code {code}, SNDR {sndr:.2f} dB")
    for axis in axes[1]:
        axis.set_xlabel("frequency (kHz)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("dBFS (Hann)", fontsize=8)
    figure.suptitle(f"MODEL: bitstream, {SAMPLES} samples, -6 dBFS tone in the prime bin nearest the notch, "
                    f"code {code}\n{blocks_label}; peak of each {width} bins; {run}", fontsize=8)
    figure.tight_layout()
    save(figure, out / "maytap_model_spectra.png")


def placement_plot(drawn, blocks, blocks_label, run, out):
    """SNDR of the model against the tone's placement within 4 kHz of the notch."""
    code = bench_module("model").trim_code(drawn, blocks, "typ")
    width = design.SAMPLE_RATE / SAMPLES
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    for sel in range(len(design.ANGLES)):
        notch = drawn["angles"][sel]["notch_hz"]
        centre = int(round(notch / width))
        offsets, figures = [], []
        for k in range(centre - 64, centre + 65, 8):
            tone = model.tone_input(TONE_DBFS, k, SAMPLES, LEAD)
            bits, _, _ = model.simulate(drawn, sel, code, tone, blocks, "typ", SEED)
            offsets.append((k * width - notch) / 1e3)
            figures.append(model.sndr_db(drawn, sel, bits[LEAD:], k))
        prime = measure.prime_bin(notch, SAMPLES, design.SAMPLE_RATE)
        tone = model.tone_input(TONE_DBFS, prime, SAMPLES, LEAD)
        bits, _, _ = model.simulate(drawn, sel, code, tone, blocks, "typ", SEED)
        at_prime = model.sndr_db(drawn, sel, bits[LEAD:], prime)
        axis.plot(offsets, figures, ".-", lw=0.7, color=f"C{sel}", label=f"sel {sel}")
        axis.plot((prime * width - notch) / 1e3, at_prime, "*", ms=9, color=f"C{sel}")
        print(f"plots: model sel {sel}: SNDR {min(figures):.1f} to {max(figures):.1f} dB over {len(figures)} placements, "
              f"{at_prime:.1f} dB in the prime bin")
    limit = limits()["sndr"]["min"]
    axis.axhline(limit, color="tab:red", lw=0.8)
    axis.text(-4, limit + 0.3, f"limit {limit:g} dB", color="tab:red", fontsize=7)
    axis.set_xlabel("tone offset from the notch (kHz)", fontsize=8)
    axis.set_ylabel("SNDR in 10 kHz (dB)", fontsize=8)
    axis.set_title(f"MODEL: SNDR against tone placement, -6 dBFS, {SAMPLES} samples, code {code}; stars: prime bin\n"
                   f"{blocks_label}; {run}", fontsize=8)
    axis.legend(fontsize=7, ncol=4, loc="lower center")
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, lw=0.4)
    figure.tight_layout()
    save(figure, out / "maytap_sndr_placement.png")


def placeholder(path, lines):
    figure = plt.figure(figsize=(6, 2.5))
    figure.text(0.5, 0.5, "\n".join(lines), ha="center", va="center", fontsize=9)
    save(figure, path)


def transistor_records(signoff, label, sels):
    """Records of make long-spectrum, or else the tt tone runs of the signoff run."""
    found = [json.loads(path.read_text()) for path in (ROOT / f"build/long_spectrum/sel{sel}.json" for sel in sels)
             if path.exists()]
    if found:
        return found
    runs = [(sel, signoff / f"spec/modulator/tt_sel_{sel}") for sel in sels]
    runs = [(sel, folder) for sel, folder in runs if (folder / "record.txt").exists()]
    if runs:
        print(f"plots: no record under build/long_spectrum, so the tone runs of {signoff} stand in")
    return [long_spectrum.convert(folder, sel, label) for sel, folder in runs]


def transistor_spectrum(drawn, blocks, blocks_label, run, out, signoff, label, sels):
    """A transistor record at tt against the model on the same record."""
    path = out / "maytap_transistor_spectrum.png"
    found = transistor_records(signoff, label, sels)
    if not found:
        print("plots: no transistor record, so the transistor plot is a placeholder")
        placeholder(path, ["No transistor record: build/long_spectrum and the signoff run hold none.",
                           "Run make long-spectrum SEL=0 (about two and a half hours of CPU),",
                           "then make plots. Nothing is drawn in its place."])
        return
    columns = 1 if len(found) == 1 else 2
    rows = -(-len(found) // columns)
    figure, axes = plt.subplots(rows, columns, figsize=(7 if columns == 1 else 8, 2.3 * rows + 0.9), squeeze=False)
    sources = set()
    for axis, record in zip(axes.flat, found):
        sel, k, cycles = record["sel"], record["tone_bin"], record["cycles"]
        bits = np.array([1.0 if bit == "1" else -1.0 for bit in record["bits"]])
        if len(bits) != cycles:
            raise SystemExit(f"plots: the record of sel {sel} holds {len(bits)} decisions for a record of {cycles}")
        tone = model.tone_input(TONE_DBFS, k, cycles, LEAD)
        model_bits, _, _ = model.simulate(drawn, sel, design.TRIM_NOMINAL, tone, blocks, "typ", SEED)
        # hold the peak of each group of bins in a long record, so the picture stays small
        width = max(1, cycles // 256)
        frequency = (np.arange((cycles // 2 + 1) // width) * width + (width - 1) / 2) * design.SAMPLE_RATE / cycles / 1e3
        axis.plot(frequency, peak_hold(dbfs(model_bits[LEAD:]), width), lw=0.7, color="0.55", label="model")
        axis.plot(frequency, peak_hold(dbfs(bits), width), lw=0.8, color="tab:red", label="transistors")
        axis.axvline(drawn["angles"][sel]["notch_hz"] / 1e3, color="0.6", lw=0.6, ls=":")
        axis.set_xlim(0, design.SAMPLE_RATE / 2e3)
        axis.set_ylim(-110, 5)
        axis.set_title(f"sel {sel}: {cycles} cycles, tone in bin {k} ({k * design.SAMPLE_RATE / cycles / 1e3:.1f} kHz)",
                       fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, lw=0.4)
        sources.add(f"{record['run']}, {record['netlist']}")
        print(f"plots: transistor sel {sel}: {cycles} cycles from {record['run']}, {record['netlist']}")
    for axis in axes.flat[len(found):]:
        axis.set_visible(False)
    axes.flat[0].legend(fontsize=7, loc="lower right")
    for axis in axes[:, 0]:
        axis.set_ylabel("dBFS (Hann)", fontsize=8)
    for axis in axes[-1]:
        axis.set_xlabel("frequency (kHz)", fontsize=8)
    figure.suptitle(f"Transistors at tt, code {design.TRIM_NOMINAL}, -6 dBFS tone: {'; '.join(sorted(sources))}\n"
                    f"against the model on the same record ({blocks_label}); {run}", fontsize=8)
    figure.tight_layout()
    save(figure, path)


def trim_plot(drawn, run, out):
    """Notch against trim code at each angle and capacitor corner, from the drawn capacitors."""
    codes = np.arange(2 ** design.TRIM_BITS)
    figure, axis = plt.subplots(figsize=(6.5, 3.6))
    styles = {"typ": "-", "low": "--", "high": ":"}
    for sel, angle in enumerate(design.ANGLES):
        for corner, style in styles.items():
            errors = [(model.notch_hz(drawn, sel, int(code), corner) / design.notch_hz(angle) - 1) * 100 for code in codes]
            axis.plot(codes, errors, style, lw=0.9, color=f"C{sel}",
                      label=f"sel {sel} ({design.notch_hz(angle) / 1e3:.1f} kHz)" if corner == "typ" else None)
    # the trim procedure's view: the table's gB scale applied to the notch of code 16
    for sel in range(len(design.ANGLES)):
        nominal = model.realised_loop(drawn, sel, design.TRIM_NOMINAL).gb
        shifted = [trim.frequency_of_gb(nominal * scale) / model.notch_hz(drawn, sel, design.TRIM_NOMINAL) - 1
                   for scale in drawn["trim_table"]]
        reference = model.notch_hz(drawn, sel, design.TRIM_NOMINAL) / design.notch_hz(design.ANGLES[sel]) - 1
        axis.plot(codes[::3], (np.array(shifted[::3]) + reference) * 100, "o", ms=3, mfc="none", color=f"C{sel}",
                  label="trim table" if sel == 0 else None)
    axis.axvline(design.TRIM_NOMINAL, color="0.6", lw=0.6)
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("notch shift against the ideal notch (%)", fontsize=8)
    axis.set_title("MODEL: notch of the drawn capacitors against trim code, infinite amplifier gain\n"
                   f"lines: model notch (solid typical, dashed low, dotted high capacitors); {run}", fontsize=8)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, lw=0.4)
    figure.tight_layout()
    save(figure, out / "maytap_trim.png")


def ringdown_plot(folder, label, out):
    """The sampled ring of the four angles in one ringdown transient."""
    path = out / "maytap_ringdown.png"
    ring_files = sorted(folder.glob("*_ring.txt")) if folder.exists() else []
    if not ring_files:
        raise SystemExit(f"plots: {folder} holds no *_ring.txt")
    ring_file = next((path for path in ring_files if path.name.startswith("trim_condition")), ring_files[0])
    bench = bench_module("ringdown")
    ring, clear, kick, held_open, _, _ = bench.read_ring(ring_file)
    spans, stop = bench.schedule()
    if len(ring) < stop:
        raise SystemExit(f"plots: {ring_file} holds {len(ring)} cycles, the bench's schedule {stop}")
    figure, axis = plt.subplots(figsize=(7.5, 3.2))
    cycles = np.arange(len(ring))
    axis.plot(cycles, ring, ".-", ms=2.5, lw=0.6, color="tab:blue", label="x1, mid phase 1")
    kicked = np.flatnonzero(kick > VDD / 2)
    cleared = np.flatnonzero(clear > VDD / 2)
    axis.plot(kicked, np.zeros(len(kicked)), "v", ms=5, color="tab:red", label="kick held")
    axis.plot(cleared, np.zeros(len(cleared)), "s", ms=2.5, color="0.4", label="clear")
    for sel, (start, length) in enumerate(spans):
        ringing = slice(start + bench.LEAD_CYCLES, start + length)
        frequency, _ = measure.ringdown_frequency(ring[ringing], design.SAMPLE_RATE)
        axis.axvspan(start, start + length, color=f"C{sel}", alpha=0.07)
        axis.text(start + length / 2, 0.42, f"sel {sel}\n{frequency / 1e3:.2f} kHz", ha="center", fontsize=7)
    axis.set_ylim(-0.45, 0.55)
    axis.set_xlabel("clock cycle", fontsize=8)
    axis.set_ylabel("x1 differential (V)", fontsize=8)
    axis.set_title(f"Ringdown, {ring_file.stem.replace('_ring', '').replace('_', ' ')}, {folder.name}: {label}", fontsize=8)
    axis.legend(fontsize=7, loc="lower right", ncol=3)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, lw=0.4)
    figure.tight_layout()
    save(figure, path)


def psr_plot(folder, label, out):
    """Supply rejection of every psr run of a signoff run, by corner, angle and sample."""
    values = folder / "spec" / "values.csv"
    if not values.exists():
        raise SystemExit(f"plots: {values} is missing")
    with values.open() as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] in ("supply_rejection", "supply_rejection_mismatch")]
    if not rows:
        raise SystemExit(f"plots: {values} holds no supply rejection figures")
    runs = {row["where"]: (float(row["value"]), row["netlist"]) for row in rows}
    limit = limits()["supply_rejection"]["min"]
    groups = [(corner, sel) for corner in ("tt", "ss_cold", "ff_hot") for sel in (0, 3)]
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for where, (value, _) in runs.items():
        words = where.replace("=", " ").split()
        corner, sel, sample = words[0], int(words[2]), int(words[4])
        x = groups.index((corner, sel)) + (sample - 4.5) * 0.07
        axis.plot(x, value, "o" if sel == 0 else "s", ms=4, color="tab:blue" if sel == 0 else "tab:orange",
                  mfc="none" if value < limit else None)
    axis.axhline(limit, color="tab:red", lw=0.8)
    axis.text(-0.4, limit + 0.4, f"limit {limit:g} dB", color="tab:red", fontsize=7)
    axis.plot([], [], "o", color="tab:blue", label="sel 0 (250 kHz)")
    axis.plot([], [], "s", color="tab:orange", label="sel 3 (666.7 kHz)")
    axis.set_xticks(range(len(groups)), [f"{corner} sel {sel}" for corner, sel in groups], fontsize=8)
    axis.set_ylabel("psr_db (dB), 50 mV on vdd", fontsize=8)
    netlists = sorted({netlist for _, netlist in runs.values()})
    axis.set_title(f"First-integrator supply rejection at the notch, {len(runs)} runs, {label} "
                   f"({', '.join(netlists)}); open marks miss", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, lw=0.4)
    figure.tight_layout()
    save(figure, out / "maytap_psr.png")


def limits():
    rows = tomllib.loads((ROOT / "signoff/maytap.limits.toml").read_text())["spec"]
    return {row["name"]: row for row in rows}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the runs' own outputs")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff/maytap",
                        help="folder of a whole signoff run of signoff/maytap.toml")
    parser.add_argument("--label", default=None, help="name of that run, for the plots")
    parser.add_argument("--model-run", type=Path, default=None, help="folder of a model bench run at tt")
    parser.add_argument("--ideal", action="store_true", help="run the model with ideal amplifiers and kT/C noise")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    run = f"make plots of {long_spectrum.commit()}"
    label = arguments.label or f"signoff run in {arguments.signoff}"
    drawn = design.load(ROOT / "build/design/maytap_design.json")

    # find the model's block parameters
    model_run = arguments.model_run
    if model_run is None and not arguments.ideal:
        candidates = [arguments.signoff / "spec/model/tt", ROOT / "build/signoff/maytap.sim.model/spec/model/tt"]
        model_run = next((folder for folder in candidates if (folder / "noise_corner.log").exists()), None)
    blocks, blocks_label = model_blocks(model_run)

    print(f"plots: {run}; signoff run {arguments.signoff} ({label})", flush=True)

    # draw the model's records
    model_spectra(drawn, blocks, blocks_label, run, arguments.out)
    placement_plot(drawn, blocks, blocks_label, run, arguments.out)
    trim_plot(drawn, run, arguments.out)

    # draw the transistor runs
    transistor_spectrum(drawn, blocks, blocks_label, run, arguments.out, arguments.signoff, label,
                        range(len(design.ANGLES)))
    ringdown_plot(arguments.signoff / "spec" / "ringdown" / "tt", label, arguments.out)
    psr_plot(arguments.signoff, label, arguments.out)
    if not (ROOT / "doc/maytap_int1_layout.png").exists():
        raise SystemExit("plots: doc/maytap_int1_layout.png is missing; make picture draws it")


if __name__ == "__main__":
    main()
