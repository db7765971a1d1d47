"""Block testbenches at the crossings of the operating ranges"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prepare  # noqa: E402

ROOT = prepare.ROOT
DEV = ROOT / "benches/dev"

# the corners' own combinations swapped at one end each
CROSSINGS = [
    {"name": "ss_cold_high", "process": "ss", "vdd": 1.89, "temp": -20, "res": "high", "cap": "high"},
    {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_cold_passives_low", "process": "ss", "vdd": 1.71, "temp": -20, "res": "low", "cap": "low"},
    {"name": "ff_hot_passives_high", "process": "ff", "vdd": 1.89, "temp": 85, "res": "high", "cap": "high"},
]

# comparator inputs of the testbench, cycle by cycle, in volts
COMPARATOR_INPUTS = [0.5, -0.01, 0.01, -0.001, 0.001, -0.5, 0.001, -0.01]


def budgets(values):
    """Each block figure against the budget of the plan's block table: (name, value, limit, met)."""
    checks = []

    def at_least(name, value, limit):
        checks.append((name, value, f">= {limit:g}", value >= limit))

    def at_most(name, value, limit):
        checks.append((name, value, f"<= {limit:g}", value <= limit))

    ota, comp, clkgen, bias, capnet = (values[bench] for bench in
                                       ("maytap_ota_tb", "maytap_comp_tb", "maytap_clkgen_tb", "maytap_bias_tb", "maytap_capnet_tb"))
    for amplifier in ("i1", "i2"):
        at_least(f"amplifier {amplifier} gain (dB)", ota[f"gain_db_{amplifier}"], 66)
        at_least(f"amplifier {amplifier} gain at +-0.45 V (dB)", ota[f"swing_gain_db_{amplifier}"], 66)
        at_most(f"amplifier {amplifier} settling error (%)", ota[f"settle_pct_{amplifier}"], 0.05)
    at_least("amplifier phase margin (deg)", ota["pm_deg"], 60)

    wrong = sum((comp[f"q{cycle}"] > comp["vdd"] / 2) != (level > 0) for cycle, level in enumerate(COMPARATOR_INPUTS))
    at_most("comparator wrong decisions", wrong, 0)
    delays = [comp[f"{name}{cycle}"] for cycle in range(1, 8) for name in ("dq", "dqb") if f"{name}{cycle}" in comp]
    if not delays:
        raise SystemExit("crossings: the comparator testbench printed no decision delay")
    at_most("comparator decision delay (ns)", max(delays) * 1e9, 2)

    gaps = [clkgen[name] * 1e9 for name in ("gap_p1_p2", "gap_p2_p1")]
    at_least("clock gap, least (ns)", min(gaps), 3)
    at_most("clock gap, most (ns)", max(gaps), 8)

    at_least("bias started", bias["started"], 1)
    at_least("switch settling margin", capnet["settle_margin"], 1)
    return checks


def printed(log):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    values = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)", log):
        try:
            values[name] = float(number)
        except ValueError:
            continue
    return values


def run_bench(corner, bench, out):
    """One testbench in its own folder, with the includes pointed at that folder's corner."""
    folder = out / corner["name"]
    text = (DEV / f"{bench}.sp").read_text()
    text = text.replace("../../build/dev/corner.spice", str(folder / "corner.spice"))
    text = text.replace("../../build/dev/maytap_cells.spice", str(folder / "maytap_cells.spice"))
    (folder / f"{bench}.sp").write_text(text)
    print(f"crossings: {corner['name']}: running {bench}", flush=True)
    done = subprocess.run(["/usr/bin/time", "-f", "cpu_seconds %U", "ngspice", "-b", f"{bench}.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{bench}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)|simulation\(s\) aborted|timestep too small", log):
        raise SystemExit(f"crossings: {corner['name']}: {bench} failed; see {folder / (bench + '.log')}")
    values = printed(log)
    values["vdd"] = corner["vdd"]
    cpu = re.findall(r"(?m)^cpu_seconds (\S+)$", log)
    if len(cpu) != 1:
        raise SystemExit(f"crossings: {corner['name']}: {bench} left no CPU time")
    return bench, values, float(cpu[0])


def main():
    parser = argparse.ArgumentParser(description="Run every block testbench at each crossing and judge it against its budget")
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", help="crossing names, all by default")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    crossings = [corner for corner in CROSSINGS if not arguments.only or corner["name"] in arguments.only]
    if not crossings:
        raise SystemExit(f"crossings: none of {arguments.only} is a crossing")
    benches = ["maytap_ota_tb", "maytap_comp_tb", "maytap_clkgen_tb", "maytap_bias_tb", "maytap_capnet_tb"]

    # write each crossing's models and cells
    cells = prepare.cells_text()
    for corner in crossings:
        folder = out / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.spice").write_text(prepare.corner_text(corner))
        (folder / "maytap_cells.spice").write_text(cells)
        (folder / ".spiceinit").write_text((DEV / ".spiceinit").read_text())

    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {(corner["name"], bench): pool.submit(run_bench, corner, bench, out) for corner in crossings for bench in benches}
    results = {}
    for (name, bench), job in jobs.items():
        _, values, cpu = job.result()
        results.setdefault(name, {})[bench] = values
        results[name].setdefault("cpu", 0.0)
        results[name]["cpu"] += cpu

    # judge and report
    lines, misses = [], 0
    for corner in crossings:
        name = corner["name"]
        lines.append(f"{name} ({corner['process']}, {corner['temp']} C, {corner['vdd']} V, res {corner['res']}, "
                     f"cap {corner['cap']}), {results[name]['cpu']:.0f} s of CPU")
        try:
            checks = budgets(results[name])
        except KeyError as missing:
            raise SystemExit(f"crossings: {name}: a testbench printed no {missing}") from None
        for figure, value, limit, met in checks:
            misses += not met
            lines.append(f"  {figure:<44} {value:10.4g}  {limit:<8} {'met' if met else 'MISSED'}")
    report = "\n".join(lines) + f"\n{misses} missed\n"
    (out / "summary.txt").write_text(report)
    print(report, end="")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
