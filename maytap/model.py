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


def loop_factor(loop_gain):
    """Charge-transfer gain of an SC integrator whose amplifier loop gain is T.

    T = A Cf / (Cf + Cin + Cp) holds the amplifier gain and every capacitor on the summing node,
    and each coefficient of the integrator scales by T / (1 + T).
    """
    if math.isinf(loop_gain):
        return 1.0
    if not loop_gain > 0:
        raise ValueError(f"loop gain {loop_gain} is not a gain")
    return loop_gain / (1 + loop_gain)


def notch_hz(design, sel, code, cap_corner="typ", loop_gains=(math.inf, math.inf)):
    """Resonator frequency of the drawn capacitors, with each integrator's finite loop gain.

    The LDI resonator rings at 2 - g B = 2 cos(theta), and g B scales with both integrators'
    charge-transfer gains.
    """
    gb = realised_loop(design, sel, code, cap_corner).gb
    gb *= loop_factor(loop_gains[0]) * loop_factor(loop_gains[1])
    return math.acos(1 - gb / 2) * design["sample_rate_hz"] / (2 * math.pi)


def tone_input(dbfs, k, samples, settle=0):
    """Coherent sine in full-scale units, with a settling lead-in of the same tone."""
    n = np.arange(settle + samples)
    return 10 ** (dbfs / 20) * np.sin(2 * math.pi * k * (n - settle) / samples)
