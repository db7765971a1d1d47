"""Behavioural model from the block benches: trim, SNDR and interferer at the corner"""

import dataclasses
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

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SAMPLES = 2 ** 16
LEAD = 1024
TONE_DBFS = -6.0
INTERFERER_OFFSET_HZ = 100e3
SEED = 1
STEP_SEL = 3  # largest B and Cg arrays, so the slowest transfer

# gain sweep of the differential output target, V
SWEEP = (-1.6, 1.6, 0.05)

# settling steps at the output (V): a small one for the time constant, a large one for the slew rate
SMALL_STEP_V = 0.02
LARGE_STEP_V = -0.9
SMALL_AT = 20e-9
LARGE_AT = 260e-9
STEP_STOP = 500e-9
FINAL_AFTER = 220e-9

UNITS = ROOT / "build/design/maytap_units.spice"


def pins(amplifier):
    """Phase pins of an amplifier held in its integrating phase: integrator 1 in phase 2, integrator 2 in phase 1."""
    on, off = ("high", "low")
    levels = {"p1": off, "p1b": on, "p2": on, "p2b": off} if amplifier == 1 else {"p1": on, "p1b": off, "p2": off, "p2b": on}
    lines = [f"r{name}_{amplifier} {level} {name}_{amplifier} 50" for name, level in levels.items()]
    return lines, " ".join(f"{name}_{amplifier}" for name in ("p1", "p1b", "p2", "p2b"))


