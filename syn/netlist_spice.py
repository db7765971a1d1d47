"""Synthesised logic as a SPICE subcircuit of kit cells"""

import argparse
import json
import os
import re
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TIE_OUTPUTS = {"HI", "LO"}  # a tie cell may leave one of its two outputs open


def kit_ports(path):
    """Port order of every kit cell, from its SPICE netlist."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", path.read_text()):
        ports[match[1]] = match[2].split()
    return ports


def port_names(name, bits):
    if len(bits) == 1:
        return [re.sub(r"\[(\d+)\]$", r"_\1", name)]
    return [f"{name}_{index}" for index in range(len(bits))]


def convert(netlist, top, kit):
    module = netlist["modules"][top]
    nets, ports = {}, ["vdd", "vss"]
    for name, port in module["ports"].items():
        for bit, node in zip(port["bits"], port_names(name, port["bits"])):
            if not isinstance(bit, int):
                raise ValueError(f"port {name} is tied to the constant {bit}; synthesis must give it a tie cell")
            if bit in nets:
                raise ValueError(f"ports {nets[bit]} and {node} share one net; synthesis must buffer them")
            nets[bit] = node
            ports.append(node)

    def node_of(bit):
        if not isinstance(bit, int):
            raise ValueError(f"a cell pin is tied to the constant {bit}")
        return nets.setdefault(bit, f"n{bit}")

    lines = [f"* {top}, written by syn/netlist_spice.py from the Yosys netlist; do not edit", "",
             f".subckt {top} {' '.join(ports)}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise ValueError(f"cell {name} is a {kind}, which the kit's SPICE netlist does not have")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(node_of(cell["connections"][pin][0]))
            elif pin in TIE_OUTPUTS:
                nodes.append(f"open{index}_{pin.lower()}")
            else:
                raise ValueError(f"cell {name} ({kind}) leaves its pin {pin} unconnected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines += [f".ends {top}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised logic as a SPICE subcircuit")
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="maytap_ctrl")
    arguments = parser.parse_args()

    kit = kit_ports(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    text = convert(json.loads(Path(arguments.json).read_text()), arguments.top, kit)
    Path(arguments.spice).write_text(text)
    print(f"netlist_spice: {text.count(chr(10) + 'x')} cells written to {arguments.spice}")


if __name__ == "__main__":
    main()
