"""Finger merging of the extracted first integrator"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

FINGER = "sky130_fd_pr__nfet_01v8"


def test_alternating_fingers_become_one_device():
    lines = [".subckt cell a b g vss",
             f"X1 a g b vss {FINGER} ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15",
             f"X2 b g a vss {FINGER} ad=0.5 pd=5 as=0.7 ps=7 w=1 l=0.15",
             "C1 a b 0.2f",
             ".ends"]
    merged, fingers, devices = merge_fingers.merge(lines)
    assert (fingers, devices) == (2, 1)
    device = [line for line in merged if line.startswith("X")][0]
    print(device)
    # net a carries 0.1 + 0.7, net b carries 0.3 + 0.5
    assert "ad=0.8 as=0.8 pd=8 ps=8" in device
    assert device.endswith("w=2 l=0.15 nf=2")
    assert merged[-2:] == ["C1 a b 0.2f", ".ends"]


def test_unequal_fingers_stay_apart():
    lines = [f"X1 a g b vss {FINGER} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15",
             f"X2 a g b vss {FINGER} ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15",
             f"X3 a g b vss {FINGER} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5",
             f"X4 a h b vss {FINGER} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15"]
    _, fingers, devices = merge_fingers.merge(lines)
    assert (fingers, devices) == (4, 4)


def test_shorted_device_splits_its_area():
    lines = [f"X1 a g a vss {FINGER} ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15"]
    merged, _, _ = merge_fingers.merge(lines)
    assert "ad=0.3 as=0.3 pd=3 ps=3" in merged[0]


def test_multiplied_or_incomplete_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X1 a g b vss {FINGER} ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 M=2"])
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X1 a g b vss {FINGER} pd=1 as=0.1 ps=1 w=1 l=0.15"])
    with pytest.raises(ValueError):
        merge_fingers.merge([f"X1 a g b vss {FINGER} ad=x pd=1 as=0.1 ps=1 w=1 l=0.15"])


def test_netlist_without_transistors_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt cell a b\nC1 a b 1f\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(netlist), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no transistors" in done.stderr
