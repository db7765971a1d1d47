"""Bias start-up verdict against the design current of the corner"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from maytap import design  # noqa: E402


def measured(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise SystemExit(f"startup_post: the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"startup_post: {name} = {found[-1]} is not a number") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in design.BIAS_REFERENCE_A:
        raise SystemExit(f"startup_post: no design reference current for corner {corner}")
    log = (folder / "run.log").read_text(errors="replace")
    target = design.BIAS_REFERENCE_A[corner]
    currents = {ramp: measured(log, f"reference_{ramp}_a") for ramp in ("fast", "slow")}

    started = 1
    for ramp, current in currents.items():
        inside = abs(current / target - 1) <= design.BIAS_WINDOW
        print(f"startup_post: {ramp} ramp, {current * 1e6:.3f} uA against {target * 1e6:.2f} uA "
              f"+-{design.BIAS_WINDOW * 100:.0f}%: {'inside' if inside else 'outside'}")
        started &= inside
    print(f"started = {started}")


if __name__ == "__main__":
    main()
