"""MAYTAP behavioural model"""

import dataclasses
import math

import numpy as np

from maytap import measure

# cap_mim_m3_1 edge growth at each capacitor corner of the kit, in um
MIM_GROWTH_UM = {"typ": 0.15, "low": 0.055, "high": 0.245}
MIM_DENSITY = 2e-15  # F/um^2
BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 0.9  # maytap.design.FULL_SCALE_V, repeated here because design imports this module

# Each integrator transfers for half a period less the non-overlap gap and the delayed phase, about 10 ns.
TRANSFER_S = 115e-9

# A node clips where its amplifier's incremental gain falls below this.
CLIP_GAIN = 10.0

# Summing-node wiring of each integrator: the extracted load of the first and the schematic estimate of the second
SUMMING_WIRE_F = (418e-15, 8e-15)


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


@dataclasses.dataclass
class Amplifier:
    """One amplifier as its block benches see it at a corner."""

    levels: list  # differential output (V), rising
    gains: list  # incremental open-loop gain at each level
    tau: float = 0.0  # linear settling time constant in its integrating phase (s)
    slew: float = math.inf  # differential slew rate (V/s)
    noise_v2: list = dataclasses.field(default_factory=lambda: [0.0] * 4)  # integrating-phase output noise by sel (V^2)

    def __post_init__(self):
        levels, gains = np.asarray(self.levels, dtype=float), np.asarray(self.gains, dtype=float)
        if levels.ndim != 1 or len(levels) < 2 or levels.shape != gains.shape:
            raise ValueError("an amplifier needs a gain at each of two output levels or more")
        if not (np.all(np.isfinite(levels)) and np.all(np.diff(levels) > 0)):
            raise ValueError("the output levels must be finite and rising")
        if np.any(np.isnan(gains)) or np.any(gains <= 0):
            raise ValueError("every gain must be a positive number")
        if not (self.tau >= 0 and self.slew > 0 and len(self.noise_v2) == 4 and all(n >= 0 for n in self.noise_v2)):
            raise ValueError("settling time constant, slew rate or noise out of range")

    def gain_at(self, level_v):
        return float(np.interp(level_v, self.levels, self.gains))

    def swing(self):
        """Lowest and highest differential output (V) between which the gain stays at CLIP_GAIN or more."""
        levels, gains = np.asarray(self.levels, dtype=float), np.asarray(self.gains, dtype=float)
        centre = int(np.argmin(np.abs(levels)))
        if gains[centre] < CLIP_GAIN:
            raise ValueError(f"a gain of {gains[centre]:.3g} at {levels[centre]:+.3f} V is no amplifier")
        low = high = centre
        while high + 1 < len(levels) and gains[high + 1] >= CLIP_GAIN:
            high += 1
        while low > 0 and gains[low - 1] >= CLIP_GAIN:
            low -= 1
        return float(levels[low]), float(levels[high])


def ideal_amplifier():
    return Amplifier(levels=[-10.0, 10.0], gains=[math.inf, math.inf])


@dataclasses.dataclass
class Blocks:
    """Block parameters of one corner."""

    amplifiers: tuple = dataclasses.field(default_factory=lambda: (ideal_amplifier(), ideal_amplifier()))
    temp_c: float = 27.0
    supply_coupling: float = 0.0  # differential volts at x1 per volt on vdd, at low frequency
    thermal: bool = True  # kT/C of the sampling capacitors


def unit_f(design, cap_corner="typ"):
    return MIM_DENSITY * (design["unit_side_um"] + MIM_GROWTH_UM[cap_corner]) ** 2


def summing_ratio(design, sel, code, integrator, cap_corner="typ"):
    """Every capacitance on the summing node over the feedback capacitance, in the integrating phase.

    A trim capacitor that is off keeps its top plate on the summing node, and so does the kick capacitor.
    """
    entry, unit = design["angles"][sel], unit_f(design, cap_corner)
    if integrator == 1:
        feedback = feedback_units(design, code, cap_corner)
        others = entry["ca1"] + entry["cb1"] + entry["cb"] + design["kick"]
        others += (2 ** design["trim_bits"] - 1 - code) * trim_ratio(design, cap_corner)
    else:
        feedback = design["ci2"]
        others = entry["cg"] + entry["cb2"]
    return 1 + (others + SUMMING_WIRE_F[integrator - 1] / unit) / feedback


def sampled_noise_v2(temp_c, sampled_f, feedback_f):
    """Differential kT/C noise that a cycle's sampling leaves on an integrator output (V^2).

    Each side samples kT/C on every input capacitor, whose charge the feedback capacitor takes.
    """
    if not (sampled_f > 0 and feedback_f > 0 and temp_c > -273.15):
        raise ValueError("capacitances and temperature must be physical")
    return 2 * BOLTZMANN * (temp_c + 273.15) * sampled_f / feedback_f ** 2