def head(title, header, netlist, vdd, temp=None, units=None):
    lines = [title, f".include {header}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".param vdd={vdd}", f".include {netlist}"]
    if units:
        lines.append(f".include {units}")
    lines += ["vsupply vdd 0 {vdd}", "vrefp refp_source 0 1.35", "vrefn refn_source 0 0.45",
              "rrefp refp_source refp 20", "rrefn refn_source refn 20",
              "xbias vdd 0 refp refn vcm vcmi ib1 ib2 maytap_bias", "vhigh high 0 {vdd}", "vlow low 0 0"]
    return lines


def common_mode(amplifier):
    """Hold cmfb where the switched CMFB settles, as the ota bench does; the 1 TH inductor is open above a few hertz."""
    return [f"bcm{amplifier} cm{amplifier} 0 v = (v(o{amplifier}p) + v(o{amplifier}n)) / 2 - v(vcm) + v(xota{amplifier}.vcmb)",
            f"lcm{amplifier} cm{amplifier} xota{amplifier}.cmfb 1e12"]


def gain_deck(header, netlist, vdd, temp=None, units=None):
    """Both amplifiers with their feedback arrays, inputs servoed so that the differential output follows a swept target."""
    lines = head("MAYTAP amplifier gain against output level", header, netlist, vdd, temp, units)
    lines.append("vtarget target 0 0")
    for amplifier, bias, feedback in ((1, "ib1", "maytap_ci1"), (2, "ib2", "maytap_ci2")):
        pin_lines, pin_names = pins(amplifier)
        lines += [f"* amplifier {amplifier} in its integrating phase", *pin_lines,
                  f"xota{amplifier} vdd 0 {bias} vcm {pin_names} g{amplifier}n g{amplifier}p o{amplifier}p o{amplifier}n maytap_ota",
                  f"xcfp{amplifier} g{amplifier}p o{amplifier}p 0 {feedback}", f"xcfn{amplifier} g{amplifier}n o{amplifier}n 0 {feedback}",
                  f"be{amplifier} e{amplifier} 0 v = v(target) - (v(o{amplifier}p) - v(o{amplifier}n))",
                  f"bdp{amplifier} dp{amplifier} 0 v = v(vcmi) - 0.5 * v(e{amplifier})",
                  f"bdn{amplifier} dn{amplifier} 0 v = v(vcmi) + 0.5 * v(e{amplifier})",
                  f"rdp{amplifier} dp{amplifier} g{amplifier}p 1k", f"rdn{amplifier} dn{amplifier} g{amplifier}n 1k",
                  *common_mode(amplifier)]
    lines += [".nodeset v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(xota1.cmfb)=0.66 v(xota2.cmfb)=0.66",
              # the input difference is a few hundred microvolts, so it is solved to a nanovolt
              ".options reltol=1e-6 vntol=1e-9",
              ".control", f"dc vtarget {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}",
              "wrdata gain.txt v(o1p)-v(o1n) v(e1) v(o2p)-v(o2n) v(e2)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arrays(drawn, key, sel):
    """Instance names of the enabled segments of one switched array at this sel."""
    entry = drawn["arrays"][key]
    return [f"maytap_{key}_s{index + 1}" for index, (size, on) in enumerate(zip(entry["sizes"], entry["enables"][sel])) if on and size]


def settle_deck(drawn, header, netlist, vdd, temp=None, sel=STEP_SEL, code=design.TRIM_NOMINAL, units=None):
    """Each integrator at this sel in its integrating phase, stepped through its transferring array."""
    lines = head("MAYTAP integrator settling steps", header, netlist, vdd, temp, units)
    small, large = SMALL_STEP_V, LARGE_STEP_V
    for amplifier in (1, 2):
        pin_lines, pin_names = pins(amplifier)
        k = amplifier
        if amplifier == 1:
            feedback = ["maytap_ci1"] + [f"maytap_trim{bit}" for bit in range(design.TRIM_BITS) if (code >> bit) & 1]
            idle = arrays(drawn, "ca1", sel) + arrays(drawn, "cb1", sel) + ["maytap_kick"]
            idle += [f"maytap_trim{bit}" for bit in range(design.TRIM_BITS) if not (code >> bit) & 1]
            stepped, load = arrays(drawn, "cb", sel), arrays(drawn, "cg", sel)
            ratio = model.feedback_units(drawn, code) / drawn["angles"][sel]["cb"]
            wires = {"g": model.SUMMING_WIRE_F[0], "o": 132e-15 + 347e-15}
        else:
            feedback = ["maytap_ci2"]
            idle, stepped, load = arrays(drawn, "cb2", sel), arrays(drawn, "cg", sel), arrays(drawn, "cb", sel)
            ratio = drawn["ci2"] / drawn["angles"][sel]["cg"]
            wires = {"g": model.SUMMING_WIRE_F[1], "o": 30e-15}
        # bottom plates step by the output step times Cf/Cin, one sign each side
        first, second = small * ratio / 2, (small + large) * ratio / 2
        lines += [f"* integrator {amplifier}", *pin_lines,
                  f"xota{k} vdd 0 ib{k} vcm {pin_names} g{k}n g{k}p o{k}p o{k}n maytap_ota",
                  f"vstep{k}p step{k}p_source 0 pwl(0 0.9 {SMALL_AT:.6g} 0.9 {SMALL_AT + 1e-9:.6g} {0.9 - first:.6g} "
                  f"{LARGE_AT:.6g} {0.9 - first:.6g} {LARGE_AT + 1e-9:.6g} {0.9 - second:.6g})",
                  f"vstep{k}n step{k}n_source 0 pwl(0 0.9 {SMALL_AT:.6g} 0.9 {SMALL_AT + 1e-9:.6g} {0.9 + first:.6g} "
                  f"{LARGE_AT:.6g} {0.9 + first:.6g} {LARGE_AT + 1e-9:.6g} {0.9 + second:.6g})",
                  f"rstep{k}p step{k}p_source b{k}p 50", f"rstep{k}n step{k}n_source b{k}n 50"]
        for side, other in (("p", "n"), ("n", "p")):
            lines += [f"xf{k}{side}{index} g{k}{side} o{k}{side} 0 {cell}" for index, cell in enumerate(feedback)]
            lines += [f"xi{k}{side}{index} g{k}{side} vcm 0 {cell}" for index, cell in enumerate(idle)]
            lines += [f"xs{k}{side}{index} g{k}{side} b{k}{side} 0 {cell}" for index, cell in enumerate(stepped)]
            lines += [f"xl{k}{side}{index} vcmi o{k}{side} 0 {cell}" for index, cell in enumerate(load)]
            lines += [f"cwg{k}{side} g{k}{side} 0 {wires['g']:.4g}", f"cwo{k}{side} o{k}{side} 0 {wires['o']:.4g}"]
        # hold the summing nodes about vcmi at DC, each following half the output difference, as the ota bench does
        lines += [f"bsv{k}p sv{k}p 0 v = v(vcmi) + (v(o{k}p) - v(o{k}n)) / 2", f"lsv{k}p g{k}p sv{k}p 1e12",
                  f"bsv{k}n sv{k}n 0 v = v(vcmi) - (v(o{k}p) - v(o{k}n)) / 2", f"lsv{k}n g{k}n sv{k}n 1e12",
                  *common_mode(k)]
    lines += [".nodeset v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(xota1.cmfb)=0.66 v(xota2.cmfb)=0.66",
              ".options reltol=1e-5", ".save v(o1p) v(o1n) v(o2p) v(o2n)",
              f".tran 0.1n {STEP_STOP:.6g} 0 0.1n", ".control", "run", "linearize v(o1p) v(o1n) v(o2p) v(o2n)",
              "wrdata settle.txt v(o1p)-v(o1n) v(o2p)-v(o2n)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ota_circuit():
    """The ota bench's circuit, without its title and analysis, with its includes made absolute."""
    text = (ROOT / "benches/ota.sp").read_text()
    body = text.split("\n", 1)[1].split("\n.control", 1)[0]
    includes = {"../build/design/maytap_params.spice": ROOT / "build/design/maytap_params.spice",
                "static_pins.spice": ROOT / "benches/static_pins.spice"}
    for relative, absolute in includes.items():
        if f".include {relative}" not in body:
            raise SystemExit(f"model: benches/ota.sp no longer includes {relative}")
        body = body.replace(f".include {relative}", f".include {absolute}")
    return body


def noise_deck(header, netlist, vdd):
    """The ota bench's circuit: integrating-phase output noise of each amplifier at each sel, and supply coupling."""
    body = ota_circuit()
    # give the supply and the input an AC value each, the input's for .noise to refer to
    changes = {"vdd vdd 0 {vdd}": "vdd vdd 0 dc {vdd} ac {supply_ac}\n.param supply_ac=0 input_ac=1",
             "vinput input_source 0 0.9": "vinput input_source 0 dc 0.9 ac {input_ac}"}
    for line, replacement in changes.items():
        if line not in body:
            raise SystemExit(f"model: the ota bench's circuit no longer holds '{line}'")
        body = body.replace(line, replacement)
    lines = ["MAYTAP amplifier noise and supply coupling", f".include {header}", f".param vdd={vdd}", f".include {netlist}",
             body, ".control"]
    for sel in range(4):
        for amplifier in (1, 2):
            lines += [f"alterparam sel={sel}", f"alterparam amplifier={amplifier}", "alterparam state=1", "reset",
                      f"noise v(o{amplifier}p,o{amplifier}n) vinput dec 10 1e3 1e10",
                      f"echo \"noise_sel{sel}_int{amplifier} = $&onoise_total\""]
    lines += ["alterparam sel=3", "alterparam amplifier=1", "alterparam state=1", "alterparam supply_ac=1",
              "alterparam input_ac=0", "reset",
              "ac lin 1 1e3 1e3", "let coupling = mag(v(o1p) - v(o1n))", "echo \"supply_coupling = $&coupling\"",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, output=None):
    """Run one deck and return its log; any ngspice error ends the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    if output:
        (folder / output).unlink(missing_ok=True)
    print(f"model: running {name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"model: {name} took {seconds:.1f} s of CPU time")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or any(
              sign in line for sign in ("simulation(s) aborted", "Timestep too small", "no such command", "Undefined parameter",
                                        "Unable to open", "parameters for subcircuit", "line, ignored"))]
    if done.returncode != 0 or failed or (output and not (folder / output).exists()):
        raise SystemExit(f"model: {name} failed ({failed[:2] or done.returncode}); see {folder / (name + '.log')}")
    return log


def read_table(path, columns):
    """Value columns of a wrdata file with this many traces."""
    if not Path(path).exists():
        raise SystemExit(f"model: {path} is missing, so its deck wrote no table")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"model: {path} holds a line that is no row of numbers ({error})") from None
    if table.shape[1] != 2 * columns or len(table) < 3:
        raise SystemExit(f"model: {path} holds {table.shape[1] // 2} traces in {len(table)} rows, not {columns} traces")
    if not np.all(np.isfinite(table)):
        raise SystemExit(f"model: {path} holds values that are not finite")
    return table[:, 0], table[:, 1::2].T


def gain_curves(path):
    """Incremental gain against differential output level of each amplifier, from the swept servo."""
    _, (out1, error1, out2, error2) = read_table(path, 4)
    curves = []
    for amplifier, (out, error) in enumerate(((out1, error1), (out2, error2)), start=1):
        levels = (out[1:] + out[:-1]) / 2
        steps = np.diff(error)
        if not np.all(steps > 0):
            raise SystemExit(f"model: amplifier {amplifier}'s input did not rise with its output at every step of the sweep")
        gains = np.diff(out) / steps
        order = np.argsort(levels)
        levels, gains = levels[order], gains[order]
        if not np.all(np.diff(levels) > 0):
            raise SystemExit(f"model: amplifier {amplifier}'s output did not rise with the target at every step")
        if np.ptp(levels) < 0.5:
            raise SystemExit(f"model: amplifier {amplifier}'s output spans only {np.ptp(levels):.3f} V in the sweep")
        curves.append((levels, gains))
    return curves


def step_figures(time, trace, small_at, large_at, small, final_after=FINAL_AFTER):
    """Linear settling time constant from the small step and slew rate from the large one."""
    def window(start):
        return (time >= start) & (time <= start + final_after)

    part = window(small_at)
    t, v = time[part] - small_at, trace[part]
    size = v[-1] - v[0]
    if abs(size) < 0.3 * abs(small):
        raise SystemExit(f"model: the small step moved the output by {size * 1e3:.2f} mV, not about {small * 1e3:.0f} mV")
    left = np.abs((v[-1] - v) / size)
    fit = (left < 0.3) & (left > 0.01)
    first = np.argmax(fit)
    fit[:first] = False
    fit[first + np.argmax(~fit[first:]) if not fit[first:].all() else len(fit):] = False
    if fit.sum() < 4:
        raise SystemExit("model: the small step settles too fast or too slowly to fit a time constant")
    slope, _ = np.polyfit(t[fit], np.log(left[fit]), 1)
    if not slope < 0:
        raise SystemExit("model: the small step does not settle")
    tau = -1 / slope

    part = window(large_at)
    t, v = time[part], trace[part]
    spacing = 10  # 1 ns on the 0.1 ns grid
    slopes = np.abs(v[spacing:] - v[:-spacing]) / (t[spacing:] - t[:-spacing])
    return tau, float(slopes.max()), float(abs(v[-1] - v[0]))


def parse_noise(log):
    """Integrated output noise of each amplifier at each sel, and the supply coupling of integrator 1."""
    noise = [[0.0] * 4, [0.0] * 4]
    for sel in range(4):
        for amplifier in (1, 2):
            found = re.findall(rf"(?m)^noise_sel{sel}_int{amplifier} = (\S+)\s*$", log)
            if len(found) != 1:
                raise SystemExit(f"model: noise of sel {sel} amplifier {amplifier}: {len(found)} values printed, not one")
            noise[amplifier - 1][sel] = number(found[0], f"noise of sel {sel} amplifier {amplifier}") ** 2
    found = re.findall(r"(?m)^supply_coupling = (\S+)\s*$", log)
    if len(found) != 1:
        raise SystemExit(f"model: supply coupling: {len(found)} values printed, not one")
    return noise, number(found[0], "supply coupling")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"model: {what}: {text} is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise SystemExit(f"model: {what}: {value} is out of range")
    return value


def block_parameters(folder, drawn, tag, vdd, temp, with_noise, header=None, netlist=None, units=None):
    """Amplifier parameters at one condition, from the gain, settling and (with_noise) noise decks."""
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    simulate(folder, f"gain_{tag}", gain_deck(header, netlist, vdd, temp, units), "gain.txt")
    (folder / "gain.txt").rename(folder / f"gain_{tag}.txt")
    curves = gain_curves(folder / f"gain_{tag}.txt")
    simulate(folder, f"settle_{tag}", settle_deck(drawn, header, netlist, vdd, temp, units=units), "settle.txt")
    (folder / "settle.txt").rename(folder / f"settle_{tag}.txt")
    time, traces = read_table(folder / f"settle_{tag}.txt", 2)
    noise, coupling = [[0.0] * 4, [0.0] * 4], 0.0
    if with_noise:
        noise, coupling = parse_noise(simulate(folder, f"noise_{tag}", noise_deck(header, netlist, vdd)))

    amplifiers = []
    for index, ((levels, gains), trace) in enumerate(zip(curves, traces)):
        tau, slew, large = step_figures(time, trace, SMALL_AT, LARGE_AT, SMALL_STEP_V)
        amplifier = model.Amplifier(levels.tolist(), gains.tolist(), tau, slew, noise[index])
        low, high = amplifier.swing()
        centre = amplifier.gain_at(0.0)
        edge = min(amplifier.gain_at(0.9), amplifier.gain_at(-0.9))
        print(f"model: {tag}: amplifier {index + 1}: gain {20 * math.log10(centre):.1f} dB at 0 V, "
              f"{20 * math.log10(edge):.1f} dB at 0.9 V differential, swing {low:+.3f} to {high:+.3f} V, "
              f"tau {tau * 1e9:.2f} ns, slew {slew / 1e6:.0f} V/us over a {large:.3f} V step")
        if with_noise:
            print(f"model: {tag}: amplifier {index + 1}: integrating-phase output noise (estimate) "
                  + ", ".join(f"sel {sel} {math.sqrt(value) * 1e6:.1f} uV rms" for sel, value in enumerate(noise[index])))
        amplifiers.append(amplifier)
    if with_noise:
        print(f"model: {tag}: supply coupling of integrator 1 {coupling:.3g} V/V at 1 kHz")
    return model.Blocks(tuple(amplifiers), temp, coupling)


def corner_blocks(folder, header, netlist, vdd, temp, with_noise=False):
    """The model's blocks at a corner, from the block decks run in folder through this header and netlist.

    A bench that compares the model with a transient asks for no noise, because the transient holds none, and
    gets blocks without kT/C as well.
    """
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SystemExit(f"model: {path} is missing, so the block decks have no models or cells")
    drawn = design.load(ROOT / "build/design/maytap_design.json")
    units = missing_units(Path(folder), netlist)
    blocks = block_parameters(Path(folder), drawn, "corner", vdd, temp, with_noise, str(header), str(netlist), units)
    return blocks if with_noise else dataclasses.replace(blocks, thermal=False)


def missing_units(folder, netlist, source=UNITS):
    """A file in folder with the unit capacitor cells that the netlist lacks, or None when it lacks none.

    A netlist that holds the extracted first integrator carries no capnet1 and so none of its units, which the
    block decks instance one by one.
    """
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    if not Path(source).is_file():
        raise SystemExit(f"model: {source} is missing; run make design")
    cells = re.findall(r"(?ims)^(\.subckt\s+(\S+).*?^\.ends\b[^\n]*)", Path(source).read_text())
    if not cells:
        raise SystemExit(f"model: {source} holds no unit capacitor cells")
    lacking = [body for body, name in cells if name.lower() not in defined]
    if not lacking:
        return None
    path = folder / "block_units.spice"
    path.write_text(f"* unit capacitor cells from {source} that the netlist lacks\n" + "\n".join(lacking) + "\n")
    print(f"model: {len(lacking)} unit capacitor cells come from {source}, since the netlist lacks them")
    return str(path)


def trim_code(drawn, blocks, cap_corner):
    """The project's trim procedure on the model's open ring at the four angles."""
    rings = [model.ring_frequency(drawn, sel, design.TRIM_NOMINAL, blocks, cap_corner) for sel in range(len(design.ANGLES))]
    for sel, frequency in enumerate(rings):
        print(f"model: trim condition: sel {sel} rings at {frequency:.1f} Hz ({(frequency / drawn['angles'][sel]['notch_hz'] - 1) * 100:+.3f}%)")
    result = trim.choose_code(rings, design.TRIM_NOMINAL, drawn["trim_table"])
    print(f"model: common gB error {result.common_error * 100:+.3f}%, code {result.code}")
    if not result.in_range:
        print(f"model: {result.note}")
    return result.code


def records(drawn, sel, code, blocks, cap_corner):
    """SNDR of the tone record and the in-band noise rise with the interferer, at one angle."""
    notch = drawn["angles"][sel]["notch_hz"]
    k = measure.prime_bin(notch, SAMPLES, design.SAMPLE_RATE)
    tone = model.tone_input(TONE_DBFS, k, SAMPLES, LEAD)
    bits, first, second = model.simulate(drawn, sel, code, tone, blocks, cap_corner, SEED)
    bits = bits[LEAD:]
    sndr = model.sndr_db(drawn, sel, bits, k)
    _, quiet = model.in_band(drawn, sel, bits, [k])

    interferer = measure.prime_bin(notch + INTERFERER_OFFSET_HZ, SAMPLES, design.SAMPLE_RATE)
    both = tone + model.tone_input(TONE_DBFS, interferer, SAMPLES, LEAD)
    loud, first_loud, second_loud = model.simulate(drawn, sel, code, both, blocks, cap_corner, SEED)
    _, noisy = model.in_band(drawn, sel, loud[LEAD:], [k])
    rise = 10 * math.log10(noisy / quiet)
    peaks = [np.abs(trace[LEAD:]).max() * design.FULL_SCALE_V for trace in (first, second, first_loud, second_loud)]
    print(f"model: sel {sel}: tone bin {k}, SNDR {sndr:.2f} dB with the noise estimate, interferer bin {interferer}, noise rise {rise:+.2f} dB, "
          f"peaks {peaks[0]:.3f} and {peaks[1]:.3f} V, with the interferer {peaks[2]:.3f} and {peaks[3]:.3f} V")
    return sndr, rise


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    drawn = design.load(ROOT / "build/design/maytap_design.json")
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {corner_temp:g} C, {corner_vdd:g} V, capacitors {cap_corner}")

    # block parameters at the trim condition and at the corner
    corner = block_parameters(folder, drawn, "corner", corner_vdd, corner_temp, with_noise=True)
    if corner_temp == TRIM_TEMP and corner_vdd == TRIM_VDD:
        at_trim = corner
    else:
        at_trim = block_parameters(folder, drawn, "trim", TRIM_VDD, TRIM_TEMP, with_noise=False)

    # trim on the model's ring, then the records at the corner
    code = trim_code(drawn, at_trim, cap_corner)
    print("model: records hold the kT/C and amplifier noise as an estimate from .noise, since ngspice has no "
          "periodic noise analysis")
    figures = [records(drawn, sel, code, corner, cap_corner) for sel in range(len(design.ANGLES))]
    worst_sel, sndr = model.lowest([figure[0] for figure in figures])
    rise_sel, rise = model.highest([figure[1] for figure in figures])
    print(f"model: worst SNDR at sel {worst_sel}, largest noise rise at sel {rise_sel}")
    print(f"trim_code = {code}")
    print(f"sndr_db = {sndr:.4f}")
    print(f"interferer_rise_db = {rise:.4f}")


if __name__ == "__main__":
    main()
