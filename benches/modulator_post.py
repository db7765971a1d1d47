"""Tone bin of the transistor bitstream against the model"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from maytap import design, measure, model  # noqa: E402
import model as model_bench  # noqa: E402

LOGIC = ROOT / "build/syn/maytap_ctrl.vvp"
TONE_DBFS = -6.0
SYNCHRONISER_CYCLES = 2
TRACES = ("bs", "q", "x2", "clear", "kick", "open")
PHASES = 4  # samples a cycle, from the clock's falling edge
LOGIC_CYCLES = 8
LOGIC_SETTLE = 2  # cycles after the reset release before the logic's supply charge is taken


def read_record(path, vdd, cycles=design.TONE_RECORD):
    """Each trace once a cycle at the phase where the bench reads it.

    The deck samples four times a cycle from the falling clock edge: x2 and bs at the edge, just before the
    comparator fires, q a quarter cycle later, and the clear, the held kick and open and q once more mid phase 1
    of the next cycle, as the ringdown bench reads them.
    """
    if not path.exists():
        raise SystemExit(f"modulator_post: {path} is missing, so the transient wrote no record")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"modulator_post: {path} holds a line that is no row of numbers ({error})") from None
    if table.shape[1] != 2 * len(TRACES):
        raise SystemExit(f"modulator_post: {path} holds {table.shape[1] // 2} traces, not {len(TRACES)}")
    if len(table) < PHASES * cycles:
        raise SystemExit(f"modulator_post: {path} holds {len(table) // PHASES} cycles, not {cycles}")
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"modulator_post: {path} holds values that are not finite")
    traces = dict(zip(TRACES, table[:, 1::2].T))
    record = {"bs": traces["bs"][0::PHASES], "x2": traces["x2"][0::PHASES], "q": traces["q"][1::PHASES],
              "held": traces["q"][3::PHASES]}
    for name in ("clear", "kick", "open"):
        record[name] = traces[name][3::PHASES]
    for name, trace in record.items():
        record[name] = trace[:cycles]
    for name in ("bs", "q", "held"):
        undecided = np.abs(record[name] - vdd / 2) < 0.3 * vdd
        if undecided.any():
            raise SystemExit(f"modulator_post: {undecided.sum()} samples of {name} lie between the logic levels")
    return record


def check_decisions(x2, q, vdd, bound=design.COMPARATOR_RESOLUTION_V + design.COMPARATOR_OFFSET_V):
    """Refuse a record in which the comparator decided against an input larger than its resolution and offset."""
    wrong = np.flatnonzero((x2 > 0) != (q > vdd / 2))
    wrong = wrong[np.abs(x2[wrong]) > bound]
    if wrong.size:
        shown = ", ".join(f"cycle {int(cycle)} at {x2[cycle] * 1e3:+.1f} mV" for cycle in wrong[:4])
        raise SystemExit(f"modulator_post: {wrong.size} decisions against sign(x2) beyond {bound * 1e3:.1f} mV: {shown}")
    return len(x2)


def check_held(q, held, vdd):
    """Refuse a record in which a decision changed before the DAC of the next phase 1 had used it."""
    changed = np.flatnonzero((q > vdd / 2) != (held > vdd / 2))
    if changed.size:
        shown = ", ".join(f"cycle {int(cycle)}" for cycle in changed[:4])
        raise SystemExit(f"modulator_post: {changed.size} decisions changed between the quarter and three quarter cycle: {shown}")


def check_closed_loop(record, vdd):
    """Refuse a record in which the sequencer cleared, kicked or opened the loop."""
    for name in ("clear", "kick", "open"):
        cycles = np.flatnonzero(record[name] > vdd / 2)
        if cycles.size:
            raise SystemExit(f"modulator_post: {name} set in {cycles.size} cycles of the tone record, first {cycles[0]}")


def deck_timing(text):
    """Trim code, the first cycle out of the clear, and the cycle whose decision is the record's first bit.

    The reset is released inside a cycle, the synchroniser takes the next two rising edges, and the clear drops
    at the falling edge after the second, so both integrators first transfer in that cycle. bs is registered on
    the rising edge, so at the falling edge that starts the record it holds the decision of the cycle before.
    """
    forms = {"code": r"(?m)^\.param code=(\d+)\s*$",
             "release": r"(?m)^\.param release=\{([0-9.]+) \* period\}\s*$",
             "record": r"(?m)^\.param record_start=\{(\d+) \* period \+ period / 2\}\s*$"}
    found = {}
    for name, form in forms.items():
        values = re.findall(form, text)
        if len(values) != 1:
            raise SystemExit(f"modulator_post: the deck sets {name} {len(values)} times in the form this post reads, not once")
        found[name] = float(values[0])
    first = math.ceil(found["release"]) + SYNCHRONISER_CYCLES - 1
    record = int(found["record"]) - 1
    if not 0 <= first < record:
        raise SystemExit(f"modulator_post: the record starts at cycle {record}, before the clear drops in cycle {first}")
    return int(found["code"]), first, record


def model_bits(drawn, sel, code, blocks, cap_corner, k, first, record):
    """The model's bitstream over the record, run from the cycle in which the integrators leave their clear.

    Each cycle takes the tone at its falling clock edge, where phase 1 ends.
    """
    lead = record - first
    cycles = first + np.arange(lead + design.TONE_RECORD)
    u = 10 ** (TONE_DBFS / 20) * np.sin(2 * math.pi * k * (cycles + 0.5) / design.TONE_RECORD)
    bits, _, _ = model.simulate(drawn, sel, code, u, blocks, cap_corner)
    return bits[lead:]


def logic_deck(header, sel, code, vdd, decisions):
    """Gate netlist of the logic as kit-cell transistors, driven as in the tone run, on its own supply."""
    period = 1 / design.SAMPLE_RATE
    release = 1.25 * period
    stop = (LOGIC_SETTLE + LOGIC_CYCLES + 2) * period
    points, level = ["0 0"], 0.0
    for cycle, decision in enumerate(decisions[:LOGIC_SETTLE + LOGIC_CYCLES + 2]):
        time = cycle * period + period / 2 + 3e-9
        points.append(f"{time:.9g} {level} {time + 0.2e-9:.9g} {vdd if decision else 0.0}")
        level = vdd if decision else 0.0
    lines = ["MAYTAP control logic as transistors, supply charge of the tone run", f".include {header}", f".param vdd={vdd}",
             f".include {ROOT / 'build/syn/kit_cells.spice'}", f".include {ROOT / 'build/syn/maytap_ctrl.spice'}",
             "vlogic logic_vdd 0 {vdd}", "vbuffers vdd 0 {vdd}",
             f"vclock clk_source 0 pulse(0 {{vdd}} 0 1n 1n {period / 2 - 1e-9:.6g} {period:.6g})",
             "rclock clk_source clk 50",
             f"vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release + 1e-9:.6g} {{vdd}})", "rreset reset_source rst_n 100",
             f"vdecision q_source 0 pwl({' '.join(points)})", "rdecision q_source q 1k", "rring 0 ringdown 100"]
    levels = {"sel_0": sel % 2, "sel_1": sel // 2}
    levels.update({f"trim_{bit}": (code >> bit) & 1 for bit in range(design.TRIM_BITS)})
    for pin, level in levels.items():
        lines += [f"v{pin} {pin}_source 0 {{vdd * {level}}}", f"r{pin} {pin}_source {pin} 100"]
    outputs = [f"en_{group}_{bit}" for group in ("a1", "b1", "cb", "cg", "b2") for bit in range(4)]
    outputs += ["dac_cross"] + [f"trim_q_{bit}" for bit in range(design.TRIM_BITS)] + ["int_reset", "kick", "loop_open", "bs"]
    pins = ["clk", "rst_n", "sel_0", "sel_1"] + [f"trim_{bit}" for bit in range(design.TRIM_BITS)] + ["ringdown", "q"]
    lines.append(f"xlogic logic_vdd 0 {' '.join(pins + outputs)} maytap_ctrl")
    # load each line with its kit buffer, as in the modulator, powered apart so its charge is not counted
    lines += [f"xload_{name} {name} 0 0 vdd vdd {name}_out sky130_fd_sc_hd__buf_2" for name in outputs]
    start = (LOGIC_SETTLE + 2) * period
    lines += [".options klu", ".save i(vlogic)", f".tran {period / 4:.6g} {stop:.6g}", ".control", "run",
              f"meas tran logic_current avg i(vlogic) from={start:.6g} to={stop:.6g}",
              f"let logic_power_mw = -1e3 * {vdd} * logic_current",
              "print logic_power_mw > logic_power.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_header(folder):
    """The corner's model lines, from $SIGNOFF_HEADER or else from the top of the run's own deck.

    signoff names a header for a deck's post but writes none, so the lines above the deck's cells, which signoff
    wrote for this corner and sample, are copied into a header of the post's own for the logic's supply run and
    the model's block decks.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if header and Path(header).exists():
        return Path(header)
    deck = folder / "run.sp"
    print(f"modulator_post: SIGNOFF_HEADER names {header or 'nothing'}, which does not exist; the models come from {deck}")
    if not deck.exists():
        raise SystemExit(f"modulator_post: {deck} is missing too, so the logic's supply run and block decks have no models")
    lines = deck.read_text().splitlines()
    cells = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not cells or not any(line.startswith(".include") for line in lines[:cells[0]]):
        raise SystemExit(f"modulator_post: {deck} holds no model lines above its cells")
    header = folder / "run_header.spice"
    header.write_text("\n".join(lines[1:cells[0]]) + "\n")
    return header


