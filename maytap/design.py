"""MAYTAP loop design"""

import argparse
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from maytap import measure, model
from maytap.model import Loop, run_loop

SAMPLE_RATE = 4e6
FULL_SCALE_V = 0.9  # differential peak of a 0 dBFS sine, and of the DAC step
ANGLES = (math.pi / 8, math.pi / 6, math.pi / 4, math.pi / 3)
NTF_PEAK = 1.5
SWING_LIMIT_V = 0.5  # either integrator, -6 dBFS tone at the notch
SWING_TARGET_V = 0.42  # scaling aim, leaves room for rounding the counts
SWING_FLOOR_V = 0.25  # integrator 2 keeps the comparator input this large
KICK_SWING_V = 0.35

# cap_mim_m3_1: C = 2 fF/um^2 (w + 0.15)(l + 0.15) at the typical corner
MIM_DENSITY = 2e-15
MIM_GROWTH_UM = 0.15
UNIT_SIDE_UM = 4.85
TRIM_SIDE_UM = 1.43
BOTTOM_PLATE_FRACTION = 0.04  # met3 to substrate, estimate until extraction
TRIM_BITS = 5
TRIM_NOMINAL = 16

# bias outputs of a started cell at each corner, loaded by the amplifiers' bias diodes (startup bench of
# bba5c3e, schematic); ib2 has three of ib1's four mirror units, and the divider sets vcm at the midpoint of
# the reference and vcmi one eighth of the reference above refn
BIAS_REFERENCE_A = {"tt": 10.28e-6, "ss_cold": 7.89e-6, "ff_hot": 14.20e-6}
BIAS_IB2_RATIO = 0.75
BIAS_WINDOW = 0.15
VCM_V = 0.9
VCMI_V = 0.5625
LEVEL_WINDOW_V = 0.01


def bias_targets(corner):
    """Expected current or level of each bias output, with its window, at one corner."""
    ib1 = BIAS_REFERENCE_A[corner]
    return {"ib1": (ib1, BIAS_WINDOW * ib1), "ib2": (BIAS_IB2_RATIO * ib1, BIAS_WINDOW * BIAS_IB2_RATIO * ib1),
            "vcm": (VCM_V, LEVEL_WINDOW_V), "vcmi": (VCMI_V, LEVEL_WINDOW_V)}

# Comparator input below which a decision against sign(x2) is no fault. The resolution is the smallest step
# that its own bench decides right at tt, ss_cold and ff_hot. The offset is the worst over eight mismatch
# samples at tt, -23.8 mV read to within the ramp's 0.5 mV step (scratch runs of 3879092's maytap_comp_tb,
# schematic, seeds 1 to 8).
COMPARATOR_RESOLUTION_V = 1e-3
COMPARATOR_OFFSET_V = 24.3e-3

SEARCH_CI1 = range(22, 35)
SEARCH_CI2 = range(20, 49)
LEAST_B2_UNITS = 6  # keeps the pole radius within a few percent after rounding
SEARCH_SPREAD = 1e-3
SEARCH_COMMON = 5e-3  # the trim capacitor size takes up the common error
SEGMENTS = 4


def mim_capacitance(side_um):
    return MIM_DENSITY * (side_um + MIM_GROWTH_UM) ** 2


UNIT_F = mim_capacitance(UNIT_SIDE_UM)
TRIM_F = mim_capacitance(TRIM_SIDE_UM)


def dbfs_to_volts(dbfs):
    """Differential peak input voltage of a sine at this level."""
    return FULL_SCALE_V * 10 ** (dbfs / 20)


def dbfs_to_amplitude(dbfs):
    """Amplitude of the same sine in the +-1 bitstream."""
    return 10 ** (dbfs / 20)


def amplitude_to_dbfs(amplitude):
    if amplitude <= 0:
        raise ValueError(f"amplitude {amplitude} has no level in dBFS")
    return 20 * math.log10(amplitude)


