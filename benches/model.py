#!/usr/bin/env python3
"""model bench: the real-number model's parameters from block simulations at the corner, the model
at 1 mA near regulation, and the whole circuit at the same point for the transistors' efficiency."""
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import regulation  # noqa: E402
from capacitance import probe_netlist  # noqa: E402
from regulation import ROOT, setting, simulate  # noqa: E402

PERIOD = 50e-9
VREF = 0.9
VOUT = 1.35
LOAD = 1e-3
# Drop across a switch for its resistance. Each loop starts a phase with vin - 2 vout over two
# switches (0.15 to 0.45 V each) and settles toward zero, so 0.1 V lies inside that range; it
# was not fitted to the circuit.
SWITCH_DROP = 0.1
AC_FREQUENCY = 20e6
OVERDRIVE = 1e-3
MIDDLE_CODE = 16
SEARCH_LOW, SEARCH_HIGH = 1.29, 1.43
BISECTIONS = 11
PULSES, IDLE = 8, 8
MODEL_SETTLE, MODEL_CYCLES = 2000, 8000
MODEL_START = 1.36

# whole circuit: enable near regulation at 1 mA, efficiency from the first pulse after
# STEADY_FROM to the last one
ENABLE_AT = regulation.ENABLE_AT
STEADY_FROM, STOP = 0.8e-6, 2.4e-6
PLAN = {
    "load": [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 10e-9, 1.0), (STOP, 1.0)],
    "stop": STOP,
    "initial": MODEL_START,
}

MODEL_SOURCES = ["model/autreg_model.sv", "model/autreg_model_params.sv", "model/autreg_model_run.sv"]
MODEL_FIGURES = ("model_efficiency_pct", "model_vout_mean_v", "model_valley_min_v", "model_valley_max_v",
                 "model_ripple_max_mv", "model_pulse_rate_mhz", "model_input_uw", "model_logic_uw",
                 "model_trim_step_mv")


class BenchError(Exception):
    pass


def values(output):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        found[name.lower()] = float(value)
    return found


