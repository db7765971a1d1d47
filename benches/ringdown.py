"""Open-loop resonator ringdown of the four angles, trim, and the trimmed notch at the corner"""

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
from maytap import design, measure, model, trim  # noqa: E402
import model as model_bench  # noqa: E402

PERIOD = 1 / design.SAMPLE_RATE
RELEASE_CYCLES = 6
FIRST_LEAD = 3  # synchroniser and pin registers between the release and the first angle's span
LEAD_CYCLES = 5  # span start to the first ringing sample: register edge, clear two cycles, kick, one spare
PIN_SETUP = 60e-9  # each pin change lands this long before the edge that starts its span
RING_PERIODS = 2
KICK_FLOOR = 0.5  # a kicked ring peaks near the design's kick swing; the residue of a clear is millivolts
SAMPLE_OFFSET = 60e-9  # mid phase 1, while integrator 1 holds
PHASES = 4  # samples a cycle: mid phase 1, x2 just before the comparator fires, its decision, and a spare
XTRTOL = 3  # at 7 the sel 0 ring lay 0.034% from trtol 1 and a decision at a zero crossing hung
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SAVED = ["v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.int_reset)", "v(xdut.xclk.kick_held)", "v(xdut.xclk.open_held)",
         "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.q)"]
TRACES = ["v(xdut.x1p) - v(xdut.x1n)", "v(xdut.int_reset)", "v(xdut.xclk.kick_held)", "v(xdut.xclk.open_held)",
          "v(xdut.x2p) - v(xdut.x2n)", "v(xdut.q)"]
KIT_CELLS = ROOT / "build/syn/kit_cells.spice"
LOGIC = ROOT / "build/syn/maytap_ctrl.vvp"
WIRED_INT1 = ROOT / "build/netlist/maytap_int1_wired.spice"


def schedule(count=len(design.ANGLES)):
    """Start cycle and length of each angle's ring, in clock cycles, for the first count angles."""
    spans, start = [], RELEASE_CYCLES + FIRST_LEAD
    for angle in design.ANGLES[:count]:
        length = LEAD_CYCLES + math.ceil(RING_PERIODS * 2 * math.pi / angle)
        spans.append((start, length))
        start += length
    return spans, start


def pin_source(name, levels, spans):
    """PWL source that steps a logic pin just before each angle's start, 1 ns edges."""
    level = ["0", "{vdd}"]
    points = [f"0 {level[levels[0]]}"]
    for (start, _), before, after in zip(spans[1:], levels, levels[1:]):
        time = start * PERIOD - PIN_SETUP
        points.append(f"{time:.12g} {level[before]} {time + 1e-9:.12g} {level[after]}")
    return f"v{name} {name}_source 0 pwl({' '.join(points)})\nr{name} {name}_source {name} 100"


