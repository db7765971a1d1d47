"""Notch trim procedure"""

import argparse
import dataclasses
import functools
import json
import math
import sys
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from maytap import design, measure, model

# ringdown crossings
RING_PRECISION = 5e-4
RING_RESIDUAL_LIMIT = 1.5  # samples from the fit, where a clean ring stays within one
RING_LEAST_CROSSINGS = 8

# noise minimum
NOISE_SAMPLES = 2 ** 16
NOISE_WINDOW = 0.05  # half width of the fitted band, relative to its centre
TONE_DBFS = -20.0
TONE_PLACEMENT = 0.96  # tone frequency over the nominal notch
TONE_REACH = 8  # bins either side of the tone and of its image that the fit leaves out
TONE_CLEARANCE_DB = 30.0
SPUR_RATIO = 20.0  # over the running median, which a noise bin exceeds about once in a million
SPUR_SPAN = 129
SPUR_REACH = 4  # half the main lobe of the window, in bins
KERNEL_STEP = 0.25
KERNEL_REACH = 4.0
LEAST_DEPTH_DB = 15.0
HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


@dataclasses.dataclass
class Trim:
    code: int
    common_error: float  # relative gB error fitted to every angle at the measured code
    predicted_errors: list  # relative notch error of each angle at the chosen code
    in_range: bool
    note: str = ""


@dataclasses.dataclass
class RingEstimate:
    frequency: float
    precision: float  # relative bound on the frequency error
    crossings: int
    residual: float  # farthest crossing from the fit, in samples


@dataclasses.dataclass
class NoiseEstimate:
    frequency: float
    depth_db: float  # noise on the flanks over the noise at the minimum
    tone_db: float  # tone over the noise around it
    bins: int


class CaptureRefused(ValueError):
    def __init__(self, refusals):
        super().__init__("; ".join(refusals))
        self.refusals = refusals


def gb_of_frequency(frequency, sample_rate=design.SAMPLE_RATE):
    angle = 2 * math.pi * frequency / sample_rate
    if not 0 < angle < math.pi:
        raise ValueError(f"{frequency} Hz is not a notch of a {sample_rate} Hz loop")
    return 2 - 2 * math.cos(angle)


def frequency_of_gb(gb, sample_rate=design.SAMPLE_RATE):
    return design.angle_of_gb(gb) * sample_rate / (2 * math.pi)


def sensitivity(angle):
    """Relative notch shift for a relative gB error."""
    return math.tan(angle / 2) / angle


def common_gb_error(frequencies, angles=design.ANGLES, sample_rate=design.SAMPLE_RATE):
    """One relative gB error that explains the notch errors of every angle, by least squares."""
    if len(frequencies) != len(angles):
        raise ValueError(f"{len(frequencies)} notch frequencies for {len(angles)} angles")
    weights = [sensitivity(angle) for angle in angles]
    errors = [frequency / design.notch_hz(angle) - 1 for frequency, angle in zip(frequencies, angles)]
    return sum(w * e for w, e in zip(weights, errors)) / sum(w * w for w in weights)


def choose_code(frequencies, measured_code=design.TRIM_NOMINAL, table=None, angles=design.ANGLES,
                sample_rate=design.SAMPLE_RATE):
    """The code whose worst predicted notch error over the angles is least."""
    if table is None:
        raise ValueError("the trim table of the drawn capacitors is needed")
    if not 0 <= measured_code < len(table):
        raise ValueError(f"code {measured_code} is outside the table")
    for frequency in frequencies:
        if not (math.isfinite(frequency) and frequency > 0):
            raise ValueError(f"notch frequency {frequency} is not a measurement")
    common = common_gb_error(frequencies, angles, sample_rate)
    measured = [gb_of_frequency(frequency, sample_rate) for frequency in frequencies]

    def errors_at(code):
        scale = table[code] / table[measured_code]
        return [frequency_of_gb(gb * scale, sample_rate) / design.notch_hz(angle) - 1 for gb, angle in zip(measured, angles)]

    code = min(range(len(table)), key=lambda candidate: (max(abs(e) for e in errors_at(candidate)), abs(candidate - measured_code)))
    needed = table[measured_code] / (1 + common)
    in_range = min(table) <= needed <= max(table)
    note = "" if in_range else (f"the gB correction of {-common * 100:+.2f}% is beyond the trim range "
                                f"({(min(table) / table[measured_code] - 1) * 100:+.2f}% to {(max(table) / table[measured_code] - 1) * 100:+.2f}%); end code {code}")
    return Trim(code, float(common), [float(error) for error in errors_at(code)], bool(in_range), note)