def logic_power_mw(folder, header, sel, code, vdd, decisions):
    """Supply power of the logic from a short transistor run of its gate netlist."""
    deck = folder / "logic_power.sp"
    deck.write_text(logic_deck(header, sel, code, vdd, decisions))
    (folder / "logic_power.txt").unlink(missing_ok=True)
    print("modulator_post: running the logic's supply run", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    print(f"modulator_post: the supply run took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f} s of CPU time")
    (folder / "logic_power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "logic_power.txt").exists():
        raise SystemExit(f"modulator_post: the logic's supply run failed; see {folder / 'logic_power.log'}")
    return read_printed(folder / "logic_power.txt", "logic_power_mw")


def read_printed(path, name):
    """A value that ngspice printed to a file as 'name = number'."""
    if not path.exists():
        raise SystemExit(f"modulator_post: {path} is missing")
    words = path.read_text().split()
    if len(words) != 3 or words[0] != name or words[1] != "=":
        raise SystemExit(f"modulator_post: {path} does not hold '{name} = value'")
    try:
        return float(words[2])
    except ValueError:
        raise SystemExit(f"modulator_post: {path} holds no number for {name}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sel = int(float(os.environ.get("SIGNOFF_SEL", "0")))
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    drawn = design.load(ROOT / "build/design/maytap_design.json")

    print(f"modulator_post: sel {sel}, capacitor corner {cap_corner}")

    # A missing .vvp only warns in ngspice and leaves a dead loop behind idle buffers.
    if not LOGIC.exists():
        raise SystemExit(f"modulator_post: {LOGIC} is missing, so the logic never ran; run make build")
    record = read_record(folder / "record.txt", vdd)
    check_closed_loop(record, vdd)
    checked = check_decisions(record["x2"], record["q"], vdd)
    check_held(record["q"], record["held"], vdd)
    print(f"modulator_post: {checked} decisions agree with sign(x2) within the comparator's resolution and offset,"
          " and each held until the next phase 1")

    # transistor tone bin
    bits = np.where(record["bs"] > vdd / 2, 1.0, -1.0)
    k = measure.coherent_bin(drawn["angles"][sel]["notch_hz"], design.TONE_RECORD, design.SAMPLE_RATE)
    transistor_db = measure.tone_db(bits, k)

    # model tone bin with the corner's blocks, noiseless as the transient is
    deck = folder / "run.sp"
    if not deck.exists():
        raise SystemExit(f"modulator_post: {deck} is missing, so the record's timing is unknown")
    code, first, start = deck_timing(deck.read_text())
    header = run_header(folder)
    netlist = os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice"
    blocks = model_bench.corner_blocks(folder, header, netlist, vdd, temp)
    print(f"modulator_post: model at code {code} with the corner's blocks, from cycle {first} with the record "
          f"from cycle {start}'s decision, no noise")
    model_db = measure.tone_db(model_bits(drawn, sel, code, blocks, cap_corner, k, first, start), k)

    analog = read_printed(folder / "analog_power.txt", "analog_power_mw")
    logic = logic_power_mw(folder, header, sel, code, vdd, record["q"] > vdd / 2)

    print(f"tone_db = {transistor_db:.4f}")
    print(f"model_tone_db = {model_db:.4f}")
    print(f"tone_error_db = {abs(transistor_db - model_db):.4f}")
    print(f"analog_power_mw = {analog:.4f}")
    print(f"logic_power_mw = {logic:.4f}")
    print(f"power_mw = {analog + logic:.4f}")


if __name__ == "__main__":
    main()
