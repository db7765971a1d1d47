"""Trim procedure checks"""

import math

import pytest

from maytap import design, trim


@pytest.fixture(scope="module")
def table():
    return design.build()["trim_table"]


def shifted(gb_error, code_scale=1.0):
    return [trim.frequency_of_gb((2 - 2 * math.cos(angle)) * (1 + gb_error) * code_scale) for angle in design.ANGLES]


def test_no_error_keeps_the_nominal_code(table):
    result = trim.choose_code(shifted(0.0), table=table)
    assert result.code == 16
    assert result.in_range
    assert max(abs(e) for e in result.predicted_errors) < 1e-9


def test_gb_error_maps_to_the_code_that_removes_it(table):
    # gB 2% high needs more feedback capacitance, so a higher code
    target = 1 / 1.02
    expected = min(range(32), key=lambda code: abs(table[code] - target))
    result = trim.choose_code(shifted(0.02), table=table)
    assert result.common_error == pytest.approx(0.02, rel=0.05)
    assert result.code == expected
    assert result.code > 16
    low = trim.choose_code(shifted(-0.02), table=table)
    assert low.code < 16
    assert max(abs(e) for e in result.predicted_errors) < 0.002


def test_correction_beyond_the_range_is_reported(table):
    result = trim.choose_code(shifted(0.09), table=table)
    assert not result.in_range
    assert result.code == 31
    assert "beyond the trim range" in result.note
    result = trim.choose_code(shifted(-0.09), table=table)
    assert not result.in_range
    assert result.code == 0


def test_sensitivity():
    assert trim.sensitivity(math.pi / 8) == pytest.approx(0.506, abs=1e-3)
    assert trim.sensitivity(math.pi / 3) == pytest.approx(0.551, abs=1e-3)


def test_missing_or_garbled_frequencies_fail(table):
    with pytest.raises(ValueError):
        trim.choose_code(shifted(0.0)[:3], table=table)
    with pytest.raises(ValueError):
        trim.choose_code([250e3, float("nan"), 500e3, 666e3], table=table)
    with pytest.raises(ValueError):
        trim.choose_code(shifted(0.0), table=None)
