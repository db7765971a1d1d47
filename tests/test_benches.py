"""Bench helper checks"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ringdown_pin_steps_at_each_angle():
    ringdown = load("ringdown")
    spans, stop = ringdown.schedule()
    assert [length for _, length in spans] == [5 + 32, 5 + 24, 5 + 16, 5 + 12]
    assert spans[0][0] == 9 and stop == 113
    assert stop == spans[-1][0] + spans[-1][1]
    text = ringdown.pin_source("sel_0", [0, 1, 0, 1], spans).split("\n")[0]
    words = re.search(r"pwl\((.*)\)", text)[1].split()
    assert len(words) % 2 == 0
    times, levels = [float(word) for word in words[0::2]], words[1::2]
    assert times == sorted(times)
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert times[1] == pytest.approx(spans[1][0] * ringdown.PERIOD - 60e-9)
    assert times[1] > (spans[1][0] - 1) * ringdown.PERIOD + 0.5 * ringdown.PERIOD


def test_ringdown_high_pin_stays_high():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    words = re.search(r"pwl\((.*)\)", ringdown.pin_source("sel_1", [1, 1, 1, 1], spans))[1].split()
    assert set(words[1::2]) == {"{vdd}"}


def tone_record(path, cycles=256, vdd=1.8, flip=None, drop_trace=False, garble=False):
    """A closed-loop record as the tone deck writes it, four samples a cycle, each decision the sign of x2."""
    post = load("modulator_post")
    n = np.arange(cycles)
    x2 = 0.2 * np.sin(0.4 * n + 0.3) + 0.003
    decision = np.where(x2 > 0, vdd, 0.0)
    if flip is not None:
        decision[flip] = vdd - decision[flip]
    bs = np.roll(decision, 1)
    time = np.arange(post.PHASES * cycles) * 62.5e-9
    traces = {name: np.zeros(len(time)) for name in post.TRACES}
    for name, trace in (("x2", x2), ("q", decision), ("bs", bs)):
        traces[name] = np.repeat(trace, post.PHASES)
    names = post.TRACES[:-1] if drop_trace else post.TRACES
    table = np.column_stack([column for name in names for column in (time, traces[name])])
    np.savetxt(path, table)
    if garble:
        lines = path.read_text().splitlines()
        lines[40] = lines[40][:30] + " nan-ish " + lines[40][30:]
        path.write_text("\n".join(lines) + "\n")
    return post, x2


def test_tone_record_passes(tmp_path):
    post, x2 = tone_record(tmp_path / "record.txt")
    record = post.read_record(tmp_path / "record.txt", 1.8)
    assert record["x2"] == pytest.approx(x2)
    post.check_closed_loop(record, 1.8)
    assert post.check_decisions(record["x2"], record["q"], 1.8) == 256


def test_tone_record_with_one_flipped_decision_fails(tmp_path):
    post, x2 = tone_record(tmp_path / "record.txt", flip=100)
    record = post.read_record(tmp_path / "record.txt", 1.8)
    with pytest.raises(SystemExit, match="1 decisions against sign"):
        post.check_decisions(record["x2"], record["q"], 1.8)


def test_tone_record_flip_within_resolution_passes(tmp_path):
    post = load("modulator_post")
    bound = post.design.COMPARATOR_RESOLUTION_V + post.design.COMPARATOR_OFFSET_V
    x2 = np.array([0.1, -0.1, 0.5 * bound, -0.2])
    q = np.array([1.8, 0.0, 0.0, 0.0])
    assert post.check_decisions(x2, q, 1.8) == 4


def test_tone_record_missing_trace_fails(tmp_path):
    post, _ = tone_record(tmp_path / "record.txt", drop_trace=True)
    with pytest.raises(SystemExit, match="traces"):
        post.read_record(tmp_path / "record.txt", 1.8)


def test_tone_record_garbled_line_fails(tmp_path):
    post, _ = tone_record(tmp_path / "record.txt", garble=True)
    with pytest.raises(SystemExit, match="no row of numbers"):
        post.read_record(tmp_path / "record.txt", 1.8)


def test_tone_record_short_or_missing_fails(tmp_path):
    post, _ = tone_record(tmp_path / "short.txt", cycles=100)
    with pytest.raises(SystemExit, match="cycles"):
        post.read_record(tmp_path / "short.txt", 1.8)
    with pytest.raises(SystemExit, match="missing"):
        post.read_record(tmp_path / "absent.txt", 1.8)


def test_tone_record_between_levels_fails(tmp_path):
    post, _ = tone_record(tmp_path / "record.txt")
    table = np.loadtxt(tmp_path / "record.txt")
    table[4 * 7, 1] = 0.9
    np.savetxt(tmp_path / "record.txt", table)
    with pytest.raises(SystemExit, match="between the logic levels"):
        post.read_record(tmp_path / "record.txt", 1.8)


def test_tone_record_with_a_kick_fails(tmp_path):
    post, _ = tone_record(tmp_path / "record.txt")
    record = post.read_record(tmp_path / "record.txt", 1.8)
    record["kick"][30] = 1.8
    with pytest.raises(SystemExit, match="kick set"):
        post.check_closed_loop(record, 1.8)


def test_printed_value_is_read(tmp_path):
    post = load("modulator_post")
    (tmp_path / "power.txt").write_text("analog_power_mw = 1.234500e+00\n")
    assert post.read_printed(tmp_path / "power.txt", "analog_power_mw") == pytest.approx(1.2345)
    (tmp_path / "power.txt").write_text("analog_power_mw = \n")
    with pytest.raises(SystemExit):
        post.read_printed(tmp_path / "power.txt", "analog_power_mw")


def test_logic_deck_drives_every_pin():
    post = load("modulator_post")
    text = post.logic_deck("header.spice", 2, 16, 1.8, np.tile([True, False], 40))
    instance = next(line for line in text.splitlines() if line.startswith("xlogic"))
    assert len(instance.split()) == 1 + 2 + 11 + 30 + 1
    assert "v(" not in instance and "sel_1_source 0 {vdd * 1}" in text and "trim_4_source 0 {vdd * 1}" in text


def ring_record(ringdown, peak):
    """Four clean rings at the drawn angles, each kicked to this peak, laid out as the bench's schedule."""
    spans, stop = ringdown.schedule()
    samples = np.zeros(stop)
    for (start, length), angle in zip(spans, ringdown.design.ANGLES):
        n = np.arange(length - ringdown.LEAD_CYCLES)
        samples[start + ringdown.LEAD_CYCLES: start + length] = -peak * 0.9995 ** n * np.cos(angle * n)
    return samples


