"""Bias start-up verdict against the design outputs of the corner"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from maytap import design  # noqa: E402

UNITS = {"ib1": ("a", 1e6, "uA"), "ib2": ("a", 1e6, "uA"), "vcm": ("v", 1e3, "mV"), "vcmi": ("v", 1e3, "mV")}


def measured(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise SystemExit(f"startup_post: the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"startup_post: {name} = {found[-1]} is not a number") from None


def verdict(log, corner):
    """1 when every output after both ramps lies inside its window."""
    if corner not in design.BIAS_REFERENCE_A:
        raise SystemExit(f"startup_post: no design bias outputs for corner {corner}")
    started = 1
    for output, (target, window) in design.bias_targets(corner).items():
        suffix, scale, unit = UNITS[output]
        for ramp in ("fast", "slow"):
            value = measured(log, f"{output}_{ramp}_{suffix}")
            inside = abs(value - target) <= window
            print(f"startup_post: {ramp} ramp, {output} {value * scale:.3f} {unit} against "
                  f"{target * scale:.3f} +-{window * scale:.3f} {unit}: {'inside' if inside else 'outside'}")
            started &= inside
    return started


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")
    print(f"started = {verdict(log, os.environ['SIGNOFF_CORNER'])}")


if __name__ == "__main__":
    main()
