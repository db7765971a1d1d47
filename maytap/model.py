"""MAYTAP behavioural model"""

import dataclasses
import math

import numpy as np

# cap_mim_m3_1 edge growth at each capacitor corner of the kit, in um
MIM_GROWTH_UM = {"typ": 0.15, "low": 0.055, "high": 0.245}


@dataclasses.dataclass
class Loop:
    """Normalised coefficients: states and input in units of full scale (0.9 V differential)."""

    g: float
    B: float
    a1: float
    b1: float
    b2: float

    @property
    def gb(self):
        return self.g * self.B


def run_loop(loop, u):
    """Ideal one-bit loop. Returns the bitstream and both integrator states.

    x2[n] = x2[n-1] + g x1[n-1] - b2 v[n-1]
    v[n]  = sign(x2[n])
    x1[n] = x1[n-1] + a1 u[n] - b1 v[n] - B x2[n]
    """
    x1 = x2 = 0.0
    v = 1.0
    bits, first, second = np.empty(len(u)), np.empty(len(u)), np.empty(len(u))
    for n, sample in enumerate(u):
        x2 = x2 + loop.g * x1 - loop.b2 * v
        v = 1.0 if x2 >= 0 else -1.0
        x1 = x1 + loop.a1 * sample - loop.b1 * v - loop.B * x2
        bits[n], first[n], second[n] = v, x1, x2
    return bits, first, second


def trim_ratio(design, cap_corner="typ"):
    """Trim capacitor over unit capacitor, drawn sizes at a capacitor corner."""
    growth = MIM_GROWTH_UM[cap_corner]
    return ((design["trim_side_um"] + growth) / (design["unit_side_um"] + growth)) ** 2


def feedback_units(design, code, cap_corner="typ"):
    """Integrator 1 feedback capacitance in units: Ci1 and the trim capacitors switched on."""
    return design["ci1"] + code * trim_ratio(design, cap_corner)


def realised_loop(design, sel, code, cap_corner="typ"):
    entry = design["angles"][sel]
    feedback = feedback_units(design, code, cap_corner)
    sign = -1 if entry["cross"] else 1
    return Loop(g=entry["cg"] / design["ci2"], B=entry["cb"] / feedback, a1=entry["ca1"] / feedback,
                b1=sign * entry["cb1"] / feedback, b2=entry["cb2"] / design["ci2"])


def gain_factor(open_loop_gain, input_units, feedback_units):
    """Charge-transfer gain of an SC integrator with a finite amplifier gain."""
    if math.isinf(open_loop_gain):
        return 1.0
    if open_loop_gain <= 0:
        raise ValueError(f"amplifier gain {open_loop_gain} is not a gain")
    return 1 / (1 + (1 + input_units / feedback_units) / open_loop_gain)


def summing_units(design, sel, code, cap_corner="typ"):
    """Capacitance on each summing node while its integrator integrates, in units."""
    entry = design["angles"][sel]
    off_trim = (2 ** design.get("trim_bits", 5) - 1 - code) * trim_ratio(design, cap_corner)
    first = entry["ca1"] + entry["cb1"] + entry["cb"] + design["kick"] + off_trim
    second = entry["cg"] + entry["cb2"]
    return first, second


def notch_hz(design, sel, code, cap_corner="typ", gains=(math.inf, math.inf), extra_units=(0.0, 0.0)):
    """Resonator frequency of the drawn capacitors, with the amplifiers' finite gain.

    The LDI resonator rings at 2 - g B = 2 cos(theta); a finite gain A scales each
    coefficient by 1 / (1 + (1 + Cin / Cf) / A).
    """
    loop = realised_loop(design, sel, code, cap_corner)
    first, second = summing_units(design, sel, code, cap_corner)
    gb = loop.gb
    gb *= gain_factor(gains[0], first + extra_units[0], feedback_units(design, code, cap_corner))
    gb *= gain_factor(gains[1], second + extra_units[1], design["ci2"])
    return math.acos(1 - gb / 2) * design["sample_rate_hz"] / (2 * math.pi)


def tone_input(dbfs, k, samples, settle=0):
    """Coherent sine in full-scale units, with a settling lead-in of the same tone."""
    n = np.arange(settle + samples)
    return 10 ** (dbfs / 20) * np.sin(2 * math.pi * k * (n - settle) / samples)