def test_ringdown_kicked_rings_give_the_drawn_notches():
    ringdown = load("ringdown")
    found = ringdown.notches(ring_record(ringdown, 0.3))
    expected = [ringdown.design.notch_hz(angle) for angle in ringdown.design.ANGLES]
    assert found == pytest.approx(expected, rel=1e-6)


def test_ringdown_without_kick_is_refused():
    ringdown = load("ringdown")
    with pytest.raises(SystemExit, match="no kick"):
        ringdown.notches(ring_record(ringdown, 0.007))


def sequence_record(ringdown, kick_cycles=None):
    """Clear, kick and open levels of a right sequence, sampled once a cycle as the bench samples them."""
    spans, stop = ringdown.schedule()
    clear, kick, held_open = np.zeros(stop), np.zeros(stop), np.full(stop, 1.8)
    for sel, (start, _) in enumerate(spans):
        clear[start + 1: start + 3] = 1.8
        kick[start + 3 if kick_cycles is None else kick_cycles[sel]] = 1.8
    return clear, kick, held_open


def test_ringdown_right_sequence_passes():
    ringdown = load("ringdown")
    ringdown.check_sequence(*sequence_record(ringdown), 0.9)


def test_ringdown_lost_kick_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    kick[spans[1][0] + 3] = 0.0
    with pytest.raises(SystemExit, match="sel 1: 0 kicks"):
        ringdown.check_sequence(clear, kick, held_open, 0.9)


def test_ringdown_late_kick_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    late = [start + ringdown.LEAD_CYCLES for start, _ in spans]
    with pytest.raises(SystemExit, match="sel 0: 0 kicks"):
        ringdown.check_sequence(*sequence_record(ringdown, late), 0.9)


def test_ringdown_clear_while_ringing_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    clear[spans[0][0] + ringdown.LEAD_CYCLES + 10] = 1.8
    with pytest.raises(SystemExit, match="sel 0: clear set in ring cycle 15"):
        ringdown.check_sequence(clear, kick, held_open, 0.9)


