"""Control logic through the stock OpenROAD flow, with violations and slack at both corners"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
WORK = ROOT / "build/flow"
NETLIST = ROOT / "build/syn/maytap_ctrl.v"
PLATFORM_PATH = "sky130hd/maytap_ctrl/base"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
THREADS = 1


class FlowError(Exception):
    pass


def environment():
    """Variables for make and for the timing script; the flow runs on one thread."""
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    variables = dict(os.environ, MAYTAP_ROOT=str(ROOT), NUM_CORES=str(THREADS), OPENROAD_THREADS=str(THREADS))
    library = Path(os.environ["PDK_ROOT"]) / LIBRARY
    variables.update(SLOW_LIB=str(library / CORNERS["slow"]), FAST_LIB=str(library / CORNERS["fast"]),
                     SDC=str(HERE / "maytap_ctrl.sdc"), RESULTS=str(WORK / "results" / PLATFORM_PATH))
    return variables


def run_flow(variables):
    """Run the stock flow to the final database, then the kit's KLayout DRC; the logs stay under build/flow."""
    if not NETLIST.exists():
        raise FlowError(f"{NETLIST} is missing (make syn writes it)")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    # Both targets go to one make, because the flow copies the netlist with its old date and a second make
    # would run every step again.
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={WORK}",
               "finish", "drc"]
    print("flow: make finish drc", flush=True)
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, env=variables, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (WORK / "make.log").read_text().strip().splitlines()[-5:]
        raise FlowError(f"make exited with {done.returncode}: " + " | ".join(tail))


def last_count(path, pattern):
    """The last count that a pattern finds in a report or log; a report without one fails."""
    if not path.exists():
        raise FlowError(f"{path} is missing")
    found = re.findall(pattern, path.read_text())
    if not found:
        raise FlowError(f"{path} holds no line that matches {pattern!r}")
    return int(found[-1])


def violations():
    """Detailed-routing violations, antenna violations and the kit's DRC markers."""
    logs, reports = WORK / "logs" / PLATFORM_PATH, WORK / "reports" / PLATFORM_PATH
    routing = last_count(logs / "5_2_route.log", r"Number of violations = (\d+)")
    antenna = last_count(logs / "5_2_route.log", r"Found (\d+) net violations")
    drc = last_count(reports / "6_drc_count.rpt", r"^(\d+)\s*$")
    print(f"flow: detailed routing left {routing} violations, check_antennas {antenna}, KLayout DRC {drc}")
    return routing + antenna + drc


def slack(variables):
    """Worst of setup and hold slack at each corner, from OpenSTA on the routed block."""
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(HERE / "slack.tcl")]
    done = subprocess.run(command, env=variables, capture_output=True, text=True)
    (WORK / "slack.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"slack.tcl exited with {done.returncode}; see {WORK / 'slack.log'}")
    for line in done.stdout.splitlines():
        if line.startswith("flow:"):
            print(line)
    return corner_slacks(done.stdout)


def corner_slacks(text):
    """Worst slack of each corner from the timing script's summary lines; each corner exactly once."""
    found = re.findall(r"^flow: (\w+) corner: worst slack (-?\d+\.\d+) ns$", text, re.M)
    corners = [corner for corner, _ in found]
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"the timing script reported the corners {corners}, not {sorted(CORNERS)}")
    return {corner: float(value) for corner, value in found}


def main():
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        variables = environment()
        run_flow(variables)
        count = violations()
        slacks = slack(variables)
    except FlowError as error:
        raise SystemExit(f"flow: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {after.ru_utime - before.ru_utime:.0f} s of user and {after.ru_stime - before.ru_stime:.0f} s "
          "of system CPU time")
    print(f"drc_violations = {count}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")


if __name__ == "__main__":
    sys.exit(main())
