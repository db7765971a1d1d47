"""Measurements on sampled records"""

import math

import numpy as np


def coherent_bin(frequency, samples, sample_rate):
    """Bin of a record of this length nearest to the frequency."""
    if samples < 4:
        raise ValueError(f"a record of {samples} samples has no coherent tone")
    k = int(round(frequency * samples / sample_rate))
    if not 0 < k < samples // 2:
        raise ValueError(f"{frequency} Hz falls outside the first Nyquist zone of {samples} samples")
    return k


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, int(math.isqrt(number)) + 1))


def prime_bin(frequency, samples, sample_rate):
    """Bin nearest to the frequency whose cycle count is prime; the lower one wins a tie."""
    centre = frequency * samples / sample_rate
    primes = [k for k in range(2, samples // 2) if is_prime(k)]
    if not primes:
        raise ValueError(f"a record of {samples} samples has no prime bin")
    return min(primes, key=lambda k: (abs(k - centre), k))


def tone_amplitude(record, k):
    """Peak amplitude of the coherent tone in bin k, rectangular window."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 4 or not np.all(np.isfinite(record)):
        raise ValueError("the record must be a finite one-dimensional series of four samples or more")
    spectrum = np.fft.rfft(record)
    if not 0 < k < len(spectrum) - 1:
        raise ValueError(f"bin {k} is outside the record's spectrum")
    return 2 * abs(spectrum[k]) / len(record)


def tone_db(record, k):
    """Tone level in dB against a full-scale amplitude of 1."""
    amplitude = tone_amplitude(record, k)
    if amplitude <= 0:
        raise ValueError(f"bin {k} holds no tone")
    return 20 * math.log10(amplitude)


def ringdown_angle(samples, tolerance=0.02):
    """Angle per sample of a decaying sinusoid on an offset, by linear prediction.

    x[n] = a x[n-1] + b x[n-2] + c holds exactly for r^n cos(theta n + phi) plus a constant,
    with a = 2 r cos(theta) and b = -r^2. A record whose prediction error exceeds the tolerance
    (rms, against the rms of the record) is no clean ring and is refused.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or len(x) < 8 or not np.all(np.isfinite(x)):
        raise ValueError("a ringdown fit needs a finite series of eight samples or more")
    if np.ptp(x) <= 0:
        raise ValueError("the ringdown record is flat")
    rows = np.column_stack([x[1:-1], x[:-2], np.ones(len(x) - 2)])
    (a, b, offset), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    residual = np.sqrt(np.mean((rows @ np.array([a, b, offset]) - x[2:]) ** 2)) / np.sqrt(np.mean((x - x.mean()) ** 2))
    if residual > tolerance:
        raise ValueError(f"the record is no clean ring: prediction error {residual * 100:.2f}% of its rms")
    if b >= 0:
        raise ValueError("the record does not ring (no complex pole pair)")
    radius = math.sqrt(-b)
    cosine = a / (2 * radius)
    if not -1 < cosine < 1:
        raise ValueError("the record does not ring (pole angle undefined)")
    return math.acos(cosine), radius


def ringdown_frequency(samples, sample_rate):
    angle, radius = ringdown_angle(samples)
    return angle * sample_rate / (2 * math.pi), radius


def tone_on_ramp(samples, angle):
    """Amplitude of a tone at a known angle per sample, fit together with a constant, a ramp and a square term."""
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or len(y) < 8 or not np.all(np.isfinite(y)):
        raise ValueError("the fit needs a finite series of eight samples or more")
    n = np.arange(len(y), dtype=float)
    centred = n - n.mean()
    basis = np.column_stack([np.cos(angle * n), np.sin(angle * n), np.ones_like(n), centred, centred ** 2])
    (cosine, sine, *_), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return math.hypot(cosine, sine)


def integrator_gain(coefficient, angle):
    """Magnitude of coefficient / (1 - z^-1) at this angle."""
    if not 0 < angle < math.pi:
        raise ValueError(f"angle {angle} is outside (0, pi)")
    return coefficient / (2 * math.sin(angle / 2))


def worst(values, key=abs):
    """The entry of largest magnitude, with its index."""
    values = list(values)
    if not values:
        raise ValueError("nothing to take the worst of")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    index = max(range(len(values)), key=lambda position: key(values[position]))
    return index, values[index]