def notch_hz(angle):
    return angle * SAMPLE_RATE / (2 * math.pi)


def angle_of_gb(gb):
    """Zero angle of the lossless resonator: 2 - gB = 2 cos(theta)."""
    if not 0 < gb < 4:
        raise ValueError(f"gB = {gb} puts the zeros off the unit circle")
    return math.acos(1 - gb / 2)


def ntf_peak(radius, angle, points=8193):
    z = np.exp(1j * np.linspace(0, math.pi, points))
    numerator = 1 - 2 * math.cos(angle) / z + z ** -2
    denominator = 1 - 2 * radius * math.cos(angle) / z + radius ** 2 * z ** -2
    return float(np.abs(numerator / denominator).max())


def pole_radius(angle, peak=NTF_PEAK):
    """Radius of poles at the zero angle that gives this out-of-band NTF peak."""
    low, high = 0.0, 0.999
    for _ in range(50):
        middle = (low + high) / 2
        if ntf_peak(middle, angle) > peak:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def ideal_loop(angle, g=1.0, peak=NTF_PEAK):
    """Coefficients that put the NTF poles at the zero angle and give 0 dB STF at the notch."""
    radius = pole_radius(angle, peak)
    gb = 2 - 2 * math.cos(angle)
    b2 = 1 - radius ** 2
    g_b1 = (1 - radius) * (2 * math.cos(angle) - 1 - radius)
    z = np.exp(1j * angle)
    g_a1 = abs(1 - 2 * radius * math.cos(angle) / z + radius ** 2 / z ** 2)
    return Loop(g=g, B=gb / g, a1=g_a1 / g, b1=g_b1 / g, b2=b2)


def realised_ntf_peak(loop, quantizer_gain, points=8193):
    """NTF peak with the comparator taken as a gain, the one that the unscaled design assumed."""
    z = np.exp(1j * np.linspace(0, math.pi, points))
    numerator = 1 - (2 - loop.gb) / z + z ** -2
    feedback = quantizer_gain * (loop.g * loop.b1 + loop.b2)
    denominator = 1 - (2 - loop.gb - feedback) / z + (1 - quantizer_gain * loop.b2) * z ** -2
    return float(np.abs(numerator / denominator).max())


def tone_swings(loop, angle, dbfs=-6.0, samples=8192, settle=1024):
    """Peak integrator outputs in volts differential, tone at the notch."""
    u = dbfs_to_amplitude(dbfs) * np.sin(angle * np.arange(samples))
    _, first, second = run_loop(loop, u)
    return FULL_SCALE_V * np.abs(first[settle:]).max(), FULL_SCALE_V * np.abs(second[settle:]).max()


def kick_swings(loop, kick, cycles=400):
    """Peak outputs of the open resonator after a kick of this size (full-scale units)."""
    x1, x2 = -kick, 0.0
    peak1 = peak2 = abs(x1)
    for _ in range(cycles):
        x2 = x2 + loop.g * x1
        x1 = x1 - loop.B * x2
        peak1, peak2 = max(peak1, abs(x1)), max(peak2, abs(x2))
    return FULL_SCALE_V * peak1, FULL_SCALE_V * peak2


def integrating_units(ci1_units, code):
    """Integrator 1 feedback capacitance in units, trim code included."""
    return ci1_units + code * TRIM_F / UNIT_F


