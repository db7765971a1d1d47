"""Measurement checks"""

import math

import numpy as np
import pytest

from maytap import measure


def test_coherent_bin():
    assert measure.coherent_bin(250e3, 256, 4e6) == 16
    assert measure.coherent_bin(333333.3, 256, 4e6) == 21
    assert measure.coherent_bin(666666.7, 256, 4e6) == 43


def test_coherent_bin_out_of_band_fails():
    with pytest.raises(ValueError):
        measure.coherent_bin(3e6, 256, 4e6)


def test_prime_bin():
    assert measure.prime_bin(250e3, 65536, 4e6) == 4093
    assert measure.is_prime(4093)


def test_tone_level():
    n = np.arange(256)
    record = 0.5 * np.sin(2 * math.pi * 21 * n / 256 + 0.3)
    assert measure.tone_amplitude(record, 21) == pytest.approx(0.5, rel=1e-9)
    assert measure.tone_db(record, 21) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.tone_amplitude(record, 42) == pytest.approx(0, abs=1e-9)


def test_tone_of_garbled_record_fails():
    with pytest.raises(ValueError):
        measure.tone_db([0.1, float("nan"), 0.2, 0.3, 0.1], 1)
    with pytest.raises(ValueError):
        measure.tone_db([], 1)


def test_ringdown_frequency():
    n = np.arange(64)
    angle = 2 * math.pi * 333.3e3 / 4e6
    record = 0.3 * 0.995 ** n * np.cos(angle * n + 1.0) + 0.02
    frequency, radius = measure.ringdown_frequency(record, 4e6)
    assert frequency == pytest.approx(333.3e3, rel=1e-9)
    assert radius == pytest.approx(0.995, rel=1e-9)


def test_ringdown_of_a_flat_record_fails():
    with pytest.raises(ValueError):
        measure.ringdown_frequency(np.full(40, 0.1), 4e6)
    with pytest.raises(ValueError):
        measure.ringdown_frequency(np.linspace(0, 1, 40), 4e6)


def test_ringdown_with_a_jump_is_refused():
    n = np.arange(64)
    record = 0.3 * np.cos(2 * math.pi * 250e3 / 4e6 * n)
    record[40:] += 0.2
    with pytest.raises(ValueError, match="no clean ring"):
        measure.ringdown_frequency(record, 4e6)


def test_tone_on_a_ramp():
    n = np.arange(48)
    angle = 2 * math.pi * 4 / 48
    record = 50e-6 * np.sin(angle * n + 0.7) + 0.1 + 4e-3 * n - 2e-5 * n ** 2
    assert measure.tone_on_ramp(record, angle) == pytest.approx(50e-6, rel=1e-6)


@pytest.mark.parametrize("cycles, length", [(16, 32), (12, 36), (8, 32), (6, 30)])
def test_tone_on_a_ramp_in_the_psr_records(cycles, length):
    n = np.arange(length)
    angle = 2 * math.pi / cycles
    record = 20e-6 * np.cos(angle * n - 1.1) - 0.05 + 6e-3 * n + 3e-5 * n ** 2
    assert measure.tone_on_ramp(record, angle) == pytest.approx(20e-6, rel=1e-6)


def test_integrator_gain():
    assert measure.integrator_gain(0.25, math.pi / 3) == pytest.approx(0.25)
    assert measure.integrator_gain(0.25, math.pi / 8) == pytest.approx(0.25 / (2 * math.sin(math.pi / 16)))


def test_worst_in_both_orders():
    assert measure.worst([0.1, -0.4, 0.3]) == (1, -0.4)
    assert measure.worst([0.3, -0.4, 0.1]) == (1, -0.4)
    assert measure.worst([-0.2, 0.25]) == (1, 0.25)
    assert measure.worst([0.25, -0.2]) == (0, 0.25)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([0.1, float("nan")])
