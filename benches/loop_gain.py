"""Low-frequency loop gain of each amplifier in its ringing integrator"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OTA_DECK = ROOT / "benches/ota.sp"
RINGDOWN_STATE = 4
FREQUENCY_HZ = 1e3


def circuit():
    """The ota bench's circuit, without its title and analysis, with its includes made absolute."""
    text = OTA_DECK.read_text()
    body = text.split("\n", 1)[1].split("\n.control", 1)[0]
    includes = {"../build/design/maytap_params.spice": ROOT / "build/design/maytap_params.spice",
                "static_pins.spice": ROOT / "benches/static_pins.spice"}
    for relative, absolute in includes.items():
        if f".include {relative}" not in body:
            raise SystemExit(f"loop_gain: benches/ota.sp no longer includes {relative}")
        body = body.replace(f".include {relative}", f".include {absolute}")
    return body


def deck(header, netlist, vdd, sels):
    """Deck that breaks each loop in the ringdown switch state and prints its gain at 1 kHz."""
    lines = ["MAYTAP loop gain of the ringing integrators", f".include {header}", f".param vdd={vdd}",
             f".include {netlist}", circuit(), ".control"]
    for sel in sels:
        for amplifier in (1, 2):
            plots = {}
            for injection in ("dm_voltage", "dm_current"):
                lines += [f"alterparam sel={sel}", f"alterparam amplifier={amplifier}", f"alterparam state={RINGDOWN_STATE}",
                          "alterparam dm_voltage=0", "alterparam dm_current=0", f"alterparam {injection}=1", "reset",
                          f"save o{amplifier}p o{amplifier}n x{amplifier}p x{amplifier}n vbreak{amplifier}p#branch vbreak{amplifier}n#branch",
                          f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", f"set {injection}_plot = $curplot"]
                plots[injection] = f"{{${injection}_plot}}"
            k, v, i = amplifier, plots["dm_voltage"], plots["dm_current"]

            # combine the voltage and current injections (Middlebrook)
            lines += [f"let tv = -({v}.o{k}p - {v}.o{k}n)/({v}.x{k}p - {v}.x{k}n)",
                      f"let ix = {i}.vbreak{k}n#branch - {i}.vbreak{k}p#branch",
                      "let ti = (2 - ix)/ix", "let loop = (tv*ti - 1)/(tv + ti + 2)",
                      "let gain = mag(loop)", f"echo \"loop_gain_sel{sel}_int{k} = $&gain\""]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_gains(folder, sels=range(4)):
    """Loop gain magnitude at 1 kHz of integrator 1 and 2 in the ringdown state, for each sel."""
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), sels)
    path = Path(folder) / "loop_gain.sp"
    path.write_text(text)
    print("loop_gain: running the amplifier loops at the corner", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (path.parent / "loop_gain.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", log):
        raise SystemExit(f"loop_gain: the run failed; see {path.parent / 'loop_gain.log'}")
    return parse(log, sels)


def parse(log, sels):
    gains = {}
    for sel in sels:
        pair = []
        for amplifier in (1, 2):
            found = re.findall(rf"(?m)^loop_gain_sel{sel}_int{amplifier} = (\S+)\s*$", log)
            if len(found) != 1:
                raise SystemExit(f"loop_gain: sel {sel} integrator {amplifier}: {len(found)} values printed, not one")
            try:
                value = float(found[0])
            except ValueError:
                raise SystemExit(f"loop_gain: sel {sel} integrator {amplifier}: {found[0]} is not a number") from None
            if not value > 1:
                raise SystemExit(f"loop_gain: sel {sel} integrator {amplifier}: a loop gain of {value} is no amplifier")
            pair.append(value)
        gains[sel] = tuple(pair)
        print(f"loop_gain: sel {sel}: integrator 1 {pair[0]:.1f}, integrator 2 {pair[1]:.1f}")
    return gains
