"""Logic bench and flow script checks"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


expected = load(ROOT / "tests/logic/expected.py")
bench = load(ROOT / "tests/logic/bench.py")
flow = load(ROOT / "flow/flow.py")


def small_design(counts=(7, 7, 9, 7), b1=(0.07, 0.03, -0.07, -0.1)):
    """A design file with one array shape for every group."""
    arrays = {key: {"sizes": [7, 2, 0, 0]} for key in expected.ARRAYS.values()}
    angles = [{key: count for key in expected.ARRAYS.values()} | {"loop": {"b1": value}}
              for count, value in zip(counts, b1)]
    return {"arrays": arrays, "angles": angles}


def test_expectations_follow_the_design_file():
    text = expected.header(small_design(), "test.json")
    assert "    0: segment_units = 7;" in text and "    1: segment_units = 2;" in text
    assert "    2: needed_units = 9;" in text
    assert "    1: crossed = 1'b0;" in text and "    2: crossed = 1'b1;" in text


def test_count_no_segment_run_can_hold_is_refused():
    with pytest.raises(ValueError, match="no run of segments"):
        expected.header(small_design(counts=(7, 8, 9, 7)), "test.json")


def test_summary_of_a_finished_run_is_read():
    output = "maytap_ctrl_tb: 3 failures in 100 checks over 50 cycles\nx.sv:1: $finish called at 5 (1ps)\n"
    assert bench.parse("maytap_ctrl_tb", output) == [3, 100, 50]
    output = "maytap_ctrl_reset_tb: 2 outputs unknown after reset\nx.sv:1: $finish called at 5 (1ps)\n"
    assert bench.parse("maytap_ctrl_reset_tb", output) == [2]


@pytest.mark.parametrize("output", [
    "",
    "maytap_ctrl_tb: 0 failures in 100 checks over 50 cycles\n",
    "maytap_ctrl_tb: no failures in 100 checks\nx.sv:1: $finish called at 5 (1ps)\n",
    "maytap_ctrl_tb: 0 failures in 1 checks over 1 cycles\nmaytap_ctrl_tb: 0 failures in 1 checks over 1 cycles\n"
    "x.sv:1: $finish called at 5 (1ps)\n",
])
def test_garbled_or_missing_summary_fails(output):
    with pytest.raises(bench.BenchError):
        bench.parse("maytap_ctrl_tb", output)


def test_last_count_of_a_log_is_read(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.last_count(log, r"Number of violations = (\d+)") == 0


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.last_count(tmp_path / "absent.rpt", r"^(\d+)$")
    report = tmp_path / "drc.rpt"
    report.write_text("no markers\n")
    with pytest.raises(flow.FlowError, match="no line"):
        flow.last_count(report, r"^(\d+)\s*$")


def test_slack_of_both_corners_is_read():
    text = "flow: slow corner: worst slack 1.250 ns\nflow: fast corner: worst slack -0.031 ns\n"
    assert flow.corner_slacks(text) == {"slow": 1.25, "fast": -0.031}


def test_slack_of_one_corner_only_fails():
    with pytest.raises(flow.FlowError, match="corners"):
        flow.corner_slacks("flow: slow corner: worst slack 1.250 ns\n")