def sampled_units(design, sel, code, integrator, cap_corner="typ"):
    """Capacitance that samples onto an integrator each cycle, and its feedback capacitance, in units."""
    entry = design["angles"][sel]
    if integrator == 1:
        return entry["ca1"] + entry["cb1"] + entry["cb"], feedback_units(design, code, cap_corner)
    return entry["cg"] + entry["cb2"], design["ci2"]


def thermal_noise_v2(design, sel, code, integrator, cap_corner="typ", temp_c=27.0):
    unit = unit_f(design, cap_corner)
    sampled, feedback = sampled_units(design, sel, code, integrator, cap_corner)
    return sampled_noise_v2(temp_c, sampled * unit, feedback * unit)


def held_fraction(design, sel, code, integrator, cap_corner="typ"):
    """Part of the integrating phase's output noise power that stays in the integrator's state.

    The output carries the amplifier's noise times Cs/Cf, but the charge left on Cf is what the input
    capacitors take away at the end of the phase, Cin/Cf times the summing node's noise.
    """
    sampled, feedback = sampled_units(design, sel, code, integrator, cap_corner)
    return (sampled / feedback / summing_ratio(design, sel, code, integrator, cap_corner)) ** 2


def settle(start, target, tau, slew, time=TRANSFER_S):
    """Output at the end of a transfer from start towards target (full-scale units).

    The amplifier slews until the remaining step is slew * tau, then settles linearly.
    """
    step = (target - start) * FULL_SCALE_V
    size = abs(step)
    if math.isinf(slew) and tau == 0:
        return target
    if tau == 0:
        return target if size <= slew * time else start + math.copysign(slew * time, step) / FULL_SCALE_V
    knee = slew * tau
    if size <= knee:
        return target - (target - start) * math.exp(-time / tau)
    slewing = (size - knee) / slew
    direction = 1.0 if step > 0 else -1.0
    if slewing >= time:
        return start + direction * slew * time / FULL_SCALE_V
    return target - direction * knee * math.exp(-(time - slewing) / tau) / FULL_SCALE_V


class _Stage:
    """One integrator's amplifier, reduced to fast lookups in full-scale units."""

    POINTS = 2001

    def __init__(self, amplifier, ratio, noise_sigma):
        low, high = amplifier.swing()
        self.low, self.high = low / FULL_SCALE_V, high / FULL_SCALE_V
        self.ratio = ratio
        self.tau, self.slew = amplifier.tau, amplifier.slew
        self.ideal_settling = self.tau == 0 and math.isinf(self.slew)
        self.linear_residue = math.exp(-TRANSFER_S / self.tau) if self.tau > 0 else 0.0
        self.knee = self.slew * self.tau / FULL_SCALE_V
        self.noise_sigma = noise_sigma
        grid = np.linspace(self.low, self.high, self.POINTS)
        with np.errstate(divide="ignore"):
            inverse = 1 / np.interp(grid * FULL_SCALE_V, amplifier.levels, amplifier.gains)
        self.origin, self.scale = self.low, (self.POINTS - 1) / (self.high - self.low)
        self.inverse = inverse.tolist()

    def inverse_gain(self, x):
        index = int((x - self.origin) * self.scale + 0.5)
        return self.inverse[min(max(index, 0), self.POINTS - 1)]

    def transfer(self, x, charge):
        """Charge transfer onto the feedback capacitor, then settling and clipping."""
        target = x + charge
        if target > self.high:
            target = self.high
        elif target < self.low:
            target = self.low
        held = 1 + self.inverse_gain(x)
        final = (x * held + charge) / (1 + self.inverse_gain(target) * self.ratio)
        if not self.ideal_settling:
            if abs(final - x) <= self.knee:
                final -= (final - x) * self.linear_residue
            else:
                final = settle(x, final, self.tau, self.slew)
        if final > self.high:
            return self.high
        if final < self.low:
            return self.low
        return final


def stages(design, sel, code, blocks, cap_corner="typ"):
    """Both integrators' stages with their noise in full-scale units (estimate)."""
    built = []
    for integrator, amplifier in zip((1, 2), blocks.amplifiers):
        variance = amplifier.noise_v2[sel] * held_fraction(design, sel, code, integrator, cap_corner)
        if blocks.thermal:
            variance += thermal_noise_v2(design, sel, code, integrator, cap_corner, blocks.temp_c)
        ratio = summing_ratio(design, sel, code, integrator, cap_corner)
        built.append(_Stage(amplifier, ratio, math.sqrt(variance) / FULL_SCALE_V))
    return built