def deck(code, temp=None, vdd=None, input_tone=False, count=len(design.ANGLES)):
    """Deck text for one ringdown transient through the first count angles."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"]) if vdd is None else vdd
    spans, stop = schedule(count)
    lines = [f"MAYTAP ringdown, code {code}", f".include {header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".param vdd={vdd}", f".include {netlist}", f".include {KIT_CELLS}"]
    lines += [f".include {ROOT / path}" for path in ("spice/maytap.spice", "spice/maytap_int2.spice")]
    if not extracted_first_integrator(Path(netlist).read_text()):
        lines.append(f".include {WIRED_INT1}")
    lines.append(f'.model maytap_ctrl_cosim d_cosim simulation="ivlng" sim_args=["{LOGIC}"]')

    # supply, reference and input
    lines += ["vsupply vdd 0 {vdd}", "vrefp refp_source 0 1.35", "vrefn refn_source 0 0.45",
              "rrefp refp_source refp 20", "rrefn refn_source refn 20"]
    if input_tone:
        # a -6 dBFS tone on the notch of sel 0 while the loop is open must not reach the resonator
        peak = 0.5 * design.dbfs_to_volts(-6)
        lines += [f"vinp inp_source 0 sin(0.9 {peak} {design.notch_hz(design.ANGLES[0]) * 1.02})",
                  f"vinn inn_source 0 sin(0.9 {-peak} {design.notch_hz(design.ANGLES[0]) * 1.02})"]
    else:
        lines += ["vinp inp_source 0 0.9", "vinn inn_source 0 0.9"]
    lines += ["rinp inp_source inp 1k", "rinn inn_source inn 1k"]

    # clock, reset and pins; reset is released a quarter cycle after a clock edge, never on one
    release = (RELEASE_CYCLES + 0.25) * PERIOD
    lines += [f"vclock clk_source 0 pulse(0 {{vdd}} 0 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})", "rclock clk_source clk 50",
              f"vreset reset_source 0 pwl(0 0 {release:.6g} 0 {release + 1e-9:.6g} {{vdd}})",
              "rreset reset_source rst_n 100", "vring ring_source 0 {vdd}", "rring ring_source ringdown 100"]
    sels = range(count)
    lines.append(pin_source("sel_0", [sel % 2 for sel in sels], spans))
    lines.append(pin_source("sel_1", [sel // 2 for sel in sels], spans))
    for bit in range(design.TRIM_BITS):
        level = (code >> bit) & 1
        lines += [f"vtrim_{bit} trim_{bit}_source 0 {{vdd * {level}}}", f"rtrim_{bit} trim_{bit}_source trim_{bit} 100"]

    lines += ["xdut vdd 0 inp inn refp refn clk sel_0 sel_1 trim_0 trim_1 trim_2 trim_3 trim_4 ringdown rst_n bs maytap",
              "xload clk bs 0 0 vdd vdd bs_next sky130_fd_sc_hd__dfxtp_1"]

    # save the ring, the clear, the held kick and open, and each decision with its input
    # The rings get no breakpoints across the comparator's split: the loop is open, so no decision feeds the ring,
    # and at xtrtol 7 such breakpoints moved the ring further from the trtol 1 result than none did.
    lines += [".options klu chgtol=1e-13", f".save {' '.join(SAVED)}",
              f".tran {PERIOD / PHASES:.6g} {stop * PERIOD:.6g} {SAMPLE_OFFSET:.6g} 10n",
              ".control", f"set xtrtol={XTRTOL}", "run", f"linearize {' '.join(SAVED)}",
              f"wrdata ring.txt {' '.join(TRACES)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(name, text, folder, count=len(design.ANGLES)):
    """Run one deck; any ngspice error ends the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / "ring.txt").unlink(missing_ok=True)
    print(f"ringdown: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    print(f"ringdown: {name} took {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.0f} s of CPU time")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or failed or not (folder / "ring.txt").exists():
        raise SystemExit(f"ringdown: {name} failed ({failed[:2] or done.returncode}); see {folder / (name + '.log')}")
    (folder / "ring.txt").rename(folder / f"{name}_ring.txt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    ring, clear, kick, held_open, x2, decision = read_ring(folder / f"{name}_ring.txt")
    check_sequence(clear, kick, held_open, vdd / 2, count)
    checked = check_decisions(x2, decision, vdd)
    print(f"ringdown: {name}: {checked} decisions agree with sign(x2) within the comparator's resolution and offset")
    return ring


def extracted_first_integrator(netlist):
    """True when the netlist holds the extracted layout of maytap_int1, False when it holds none.

    The extracted cell is flat: it instances no amplifier or capacitor network of its own, and it holds the
    wiring capacitance that the extraction found. Any other maytap_int1 in the netlist is refused.
    """
    body = re.search(r"(?ims)^\.subckt\s+maytap_int1\s.*?^\.ends", netlist)
    if body is None:
        return False
    if re.search(r"(?im)^x\S*\s[^\n]*\s(maytap_ota|maytap_capnet1)\s*$", body[0]):
        raise SystemExit("ringdown: the netlist's maytap_int1 is a schematic, not the extracted layout")
    if not re.search(r"(?im)^c\S*\s", body[0]):
        raise SystemExit("ringdown: the netlist's maytap_int1 holds no extracted wiring capacitance")
    return True


def read_ring(path):
    """The ring, clear, held kick and held open mid phase 1, x2 just before each decision, and the decision."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"ringdown: {path} holds a line that is no row of numbers ({error})") from None
    if table.shape[1] != 2 * len(TRACES):
        raise SystemExit(f"ringdown: expected {len(TRACES)} traces in {path}, found {table.shape[1] // 2}")
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"ringdown: {path} holds values that are not finite")
    cycles = len(table) // PHASES
    traces = table[:cycles * PHASES, 1::2].T
    ring, clear, kick, held_open = (trace[0::PHASES] for trace in traces[:4])
    return ring, clear, kick, held_open, traces[4][1::PHASES], traces[5][2::PHASES]


def check_decisions(x2, decision, vdd, bound=design.COMPARATOR_RESOLUTION_V + design.COMPARATOR_OFFSET_V):
    """Refuse a record in which the comparator decided against an input larger than its resolution and offset."""
    undecided = np.abs(decision - vdd / 2) < 0.3 * vdd
    if undecided.any():
        raise SystemExit(f"ringdown: {undecided.sum()} decisions lie between the logic levels")
    wrong = np.flatnonzero((x2 > 0) != (decision > vdd / 2))
    wrong = wrong[np.abs(x2[wrong]) > bound]
    if wrong.size:
        shown = ", ".join(f"cycle {int(cycle)} at {x2[cycle] * 1e3:+.1f} mV" for cycle in wrong[:4])
        raise SystemExit(f"ringdown: {wrong.size} decisions against sign(x2) beyond {bound * 1e3:.1f} mV: {shown}")
    return len(x2)


def check_sequence(clear, kick, held_open, threshold, count=len(design.ANGLES)):
    """Refuse a record in which the sequencer did not clear, kick once and ring with the loop open.

    Each sample is taken mid phase 1, so a level seen there holds for the whole cycle: each angle must show the
    kick held in exactly one cycle before its ring, and neither a clear nor a kick nor a closed loop while it rings.
    """
    spans, stop = schedule(count)
    if len(clear) < stop:
        raise SystemExit(f"ringdown: the record holds {len(clear)} cycles, the schedule {stop}")
    faults = []
    for sel, (start, length) in enumerate(spans):
        lead, ring = slice(start, start + LEAD_CYCLES), slice(start + LEAD_CYCLES, start + length)
        kicks = int(np.count_nonzero(kick[lead] > threshold))
        if kicks != 1:
            faults.append(f"sel {sel}: {kicks} kicks before the ring, not one")
        for name, trace, bad in (("clear", clear, True), ("kick", kick, True), ("open", held_open, False)):
            wrong = np.flatnonzero((trace[ring] > threshold) == bad)
            if wrong.size:
                state = "set" if bad else "off"
                faults.append(f"sel {sel}: {name} {state} in ring cycle {int(wrong[0]) + LEAD_CYCLES} of {length}")
    if faults:
        raise SystemExit("ringdown: sequence wrong: " + "; ".join(faults))


def notches(samples, count=len(design.ANGLES)):
    """Ringing frequency of each angle, fitted on its own span of samples.

    A ring far below the peak that the design's kick gives is refused: the kick never came, and what rings is
    the residue of the clear.
    """
    kick_peaks = [angle["kick_swing1_v"] for angle in design.load(ROOT / "build/design/maytap_design.json")["angles"]]
    spans, _ = schedule(count)
    found = []
    for sel, (start, length) in enumerate(spans):
        ring = samples[start + LEAD_CYCLES: start + length]
        try:
            frequency, radius = measure.ringdown_frequency(ring, design.SAMPLE_RATE)
        except ValueError as error:
            raise SystemExit(f"ringdown: sel {sel}: {error}") from None
        swing = np.abs(ring).max()
        print(f"ringdown: sel {sel}: {frequency:.1f} Hz, pole radius {radius:.5f}, peak {swing:.3f} V")
        if swing < KICK_FLOOR * kick_peaks[sel]:
            raise SystemExit(f"ringdown: sel {sel}: the ring peaks at {swing:.3f} V, under {KICK_FLOOR:.0%} of the "
                             f"{kick_peaks[sel]:.3f} V a kick gives, so no kick reached integrator 1")
        found.append(frequency)
    return found


def model_notches(folder, code, cap_corner, vdd, temp, header=None, netlist=None):
    """The model's ring at each angle with the blocks of the corner, fitted on as many samples as the bench fits.

    The block decks run in folder, through the header and netlist that the run was given (by default the ones
    that signoff leaves there).
    """
    folder = Path(folder)
    header = header or folder / "header.spice"
    netlist = netlist or folder / "cells.spice"
    drawn = design.load(ROOT / "build/design/maytap_design.json")
    blocks = model_bench.corner_blocks(folder, header, netlist, vdd, temp)
    spans, _ = schedule()
    found = []
    for sel, (_, length) in enumerate(spans):
        frequency = model.ring_frequency(drawn, sel, code, blocks, cap_corner, cycles=length - LEAD_CYCLES)
        print(f"ringdown: model at code {code}: sel {sel}: {frequency:.1f} Hz")
        found.append(frequency)
    return found


def model_error(folder, code, rings, cap_corner, vdd, temp, header=None, netlist=None):
    """Worst relative difference of the model's notches from the transistor rings, with the model's notches."""
    predicted = model_notches(folder, code, cap_corner, vdd, temp, header, netlist)
    if len(rings) != len(predicted):
        raise SystemExit(f"ringdown: {len(rings)} transistor rings for {len(predicted)} angles")
    return measure.worst([p / t - 1 for p, t in zip(predicted, rings)])[1], predicted


def saved_rings(folder, vdd, temp=TRIM_TEMP):
    """Trim code and the rings at the corner, from the ring files that a run left in folder.

    The corner's own ring file is needed unless the corner is the trim condition and the code the nominal one.
    """
    folder = Path(folder)
    drawn = design.load(ROOT / "build/design/maytap_design.json")
    rings = {}
    for name in ("trim_condition", "corner"):
        path = folder / f"{name}_ring.txt"
        if path.exists():
            ring, clear, kick, held_open, x2, decision = read_ring(path)
            check_sequence(clear, kick, held_open, vdd / 2)
            check_decisions(x2, decision, vdd)
            rings[name] = notches(ring)
    if "trim_condition" not in rings:
        raise SystemExit(f"ringdown: {folder} holds no trim_condition_ring.txt")
    code = trim.choose_code(rings["trim_condition"], design.TRIM_NOMINAL, drawn["trim_table"]).code
    if "corner" not in rings:
        if code != design.TRIM_NOMINAL or (vdd, temp) != (TRIM_VDD, TRIM_TEMP):
            raise SystemExit(f"ringdown: {folder} holds no corner_ring.txt for code {code} at {vdd:g} V and {temp:g} C")
        rings["corner"] = rings["trim_condition"]
    return code, rings["corner"]


def worst_error(frequencies):
    errors = [frequency / design.notch_hz(angle) - 1 for frequency, angle in zip(frequencies, design.ANGLES)]
    return measure.worst(errors)[1]


def main():
    if sys.argv[1:] == ["--input-tone"]:
        return input_tone()
    if sys.argv[1:]:
        raise SystemExit(f"ringdown: unknown arguments {sys.argv[1:]}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    drawn = design.load(ROOT / "build/design/maytap_design.json")
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    for path in (KIT_CELLS, LOGIC, WIRED_INT1):
        if not path.exists():
            raise SystemExit(f"ringdown: {path} is missing; run make build")

    # ring at the nominal code under the trim condition
    nominal = notches(simulate("trim_condition", deck(design.TRIM_NOMINAL, TRIM_TEMP, TRIM_VDD), folder))
    untrimmed = worst_error(nominal)
    result = trim.choose_code(nominal, design.TRIM_NOMINAL, drawn["trim_table"])
    print(f"ringdown: common gB error {result.common_error * 100:+.3f}%, code {result.code}")
    if not result.in_range:
        print(f"ringdown: {result.note}")

    # ring with that code at the corner
    same_condition = corner_temp == TRIM_TEMP and corner_vdd == TRIM_VDD
    if same_condition and result.code == design.TRIM_NOMINAL:
        trimmed = nominal
    else:
        trimmed = notches(simulate("corner", deck(result.code), folder))
    trimmed_error = worst_error(trimmed)

    # the model at the corner's blocks
    agreement, _ = model_error(folder, result.code, trimmed, cap_corner, corner_vdd, corner_temp,
                               os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    extracted = extracted_first_integrator(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    print(f"ringdown: first integrator {'extracted' if extracted else 'schematic with its extracted wiring loads'}")
    print(f"first_integrator_extracted = {int(extracted)}")
    print(f"trim_code = {result.code}")
    print(f"notch_error_pct = {abs(trimmed_error) * 100:.4f}")
    print(f"untrimmed_error_pct = {abs(untrimmed) * 100:.4f}")
    print(f"model_error_pct = {abs(agreement) * 100:.4f}")


def input_tone():
    """Ring sel 0 at the nominal code with a -6 dBFS tone 2% above its notch on the input."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (KIT_CELLS, LOGIC, WIRED_INT1):
        if not path.exists():
            raise SystemExit(f"ringdown: {path} is missing; run make build")
    found = notches(simulate("input_tone", deck(design.TRIM_NOMINAL, input_tone=True, count=1), folder, count=1), count=1)
    print(f"untrimmed_error_pct = {abs(worst_error(found)) * 100:.4f}")


if __name__ == "__main__":
    main()
