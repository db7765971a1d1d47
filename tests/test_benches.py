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
    assert [length for _, length in spans] == [6 + 64, 6 + 48, 6 + 32, 6 + 24]
    assert stop == spans[-1][0] + spans[-1][1]
    text = ringdown.pin_source("sel_0", [0, 1, 0, 1], spans).split("\n")[0]
    words = re.search(r"pwl\((.*)\)", text)[1].split()
    assert len(words) % 2 == 0
    times, levels = [float(word) for word in words[0::2]], words[1::2]
    assert times == sorted(times)
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert times[1] == pytest.approx(spans[1][0] * ringdown.PERIOD + 30e-9)


def test_ringdown_high_pin_stays_high():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    words = re.search(r"pwl\((.*)\)", ringdown.pin_source("sel_1", [1, 1, 1, 1], spans))[1].split()
    assert set(words[1::2]) == {"{vdd}"}


def test_bitstream_between_levels_fails(tmp_path):
    post = load("modulator_post")
    n = np.arange(256)
    levels = np.where(np.sin(n) > 0, 1.8, 0.0)
    levels[7] = 0.9
    np.savetxt(tmp_path / "bitstream.txt", np.column_stack([n * 250e-9, levels]))
    with pytest.raises(SystemExit):
        post.read_bitstream(tmp_path / "bitstream.txt", 1.8)


def test_bitstream_short_or_missing_fails(tmp_path):
    post = load("modulator_post")
    with pytest.raises(SystemExit):
        post.read_bitstream(tmp_path / "absent.txt", 1.8)
    np.savetxt(tmp_path / "short.txt", np.column_stack([np.arange(10), np.zeros(10)]))
    with pytest.raises(SystemExit):
        post.read_bitstream(tmp_path / "short.txt", 1.8)


def test_bitstream_levels_map_to_signs(tmp_path):
    post = load("modulator_post")
    levels = np.tile([1.8, 0.0], 128)
    np.savetxt(tmp_path / "bitstream.txt", np.column_stack([np.arange(256), levels]))
    bits = post.read_bitstream(tmp_path / "bitstream.txt", 1.8)
    assert list(bits[:4]) == [1.0, -1.0, 1.0, -1.0]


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
        kick[start + 4 if kick_cycles is None else kick_cycles[sel]] = 1.8
    return clear, kick, held_open


def test_ringdown_right_sequence_passes():
    ringdown = load("ringdown")
    ringdown.check_sequence(*sequence_record(ringdown), 0.9)


def test_ringdown_lost_kick_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    kick[spans[1][0] + 4] = 0.0
    with pytest.raises(SystemExit, match="sel 1: 0 kicks"):
        ringdown.check_sequence(clear, kick, held_open, 0.9)


def test_ringdown_clear_while_ringing_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    clear[spans[0][0] + ringdown.LEAD_CYCLES + 10] = 1.8
    with pytest.raises(SystemExit, match="sel 0: clear set in ring cycle 16"):
        ringdown.check_sequence(clear, kick, held_open, 0.9)


def test_ringdown_closed_loop_while_ringing_is_refused():
    ringdown = load("ringdown")
    spans, _ = ringdown.schedule()
    clear, kick, held_open = sequence_record(ringdown)
    held_open[spans[3][0] + ringdown.LEAD_CYCLES] = 0.0
    with pytest.raises(SystemExit, match="sel 3: open off"):
        ringdown.check_sequence(clear, kick, held_open, 0.9)


def test_ringdown_single_angle_schedule_checks_its_span():
    ringdown = load("ringdown")
    spans, stop = ringdown.schedule(1)
    assert spans == ringdown.schedule()[0][:1] and stop == spans[0][0] + spans[0][1]
    clear, kick, held_open = (trace[:stop] for trace in sequence_record(ringdown))
    ringdown.check_sequence(clear, kick, held_open, 0.9, 1)
