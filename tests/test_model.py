"""Behavioural model and model bench checks"""

import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from maytap import design, measure, model

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SAMPLES = 2 ** 16
LEAD = 1024


@pytest.fixture(scope="module")
def built():
    return design.build()


def flat_amplifier(gain, swing_v=1.4, noise_v2=0.0):
    """An amplifier with one gain inside its swing and none outside."""
    levels = [-swing_v - 0.02, -swing_v, swing_v, swing_v + 0.02]
    return model.Amplifier(levels, [1.0, gain, gain, 1.0], noise_v2=[noise_v2] * 4)


def quiet(first, second=None):
    return model.Blocks((first, second or first), thermal=False)


def tone_sndr(built, sel, blocks, code=design.TRIM_NOMINAL):
    k = measure.prime_bin(built["angles"][sel]["notch_hz"], SAMPLES, design.SAMPLE_RATE)
    bits, first, _ = model.simulate(built, sel, code, model.tone_input(-6.0, k, SAMPLES, LEAD), blocks)
    return model.sndr_db(built, sel, bits[LEAD:], k), first[LEAD:]


def test_ideal_blocks_reproduce_the_ideal_loop(built):
    u = model.tone_input(-6.0, 4093, 4096, 256)
    ideal, _, _ = model.run_loop(model.realised_loop(built, 0, design.TRIM_NOMINAL), u)
    bits, _, _ = model.simulate(built, 0, design.TRIM_NOMINAL, u, model.Blocks(thermal=False))
    assert np.array_equal(ideal, bits)


def test_ideal_sndr_lies_in_the_expected_range(built):
    figures = [tone_sndr(built, sel, model.Blocks(thermal=False))[0] for sel in range(4)]
    print("ideal SNDR by sel:", [f"{figure:.2f}" for figure in figures])
    # the ideal one-bit loop gives 55.6 to 63.4 dB in the prime bin, with pi/4 the lowest
    assert min(figures) == pytest.approx(55.6, abs=1.5)
    assert max(figures) == pytest.approx(63.4, abs=1.5)
    assert model.lowest(figures)[0] == 2


def test_finite_gain_moves_the_ring_to_the_leaky_resonator_angle(built):
    sel, gain = 3, 500.0
    blocks = quiet(flat_amplifier(gain))
    ideal = model.ring_frequency(built, sel, design.TRIM_NOMINAL)
    finite = model.ring_frequency(built, sel, design.TRIM_NOMINAL, blocks)

    # each transfer keeps (1 + 1/A) / (1 + r/A) of its state and passes 1 / (1 + r/A) of its charge, where r is the
    # summing-node capacitance over the feedback capacitance; the ring's poles then solve
    # z^2 - (l1 + l2 - c1 c2 gB) z + l1 l2 = 0
    ratios = [model.summing_ratio(built, sel, design.TRIM_NOMINAL, k) for k in (1, 2)]
    passed = [1 / (1 + ratio / gain) for ratio in ratios]
    kept = [(1 + 1 / gain) * c for c in passed]
    gb = model.realised_loop(built, sel, design.TRIM_NOMINAL).gb
    angle = math.acos((kept[0] + kept[1] - passed[0] * passed[1] * gb) / (2 * math.sqrt(kept[0] * kept[1])))
    expected = angle * design.SAMPLE_RATE / (2 * math.pi)
    assert finite / ideal - 1 < -2e-3
    assert finite == pytest.approx(expected, rel=1e-6)

    # the loop factor alone, as the ringdown bench's model takes it, gives the same direction
    loop_gains = tuple(gain / ratio for ratio in ratios)
    assert model.notch_hz(built, sel, design.TRIM_NOMINAL, loop_gains=loop_gains) < ideal


def test_gain_that_falls_with_level_moves_the_ring_further(built):
    sel = 3
    flat = quiet(flat_amplifier(2000.0))
    falling = quiet(model.Amplifier([-1.4, -0.2, 0.0, 0.2, 1.4], [100.0, 2000.0, 2000.0, 2000.0, 100.0]))
    assert model.ring_frequency(built, sel, design.TRIM_NOMINAL, falling) < model.ring_frequency(built, sel, design.TRIM_NOMINAL, flat)