def bitstream(values):
    """A capture as a series of +1 and -1. Either 0/1 or -1/+1 coding is taken."""
    try:
        bits = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the capture holds values that are not numbers") from None
    if bits.ndim != 1:
        raise ValueError("the capture is not a single series")
    if bits.size == 0:
        raise ValueError("the capture is empty")
    if not np.all(np.isfinite(bits)):
        raise ValueError(f"the capture holds {np.count_nonzero(~np.isfinite(bits))} values that are not finite")
    levels = set(np.unique(bits).tolist())
    if levels <= {0.0, 1.0}:
        return 2 * bits - 1
    if levels <= {-1.0, 1.0}:
        return bits
    allowed = (-1.0, 1.0) if -1.0 in levels else (0.0, 1.0)
    wrong = np.flatnonzero(~np.isin(bits, allowed))[0]
    raise ValueError(f"the capture holds values other than 0/1 or -1/+1 ({bits[wrong]:g} at sample {wrong})")


def read_capture(path):
    """A capture file of whitespace-separated bits, each token a -1/+1 or a run of 0/1 digits, and # comments."""
    bits = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        for token in line.split("#", 1)[0].split():
            if token in ("-1", "+1"):
                bits.append(int(token))
            elif set(token) <= {"0", "1"}:
                bits.extend(int(digit) for digit in token)
            else:
                wrong = next((character for character in token if character not in "01"), token)
                raise ValueError(f"{path} line {number}: '{wrong}' in '{token[:16]}' is no bit")
    if -1 in bits and 0 in bits:
        raise ValueError(f"{path} mixes 0/1 and -1/+1 coding")
    return bitstream(bits)


def crossing_times(bits):
    """Time of each sign change, halfway between the two samples around it."""
    return np.flatnonzero(bits[1:] != bits[:-1]) + 0.5


def ring_precision(span):
    """Relative frequency error bound of crossings that span this many samples.

    A crossing is known to one sample, so the worst fit is one sample over the span. It is reached when the ring
    lies near a simple fraction of the sample rate, as every nominal notch does, because the crossings then
    repeat on the same samples.
    """
    return 1 / span


def ring_frequency(values, sample_rate=design.SAMPLE_RATE, precision=RING_PRECISION, skip=0):
    """Frequency of an open-loop ring from the crossings of its bitstream.

    Crossing k of K lies at t0 + k h + (-1)^k (d0 + d1 k / K). The half period h is fitted to every crossing.
    The comparator offset delays the crossings of one sign against those of the other, by more as the ring
    decays, and the d terms take that up.
    """
    bits = bitstream(values)[skip:]
    times = crossing_times(bits)
    if len(times) < RING_LEAST_CROSSINGS:
        raise ValueError(f"the capture holds {len(times)} crossings, and a ring needs {RING_LEAST_CROSSINGS} or more")
    span = times[-1] - times[0]
    if ring_precision(span) > precision:
        raise ValueError(f"the crossings span {span:.0f} samples, which gives {ring_precision(span) * 100:.3f}%, "
                         f"and {precision * 100:.3f}% needs {math.ceil(1 / precision)} samples of ring")

    # fit every crossing
    index = np.arange(len(times))
    alternate = (-1.0) ** index
    basis = np.column_stack([np.ones(len(times)), index, alternate, alternate * index / len(times)])
    fit, *_ = np.linalg.lstsq(basis, times, rcond=None)
    residual = float(np.abs(times - basis @ fit).max())
    if residual > RING_RESIDUAL_LIMIT:
        raise ValueError(f"the crossings do not fit one frequency: one lies {residual:.1f} samples from the fit, "
                         f"beyond {RING_RESIDUAL_LIMIT} samples")
    half_period = fit[1]
    return RingEstimate(float(sample_rate / (2 * half_period)), float(ring_precision(span)), len(times), residual)