def search_counts():
    """Unit counts whose realised gB errors are small and spread least over the four angles.

    For each angle g is bounded by the swing of integrator 2, because it sets the scale of x2
    against x1, so only (Cg, CB) pairs inside that window are tried.
    """
    references = []
    for angle in ANGLES:
        reference = ideal_loop(angle)
        swing1, swing2 = tone_swings(reference, angle)
        references.append((angle, reference, swing1, swing2))

    best = None
    for ci1 in SEARCH_CI1:
        effective = integrating_units(ci1, TRIM_NOMINAL)
        for ci2 in SEARCH_CI2:
            candidates = []
            for index, (angle, reference, swing1, swing2) in enumerate(references):
                g_high = swing1 / swing2
                g_low = g_high * SWING_FLOOR_V / SWING_TARGET_V
                target = 2 - 2 * math.cos(angle)
                scale1 = SWING_TARGET_V / swing1
                for cg in range(1, 2 * ci2):
                    g = cg / ci2
                    if not g_low <= g <= g_high or g * scale1 * reference.b2 * ci2 < LEAST_B2_UNITS:
                        continue
                    for cb in {math.floor(target / g * effective), math.ceil(target / g * effective)}:
                        if cb >= 1:
                            candidates.append((g * cb / effective / target - 1, index, cg, cb))
            chosen = _tightest_choice(candidates)
            if chosen is None:
                continue
            errors = [item[0] for item in chosen]
            spread = max(errors) - min(errors)
            common = abs(sum(errors) / len(errors))
            units = ci1 + ci2 + max(item[3] for item in chosen) + max(item[2] for item in chosen)
            feasible = spread <= SEARCH_SPREAD and common <= SEARCH_COMMON
            key = (not feasible, units if feasible else spread, spread)
            if best is not None and key >= best[0]:
                continue
            if feasible and not _swings_fit(ci1, ci2, sorted(chosen, key=lambda item: item[1]), references):
                continue
            best = (key, ci1, ci2, chosen)
    if best is None or best[0][0]:
        raise RuntimeError("no unit counts keep the gB spread and common error within the search limits")
    _, ci1, ci2, chosen = best
    return ci1, ci2, sorted(chosen, key=lambda item: item[1]), references


def _count_angles(ci1, ci2, chosen, references):
    """Rounded counts of every coefficient at each angle."""
    effective = integrating_units(ci1, TRIM_NOMINAL)
    angles = []
    for (angle, reference, swing1, _), (error, _, cg, cb) in zip(references, chosen):
        scale1 = SWING_TARGET_V / swing1
        scale2 = cg / ci2 * scale1
        cb1 = round(scale1 * reference.b1 * effective)
        angles.append({"angle": angle, "notch_hz": notch_hz(angle), "cg": cg, "cb": cb,
                       "ca1": max(1, round(scale1 * reference.a1 * effective)), "cb1": abs(cb1), "cross": int(cb1 < 0),
                       "cb2": max(1, round(scale2 * reference.b2 * ci2)), "gb_error": error, "scale1": scale1})

    return angles


def _swings_fit(ci1, ci2, chosen, references):
    for entry in _count_angles(ci1, ci2, chosen, references):
        if max(tone_swings(realised_loop(ci1, ci2, entry, TRIM_NOMINAL), entry["angle"], samples=4096)) > SWING_LIMIT_V:
            return False
    return True


def _tightest_choice(candidates):
    """One candidate of every angle, with the least spread of errors whose mean stays near zero."""
    by_angle = [sorted(item for item in candidates if item[1] == index) for index in range(len(ANGLES))]
    if not all(by_angle):
        return None
    best = None
    for low, *_ in sorted(candidates):
        chosen = []
        for items in by_angle:
            above = [item for item in items if item[0] >= low]
            if not above:
                return best[1] if best else None
            chosen.append(above[0])
        errors = [item[0] for item in chosen]
        if abs(sum(errors) / len(errors)) > SEARCH_COMMON:
            continue
        spread = max(errors) - min(errors)
        if best is None or spread < best[0]:
            best = (spread, chosen)
    return best[1] if best else None


def segments(counts):
    """Thermometer segments of one switched array: sizes, and the segments each angle enables.

    Equal counts leave an empty segment, which keeps its switches so that every array has the same form.
    """
    levels = sorted(set(counts))
    sizes = [levels[0]] + [high - low for low, high in zip(levels, levels[1:])]
    sizes += [0] * (SEGMENTS - len(sizes))
    enables = [[1 if index < levels.index(count) + 1 else 0 for index in range(SEGMENTS)] for count in counts]
    return sizes, enables


