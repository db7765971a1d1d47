"""Loop gain bench helper checks"""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("loop_gain", Path(__file__).resolve().parents[1] / "benches/loop_gain.py")
loop_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_gain)


def printed(values):
    return "\n".join(f"loop_gain_sel{sel}_int{k} = {value}" for (sel, k), value in values.items()) + "\n"


def test_each_angle_gets_both_integrators_in_order():
    log = printed({(0, 1): 1614.9, (0, 2): 2137.5, (1, 2): 900.0, (1, 1): 1445.6})
    assert loop_gain.parse(log, [0, 1]) == {0: (1614.9, 2137.5), 1: (1445.6, 900.0)}


def test_missing_repeated_or_garbled_value_fails():
    with pytest.raises(SystemExit, match="sel 1 integrator 2: 0 values"):
        loop_gain.parse(printed({(1, 1): 1445.6}), [1])
    with pytest.raises(SystemExit, match="2 values"):
        loop_gain.parse(printed({(0, 1): 10.0, (0, 2): 20.0}) + "loop_gain_sel0_int2 = 30\n", [0])
    with pytest.raises(SystemExit, match="not a number"):
        loop_gain.parse(printed({(0, 1): "1e3x", (0, 2): 20.0}), [0])


def test_loop_without_gain_fails():
    with pytest.raises(SystemExit, match="no amplifier"):
        loop_gain.parse(printed({(0, 1): 0.5, (0, 2): 20.0}), [0])


def test_deck_breaks_both_loops_at_each_angle():
    text = loop_gain.deck("header.spice", "cells.spice", 1.8, [0, 3])
    assert text.count("ac lin 1 1000 1000") == 8
    assert "alterparam state=4" in text and ".control" in text and ".include header.spice" in text
    assert "../build/design" not in text