def test_clipping_holds_a_node_at_its_swing_limit(built):
    limit = 0.3
    _, free = tone_sndr(built, 0, quiet(flat_amplifier(1e4)))
    sndr, clipped = tone_sndr(built, 0, quiet(flat_amplifier(1e4, swing_v=limit)))
    assert np.abs(free).max() * design.FULL_SCALE_V > 0.45
    assert np.abs(clipped).max() * design.FULL_SCALE_V == pytest.approx(limit, abs=1e-9)
    assert sndr < 40


def test_swing_stops_where_the_gain_falls_below_the_clip_gain():
    amplifier = model.Amplifier([-1.5, -1.2, -1.0, 0.0, 0.8, 1.1, 1.5], [2.0, 9.0, 300.0, 3000.0, 300.0, 10.0, 3.0])
    assert amplifier.swing() == (-1.0, 1.1)


def test_sampled_noise_scales_as_kt_over_c():
    base = model.sampled_noise_v2(26.85, 1e-12, 1e-12)
    assert base == pytest.approx(2 * model.BOLTZMANN * 300.0 / 1e-12, rel=1e-9)
    assert model.sampled_noise_v2(26.85, 2e-12, 2e-12) == pytest.approx(base / 2, rel=1e-9)
    assert model.sampled_noise_v2(326.85, 1e-12, 1e-12) == pytest.approx(base * 2, rel=1e-9)
    assert model.sampled_noise_v2(26.85, 2e-12, 1e-12) == pytest.approx(base * 2, rel=1e-9)
    with pytest.raises(ValueError):
        model.sampled_noise_v2(26.85, 0.0, 1e-12)


def test_noise_estimate_adds_the_held_part_of_the_amplifier_noise_to_kt_over_c(built):
    sel, code, amplifier_v2 = 2, design.TRIM_NOMINAL, 9e-8
    blocks = model.Blocks((flat_amplifier(1e6, noise_v2=amplifier_v2),) * 2, temp_c=85.0)
    first, second = model.stages(built, sel, code, blocks)
    for integrator, stage in ((1, first), (2, second)):
        sampled, feedback = model.sampled_units(built, sel, code, integrator)
        kept = (sampled / (model.summing_ratio(built, sel, code, integrator) * feedback)) ** 2
        assert 0 < kept < 1
        variance = amplifier_v2 * kept + model.thermal_noise_v2(built, sel, code, integrator, temp_c=85.0)
        assert stage.noise_sigma == pytest.approx(math.sqrt(variance) / design.FULL_SCALE_V, rel=1e-12)


def test_loud_noise_lowers_the_sndr(built):
    sel = 1
    clean, _ = tone_sndr(built, sel, quiet(flat_amplifier(1e6)))
    noisy, _ = tone_sndr(built, sel, quiet(flat_amplifier(1e6, noise_v2=1e-5)))
    assert noisy < clean - 3


def test_settling_follows_time_constant_and_slew():
    tau = 10e-9
    assert model.settle(0.0, 0.1, tau, math.inf, 50e-9) == pytest.approx(0.1 * (1 - math.exp(-5)), rel=1e-12)
    slew = 1e8
    # a 0.9 V step with a 1 V knee settles linearly
    assert model.settle(0.0, 1.0, tau, slew, 50e-9) == pytest.approx(1 - math.exp(-5), rel=1e-12)
    # a 9 V step slews for the whole 50 ns: 5 V, or 5.56 full-scale units
    assert model.settle(0.0, 10.0, tau, slew, 50e-9) == pytest.approx(5.0 / 0.9, rel=1e-12)
    assert model.settle(0.0, -10.0, tau, slew, 50e-9) == pytest.approx(-5.0 / 0.9, rel=1e-12)
    # with no time constant only the slew rate limits
    assert model.settle(0.0, 1.0, 0.0, slew, 50e-9) == 1.0
    assert model.settle(0.0, -10.0, 0.0, slew, 50e-9) == pytest.approx(-5.0 / 0.9, rel=1e-12)


def test_supply_term_follows_the_ripple_and_needs_one_sample_each(built):
    u = np.zeros(64)
    blocks = model.Blocks(thermal=False, supply_coupling=0.1)
    _, still, _ = model.simulate(built, 0, design.TRIM_NOMINAL, u, blocks, open_loop=True)
    _, moved, _ = model.simulate(built, 0, design.TRIM_NOMINAL, u, blocks, open_loop=True, ripple_v=np.full(64, 0.05))
    assert not np.any(still)
    assert moved[0] == pytest.approx(0.1 * 0.05 / design.FULL_SCALE_V, rel=1e-12)
    with pytest.raises(ValueError):
        model.simulate(built, 0, design.TRIM_NOMINAL, u, blocks, ripple_v=np.zeros(63))