def build():
    ci1, ci2, chosen, references = search_counts()
    effective = integrating_units(ci1, TRIM_NOMINAL)
    angles = _count_angles(ci1, ci2, chosen, references)

    for entry in angles:
        loop = realised_loop(ci1, ci2, entry, TRIM_NOMINAL)
        entry["loop"] = dataclasses.asdict(loop)
        entry["swing1_v"], entry["swing2_v"] = tone_swings(loop, entry["angle"])
        entry["ntf_peak"] = realised_ntf_peak(loop, 1 / (loop.g * entry["scale1"]))

    kick = 1
    while kick_size_fits(kick + 1, ci1, ci2, angles):
        kick += 1
    for entry, (peak1, peak2) in zip(angles, [kick_swings(realised_loop(ci1, ci2, entry, TRIM_NOMINAL), kick / effective) for entry in angles]):
        entry["kick_swing1_v"], entry["kick_swing2_v"] = peak1, peak2

    arrays = {}
    for key in ("ca1", "cb1", "cb", "cg", "cb2"):
        sizes, enables = segments([entry[key] for entry in angles])
        arrays[key] = {"sizes": sizes, "enables": enables}

    errors = [entry["gb_error"] for entry in angles]
    return {
        "generator": "maytap/design.py",
        "sample_rate_hz": SAMPLE_RATE,
        "full_scale_v": FULL_SCALE_V,
        "ntf_peak": NTF_PEAK,
        "unit_f": UNIT_F,
        "unit_side_um": UNIT_SIDE_UM,
        "trim_f": TRIM_F,
        "trim_side_um": TRIM_SIDE_UM,
        "trim_nominal": TRIM_NOMINAL,
        "trim_bits": TRIM_BITS,
        "ci1": ci1,
        "ci2": ci2,
        "kick": kick,
        "gb_spread": max(errors) - min(errors),
        "angles": angles,
        "arrays": arrays,
        "trim_table": trim_table(ci1),
    }


def kick_size_fits(kick, ci1, ci2, angles):
    effective = integrating_units(ci1, TRIM_NOMINAL)
    swings = [kick_swings(realised_loop(ci1, ci2, entry, TRIM_NOMINAL), kick / effective) for entry in angles]
    return max(max(pair) for pair in swings) <= KICK_SWING_V


def realised_loop(ci1, ci2, entry, code):
    """Normalised coefficients of the drawn capacitor counts at one trim code."""
    drawn = {"ci1": ci1, "ci2": ci2, "angles": [entry], "trim_side_um": TRIM_SIDE_UM, "unit_side_um": UNIT_SIDE_UM}
    return model.realised_loop(drawn, 0, code)


def trim_table(ci1):
    """gB scale factor of each code against code 16."""
    nominal = integrating_units(ci1, TRIM_NOMINAL)
    return [nominal / integrating_units(ci1, code) for code in range(2 ** TRIM_BITS)]


def units_netlist(design, estimates=True):
    """One subcircuit per array segment, a separate instance per unit for mismatch."""
    lines = ["* MAYTAP capacitor arrays, written by maytap/design.py; do not edit", ""]
    if not estimates:
        lines[0] = "* MAYTAP capacitor arrays as drawn, without estimated parasitics, written by maytap/design.py; do not edit"
    def array(name, count, side=UNIT_SIDE_UM, capacitance=UNIT_F):
        lines.append(f".subckt maytap_{name} top bottom vss")
        for index in range(count):
            lines.append(f"XC{index} top bottom sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} MF=1 m=1")
        if count and estimates:
            parasitic = BOTTOM_PLATE_FRACTION * count * capacitance
            lines.append(f"Cbottom bottom vss {parasitic * 1e15:.4g}f $ estimated bottom-plate parasitic")
        lines.append(f".ends maytap_{name}")
        lines.append("")

    array("ci1", design["ci1"])
    array("ci2", design["ci2"])
    array("kick", design["kick"])
    for key, entry in design["arrays"].items():
        for index, size in enumerate(entry["sizes"]):
            array(f"{key}_s{index + 1}", size)
    for bit in range(TRIM_BITS):
        array(f"trim{bit}", 2 ** bit, TRIM_SIDE_UM, TRIM_F)
    return "\n".join(lines)


