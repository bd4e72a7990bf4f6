#!/usr/bin/env python3
"""capacitance bench: the capacitance of the switch gates and of the flying capacitor's plates on
the extracted core, from the imaginary part of each net's admittance at 100 MHz.

The extracted core is copied with its inner nets g1 to g4, g3s, ct and cb brought out as pins. A
gate is read with its driver holding it (en low) and again forced to the other level, and
the mean of the two is taken as its switched capacitance. The plates are read together, moving
in common mode, so that the flying capacitor itself carries no current and only their
capacitance to everything else is seen."""
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from regulation import setting  # noqa: E402

FREQUENCY = 100e6
GATES = ("g1", "g2", "g3", "g3s", "g4")
PLATES = ("ct", "cb")


def probe_netlist(text):
    """The core's subcircuit renamed core_probe, with the gates and plates added to its pins."""
    lines = text.split("\n")
    heads = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+core\s", line)]
    if len(heads) != 1:
        raise SystemExit("capacitance: the netlist has no single subcircuit core")
    start = heads[0]
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)^\.ends", lines[index])), None)
    if end is None:
        raise SystemExit("capacitance: the subcircuit core has no .ends")
    body = "\n".join(lines[start + 1:end])
    for net in GATES + PLATES:
        if not re.search(rf"(?<![\w.]){net}(?![\w.])", body):
            raise SystemExit(f"capacitance: net {net} is not in the core's netlist")
    head = lines[start].split()
    return "\n".join([" ".join([head[0], "core_probe", *head[2:], *GATES, *PLATES]), body, ".ends core_probe"])


def deck(vdd, vddl, header, probe):
    held = {"g1": vdd, "g2": 0, "g3": 0, "g3s": 0, "g4": 0}
    forced = {net: vdd - level for net, level in held.items()}
    sources = "\n".join(f"vprobe_{net} {net} 0 dc {held[net]:g} ac 0" for net in GATES)
    runs = []
    for net in GATES:
        for state, level in (("held", held[net]), ("forced", forced[net])):
            runs += [f"alter vprobe_{net} dc={level:g}", f"alter vprobe_{net} acmag=1",
                     f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     f"let c_{net}_{state} = imag(i(vprobe_{net})) / {2 * math.pi * FREQUENCY:.6g}",
                     f"print c_{net}_{state}", f"alter vprobe_{net} acmag=0", f"alter vprobe_{net} dc={held[net]:g}"]
    runs += ["alter vprobe_ct acmag=1", "alter vprobe_cb acmag=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    runs += [f"let c_{net}_plate = imag(i(vprobe_{net})) / {2 * math.pi * FREQUENCY:.6g}" for net in PLATES]
    runs += ["print c_ct_plate c_cb_plate"]
    return f"""* capacitance bench
.include "{header}"
.include "{probe}"
vsupply vin 0 {vdd}
vlogic vddl 0 {vddl}
vout vout 0 1.35
ven en 0 0
vpulse pulse 0 0
vcoarse coarse 0 0
{sources}
* the plates at their phase-2 levels, the flying capacitor across vout
vprobe_ct ct 0 dc 1.35 ac 0
vprobe_cb cb 0 dc 0 ac 0
xdut vin vin vout 0 vddl en pulse coarse 0 ready {" ".join(GATES)} {" ".join(PLATES)} core_probe
.control
op
{chr(10).join(runs)}
.endc
.end
"""


def figures(output):
    found = {name.lower(): float(value) for name, value in re.findall(r"^\s*(c_\w+)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    result = {}
    try:
        for net in GATES:
            # the admittance's sign follows the probe's current, drawn into the source
            held, forced = -found[f"c_{net}_held"], -found[f"c_{net}_forced"]
            if held <= 0 or forced <= 0:
                raise SystemExit(f"capacitance: gate {net} reads no capacitance ({held:g}, {forced:g} F)")
            result[f"gate_{net}_pf"] = 1e12 * (held + forced) / 2
        for net in PLATES:
            value = -found[f"c_{net}_plate"]
            if value <= 0:
                raise SystemExit(f"capacitance: plate {net} reads no capacitance ({value:g} F)")
            result[f"plate_{net}_pf"] = 1e12 * value
    except KeyError as missing:
        raise SystemExit(f"capacitance: no figure {missing} in the ngspice log")
    result["gates_pf"] = sum(result[f"gate_{net}_pf"] for net in GATES)
    return result


def measure(folder, vdd, vddl, header, netlist):
    folder = Path(folder)
    probe = folder / "core_probe.spice"
    probe.write_text(probe_netlist(netlist))
    (folder / "capacitance.sp").write_text(deck(vdd, vddl, header, probe))
    with open(folder / "capacitance.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "capacitance.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "capacitance.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error\b|no such vector", output, re.I | re.M):
        raise SystemExit(f"capacitance: ngspice failed (exit {done.returncode}); see {folder}/capacitance.log")
    return figures(output)


def main():
    netlist = Path(setting("SIGNOFF_NETLIST")).read_text(errors="replace")
    result = measure(setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_VDDL")),
                     setting("SIGNOFF_HEADER"), netlist)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