def test_lowest_and_highest_pick_in_either_order():
    assert model.lowest([56.1, 52.3]) == (1, 52.3)
    assert model.lowest([52.3, 56.1]) == (0, 52.3)
    assert model.highest([1.2, 2.8]) == (1, 2.8)
    assert model.highest([2.8, 1.2]) == (0, 2.8)
    with pytest.raises(ValueError):
        model.lowest([])
    with pytest.raises(ValueError):
        model.lowest([50.0, float("nan")])


def test_amplifier_refuses_a_garbled_curve():
    with pytest.raises(ValueError):
        model.Amplifier([0.0], [1000.0])
    with pytest.raises(ValueError):
        model.Amplifier([0.5, 0.0], [1000.0, 1000.0])
    with pytest.raises(ValueError):
        model.Amplifier([0.0, 0.5], [1000.0, float("nan")])
    with pytest.raises(ValueError):
        model.Amplifier([-1.0, 0.0, 1.0], [5.0, 5.0, 5.0]).swing()


def write_gain(path, out, error):
    rows = [f"{t} {o1} {t} {e1} {t} {o2} {t} {e2}" for t, o1, e1, o2, e2 in zip(out, out, error, out, error)]
    path.write_text("\n".join(rows) + "\n")


def test_gain_curve_of_a_known_amplifier(tmp_path):
    out = np.linspace(-1.2, 1.2, 49)
    error = out / 2000.0 + (out / 1.2) ** 3 * 1e-3
    write_gain(tmp_path / "gain.txt", out, error)
    curves = bench.gain_curves(tmp_path / "gain.txt")
    levels, gains = curves[0]
    centre = np.interp(0.0, levels, gains)
    assert centre == pytest.approx(2000.0, rel=0.01)
    assert np.interp(1.15, levels, gains) < centre / 2


