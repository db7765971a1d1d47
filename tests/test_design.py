"""Design script checks"""

import math

import pytest

from maytap import design, model


@pytest.fixture(scope="module")
def built():
    return design.build()


def test_gb_spread_under_a_tenth_of_a_percent(built):
    errors = []
    for sel, entry in enumerate(built["angles"]):
        loop = model.realised_loop(built, sel, design.TRIM_NOMINAL)
        errors.append(loop.gb / (2 - 2 * math.cos(design.ANGLES[sel])) - 1)
    assert max(errors) - min(errors) < 1e-3
    assert built["gb_spread"] == pytest.approx(max(errors) - min(errors), abs=1e-9)


def test_notches_of_the_drawn_counts(built):
    for sel, angle in enumerate(design.ANGLES):
        assert model.notch_hz(built, sel, design.TRIM_NOMINAL) == pytest.approx(design.notch_hz(angle), rel=1e-3)


def test_swings_stay_inside_the_scaling_limit(built):
    for entry in built["angles"]:
        assert entry["swing1_v"] <= design.SWING_LIMIT_V
        assert entry["swing2_v"] <= design.SWING_LIMIT_V
        assert 1.3 < entry["ntf_peak"] < 1.7


def test_dbfs_definition():
    assert design.dbfs_to_volts(0) == pytest.approx(0.9)
    assert design.dbfs_to_volts(-6) == pytest.approx(0.4511, abs=1e-4)
    assert design.dbfs_to_amplitude(-6) == pytest.approx(0.5012, abs=1e-4)
    assert design.amplitude_to_dbfs(0.5) == pytest.approx(-6.0206, abs=1e-4)


def test_dbfs_of_nothing_fails():
    with pytest.raises(ValueError):
        design.amplitude_to_dbfs(0)


def test_pole_radius_gives_the_peak():
    for angle in design.ANGLES:
        radius = design.pole_radius(angle)
        assert design.ntf_peak(radius, angle) == pytest.approx(1.5, abs=1e-3)
    assert design.pole_radius(math.pi / 8) == pytest.approx(0.631, abs=2e-3)
    assert design.pole_radius(math.pi / 3) == pytest.approx(0.618, abs=2e-3)


def test_trim_table_covers_the_range(built):
    table = built["trim_table"]
    assert table[16] == 1
    assert 1.05 < table[0] < 1.07
    assert 0.94 < table[31] < 0.96
    assert all(high > low for high, low in zip(table, table[1:]))


def test_segments_add_up():
    sizes, enables = design.segments([14, 23, 29, 39])
    assert sizes == [14, 9, 6, 10]
    assert [sum(s for s, on in zip(sizes, row) if on) for row in enables] == [14, 23, 29, 39]
    sizes, enables = design.segments([7, 7, 9, 7])
    assert [sum(s for s, on in zip(sizes, row) if on) for row in enables] == [7, 7, 9, 7]


def test_finite_loop_gain_lowers_the_notch(built):
    ideal = model.notch_hz(built, 3, design.TRIM_NOMINAL)
    finite = model.notch_hz(built, 3, design.TRIM_NOMINAL, loop_gains=(1000.0, 1000.0))
    # gB falls by 2/1001, and at pi/3 the notch moves by tan(theta/2)/theta of that
    expected = -2 / 1001 * math.tan(math.pi / 6) / (math.pi / 3)
    assert finite / ideal - 1 == pytest.approx(expected, rel=0.02)
    assert model.notch_hz(built, 3, design.TRIM_NOMINAL, loop_gains=(1000.0, math.inf)) > finite


def test_loop_gain_that_is_no_gain_fails():
    with pytest.raises(ValueError):
        model.loop_factor(0.0)
    with pytest.raises(ValueError):
        model.loop_factor(float("nan"))
