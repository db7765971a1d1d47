"""Expected segment enables and DAC crossing of the control logic"""

import argparse
import json
from pathlib import Path

ARRAYS = {"a1": "ca1", "b1": "cb1", "cb": "cb", "cg": "cg", "b2": "cb2"}  # output group: array of the design file
SEGMENTS = 4


def expectations(design):
    """Unit sizes of each array's segments, the units each angle needs, and whether its b1 DAC is crossed.

    The crossing follows the sign of the realised b1, not the design file's own crossing flag.
    """
    angles = design["angles"]
    sizes = {group: design["arrays"][key]["sizes"] for group, key in ARRAYS.items()}
    units = {group: [angle[key] for angle in angles] for group, key in ARRAYS.items()}
    crossed = [angle["loop"]["b1"] < 0 for angle in angles]
    for group, segment_sizes in sizes.items():
        if len(segment_sizes) != SEGMENTS:
            raise ValueError(f"array {ARRAYS[group]} has {len(segment_sizes)} segments, not {SEGMENTS}")
        for sel, count in enumerate(units[group]):
            prefixes = [sum(segment_sizes[:length]) for length in range(1, SEGMENTS + 1)]
            if count not in prefixes:
                raise ValueError(f"array {ARRAYS[group]}: no run of segments from the first holds {count} units at sel {sel}")
    return sizes, units, crossed


def case_function(name, second, table):
    """A SystemVerilog function of a group and a second index that looks its value up in table."""
    lines = [f"function automatic integer {name}(input integer group, input integer {second});",
             f"  case (group * 4 + {second})"]
    lines += [f"    {key}: {name} = {value};" for key, value in table.items()]
    return lines + [f"    default: {name} = -1;", "  endcase", "endfunction", ""]


def header(design, source):
    """SystemVerilog functions that the testbench's model calls."""
    sizes, units, crossed = expectations(design)
    groups = list(ARRAYS)
    lines = [f"// MAYTAP logic testbench expectations, written by tests/logic/expected.py from {source}; do not edit", ""]

    # segment sizes, and units needed at each angle
    segment_table = {index * SEGMENTS + segment: size for index, group in enumerate(groups)
                     for segment, size in enumerate(sizes[group])}
    angle_table = {index * 4 + sel: count for index, group in enumerate(groups) for sel, count in enumerate(units[group])}
    lines += case_function("segment_units", "segment", segment_table)
    lines += case_function("needed_units", "sel", angle_table)

    # b1 DAC crossing
    lines += ["function automatic logic crossed(input integer sel);", "  case (sel)"]
    for sel, cross in enumerate(crossed):
        lines.append(f"    {sel}: crossed = 1'b{int(cross)};")
    lines += ["    default: crossed = 1'bx;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", type=Path)
    parser.add_argument("out", type=Path)
    options = parser.parse_args()
    design = json.loads(options.design.read_text())
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(header(design, options.design.name))
    print(f"expected: {options.out} written from {options.design}")


if __name__ == "__main__":
    main()
