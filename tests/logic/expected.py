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


def header(design, source):
    """SystemVerilog functions that the testbench's model calls."""
    sizes, units, crossed = expectations(design)
    groups = list(ARRAYS)
    lines = [f"// MAYTAP logic testbench expectations, written by tests/logic/expected.py from {source}; do not edit", ""]

    # segment sizes
    lines += ["function automatic integer segment_units(input integer group, input integer segment);",
              "  case (group * 4 + segment)"]
    for index, group in enumerate(groups):
        for segment, size in enumerate(sizes[group]):
            lines.append(f"    {index * SEGMENTS + segment}: segment_units = {size};")
    lines += ["    default: segment_units = -1;", "  endcase", "endfunction", ""]

    # units needed at each angle
    lines += ["function automatic integer needed_units(input integer group, input integer sel);",
              "  case (group * 4 + sel)"]
    for index, group in enumerate(groups):
        for sel, count in enumerate(units[group]):
            lines.append(f"    {index * 4 + sel}: needed_units = {count};")
    lines += ["    default: needed_units = -1;", "  endcase", "endfunction", ""]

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