def enables_header(design):
    """Segment enables and DAC sign for each angle, for the control logic."""
    lines = ["// MAYTAP segment enables, written by maytap/design.py; do not edit", ""]
    for key, entry in design["arrays"].items():
        for sel, bits in enumerate(entry["enables"]):
            word = "".join(str(bit) for bit in reversed(bits))
            lines.append(f"localparam logic [{SEGMENTS - 1}:0] EN_{key.upper()}_SEL{sel} = {SEGMENTS}'b{word};")
    word = "".join(str(entry["cross"]) for entry in reversed(design["angles"]))
    lines.append(f"localparam logic [3:0] CROSS_BY_SEL = 4'b{word};")
    return "\n".join(lines) + "\n"


TONE_RECORD = 256


def bench_parameters(design):
    """Per-angle figures that the decks need, as SPICE parameters."""
    lines = ["* MAYTAP bench parameters, written by maytap/design.py; do not edit"]
    bins = [measure.coherent_bin(entry["notch_hz"], TONE_RECORD, SAMPLE_RATE) for entry in design["angles"]]
    lines.append(".param " + " ".join(f"tone_bin{sel}={k}" for sel, k in enumerate(bins)))
    lines.append(f".param tone_record={TONE_RECORD} sample_rate={SAMPLE_RATE:g} full_scale={FULL_SCALE_V:g}")
    for key, entry in design["arrays"].items():
        words = [sum(bit << index for index, bit in enumerate(bits)) for bits in entry["enables"]]
        lines.append(".param " + " ".join(f"enable_{key}_sel{sel}={word}" for sel, word in enumerate(words)))
    lines.append(".param " + " ".join(f"cross_sel{sel}={entry['cross']}" for sel, entry in enumerate(design["angles"])))
    lines.append(".param " + " ".join(f"a1_sel{sel}={entry['ca1'] / integrating_units(design['ci1'], TRIM_NOMINAL):.6g}"
                                      for sel, entry in enumerate(design["angles"])))
    return "\n".join(lines) + "\n"


def load(path="build/design/maytap_design.json"):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make design' first")
    return json.loads(path.read_text())


def main():
    parser = argparse.ArgumentParser(description="Compute the MAYTAP coefficients and capacitor counts")
    parser.add_argument("--out", default="build/design")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    print("design: searching unit counts")
    design = build()
    (out / "maytap_design.json").write_text(json.dumps(design, indent=1) + "\n")
    (out / "maytap_units.spice").write_text(units_netlist(design))
    (out / "maytap_units_drawn.spice").write_text(units_netlist(design, estimates=False))
    (out / "maytap_enables.svh").write_text(enables_header(design))
    (out / "maytap_params.spice").write_text(bench_parameters(design))

    print(f"design: Ci1 {design['ci1']} units, Ci2 {design['ci2']} units, kick {design['kick']} units, "
          f"unit {design['unit_f'] * 1e15:.2f} fF, trim step {design['trim_f'] * 1e15:.2f} fF")
    for sel, entry in enumerate(design["angles"]):
        print(f"design: sel {sel} Cg {entry['cg']} CB {entry['cb']} Ca1 {entry['ca1']} Cb1 {'-' if entry['cross'] else '+'}{entry['cb1']} "
              f"Cb2 {entry['cb2']} gB error {entry['gb_error'] * 100:+.3f}% swings {entry['swing1_v']:.3f} {entry['swing2_v']:.3f} V "
              f"NTF peak {entry['ntf_peak']:.2f}")
    print(f"design: gB spread {design['gb_spread'] * 100:.3f}%")


if __name__ == "__main__":
    main()
