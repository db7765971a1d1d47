"""Control logic testbench and reset test, on the RTL and on the gate netlist"""

import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import expected  # noqa: E402

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
DESIGN = ROOT / "build/design/maytap_design.json"
ENABLES = ROOT / "build/design"
RTL = ROOT / "rtl/maytap_ctrl.sv"
GATES = ROOT / "build/syn/maytap_ctrl.v"
WRAPPER = ROOT / "syn/maytap_ctrl_cosim.v"
BENCHES = {"maytap_ctrl_tb": HERE / "maytap_ctrl_tb.sv", "maytap_ctrl_reset_tb": HERE / "maytap_ctrl_reset_tb.sv"}
LABELS = {"rtl": "RTL", "gate": "gate netlist"}
SUMMARY = {"maytap_ctrl_tb": re.compile(r"^maytap_ctrl_tb: (\d+) failures in (\d+) checks over (\d+) cycles$", re.M),
           "maytap_ctrl_reset_tb": re.compile(r"^maytap_ctrl_reset_tb: (\d+) outputs unknown after reset$", re.M)}


class BenchError(Exception):
    pass


def sources(netlist):
    """iverilog arguments that put the RTL or the gate netlist behind the d_cosim wrapper."""
    if netlist == "rtl":
        return ["-DRTL", "-I", str(ENABLES), str(WRAPPER), str(RTL)]
    models = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", *map(str, models), str(WRAPPER), str(GATES)]


def run(command, folder, log):
    """Run one tool; its output goes to the log, and a non-zero exit ends the bench."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{command[0]} exited with {done.returncode}: {' | '.join(tail)}")
    return done.stdout


def parse(bench, output):
    """The count that a testbench's last summary line gives; a run without exactly one summary fails."""
    found = SUMMARY[bench].findall(output)
    if len(found) != 1 or "$finish called" not in output:
        raise BenchError(f"{bench} printed no single summary line, so its run did not finish")
    values = found[0] if isinstance(found[0], tuple) else (found[0],)
    return [int(value) for value in values]


def simulate(bench, netlist, folder):
    """Compile and run one testbench on one netlist; returns its summary counts."""
    image = f"{bench}_{netlist}.vvp"
    print(f"logic: compiling {bench} on the {LABELS[netlist]}", flush=True)
    run(["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "syn"), "-s", bench, "-o", image, str(BENCHES[bench]), *sources(netlist)],
        folder, f"{bench}_{netlist}.compile.log")
    output = run(["vvp", "-n", image], folder, f"{bench}_{netlist}.log")
    for line in output.splitlines():
        if line.startswith(("mismatch:", "unknown:")):
            print(f"logic: {LABELS[netlist]}: {line}")
    return parse(bench, output)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        missing = [path for path in (DESIGN, RTL, GATES, WRAPPER, KIT_VERILOG / "sky130_fd_sc_hd.v") if not path.exists()]
        if missing:
            raise BenchError(f"missing {', '.join(map(str, missing))} (make build writes the design file and netlist)")
        (folder / "maytap_ctrl_expected.svh").write_text(expected.header(json.loads(DESIGN.read_text()), DESIGN.name))
        failures = unknown = 0
        for netlist in ("rtl", "gate"):
            count, checks, cycles = simulate("maytap_ctrl_tb", netlist, folder)
            print(f"logic: {LABELS[netlist]}: {count} failures in {checks} checks over {cycles} cycles")
            (missed,) = simulate("maytap_ctrl_reset_tb", netlist, folder)
            print(f"logic: {LABELS[netlist]}: {missed} outputs unknown after reset")
            failures += count
            unknown += missed
    except (BenchError, ValueError) as error:
        raise SystemExit(f"logic: {error}") from None
    print(f"logic: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s of CPU time in Icarus")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
