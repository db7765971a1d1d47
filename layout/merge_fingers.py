"""Merge the parallel fingers of an extracted netlist into one device each"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
SUMMED = ("ad", "as", "pd", "ps")


def parameters(text):
    found = dict(re.findall(r"(\w+)=(\S+)", text))
    if "M" in found or "m" in found or "nf" in found:
        raise ValueError(f"merge_fingers: a device already carries a multiplier ({text})")
    for key in ("w", "l", *SUMMED):
        if key not in found:
            raise ValueError(f"merge_fingers: a device has no {key} ({text})")
    return {key: float(value.replace("k", "e3")) for key, value in found.items()}


def merge(lines):
    """Lines of the netlist with each group of parallel fingers (same model, terminals, w and l) as one device."""
    groups, order, kept = OrderedDict(), [], []
    for line in lines:
        match = FET.match(line)
        if not match:
            order.append(("line", line))
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        ends = tuple(sorted((drain, source)))
        key = (model, gate, body, ends, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0, "area": {}, "perimeter": {}}
            order.append(("device", key))
        group = groups[key]
        group["count"] += 1

        # keep each junction on its own net, since fingers alternate drain and source
        for net, area, perimeter in ((drain, values["ad"], values["pd"]), (source, values["as"], values["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
    for kind, item in order:
        if kind == "line":
            kept.append(item)
            continue
        model, gate, body, _, width, length = item
        group = groups[item]
        count = group["count"]
        drain, source = group["drain"], group["source"]
        share = 0.5 if drain == source else 1.0
        junctions = (f"ad={group['area'][drain] * share:.6g} as={group['area'][source] * share:.6g} "
                     f"pd={group['perimeter'][drain] * share:.6g} ps={group['perimeter'][source] * share:.6g}")
        kept.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} {junctions} "
                    f"w={width * count:.6g} l={length:.6g} nf={count}")
    return kept, sum(g["count"] for g in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge parallel transistor fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    # join continuation lines first
    joined = []
    for line in args.netlist.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    lines, fingers, devices = merge(joined)
    if devices == 0:
        sys.exit(f"merge_fingers: no transistors in {args.netlist}")
    header = f"* Written by layout/merge_fingers.py from {args.netlist.name}: {fingers} fingers as {devices} devices"
    args.output.write_text("\n".join([header] + lines) + "\n")
    print(header[2:])


if __name__ == "__main__":
    main()