def code_sources(code, vddl):
    return "\n".join(f"vt{bit} t{bit} 0 dc {vddl * ((code >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0))


def stage_deck(vdd, vddl, header, netlist, probe):
    omega = 2 * math.pi * AC_FREQUENCY
    alter_code = "\n".join(f"alter vt{bit} dc={vddl:g}" for bit in (4, 3, 2, 1, 0))
    return f"""* model bench, switches, plates, output capacitor and divider
.include "{header}"
.include "{netlist}"
.include "{probe}"
vsupply vin 0 {vdd}
vlogic vddl 0 {vddl}
vout_hold vout 0 {VOUT}
ven en 0 {vddl}
vpulse pulse 0 {vddl}
vcoarse coarse 0 0

* plates forced a switch drop away from the rail that each phase joins them to
vtop ct 0 dc {vdd - SWITCH_DROP:g} ac 0
vbottom cb 0 dc {VOUT + SWITCH_DROP:g} ac 0
xdut vin vin vout 0 vddl en pulse coarse 0 ready g1 g2 g3 g3s g4 ct cb core_probe

* output capacitor
vcap cap 0 dc {VOUT} ac 0
xcout cap 0 output_cap

* divider on vout, input select from a supply of its own
vdivider_supply divider_supply 0 {vdd}
vdivider divider_in 0 {VOUT}
vtrim trim_ref 0 {VOUT}
vsel sel_ref 0 0
{code_sources(0, vddl)}
xdivider vddl 0 divider_supply divider_in trim_ref sel_ref t4 t3 t2 t1 t0 tap coarse_tap divider

.control
op
let r_s1 = {SWITCH_DROP} / i(vtop)
let r_s2 = -{SWITCH_DROP} / i(vbottom)
let tap_code0 = v(tap)
let divider_current = -i(vdivider)
let divider_supply_current = -i(vdivider_supply)
print r_s1 r_s2 tap_code0 divider_current divider_supply_current
alter vpulse dc=0
alter vtop dc={VOUT + SWITCH_DROP:g}
alter vbottom dc={SWITCH_DROP:g}
{alter_code}
op
let r_s3 = -{SWITCH_DROP} / i(vtop)
let r_s4 = -{SWITCH_DROP} / i(vbottom)
let tap_code31 = v(tap)
print r_s3 r_s4 tap_code31
alter ven dc=0
alter vtop dc={VOUT}
alter vbottom dc=0
alter vtop acmag=1
alter vbottom acmag=1
alter vcap acmag=1
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c_top_plate = -imag(i(vtop)) / {omega:.8g}
let c_bottom_plate = -imag(i(vbottom)) / {omega:.8g}
let c_output = -imag(i(vcap)) / {omega:.8g}
print c_top_plate c_bottom_plate c_output
alter vbottom acmag=0
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let c_top_differential = -imag(i(vtop)) / {omega:.8g}
print c_top_differential
.endc
.end
"""


def comparator_circuit(vdd, vddl, header, netlist):
    """Both comparators on the divider, the main one fed from vout through the divider at the
    middle code, so that its tap has the string's impedance and the kick of each decision."""
    return f"""* model bench, comparators
.include "{header}"
.include "{netlist}"
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {vddl}
vclk_drive clk_drive 0 pulse(0 {vddl} 10n 1n 1n 24n 50n)
xbclk clk_drive 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2
vreference reference 0 {VREF}
rreference reference vref 10k
vsupply supply 0 {vdd}
rsupply supply vin 0.1
vout_source vout_source 0 dc {VOUT}
rout_source vout_source vout 0.5
vtrim trim_ref 0 {VOUT}
vsel sel_ref 0 0
{code_sources(MIDDLE_CODE, vddl)}
xdivider vddl 0 vin vout trim_ref sel_ref t4 t3 t2 t1 t0 tap coarse_tap divider
xcomparator vddl 0 clk tap vref pulse decision comparator
xcoarse vddl 0 clk coarse_tap vref coarse coarse
cwire_tap tap 0 5f
cwire_coarse_tap coarse_tap 0 5f
cpulse_load pulse 0 10f
ccoarse_load coarse 0 10f
be_logic 0 e_logic i=v(vddl)*i(llogic)
ce_logic e_logic 0 1
.ic v(e_logic)=0
"""


def comparator_deck(vdd, vddl, header, netlist):
    half = vddl / 2
    # the output threshold at the middle code by bisection, with the tap ratio there
    bisection = f"""op
let ratio_middle = v(tap) / v(vout)
print ratio_middle
set ratio_value = "$&ratio_middle"
set low = {SEARCH_LOW}
set high = {SEARCH_HIGH}
repeat {BISECTIONS}
  let middle = ($low + $high) / 2
  set middle_value = "$&middle"
  alter vout_source dc = $middle_value
  tran 0.1n 70n 0 0.5n
  meas tran seen find v(decision) at=65n
  if seen gt {half}
    set low = "$middle_value"
  else
    set high = "$middle_value"
  end
end
let threshold = ($low + $high) / 2
print threshold
let overdrive = {OVERDRIVE:g} / $ratio_value
set threshold_value = "$&threshold"
set overdrive_value = "$&overdrive"
"""
    # clock edges at 10 + 50 k ns; delay and energy on the second to fifth clocks
    timing = []
    for name, sign in (("below", "-"), ("above", "+")):
        timing += [f"let vout_level = $threshold_value {sign} $overdrive_value", "set vout_value = \"$&vout_level\"",
                   "alter vout_source dc = $vout_value", "tran 0.1n 270n 0 0.5n",
                   f"meas tran e_start_{name} find v(e_logic) at=55n",
                   f"meas tran e_end_{name} find v(e_logic) at=255n",
                   f"let energy_{name} = (e_end_{name} - e_start_{name}) / 4", f"print energy_{name}"]
        if sign == "-":
            timing += [f"meas tran clock_rise when v(clk)={half} rise=1 from=55n",
                       f"meas tran pulse_rise when v(pulse)={half} rise=1 from=55n",
                       f"meas tran clock_fall when v(clk)={half} fall=1 from=80n",
                       f"meas tran pulse_fall when v(pulse)={half} fall=1 from=80n",
                       "let comparator_delay = pulse_rise - clock_rise",
                       "let comparator_release = pulse_fall - clock_fall",
                       "print comparator_delay comparator_release"]
    return comparator_circuit(vdd, vddl, header, netlist) + f"""
.control
{bisection}
{chr(10).join(timing)}
.endc
.end
"""


def core_deck(vdd, vddl, header, netlist, delay, release):
    """The core alone, with the comparator's pulse timing at the core's input: a pulse on each of
    the first PULSES clocks, then IDLE clocks without."""
    points = ["0 0"]
    for cycle in range(PULSES):
        rise = 10e-9 + cycle * PERIOD + delay
        fall = 10e-9 + cycle * PERIOD + PERIOD / 2 + release
        points += [f"{rise:.6g} 0", f"{rise + 0.1e-9:.6g} {vddl:g}", f"{fall:.6g} {vddl:g}", f"{fall + 0.1e-9:.6g} 0"]
    pulsing = (10e-9, 10e-9 + PULSES * PERIOD)
    idle = (pulsing[1], pulsing[1] + IDLE * PERIOD)
    # the third pulse: phase 2 ends, phase 1 runs, phase 2 starts again
    mark = 10e-9 + 2 * PERIOD
    half = vdd / 2
    return f"""* model bench, core
.include "{header}"
.include "{netlist}"
vsource vsource 0 {vdd}
cboard vsource board_esr 1u
rboard_esr board_esr 0 10m
rpackage vsource vin_package 0.1
lpackage vin_package vin 2n
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {vddl}

* the comparator's pulse, through its output stage's strength
vpulse_drive pulse_drive 0 pwl({" ".join(points)})
rpulse pulse_drive pulse 2k
cpulse pulse 0 5f
xben vtester 0 0 vtester vtester en sky130_fd_sc_hd__buf_2
xbcoarse 0 0 0 vtester vtester coarse sky130_fd_sc_hd__buf_2

vout_source vout_source 0 {VOUT}
rout_source vout_source vout 0.5
vstage vin vin_stage 0
vdrive vin vin_drive 0
xdut vin_stage vin_drive vout 0 vddl en pulse coarse 0 ready core

bq_stage 0 q_stage i=i(vstage)
cq_stage q_stage 0 1
bq_drive 0 q_drive i=i(vdrive)
cq_drive q_drive 0 1
be_logic 0 e_logic i=v(vddl)*i(llogic)
ce_logic e_logic 0 1
.ic v(xdut.ct)={VOUT} v(xdut.cb)=0 v(q_stage)=0 v(q_drive)=0 v(e_logic)=0

.control
tran 0.1n {idle[1]:.6g} 0 0.5n
meas tran pulse_rise when v(pulse)={vddl / 2:g} rise=1 from={mark:.6g}
meas tran pulse_fall when v(pulse)={vddl / 2:g} fall=1 from={mark:.6g}
meas tran s3_off when v(xdut.g3)={half:g} fall=1 from={mark:.6g}
meas tran s4_off when v(xdut.g4)={half:g} fall=1 from={mark:.6g}
meas tran s1_on when v(xdut.g1)={half:g} fall=1 from={mark:.6g}
meas tran s2_on when v(xdut.g2)={half:g} rise=1 from={mark:.6g}
meas tran s1_off when v(xdut.g1)={half:g} rise=1 from={mark + PERIOD / 2:.6g}
meas tran s2_off when v(xdut.g2)={half:g} fall=1 from={mark + PERIOD / 2:.6g}
meas tran s3_on when v(xdut.g3)={half:g} rise=1 from={mark + PERIOD / 2:.6g}
meas tran s4_on when v(xdut.g4)={half:g} rise=1 from={mark + PERIOD / 2:.6g}
meas tran q_drive_start find v(q_drive) at={pulsing[0] + PERIOD:.6g}
meas tran q_drive_pulsed find v(q_drive) at={pulsing[1]:.6g}
meas tran q_drive_end find v(q_drive) at={idle[1]:.6g}
meas tran q_stage_pulsed find v(q_stage) at={pulsing[1] + 2 * PERIOD:.6g}
meas tran q_stage_end find v(q_stage) at={idle[1]:.6g}
meas tran e_logic_start find v(e_logic) at={pulsing[0] + PERIOD:.6g}
meas tran e_logic_pulsed find v(e_logic) at={pulsing[1]:.6g}
meas tran e_logic_end find v(e_logic) at={idle[1]:.6g}
.endc
.end
"""


def parameters(found, vdd):
    """The model's parameters, in SI units, from the figures that the block decks printed."""
    try:
        p = {name: found[name] for name in ("r_s1", "r_s2", "r_s3", "r_s4")}
        if min(p.values()) <= 0:
            raise BenchError(f"a switch conducts backwards or not at all: {p}")

        # plates and capacitors
        p["c_top"] = found["c_top_plate"]
        p["c_bottom"] = found["c_bottom_plate"]
        p["c_fly"] = found["c_top_differential"] - found["c_top_plate"]
        p["c_out"] = found["c_output"]

        # charge per pulse and per clock from vin, energy from vddl
        pulsed_time, idle_time = (PULSES - 1) * PERIOD, IDLE * PERIOD
        drive_pulsed = found["q_drive_pulsed"] - found["q_drive_start"]
        drive_idle = found["q_drive_end"] - found["q_drive_pulsed"]
        stage_idle = found["q_stage_end"] - found["q_stage_pulsed"]
        idle_drive_rate = drive_idle / idle_time
        p["c_gate"] = (drive_pulsed - idle_drive_rate * pulsed_time) / (PULSES - 1) / vdd
        p["i_quiescent"] = idle_drive_rate + stage_idle / (idle_time - 2 * PERIOD) + found["divider_supply_current"]
        logic_pulsed = found["e_logic_pulsed"] - found["e_logic_start"]
        logic_idle = found["e_logic_end"] - found["e_logic_pulsed"]
        core_clock = logic_idle / IDLE
        p["e_pulse"] = logic_pulsed / (PULSES - 1) - core_clock
        p["e_clock"] = core_clock + (found["energy_below"] + found["energy_above"]) / 2

        # Timing: phase 1 conducts while s1 and s2 are both on, phase 2 while s3 and s4 are. The
        # model's two dead times are one mean gap, and its decision time sets the length of phase 1.
        phase1 = min(found["s1_off"], found["s2_off"]) - max(found["s1_on"], found["s2_on"])
        gap_before = max(found["s1_on"], found["s2_on"]) - min(found["s3_off"], found["s4_off"])
        gap_after = max(found["s3_on"], found["s4_on"]) - min(found["s1_off"], found["s2_off"])
        if min(phase1, gap_before, gap_after) <= 0:
            raise BenchError(f"phases overlap or phase 1 is empty ({phase1:g}, {gap_before:g}, {gap_after:g} s)")
        p["t_dead"] = (gap_before + gap_after) / 2
        p["t_cmp"] = PERIOD / 2 - p["t_dead"] - phase1

        # comparator and divider: pulse = vout ratio(code) + offset < vref
        if not SEARCH_LOW + 0.001 < found["threshold"] < SEARCH_HIGH - 0.001:
            raise BenchError(f"the threshold at code {MIDDLE_CODE} lies at the end of the search range")
        p["offset"] = VREF - found["threshold"] * found["ratio_middle"]
        p["ratio_code0"] = found["tap_code0"] / VOUT
        p["ratio_step"] = (found["tap_code31"] - found["tap_code0"]) / VOUT / 31
        p["r_divider"] = VOUT / found["divider_current"]
    except KeyError as missing:
        raise BenchError(f"no figure {missing} in the block simulations' logs") from None
    for name in ("c_fly", "c_out", "c_top", "c_bottom", "c_gate", "e_clock", "e_pulse", "t_cmp", "r_divider"):
        if not p[name] > 0:
            raise BenchError(f"parameter {name} = {p[name]:g} is not positive")
    if not p["ratio_step"] < 0:
        raise BenchError("the divider ratio does not fall from code 0 to code 31")
    return p


def model_figures(output):
    found = values(output)
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    return {name: found[name] for name in MODEL_FIGURES}


def run_model(folder, params, vdd, code):
    path = folder / "model_params.txt"
    path.write_text("".join(f"{name} = {value:.8g}\n" for name, value in params.items()))
    binary = folder / "autreg_model_run.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "autreg_model_run", "-o", str(binary),
                               *[str(ROOT / source) for source in MODEL_SOURCES]], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-N", str(binary), f"+params={path}", f"+vin={vdd:g}",
                          f"+code={code}", f"+load={LOAD:g}", f"+vout_start={MODEL_START:g}",
                          f"+settle={MODEL_SETTLE}", f"+cycles={MODEL_CYCLES}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model run failed (exit {run.returncode}); see {folder}/model_run.log")
    return model_figures(run.stdout)