def test_missing_or_garbled_block_results_fail(tmp_path):
    with pytest.raises(SystemExit):
        bench.gain_curves(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("0 0.1 0 0.2 0 0.3 0 x\n")
    with pytest.raises(SystemExit):
        bench.gain_curves(tmp_path / "garbled.txt")
    out = np.linspace(-1.0, 1.0, 21)
    write_gain(tmp_path / "falling.txt", out, np.where(np.abs(out - 0.3) < 0.01, 0.0, out / 1000.0))
    with pytest.raises(SystemExit, match="did not rise"):
        bench.gain_curves(tmp_path / "falling.txt")
    (tmp_path / "short.txt").write_text("0 0.1 0 0.2\n1 0.1 1 0.2\n2 0.1 2 0.2\n")
    with pytest.raises(SystemExit, match="traces"):
        bench.gain_curves(tmp_path / "short.txt")

    log = "".join(f"noise_sel{sel}_int{k} = 3e-4\n" for sel in range(4) for k in (1, 2)) + "supply_coupling = 1e-8\n"
    noise, coupling = bench.parse_noise(log)
    assert noise[0][0] == pytest.approx(9e-8) and coupling == pytest.approx(1e-8)
    with pytest.raises(SystemExit, match="0 values"):
        bench.parse_noise(log.replace("noise_sel2_int2 = 3e-4\n", ""))
    with pytest.raises(SystemExit, match="not a number"):
        bench.parse_noise(log.replace("noise_sel1_int1 = 3e-4", "noise_sel1_int1 = 3e-4V"))
    with pytest.raises(SystemExit, match="out of range"):
        bench.parse_noise(log.replace("supply_coupling = 1e-8", "supply_coupling = nan"))


def test_step_figures_of_a_known_step():
    time = np.arange(0, 500e-9, 0.1e-9)
    tau = 12e-9
    small = np.where(time > 20e-9, 0.02 * (1 - np.exp(-(time - 20e-9) / tau)), 0.0)
    large = np.where(time > 260e-9, np.minimum((time - 260e-9) * 1e8, 0.9), 0.0)
    found_tau, slew, size = bench.step_figures(time, small - large, 20e-9, 260e-9, 0.02)
    assert found_tau == pytest.approx(tau, rel=0.02)
    assert slew == pytest.approx(1e8, rel=0.02)
    assert size == pytest.approx(0.9, rel=0.01)
    with pytest.raises(SystemExit, match="small step"):
        bench.step_figures(time, np.zeros_like(time), 20e-9, 260e-9, 0.02)


def test_blocks_with_noise_name_it_an_estimate():
    source = (Path(__file__).resolve().parents[1] / "benches/model.py").read_text()
    assert source.count("(estimate)") >= 1 and "as an estimate" in source


def test_record_runs_in_a_few_seconds(built):
    import time

    blocks = model.Blocks((flat_amplifier(3000.0), flat_amplifier(3000.0)))
    blocks = dataclasses.replace(blocks, amplifiers=tuple(dataclasses.replace(a, tau=12e-9, slew=8e7) for a in blocks.amplifiers))
    start = time.process_time()
    tone_sndr(built, 2, blocks)
    assert time.process_time() - start < 5


def test_corner_blocks_run_the_decks_through_the_given_header_and_netlist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "models.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    decks = []

    # answer each deck with a known amplifier: gain 2000, time constant 12 ns, slew 100 V/us
    def fake_simulate(folder, name, text, output=None):
        decks.append(name)
        assert f".include {header}" in text and f".include {netlist}" in text
        if name.startswith("gain"):
            out = np.linspace(-1.2, 1.2, 49)
            write_gain(folder / "gain.txt", out, out / 2000.0)
        else:
            time = np.arange(0, 500e-9, 0.1e-9)
            small = np.where(time > 20e-9, 0.02 * (1 - np.exp(-(time - 20e-9) / 12e-9)), 0.0)
            large = np.where(time > 260e-9, np.minimum((time - 260e-9) * 1e8, 0.9), 0.0)
            trace = small - large
            np.savetxt(folder / "settle.txt", np.column_stack([time, trace, time, trace]))
        return ""

    monkeypatch.setattr(bench, "simulate", fake_simulate)
    blocks = bench.corner_blocks(tmp_path, header, netlist, 1.8, 27.0)
    assert decks == ["gain_corner", "settle_corner"]
    assert not blocks.thermal and blocks.supply_coupling == 0.0
    for amplifier in blocks.amplifiers:
        assert amplifier.gain_at(0.0) == pytest.approx(2000.0, rel=0.01)
        assert amplifier.tau == pytest.approx(12e-9, rel=0.02)
        assert amplifier.slew == pytest.approx(1e8, rel=0.02)
        assert amplifier.noise_v2 == [0.0] * 4


def test_corner_blocks_without_header_or_netlist_fail(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(SystemExit, match="missing"):
        bench.corner_blocks(tmp_path, tmp_path / "absent.spice", tmp_path / "cells.spice", 1.8, 27.0)
    with pytest.raises(SystemExit, match="missing"):
        bench.corner_blocks(tmp_path, tmp_path / "cells.spice", tmp_path / "absent.spice", 1.8, 27.0)


def test_units_that_the_netlist_lacks_come_from_the_design(tmp_path):
    source = tmp_path / "units.spice"
    source.write_text("* units\n.subckt maytap_ci1 top bottom vss\nXC0 top bottom cap\n.ends\n"
                      ".subckt maytap_ci2 top bottom vss\nXC0 top bottom cap\n.ends\n"
                      ".subckt maytap_kick top bottom vss\nXC0 top bottom cap\n.ends maytap_kick\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT MAYTAP_CI1 a b c\n.ends\n.subckt maytap_ci2 a b c\n.ends\n")
    path = bench.missing_units(tmp_path, netlist, source)
    text = Path(path).read_text()
    assert text.count(".subckt") == 1 and ".subckt maytap_kick" in text and text.rstrip().endswith(".ends maytap_kick")

    netlist.write_text(source.read_text())
    assert bench.missing_units(tmp_path, netlist, source) is None


def test_units_without_a_source_or_cells_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(SystemExit, match="missing"):
        bench.missing_units(tmp_path, netlist, tmp_path / "absent.spice")
    (tmp_path / "empty.spice").write_text("* no cells\n")
    with pytest.raises(SystemExit, match="no unit capacitor cells"):
        bench.missing_units(tmp_path, netlist, tmp_path / "empty.spice")
