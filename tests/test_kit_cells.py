"""Kit cells with junction areas"""

import importlib.util
from pathlib import Path

import pytest

SYN = Path(__file__).resolve().parents[1] / "syn"


def load():
    spec = importlib.util.spec_from_file_location("kit_cells", SYN / "kit_cells.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


KIT = """* two cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
"""


def test_transistors_get_junctions_from_their_width():
    kit_cells = load()
    cells = kit_cells.kit_subcircuits(KIT)
    text = kit_cells.convert(cells, ["sky130_fd_sc_hd__inv_1"])
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines[0] == "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
    assert lines[1].endswith("w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")


def test_tie_cell_resistors_are_kept():
    kit_cells = load()
    text = kit_cells.convert(kit_cells.kit_subcircuits(KIT), ["sky130_fd_sc_hd__conb_1"])
    assert "XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u" in text


def test_missing_cell_or_junctions_already_given_fail():
    kit_cells = load()
    cells = kit_cells.kit_subcircuits(KIT)
    with pytest.raises(ValueError, match="no cell"):
        kit_cells.convert(cells, ["sky130_fd_sc_hd__nand2_1"])
    with pytest.raises(ValueError, match="already"):
        kit_cells.with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1 as=1")


def test_used_cells_are_read_from_a_netlist():
    kit_cells = load()
    netlist = "x0 a vss vss vdd vdd b sky130_fd_sc_hd__inv_1\nx1 b vss vss vdd vdd c sky130_fd_sc_hd__buf_2\n"
    assert kit_cells.used_cells(netlist) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