def simulate(design, sel, code, u, blocks=None, cap_corner="typ", seed=1, ripple_v=None, open_loop=False, start=(0.0, 0.0)):
    """Bitstream and integrator states (full-scale units) of the modulator with its block parameters.

    x2[n] = x2[n-1] + g x1[n-1] - b2 v[n-1], and x1[n] = x1[n-1] + a1 u[n] - b1 v[n] - B x2[n], each transfer
    through its amplifier's finite gain at its output level, its settling and its swing limits, with the
    sampled noise (an estimate from .noise and kT/C) and a supply ripple's input-referred term added to x1.
    With open_loop both DACs and the input stay idle and the resonator rings from start.
    """
    blocks = Blocks() if blocks is None else blocks
    loop = realised_loop(design, sel, code, cap_corner)
    first, second = stages(design, sel, code, blocks, cap_corner)
    length = len(u)
    generator = np.random.default_rng(seed)
    noise1 = first.noise_sigma * generator.standard_normal(length)
    noise2 = second.noise_sigma * generator.standard_normal(length)
    drive = loop.a1 * np.asarray(u, dtype=float) + noise1
    # Add each cycle's change of the ripple's term, so that x1 carries the term itself rather than its sum.
    if ripple_v is not None:
        ripple = np.asarray(ripple_v, dtype=float)
        if ripple.shape != (length,):
            raise ValueError(f"{ripple.size} ripple samples for {length} input samples")
        drive = drive + blocks.supply_coupling * np.diff(ripple, prepend=0.0) / FULL_SCALE_V
    g, big_b = loop.g, loop.B
    b1, b2 = (0.0, 0.0) if open_loop else (loop.b1, loop.b2)
    drive, noise2 = drive.tolist(), noise2.tolist()

    x1, x2 = start
    v = 1.0
    bits, states1, states2 = [0.0] * length, [0.0] * length, [0.0] * length
    for n in range(length):
        x2 = second.transfer(x2, g * x1 - b2 * v + noise2[n])
        v = 1.0 if x2 >= 0 else -1.0
        x1 = first.transfer(x1, drive[n] - b1 * v - big_b * x2)
        bits[n], states1[n], states2[n] = v, x1, x2
    return np.array(bits), np.array(states1), np.array(states2)


def ring_frequency(design, sel, code, blocks=None, cap_corner="typ", cycles=None):
    """Ringing frequency of the open resonator after the design's kick, fitted as the ringdown bench fits it."""
    blocks = Blocks() if blocks is None else blocks
    angle = design["angles"][sel]["angle"]
    cycles = cycles or 3 * math.ceil(2 * math.pi / angle)
    quiet = blocks if not blocks.thermal else dataclasses.replace(blocks, thermal=False)
    silent = [dataclasses.replace(amplifier, noise_v2=[0.0] * 4) for amplifier in quiet.amplifiers]
    quiet = dataclasses.replace(quiet, amplifiers=tuple(silent))
    kick = -design["kick"] / feedback_units(design, code, cap_corner)
    _, ring, _ = simulate(design, sel, code, np.zeros(cycles), quiet, cap_corner, open_loop=True, start=(kick, 0.0))
    frequency, _ = measure.ringdown_frequency(ring, design["sample_rate_hz"])
    return frequency


def band_bins(design, sel, samples, band_hz=10e3):
    notch = design["angles"][sel]["notch_hz"]
    width = design["sample_rate_hz"] / samples
    centre = notch / width
    half = band_hz / 2 / width
    return int(math.ceil(centre - half)), int(math.floor(centre + half))


def spectrum(bits):
    window = np.hanning(len(bits))
    return np.abs(np.fft.rfft(np.asarray(bits, dtype=float) * window)) ** 2


def in_band(design, sel, bits, tones, band_hz=10e3):
    """Signal power in the tone bins and noise power in the rest of the band around the notch."""
    power = spectrum(bits)
    low, high = band_bins(design, sel, len(bits), band_hz)
    signal_bins = {k + offset for k in tones for offset in range(-SIGNAL_BINS, SIGNAL_BINS + 1)}
    signal = sum(power[k] for k in signal_bins if low <= k <= high)
    noise = sum(power[k] for k in range(low, high + 1) if k not in signal_bins)
    if not noise > 0:
        raise ValueError("the band holds no noise")
    return signal, noise


SIGNAL_BINS = 2  # a coherent tone under a Hann window fills its bin and one each side


def sndr_db(design, sel, bits, k, band_hz=10e3):
    signal, noise = in_band(design, sel, bits, [k], band_hz)
    if not signal > 0:
        raise ValueError(f"bin {k} holds no tone inside the band")
    return 10 * math.log10(signal / noise)


def lowest(figures):
    """Index and value of the lowest figure."""
    figures = list(figures)
    if not figures or not all(math.isfinite(figure) for figure in figures):
        raise ValueError("no finite figures to take the lowest of")
    index = min(range(len(figures)), key=figures.__getitem__)
    return index, figures[index]


def highest(figures):
    index, value = lowest([-figure for figure in figures])
    return index, -value