def harris(samples):
    """Four-term Blackman-Harris window."""
    phase = 2 * math.pi * np.arange(samples) / samples
    return HARRIS[0] - HARRIS[1] * np.cos(phase) + HARRIS[2] * np.cos(2 * phase) - HARRIS[3] * np.cos(3 * phase)


@functools.lru_cache(maxsize=4)
def window_kernel(samples):
    """Offsets in bins and the window's power response at them, summing to one."""
    steps = round(1 / KERNEL_STEP)
    reach = round(KERNEL_REACH * steps)
    response = np.abs(np.fft.fft(harris(samples), steps * samples)) ** 2
    picks = np.arange(-reach, reach + 1)
    return picks / steps, response[picks] / response[picks].sum()


def ntf_power(cosine, cosine_twice, angle, loop, quantizer_gain):
    """|NTF|^2 at the frequencies whose cos(omega) and cos(2 omega) are given, zeros at this angle.

    The numerator 1 - 2 cos(theta) z^-1 + z^-2 has |.|^2 = 4 (cos(omega) - cos(theta))^2. The comparator is taken
    as a gain, and gB follows the zero angle in the denominator 1 - p1 z^-1 + p2 z^-2 too.
    """
    p1 = 2 * math.cos(angle) - quantizer_gain * (loop.g * loop.b1 + loop.b2)
    p2 = 1 - quantizer_gain * loop.b2
    denominator = 1 + p1 ** 2 + p2 ** 2 - 2 * p1 * (1 + p2) * cosine + 2 * p2 * cosine_twice
    return 4 * (cosine - math.cos(angle)) ** 2 / denominator


def spectrum(bits):
    return np.abs(np.fft.rfft(bits * harris(len(bits)))) ** 2


