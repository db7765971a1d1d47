"""Model and netlist files for the block testbenches"""

import argparse
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["maytap_ota", "maytap_comp", "maytap_clkgen", "maytap_bias", "maytap_capnet1", "maytap_capnet2"]


def section(library, name):
    """The lines of one section of the kit's model library, with its includes made absolute."""
    text = library.read_text()
    body = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", text)
    if body is None:
        raise SystemExit(f"prepare: the model library has no section {name}")
    for line in body[1].splitlines():
        if line.startswith(".include "):
            yield f".include {library.parent / line.split()[1]}"
        elif line.startswith("."):
            yield line


def corner_text(corner):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"* {corner['name']}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C"]
    for line in section(library, corner["process"]):
        # the kit pairs its passive corners with typical transistors only, so swap them in here
        if corner.get("res", "typ") != "typ":
            line = line.replace("res_nom", f"res_{corner['res']}").replace("cap_nom", f"cap_{corner['cap']}")
            line = line.replace("res_typical__cap_typical", f"res_{corner['res']}__cap_{corner['cap']}")
        lines.append(line)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def cells_text():
    """Every leaf cell with its top subcircuit restored, and the capacitor arrays."""
    parts = []
    for cell in CELLS:
        text = (ROOT / "build/netlist" / f"{cell}.spice").read_text()
        text = re.sub(r"(?m)^\*\*\.subckt", ".subckt", text)
        text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
        text = re.sub(r"(?m)^\*\+", "+", text)
        text = re.sub(r"(?m)^\.end$", "", text)
        parts.append(text)
    parts.append((ROOT / "build/design/maytap_units.spice").read_text())
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description="Write build/dev/corner.spice and build/dev/maytap_cells.spice")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()

    limits = tomllib.loads((ROOT / "signoff/maytap.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if arguments.corner not in corners:
        raise SystemExit(f"prepare: no corner {arguments.corner}; the corners are {', '.join(corners)}")

    out = ROOT / "build/dev"
    out.mkdir(parents=True, exist_ok=True)
    (out / "corner.spice").write_text(corner_text(corners[arguments.corner]))
    (out / "maytap_cells.spice").write_text(cells_text())
    print(f"prepare: build/dev set up for corner {arguments.corner}")


if __name__ == "__main__":
    main()
