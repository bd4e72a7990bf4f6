#!/usr/bin/env python3
"""no_load bench: the converter's own deck, benches/no_load.sp, and the trim logic's gate-level netlist
idle with its clock gated, each in its own ngspice process at the corner's vddl. Prints power_uw,
their sum, with converter_power_uw and logic_power_uw."""
import math
import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from regulation import ROOT, simulate  # noqa: E402

DECK = ROOT / "benches/no_load.sp"
TOP = ROOT / "circuits/autreg.spice"
NETLIST = ROOT / "build/logic_netlist/autreg_trim.spice"
RTL = ROOT / "rtl/autreg_trim.sv"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INCLUDE = ".include ../circuits/autreg.spice"
# the board and package network, the only other file that the deck may read
SUPPLY_INCLUDE = ".include include/board_supply.spice"
SUPPLY = ROOT / "benches/include/board_supply.spice"
PARAMS = re.compile(r"^\.param vdd=\S+ vddl=\S+$")

# reset until 100 ns, then idle; the window holds 14 whole clock periods
CLOCK_PERIOD = 50e-9
RESET_END = 100e-9
WINDOW = (300e-9, 1000e-9)
RESET_CODE = 16
OUTPUTS = ("en", "sel_ref", "t4", "t3", "t2", "t1", "t0", "busy", "done")


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"no_load: {name} is not set; run this bench through signoff")
    return value


def converter_deck(text, header, netlist, vdd, vddl):
    """The converter's deck with its include of the top level replaced by the corner's models,
    the cells and the top level, and its supplies set to the corner's."""
    lines = text.split("\n")
    includes = [index for index, line in enumerate(lines) if line.strip() == INCLUDE]
    params = [index for index, line in enumerate(lines) if PARAMS.match(line.strip())]
    if len(includes) != 1:
        raise SystemExit(f"no_load: {DECK.name} has {len(includes)} lines '{INCLUDE}', not one")
    if len(params) != 1:
        raise SystemExit(f"no_load: {DECK.name} has {len(params)} lines '.param vdd=... vddl=...', not one")
    supplies = [index for index, line in enumerate(lines) if line.strip() == SUPPLY_INCLUDE]
    if len(supplies) > 1:
        raise SystemExit(f"no_load: {DECK.name} has {len(supplies)} lines '{SUPPLY_INCLUDE}', not one")
    others = [line.strip() for index, line in enumerate(lines)
              if re.match(r"\.(include|inc|lib)\b", line.strip(), re.I) and index not in includes + supplies]
    if others:
        raise SystemExit(f"no_load: {DECK.name} reads other files ({'; '.join(others)})")
    lines[includes[0]] = "\n".join(f'.include "{path}"' for path in (header, netlist, TOP))
    for index in supplies:
        lines[index] = f'.include "{SUPPLY}"'
    lines[params[0]] = f".param vdd={vdd:g} vddl={vddl:g}"
    return "\n".join(lines)


def logic_deck(header, kit_cells, netlist, vddl):
    inputs = {"clk": f"pulse(0 {vddl:g} 20n 1n 1n 24n {CLOCK_PERIOD * 1e9:g}n)",
              "rst_n": f"pwl(0 0 {RESET_END * 1e9:g}n 0 {RESET_END * 1e9 + 1:g}n {vddl:g})",
              "ready": f"{vddl:g}"}
    for name in ("start", "load", "code4", "code3", "code2", "code1", "code0", "decision"):
        inputs[name] = "0"
    drives = "\n".join(f"vdrive_{name} drive_{name} 0 {shape}\n"
                       f"xbuffer_{name} drive_{name} 0 0 vtester vtester {name} sky130_fd_sc_hd__buf_2"
                       for name, shape in inputs.items())
    loads = "\n".join(f"cload_{name} {name} 0 5f" for name in OUTPUTS)
    levels = "\n".join(f"meas tran {name}_level find v({name}) at={WINDOW[1] * 1e9:g}n" for name in OUTPUTS)
    return f"""* no_load bench, trim logic idle after reset
.include "{header}"
.include "{kit_cells}"
.include "{netlist}"

* logic supply through a sense source, inputs from the tester's own rail
vlogic vlogic 0 {vddl:g}
vsense vlogic vddl_logic 0
vtester vtester 0 {vddl:g}
{drives}

xlogic clk rst_n ready start load code4 code3 code2 code1 code0 decision en sel_ref t4 t3 t2 t1 t0 busy done
+ vddl_logic 0 autreg_trim
{loads}

* energy integrated by the simulator's own method
be_logic 0 e_logic i=v(vddl_logic)*i(vsense)
ce_logic e_logic 0 1
.ic v(e_logic)=0

.save v(e_logic) {' '.join(f'v({name})' for name in OUTPUTS)}
.tran 0.1n {WINDOW[1] * 1e9:g}n 0 0.5n
.control
run
meas tran logic_start find v(e_logic) at={WINDOW[0] * 1e9:g}n
meas tran logic_end find v(e_logic) at={WINDOW[1] * 1e9:g}n
{levels}
let logic_power_uw = 1e6 * (logic_end - logic_start) / {WINDOW[1] - WINDOW[0]:g}
print logic_power_uw
.endc
.end
"""


def printed(output, name, where):
    """The single value that a log prints under name, as a finite number."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise SystemExit(f"no_load: the {where} printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise SystemExit(f"no_load: the {where} printed {name} = {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"no_load: the {where} printed {name} = {found[0]}")
    return value


def logic_figures(output, vddl):
    """The logic's idle power, once its outputs are seen at their reset values."""
    expected = {"en": 0, "sel_ref": 0, "busy": 0, "done": 0}
    expected.update({f"t{bit}": (RESET_CODE >> bit) & 1 for bit in range(5)})
    for name, level in expected.items():
        seen = printed(output, f"{name}_level", "logic deck")
        if abs(seen - level * vddl) > 0.1 * vddl:
            raise SystemExit(f"no_load: the logic's {name} is at {seen:.3f} V after reset, not {'high' if level else 'low'}")
    power = printed(output, "logic_power_uw", "logic deck")
    if power <= 0:
        raise SystemExit(f"no_load: the logic draws {power:g} uW, so the supply or its sense is wrong")
    return power


def converter_figures(output):
    power = printed(output, "power_uw", "converter deck")
    period = printed(output, "skip_period_us", "converter deck")
    if power <= 0 or period <= 0:
        raise SystemExit(f"no_load: the converter deck gives {power:g} uW over {period:g} us")
    return power, period


def figures(converter_output, logic_output, vddl):
    converter, period = converter_figures(converter_output)
    logic = logic_figures(logic_output, vddl)
    return {"power_uw": converter + logic, "converter_power_uw": converter, "logic_power_uw": logic,
            "skip_period_us": period}


def timed(folder, name, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = simulate(folder, name, text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"no_load: {name} took {seconds:.1f} CPU s", file=sys.stderr)
    return output


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    vdd, vddl = float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_VDDL"))
    kit_cells = Path(setting("PDK_ROOT")) / KIT_CELLS
    for path in (DECK, TOP, kit_cells):
        if not path.is_file():
            raise SystemExit(f"no_load: {path} is missing")
    if not NETLIST.is_file() or NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise SystemExit(f"no_load: {NETLIST} is missing or older than {RTL.name}; run make all first")

    deck = converter_deck(DECK.read_text(), header, netlist, vdd, vddl)
    logic_output = timed(folder, "no_load_logic", logic_deck(header, kit_cells, NETLIST, vddl))
    converter_output = timed(folder, "no_load_converter", deck)
    for name, value in figures(converter_output, logic_output, vddl).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