def test_ringdown_closed_loop_while_ringing_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    held_open[spans[3][0] + ringdown.LEAD_CYCLES] = 0.0
    with pytest.raises(SystemExit, match="sel 3: open off"):
        ringdown.check_sequence(clear, kick, held_open, 0.9)


def ring_file(ringdown, path, flip=None, drop_trace=False, garble=False):
    """A ringdown record as the deck writes it, four samples a cycle from mid phase 1."""
    spans, stop = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    ring = ring_record(ringdown, 0.3)
    x2 = np.roll(ring, -1) * 0.8 + 0.002
    decision = np.where(x2 > 0, 1.8, 0.0)
    if flip is not None:
        decision[flip] = 1.8 - decision[flip]
    per_cycle = [ring, clear, kick, held_open, x2, decision]
    columns = []
    time = np.arange(4 * stop) * 62.5e-9 + 60e-9
    for trace in per_cycle:
        columns += [time, np.repeat(trace, 4)]
    if drop_trace:
        columns = columns[:-2]
    np.savetxt(path, np.column_stack(columns))
    if garble:
        lines = path.read_text().splitlines()
        lines[9] = "Reference value : " + lines[9]
        path.write_text("\n".join(lines) + "\n")
    return per_cycle


def test_ringdown_record_reads_back_and_passes(tmp_path):
    ringdown = load("ringdown")
    per_cycle = ring_file(ringdown, tmp_path / "ring.txt")
    read = ringdown.read_ring(tmp_path / "ring.txt")
    for expected, found in zip(per_cycle, read):
        assert found == pytest.approx(expected)
    ringdown.check_sequence(*read[1:4], 0.9)
    assert ringdown.check_decisions(read[4], read[5], 1.8) == len(read[4])


def test_ringdown_flipped_decision_is_refused(tmp_path):
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    ring_file(ringdown, tmp_path / "ring.txt", flip=spans[2][0] + ringdown.LEAD_CYCLES + 3)
    read = ringdown.read_ring(tmp_path / "ring.txt")
    with pytest.raises(SystemExit, match="1 decisions against sign"):
        ringdown.check_decisions(read[4], read[5], 1.8)


def test_ringdown_missing_trace_or_garbled_line_is_refused(tmp_path):
    ringdown = load("ringdown")
    ring_file(ringdown, tmp_path / "short.txt", drop_trace=True)
    with pytest.raises(SystemExit, match="traces"):
        ringdown.read_ring(tmp_path / "short.txt")
    ring_file(ringdown, tmp_path / "garbled.txt", garble=True)
    with pytest.raises(SystemExit, match="no row of numbers"):
        ringdown.read_ring(tmp_path / "garbled.txt")


def test_ringdown_single_angle_schedule_checks_its_span():
    ringdown = load("ringdown")
    spans, stop = ringdown.schedule(1)
    assert spans == ringdown.schedule()[0][:1] and stop == spans[0][0] + spans[0][1]
    clear, kick, held_open = (trace[:stop] for trace in sequence_record(ringdown))
    ringdown.check_sequence(clear, kick, held_open, 0.9, 1)


EXTRACTED = """* maytap_int1, extracted by Magic
.subckt maytap_int1 vdd vss x1p x1n
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 x1p g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 x1p vss 12.5f
.ends
"""


def test_extracted_first_integrator_is_taken():
    assert load("ringdown").extracted_first_integrator(EXTRACTED)


def test_absent_first_integrator_reads_schematic():
    assert not load("ringdown").extracted_first_integrator(EXTRACTED.replace("maytap_int1", "maytap_int2"))


def test_schematic_or_bare_first_integrator_in_the_netlist_is_refused():
    ringdown = load("ringdown")
    schematic = EXTRACTED.replace("C0 x1p vss 12.5f", "xota vdd vss x1p x1n maytap_ota")
    with pytest.raises(SystemExit, match="is a schematic"):
        ringdown.extracted_first_integrator(schematic)
    with pytest.raises(SystemExit, match="no extracted wiring"):
        ringdown.extracted_first_integrator(EXTRACTED.replace("C0 x1p vss 12.5f\n", ""))


def test_tone_deck_timing_is_read_from_the_deck():
    post = load("modulator_post")
    text = (BENCHES / "modulator.sp").read_text()
    # reset released 6.25 cycles in, clear dropped in cycle 8, record from the falling edge of cycle 32
    assert post.deck_timing(text) == (16, 8, 31)
    assert post.deck_timing(text.replace(".param code=16", ".param code=14")) == (14, 8, 31)
    assert post.deck_timing(text.replace("{6.25 * period}", "{9.25 * period}")) == (16, 11, 31)


