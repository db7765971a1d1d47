"""Bias start-up verdict checks"""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("startup_post", Path(__file__).resolve().parents[1] / "benches/startup_post.py")
startup_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_post)


def started_log(ib1=10.28e-6, ib2=7.71e-6, vcm=0.9, vcmi=0.5625, slow_ib1=None):
    values = {"ib1_fast_a": ib1, "ib2_fast_a": ib2, "vcm_fast_v": vcm, "vcmi_fast_v": vcmi,
              "ib1_slow_a": ib1 if slow_ib1 is None else slow_ib1, "ib2_slow_a": ib2, "vcm_slow_v": vcm, "vcmi_slow_v": vcmi}
    return "\n".join(f"{name:<20}=  {value:e}" for name, value in values.items()) + "\n"


def test_started_bias_reads_one():
    assert startup_post.verdict(started_log(), "tt") == 1


def test_dead_or_doubled_current_reads_zero():
    assert startup_post.verdict(started_log(ib1=1e-9), "tt") == 0
    assert startup_post.verdict(started_log(slow_ib1=2 * 10.28e-6), "tt") == 0


def test_second_output_and_levels_are_judged():
    assert startup_post.verdict(started_log(ib2=10.28e-6), "tt") == 0
    assert startup_post.verdict(started_log(vcmi=0.9), "tt") == 0
    assert startup_post.verdict(started_log(vcm=0.88), "tt") == 0


def test_window_follows_the_corner():
    assert startup_post.verdict(started_log(ib1=7.9e-6, ib2=5.9e-6), "ss_cold") == 1
    assert startup_post.verdict(started_log(ib1=7.9e-6, ib2=5.9e-6), "ff_hot") == 0


def test_missing_or_garbled_line_fails():
    with pytest.raises(SystemExit, match="no ib2_slow_a"):
        startup_post.verdict(started_log().replace("ib2_slow_a", "ib2_late_a"), "tt")
    with pytest.raises(SystemExit, match="not a number"):
        startup_post.verdict(started_log().replace("5.625000e-01\n", "nan?\n", 1), "tt")
    with pytest.raises(SystemExit, match="no design bias outputs"):
        startup_post.verdict(started_log(), "nocorner")