def transistors(folder, vdd, temp, vddl, parts):
    """Trim at 27 C and 3.3 V, then the whole circuit at 1 mA from near regulation; returns the
    code and the efficiency and pulse rate over the steady window."""
    top = regulation.split_top(folder)
    output = simulate(folder, "model_trim", regulation.search_deck(vddl, PLAN["initial"], *parts))
    found = values(output)
    if "found" not in found or "done_level" not in found:
        raise BenchError("the trim run printed no code")
    if found["done_level"] < vddl / 2:
        raise BenchError("the trim logic never finished its search")
    code = int(round(found["found"]))

    (folder / "regulation.raw").unlink(missing_ok=True)
    simulate(folder, "model_circuit", regulation.run_deck(PLAN, vdd, temp, vddl, code, *parts, top))
    vectors = measure.read_raw(folder / "regulation.raw")
    time = measure.vector(vectors, "time")
    pulses = measure.rising_edges(time, measure.vector(vectors, regulation.GATE), 0.5 * vdd)
    steady = measure.pulses_inside(pulses, STEADY_FROM, STOP, least=3)
    _, efficiency = regulation.steady_efficiency(vectors, steady[0], steady[-1])
    vout = regulation.die_voltage(vectors, "v(vout)")
    _, valleys = measure.valleys(time, vout, steady, 20e-9, 5e-9)
    die_vin = regulation.die_voltage(vectors, "v(vin)")
    window = measure.window_slice(time, steady[0], steady[-1])
    return code, {"transistor_efficiency_pct": efficiency,
                  "transistor_pulse_rate_mhz": 1e-6 * (len(steady) - 1) / (steady[-1] - steady[0]),
                  "transistor_valley_min_v": float(valleys.min()),
                  "transistor_valley_max_v": float(valleys.max()),
                  "transistor_ripple_max_mv": 1e3 * measure.pulse_ripple(time, vout, steady, 20e-9, 5e-9),
                  "transistor_vin_min_v": float(die_vin[window].min()),
                  "transistor_vin_max_v": float(die_vin[window].max())}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd, temp, vddl = float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_TEMP")), float(setting("SIGNOFF_VDDL"))
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    try:
        probe = folder / "core_probe.spice"
        probe.write_text(probe_netlist(Path(netlist).read_text(errors="replace")))
        found = values(simulate(folder, "model_stage", stage_deck(vdd, vddl, header, netlist, probe)))
        found |= values(simulate(folder, "model_comparator", comparator_deck(vdd, vddl, header, netlist)))
        if "comparator_delay" not in found or "comparator_release" not in found:
            raise BenchError("the comparator deck printed no delay")
        core = core_deck(vdd, vddl, header, netlist, found["comparator_delay"], found["comparator_release"])
        found |= values(simulate(folder, "model_core", core))
        params = parameters(found, vdd)

        code, circuit = transistors(folder, vdd, temp, vddl, (header, netlist, regulation.logic_fragment(folder)))
        model = run_model(folder, params, vdd, code)
    except (BenchError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}")

    print(f"efficiency_error_pp = {abs(model['model_efficiency_pct'] - circuit['transistor_efficiency_pct']):.4f}")
    for name in ("efficiency_pct", "pulse_rate_mhz", "valley_min_v", "valley_max_v", "ripple_max_mv"):
        print(f"model_{name} = {model['model_' + name]:.5g}")
        print(f"transistor_{name} = {circuit['transistor_' + name]:.5g}")
    print(f"transistor_vin_min_v = {circuit['transistor_vin_min_v']:.4f}")
    print(f"transistor_vin_max_v = {circuit['transistor_vin_max_v']:.4f}")
    print(f"model_trim_step_mv = {model['model_trim_step_mv']:.5g}")
    print(f"trim_code = {code}")
    units = {"r_": (1, "ohm"), "c_": (1e12, "pf"), "e_": (1e12, "pj"), "t_": (1e9, "ns"), "i_": (1e6, "ua")}
    for name, value in params.items():
        scale, unit = units.get(name[:2], (1, ""))
        if name == "offset":
            scale, unit = 1e3, "mv"
        print(f"{name}{'_' + unit if unit else ''} = {value * scale:.6g}")


if __name__ == "__main__":
    main()