def test_tone_deck_timing_missing_or_garbled_fails():
    post = load("modulator_post")
    text = (BENCHES / "modulator.sp").read_text()
    with pytest.raises(SystemExit, match="code 0 times"):
        post.deck_timing(text.replace(".param code=16", ".param code=sixteen"))
    with pytest.raises(SystemExit, match="release 2 times"):
        post.deck_timing(text + ".param release={7.25 * period}\n")
    with pytest.raises(SystemExit, match="record 0 times"):
        post.deck_timing(text.replace(".param record_start", "* .param record_start"))
    with pytest.raises(SystemExit, match="before the clear"):
        post.deck_timing(text.replace("{32 * period + period / 2}", "{8 * period + period / 2}"))


def test_model_tone_record_runs_from_the_clear_with_the_deck_input():
    post = load("modulator_post")
    model, design = post.model, post.design
    drawn = design.build()
    sel, k, first, record = 3, 43, 8, 31
    bits = post.model_bits(drawn, sel, 16, model.Blocks(thermal=False), "typ", k, first, record)
    assert len(bits) == design.TONE_RECORD

    # the ideal loop from cleared integrators, each cycle on the tone at its falling clock edge
    cycles = np.arange(first, record + design.TONE_RECORD)
    u = 10 ** (-6 / 20) * np.sin(2 * np.pi * k * (cycles + 0.5) / design.TONE_RECORD)
    ideal, _, _ = model.run_loop(model.realised_loop(drawn, sel, 16), u)
    assert np.array_equal(bits, ideal[record - first:])
    assert post.measure.tone_db(bits, k) == pytest.approx(-6.0, abs=0.5)


def rings_folder(ringdown, folder):
    """A trim-condition ring file whose rings sit on the drawn notches."""
    ring_file(ringdown, folder / "trim_condition_ring.txt")
    return [ringdown.design.notch_hz(angle) for angle in ringdown.design.ANGLES]


def test_saved_rings_give_the_code_and_the_rings(tmp_path):
    ringdown = load("ringdown")
    expected = rings_folder(ringdown, tmp_path)
    code, rings = ringdown.saved_rings(tmp_path, 1.8, 27.0)
    assert code == ringdown.design.TRIM_NOMINAL
    assert rings == pytest.approx(expected, rel=1e-6)


def test_saved_rings_missing_or_garbled_fail(tmp_path):
    ringdown = load("ringdown")
    with pytest.raises(SystemExit, match="no trim_condition_ring"):
        ringdown.saved_rings(tmp_path, 1.8, 27.0)
    rings_folder(ringdown, tmp_path)
    with pytest.raises(SystemExit, match="no corner_ring"):
        ringdown.saved_rings(tmp_path, 1.71, -20.0)
    ring_file(ringdown, tmp_path / "trim_condition_ring.txt", garble=True)
    with pytest.raises(SystemExit, match="no row of numbers"):
        ringdown.saved_rings(tmp_path, 1.8, 27.0)


def test_model_error_takes_the_worst_angle_in_either_order(tmp_path, monkeypatch):
    ringdown = load("ringdown")
    monkeypatch.setattr(ringdown.model_bench, "corner_blocks", lambda *arguments: ringdown.model.Blocks(thermal=False))
    drawn = ringdown.design.build()
    ideal = [ringdown.model.notch_hz(drawn, sel, 16) for sel in range(4)]

    # the model rings where the ideal loop does, so each error is the transistor's own offset
    for offsets, worst in (([0.0, 1e-3, 0.0, -2e-3], -2e-3), ([0.0, -2e-3, 0.0, 1e-3], -2e-3), ([0, 0, 5e-4, 0], 5e-4)):
        rings = [frequency * (1 + offset) for frequency, offset in zip(ideal, offsets)]
        error, predicted = ringdown.model_error(tmp_path, 16, rings, "typ", 1.8, 27.0)
        assert predicted == pytest.approx(ideal, rel=1e-7)
        assert error == pytest.approx(-worst / (1 + worst), rel=1e-4)
    with pytest.raises(SystemExit, match="3 transistor rings"):
        ringdown.model_error(tmp_path, 16, ideal[:3], "typ", 1.8, 27.0)
