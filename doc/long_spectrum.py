"""Long transistor record of the whole modulator"""

import argparse
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from maytap import design, measure  # noqa: E402
import modulator_post  # noqa: E402

OUT = ROOT / "build/long_spectrum"
VDD = 1.8
BENCH = "long_spectrum"
SETTLE_CYCLES = 32  # the deck's run-in before its record

# The tone deck runs under a configuration of its own, without the tone rows' post, because that post judges a
# 256-cycle record. The configuration takes the cells, netlists and options of signoff/maytap.toml unchanged.
CONFIGURATION = f"""include = "signoff/maytap.toml"
name = "maytap_long_spectrum"

[[bench]]
name = "{BENCH}"
deck = "benches/modulator.sp"
minutes = 600
"""


def commit():
    """Short commit of the tree, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit("long_spectrum: git cannot name the commit of this tree")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def first_integrator(folder):
    """Which netlist of maytap_int1 the run simulated."""
    cells = folder / "cells.spice"
    if not cells.exists():
        raise SystemExit(f"long_spectrum: {cells} is missing, so the run's netlist is unknown")
    body = re.search(r"(?ims)^\.subckt\s+maytap_int1\s.*?^\.ends", cells.read_text())
    if body is None:
        deck = (folder / "run.sp").read_text() if (folder / "run.sp").exists() else ""
        if "maytap_int1_wired" in deck or re.search(r"(?im)^cwo1n\s", deck):
            return "schematic with extracted wiring loads"
        raise SystemExit(f"long_spectrum: no maytap_int1 in {cells} or the deck")
    if re.search(r"(?im)^x\S*\s[^\n]*\s(maytap_ota|maytap_capnet1)\s*$", body[0]):
        return "schematic"
    return "extracted layout"


def printed(text, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise SystemExit(f"long_spectrum: {len(found)} values of {name} printed, not one")
    return float(found[0])


def read_run(folder, sel, cycles, k):
    """Bitstream of the record, checked as the tone bench checks its own."""
    record = modulator_post.read_record(folder / "record.txt", VDD, cycles)
    modulator_post.check_closed_loop(record, VDD)
    checked = modulator_post.check_decisions(record["x2"], record["q"], VDD)
    modulator_post.check_held(record["q"], record["held"], VDD)
    print(f"long_spectrum: {checked} decisions agree with sign(x2) and each held until the next phase 1")
    bits = np.where(record["bs"] > VDD / 2, 1, -1)

    # refuse a record whose tone is not in its bin, as when a parameter did not reach the deck
    # Only the bins near the notch are compared: out of band the shaped noise of a short record can outgrow the tone.
    spectrum = np.abs(np.fft.rfft(bits - bits.mean()))
    reach = max(2, int(0.2 * k))
    near = range(max(1, k - reach), min(len(spectrum) - 1, k + reach + 1))
    peak = max(near, key=lambda index: spectrum[index])
    if peak != k:
        raise SystemExit(f"long_spectrum: the largest bin near the notch is {peak}, not the tone's bin {k}")
    log = (folder / "run.log").read_text()
    analysis = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not analysis:
        raise SystemExit(f"long_spectrum: {folder / 'run.log'} gives no analysis time, so the run did not finish")
    return {
        "sel": sel, "corner": "tt", "cycles": cycles, "tone_bin": k,
        "tone_dbfs": round(measure.tone_db(bits, k), 4),
        "node_peak_v": printed(log, "node_peak_v"),
        "netlist": first_integrator(folder),
        "analysis_s": float(analysis[-1]),
        "bits": "".join("1" if bit > 0 else "0" for bit in bits),
    }


def simulate(sel, cycles):
    """One tone transient of this many record cycles at tt, through signoff sim."""
    OUT.mkdir(parents=True, exist_ok=True)
    started = commit()
    configuration = OUT / "long_spectrum.toml"
    configuration.write_text(CONFIGURATION)
    k = measure.coherent_bin(design.notch_hz(design.ANGLES[sel]), cycles, design.SAMPLE_RATE)
    run = OUT / f"sel{sel}_run"
    # signoff sets only parameters that the deck itself defines, so the record's end and the tone's frequency are
    # set in place of the record length and bin that the design's parameter file gives
    period = 1 / design.SAMPLE_RATE
    stop = (SETTLE_CYCLES + 0.5 + cycles) * period
    frequency = k * design.SAMPLE_RATE / cycles
    command = ["signoff", "sim", str(configuration.relative_to(ROOT)), BENCH, "--corner", "tt", "-j", "1",
               "--out", str(run.relative_to(ROOT)), "--at", f"sel={sel}", "--at", f"tone_freq={frequency:.10g}",
               "--at", f"record_stop={stop:.10g}"]
    print(f"long_spectrum: sel {sel}, {cycles} cycles after {SETTLE_CYCLES} of settling, tone bin {k}", flush=True)
    print("long_spectrum: " + " ".join(command), flush=True)

    # time the whole run, ngspice included
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise SystemExit(f"long_spectrum: signoff sim failed with status {done.returncode}; see {run}")

    folders = [path.parent for path in (run / "spec" / BENCH).glob("*/record.txt")]
    if len(folders) != 1:
        raise SystemExit(f"long_spectrum: expected one run folder with a record under {run}, found {len(folders)}")
    result = read_run(folders[0], sel, cycles, k)
    result.update(run=f"make long-spectrum of {started}", folder=str(folders[0].relative_to(ROOT)), cpu_s=round(cpu, 1))
    return result


def convert(folder, sel, label):
    """Record of a tone-bench run folder, 256 cycles, for the plots until a long run exists."""
    k = measure.coherent_bin(design.notch_hz(design.ANGLES[sel]), design.TONE_RECORD, design.SAMPLE_RATE)
    result = read_run(folder, sel, design.TONE_RECORD, k)
    result.update(run=label, folder=str(folder), cpu_s=None)
    return result


def main():
    parser = argparse.ArgumentParser(description="Run the whole-modulator tone deck over a long record at tt")
    parser.add_argument("--sel", type=int, choices=range(len(design.ANGLES)), default=0)
    parser.add_argument("--cycles", type=int, default=1024, help="record cycles after the deck's 32 of settling")
    parser.add_argument("--from-run", type=Path, help="take the record of this tone-bench run folder instead")
    parser.add_argument("--label", help="name of that run, for the plots")
    arguments = parser.parse_args()

    if arguments.from_run:
        if not arguments.label:
            raise SystemExit("long_spectrum: --from-run needs --label to name the run")
        result = convert(arguments.from_run, arguments.sel, arguments.label)
    else:
        if arguments.cycles < 16:
            raise SystemExit(f"long_spectrum: a record of {arguments.cycles} cycles holds no spectrum")
        result = simulate(arguments.sel, arguments.cycles)

    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"sel{arguments.sel}.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    cpu = f", {result['cpu_s']} s of CPU in all" if result["cpu_s"] is not None else ""
    print(f"long_spectrum: tone {result['tone_dbfs']:.3f} dBFS, node peak {result['node_peak_v']:.3f} V, "
          f"{result['netlist']}, analysis {result['analysis_s']:.0f} s{cpu}")
    print(f"long_spectrum: record written to {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
