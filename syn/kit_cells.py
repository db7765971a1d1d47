"""Kit cells with junction areas"""

import argparse
import os
import re
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1"]  # line drivers and the bitstream's load
TRANSISTORLESS = {"sky130_fd_sc_hd__conb_1"}  # tie cell, two poly resistors
DIFFUSION_UM = 0.29  # source and drain length, as xschem's sky130 symbols draw them
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)u\b")


def kit_subcircuits(text):
    """Every subcircuit of the kit's netlist, by name, as its list of lines."""
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b", text):
        cells[match[1]] = match[0].splitlines()
    return cells


def with_junctions(line):
    """One device line in micrometres, with ad, as, pd and ps from its width."""
    sizes = {key: float(value) for key, value in SIZE.findall(line)}
    if set(sizes) != {"w", "l"}:
        raise ValueError(f"kit_cells: no width and length in the device line '{line}'")
    if re.search(r"\b(ad|as|pd|ps)=", line):
        raise ValueError(f"kit_cells: the device line '{line}' already carries junctions")
    width, length = sizes["w"] * 1e-6, sizes["l"] * 1e-6
    area, perimeter = width * DIFFUSION_UM, 2 * (width + DIFFUSION_UM)
    head = SIZE.sub("", line).split()
    return f"{' '.join(head)} w={width:.4g} l={length:.4g} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def used_cells(netlist):
    """Kit cells instanced in a SPICE netlist."""
    return sorted(set(re.findall(r"(?m)^x\S*\s.*\s(sky130_fd_sc_hd__\w+)\s*$", netlist)))


def convert(cells, names):
    lines = ["* Kit cells with junction areas, written by syn/kit_cells.py from the kit's netlist; do not edit", ""]
    for name in names:
        if name not in cells:
            raise ValueError(f"kit_cells: the kit's netlist has no cell {name}")
        body = cells[name]
        transistors = 0
        for line in body:
            if line[:1].lower() == "x" and re.search(r"\s\S*fet\S*\s", line):
                lines.append(with_junctions(line))
                transistors += 1
            else:
                lines.append(line)
        if transistors == 0 and name not in TRANSISTORLESS:
            raise ValueError(f"kit_cells: {name} holds no transistors")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the kit cells that the benches use, with junction areas")
    parser.add_argument("--netlist", action="append", default=[], help="SPICE netlist whose kit cells are needed")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    kit = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    cells = kit_subcircuits(kit.read_text())
    names = set(BENCH_CELLS)
    for path in arguments.netlist:
        names.update(used_cells(Path(path).read_text()))
    text = convert(cells, sorted(names))
    Path(arguments.out).write_text(text)
    print(f"kit_cells: {len(names)} cells written to {arguments.out}")


if __name__ == "__main__":
    main()