def spur_free(power, bins):
    """The bins left after taking out every spur, with its main lobe, against the running median."""
    low, high = max(bins[0] - SPUR_SPAN, 0), min(bins[-1] + SPUR_SPAN, len(power) - 1)
    segment = power[low:high + 1]
    median = np.median(sliding_window_view(np.pad(segment, SPUR_SPAN // 2, mode="edge"), SPUR_SPAN), axis=1)
    spurs = np.flatnonzero(segment > SPUR_RATIO * median) + low
    keep = np.ones(len(bins), dtype=bool)
    for spur in spurs:
        keep &= np.abs(bins - spur) > SPUR_REACH
    return bins[keep]


class NoiseShape:
    """Expected windowed periodogram of NTF-shaped noise on a set of bins, and its Whittle fit."""

    def __init__(self, loop, quantizer_gain, samples, bins):
        self.loop, self.quantizer_gain, self.samples, self.bins = loop, quantizer_gain, samples, bins
        offsets, self.kernel = window_kernel(samples)
        omega = 2 * math.pi * (bins[:, None] + offsets[None, :]) / samples  # bins stay integers for indexing
        self.cosine, self.cosine_twice = np.cos(omega), np.cos(2 * omega)

    def expected(self, angle):
        return ntf_power(self.cosine, self.cosine_twice, angle, self.loop, self.quantizer_gain) @ self.kernel

    def cost(self, power, angle):
        """Negative log-likelihood of exponential bins about level times shape, at the best level."""
        shape = self.expected(angle)
        level = np.mean(power / shape)
        return float(np.sum(np.log(level * shape))) + len(power)

    def fit(self, power):
        """Zero angle of least cost: a grid every two bins, then a golden-section search."""
        power = power[self.bins]
        to_angle = 2 * math.pi / self.samples
        grid = np.arange(self.bins[0], self.bins[-1], 2.0) * to_angle
        best = int(np.argmin([self.cost(power, angle) for angle in grid]))
        low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(30):
            left, right = high - ratio * (high - low), low + ratio * (high - low)
            if self.cost(power, left) < self.cost(power, right):
                high = right
            else:
                low = left
        return (low + high) / 2


def tone_frequency(angle, samples=NOISE_SAMPLES, sample_rate=design.SAMPLE_RATE):
    """Stimulus of the noise-minimum capture: the prime coherent bin nearest the placement below the notch."""
    centre = TONE_PLACEMENT * design.notch_hz(angle) * samples / sample_rate
    nearest = min((k for k in range(math.floor(centre) - 64, math.ceil(centre) + 65) if measure.is_prime(k)),
                  key=lambda k: (abs(k - centre), k))
    return nearest * sample_rate / samples


def quantizer_gain(drawn, sel, code=design.TRIM_NOMINAL):
    """Comparator gain that the design's NTF peak assumes, 1 / (g scale1)."""
    return 1 / (model.realised_loop(drawn, sel, code).g * drawn["angles"][sel]["scale1"])


def noise_notch(values, loop, angle, sample_rate=design.SAMPLE_RATE, tone_hz=None, gain=1.0):
    """Notch frequency of a closed-loop capture with a tone away from the notch, by an NTF fit to its spectrum."""
    bits = bitstream(values)
    if len(bits) < NOISE_SAMPLES:
        raise ValueError(f"the capture holds {len(bits)} samples, and the noise fit needs {NOISE_SAMPLES}")
    return spectrum_notch(spectrum(bits), len(bits), loop, angle, sample_rate, tone_hz, gain)


def spectrum_notch(power, samples, loop, angle, sample_rate=design.SAMPLE_RATE, tone_hz=None, gain=1.0):
    """Notch of a windowed periodogram: the tone is checked, and the NTF shape fitted around the notch."""
    bin_hz = sample_rate / samples
    nominal = design.notch_hz(angle) / bin_hz
    tone_hz = tone_frequency(angle, samples, sample_rate) if tone_hz is None else tone_hz
    tone = int(round(tone_hz / bin_hz))
    if not 2 < tone < len(power) - 3:
        raise ValueError(f"a tone at {tone_hz:.0f} Hz lies outside the capture's spectrum")

    # check the tone where the stimulus puts it
    around = np.arange(max(tone - SPUR_SPAN, 1), min(tone + SPUR_SPAN, len(power) - 1))
    around = around[np.abs(around - tone) > TONE_REACH]
    noise = np.median(power[around]) / math.log(2)
    tone_db = 10 * math.log10(power[tone - 2:tone + 3].max() / noise)
    if tone_db < TONE_CLEARANCE_DB:
        raise ValueError(f"no tone at {tone_hz:.0f} Hz: bin {tone} stands {tone_db:.1f} dB over the noise around it, "
                         f"under {TONE_CLEARANCE_DB:.0f} dB")

    # fit around the nominal notch, then again around the first estimate
    centre = nominal
    for _ in range(2):
        half = NOISE_WINDOW * centre
        bins = np.arange(math.ceil(centre - half), math.floor(centre + half) + 1)
        bins = bins[(np.abs(bins - tone) > TONE_REACH) & (np.abs(bins - (2 * nominal - tone)) > TONE_REACH)]
        bins = spur_free(power, bins)
        centre = NoiseShape(loop, gain, samples, bins).fit(power) * samples / (2 * math.pi)

    # require both flanks well above the middle
    distance = bins - centre
    middle = power[bins[np.abs(distance) <= 0.1 * half]]
    flanks = [power[bins[distance < -0.5 * half]], power[bins[distance > 0.5 * half]]]
    if min(len(flank) for flank in flanks) < 10 or len(middle) == 0:
        raise ValueError(f"no clear minimum: the fit lands at {centre * bin_hz:.0f} Hz, at the edge of its band")
    depth_db = 10 * math.log10(min(flank.mean() for flank in flanks) / middle.mean())
    if depth_db < LEAST_DEPTH_DB:
        raise ValueError(f"no clear minimum: the noise at {centre * bin_hz:.0f} Hz lies {depth_db:.1f} dB under its "
                         f"flanks, less than {LEAST_DEPTH_DB:.0f} dB")
    return NoiseEstimate(float(centre * bin_hz), float(depth_db), float(tone_db), len(bins))


def estimate_notch(capture, method, drawn, sel, code=design.TRIM_NOMINAL, sample_rate=design.SAMPLE_RATE, tone_hz=None,
                   skip=0):
    """Notch estimate of one angle from its capture, by the ringdown crossings or by the noise minimum."""
    if method == "ring":
        return ring_frequency(capture, sample_rate, skip=skip)
    if method == "noise":
        loop = model.realised_loop(drawn, sel, code)
        return noise_notch(capture, loop, design.ANGLES[sel], sample_rate, tone_hz, quantizer_gain(drawn, sel, code))
    raise ValueError(f"no estimator called '{method}'")


def estimate_notches(captures, method, drawn, code=design.TRIM_NOMINAL, sample_rate=design.SAMPLE_RATE, tones=None,
                     skip=0):
    """Estimate of every angle's notch. A capture that cannot be read is passed as the error that it raised."""
    if len(captures) != len(design.ANGLES):
        raise ValueError(f"{len(captures)} captures for {len(design.ANGLES)} angles")
    estimates, refusals = [], []
    for sel, capture in enumerate(captures):
        try:
            if isinstance(capture, Exception):
                raise capture
            tone = None if tones is None else tones[sel]
            estimates.append(estimate_notch(capture, method, drawn, sel, code, sample_rate, tone, skip))
        except (OSError, ValueError) as error:
            refusals.append(f"sel {sel}: {error}")
    if refusals:
        raise CaptureRefused(refusals)
    return estimates


def trim_from_captures(captures, method, drawn, code=design.TRIM_NOMINAL, sample_rate=design.SAMPLE_RATE, tones=None,
                       skip=0):
    estimates = estimate_notches(captures, method, drawn, code, sample_rate, tones, skip)
    frequencies = [estimate.frequency for estimate in estimates]
    return estimates, choose_code(frequencies, code, drawn["trim_table"], sample_rate=sample_rate)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Map the notch of the four angles to a trim code")
    parser.add_argument("inputs", nargs=4, help="notch frequency in Hz of sel 0 to 3, or with --ring or --noise their captures")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--ring", action="store_true", help="the inputs are ringdown bitstream captures")
    source.add_argument("--noise", action="store_true", help="the inputs are closed-loop captures with a tone")
    parser.add_argument("--tone-hz", nargs=4, type=float, help="tone frequency of each noise capture")
    parser.add_argument("--skip", type=int, default=0, help="samples before each ring, such as the reset cycles")
    parser.add_argument("--code", type=int, default=design.TRIM_NOMINAL, help="code at which they were measured")
    parser.add_argument("--design", default="build/design/maytap_design.json")
    arguments = parser.parse_args(arguments)

    drawn = design.load(arguments.design)
    if not (arguments.ring or arguments.noise):
        try:
            frequencies = [float(value) for value in arguments.inputs]
        except ValueError:
            parser.error("the inputs are not frequencies, and captures need --ring or --noise")
        result = choose_code(frequencies, arguments.code, drawn["trim_table"])
    else:
        method = "ring" if arguments.ring else "noise"
        captures = []
        for path in arguments.inputs:
            try:
                captures.append(read_capture(path))
            except (OSError, ValueError) as error:
                captures.append(error)
        try:
            estimates, result = trim_from_captures(captures, method, drawn, arguments.code, tones=arguments.tone_hz,
                                                   skip=arguments.skip)
        except CaptureRefused as error:
            for refusal in error.refusals:
                print(f"trim: refused {refusal}", file=sys.stderr)
            return 2
        for sel, estimate in enumerate(estimates):
            if method == "ring":
                print(f"trim: sel {sel}: ring {estimate.frequency:.1f} Hz within {estimate.precision * 100:.3f}% "
                      f"from {estimate.crossings} crossings")
            else:
                print(f"trim: sel {sel}: noise minimum {estimate.frequency:.1f} Hz, {estimate.depth_db:.1f} dB deep, "
                      f"tone {estimate.tone_db:.1f} dB over the noise")
    print(json.dumps(dataclasses.asdict(result)))
    if not result.in_range:
        print(f"trim: {result.note}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
