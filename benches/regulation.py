#!/usr/bin/env python3
"""regulation bench: trim at 27 C and 3.3 V with the trim logic in d_cosim, then the load sequence
at the corner's temperature and input, in the same ngspice process."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CLOCK_PERIOD = 50e-9
TRIM_TIME = 0.75e-6
ENABLE_AT = 0.2e-6
VALLEY_FLOOR = 1.32
# another mismatch sample moves the string's first tap ratio by about 1e-3 (seeds 3 and 4 at tt),
# the step from the search's 27 C to the corner's temperature by about 4e-5 (seed 5 at 85 C); the
# ratio is taken below the select switches, whose drop moves with temperature and vin
SAME_SAMPLE = 2e-4
# inner nets read by the bench
GATE = "v(xdut.xcore.g2)"
BOTTOM_PLATE = "v(xdut.xcore.cb)"
SOFT = "v(xdut.coarse)"
DIE_VSS = "v(vss_die)"
PACKAGE_CURRENT = "i(l.xsupply.lpackage)"
SUPPLY = ROOT / "benches/include/board_supply.spice"
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|cannot open|could not find|mismatched xspice", re.I | re.M)

# load sequence of the full run: (time, mA). A mismatch sample starts from initial conditions just
# above the threshold at 0.1 mA, so its first light-load valley comes early, and skips start-up and
# the load step, whose rows do not read samples.
# The steady 1 mA window starts 2.2 us after enable, over a microsecond after the slowest
# start-up; from 3.8 us it read the same figures within the spread of its few pulses at 3.6 V.
FULL = {
    "load": [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 10e-9, 1.0), (3.2e-6, 1.0), (4.0e-6, 0.8),
             (4.01e-6, 0.1), (6.8e-6, 0.1), (6.81e-6, 1.0), (7.4e-6, 1.0)],
    "stop": 7.4e-6,
    "initial": None,
    "steady_1ma": (2.4e-6, 3.2e-6),
    "ramp": (3.2e-6, 4.0e-6),
    "steady_0ma1": (4.2e-6, 6.8e-6),
    "step_at": 6.8e-6,
}
SHORT = {
    "load": [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 10e-9, 0.1), (0.9e-6, 0.1), (0.91e-6, 1.0), (1.7e-6, 1.0)],
    "stop": 1.7e-6,
    "initial": 1.37,
    "steady_1ma": (0.95e-6, 1.7e-6),
    "ramp": None,
    "steady_0ma1": (ENABLE_AT, 0.9e-6),
    "step_at": None,
}


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SystemExit(f"regulation: {name} is not set; run this bench through signoff")
    return value


def pwl(points):
    return " ".join(f"{time:.6g} {value * 1e-3:.6g}" for time, value in points)


def sources(vddl, start_level, load_level, code):
    return f"""* the trim logic's cells name their ground vss
vground vss 0 0

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {vddl}

* clock from the tester, 1 ns edges
vclk_drive clk_drive 0 pulse(0 {vddl} 10n 1n 1n 24n 50n)
xbclk clk_drive 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2

* trim logic controls: search, or reload of the stored code
vrst trim_rst_n 0 pwl(0 0 40n 0 41n {vddl})
vstart trim_start 0 pwl(0 0 80n 0 81n {start_level} 130n {start_level} 131n 0)
vload trim_load 0 pwl(0 0 {ENABLE_AT - 40e-9:.4g} 0 {ENABLE_AT - 39e-9:.4g} {load_level})
""" + "\n".join(f"vcode{bit} trim_code{bit} 0 {vddl * ((code >> bit) & 1):g}" for bit in (4, 3, 2, 1, 0)) + """

* reference and trim input
vreference reference 0 0.9
rreference reference vref 10k
vtrim trim_source 0 1.35
rtrim trim_source trim_ref 100
"""


def search_deck(vddl, initial, header, netlist, logic):
    """The search at 27 C and 3.3 V needs only the divider, both comparators and the logic. They are
    placed in the order that the top level places them, after the same cells, so that a mismatch
    sample draws them alike in both processes; the first tap ratio is compared to show it."""
    half = vddl / 2
    return f"""* regulation bench, trim search
.include "{header}"
.include "{netlist}"
{logic}
{sources(vddl, vddl, 0, 0)}
vout_source vout_source 0 {initial or 1.35}
rout_source vout_source vout 100
vsearch_supply search_supply 0 3.3
rsearch_supply search_supply vin 0.1
xdivider vddl 0 vin vout trim_ref sel_ref t4 t3 t2 t1 t0 tap coarse_tap divider
xcomparator vddl 0 clk tap vref pulse decision comparator
xcoarse vddl 0 clk coarse_tap vref coarse coarse
cwire_tap tap 0 5f
cwire_coarse_tap coarse_tap 0 5f
cpulse_load pulse 0 10f
ccoarse_load coarse 0 10f

.save v(tap) v(xdivider.top) v(vout) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_done)
.control
option temp=27
tran 0.2n {TRIM_TIME:.4g} 0 1n
let initial_ratio = v(tap)[0] / v(xdivider.top)[0]
let last = length(v(t4)) - 1
let found = (v(t4)[last] gt {half}) * 16 + (v(t3)[last] gt {half}) * 8 + (v(t2)[last] gt {half}) * 4
let found = found + (v(t1)[last] gt {half}) * 2 + (v(t0)[last] gt {half})
let done_level = v(trim_done)[last]
print found done_level initial_ratio
.endc
.end
"""


def split_top(folder):
    """A copy of the top level whose core takes its driver supply and gives its output on pins of
    their own, and whose divider takes vout on a pin of its own, so that the drivers' charge, the
    stage's delivered charge and the divider's share are each measured. Electrically the same:
    the bench joins the pins through 0 V sources."""
    text = (ROOT / "circuits/autreg.spice").read_text()
    header = re.compile(r"^(\.subckt autreg .*)$", re.M)
    core = re.compile(r"^(xcore) vin vin vout (.*core)$", re.M)
    divider = re.compile(r"^(xdivider \S+ \S+ \S+) vout (.*divider)$", re.M)
    if len(header.findall(text)) != 1 or len(core.findall(text)) != 1 or len(divider.findall(text)) != 1:
        raise SystemExit("regulation: the top level has no single autreg header, core and divider to split")
    text = header.sub(r"\1 vdrive vout_stage vout_divider", text)
    text = core.sub(r"\1 vin vdrive vout_stage \2", text)
    text = divider.sub(r"\1 vout_divider \2", text)
    path = Path(folder) / "autreg_split.spice"
    path.write_text(text)
    return path


def run_deck(plan, vdd, temp, vddl, code, header, netlist, logic, top):
    initial = plan["initial"] or 0
    ratio = "let initial_ratio = v(xdut.tap)[0] / v(xdut.xdivider.top)[0]\nprint initial_ratio\n" if initial else ""
    return f"""* regulation bench, load sequence
.include "{header}"
.include "{netlist}"
.include "{top}"
{logic}
{sources(vddl, 0, vddl, code)}
.include "{SUPPLY}"

* input supply through the board and package, die vss through its own package leg
vsource vsource 0 {vdd}
xsupply vsource vin vss_die board_supply

* load through a sense source, back to the die's vss
vsense vout load 0
iload load vss_die pwl({pwl(plan["load"])})

* power stage, drivers, delivered current and divider on their own sense sources
vstage vin vin_stage 0
vdrive vin vin_drive 0
vdeliver vout_stage vout 0
vdivider vout vout_divider 0
xdut vin_stage vout vss_die vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision ready vin_drive vout_stage vout_divider autreg
.ic v(vout)={initial} v(xdut.xcore.ct)={initial} {BOTTOM_PLATE}=0

* Charge and energy at the die's pins, integrated by the simulator's own method: the trapezoid
* rule on the saved current spikes reads up to four points of efficiency low under the damped
* integration. The useful output is what the stage delivers less the divider's share, which
* counts the charge left on the output capacitor between the window's ends.
bq_stage 0 q_stage i=i(vstage)
cq_stage q_stage 0 1
bq_drive 0 q_drive i=i(vdrive)
cq_drive q_drive 0 1
bq_deliver 0 q_deliver i=i(vdeliver)
cq_deliver q_deliver 0 1
be_stage 0 e_stage i=(v(vin)-v(vss_die))*i(vstage)
ce_stage e_stage 0 1
be_drive 0 e_drive i=(v(vin)-v(vss_die))*i(vdrive)
ce_drive e_drive 0 1
be_logic 0 e_logic i=(v(vddl)-v(vss_die))*i(llogic)
ce_logic e_logic 0 1
be_deliver 0 e_deliver i=(v(vout)-v(vss_die))*i(vdeliver)
ce_deliver e_deliver 0 1
be_divider 0 e_divider i=(v(vout)-v(vss_die))*i(vdivider)
ce_divider e_divider 0 1
.ic v(q_stage)=0 v(q_drive)=0 v(q_deliver)=0 v(e_stage)=0 v(e_drive)=0 v(e_logic)=0 v(e_deliver)=0 v(e_divider)=0

.save v(vout) v(vin) {DIE_VSS} {PACKAGE_CURRENT} i(vsense) v(vddl) {GATE} {BOTTOM_PLATE} v(en) {SOFT} v(xdut.tap) v(xdut.xdivider.top)
.save v(q_stage) v(q_drive) v(q_deliver) v(e_stage) v(e_drive) v(e_logic) v(e_deliver) v(e_divider)
.control
set filetype=binary
option temp={temp}
tran 0.2n {plan["stop"]:.4g} 0 2n
{ratio}write regulation.raw
.endc
.end
"""


def logic_fragment(folder):
    """The trim logic's SPICE fragment with its .vvp linked into the run folder, because ngspice
    lowers the case of a path in sim_args."""
    vvp = ROOT / "build/cosim/autreg_trim.vvp"
    if not vvp.exists():
        raise SystemExit(f"regulation: {vvp} is missing; run make first")
    link = Path(folder) / "autreg_trim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    text = (ROOT / "benches/include/trim_logic.spice").read_text()
    text, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["./autreg_trim.vvp"]', text)
    if count != 1:
        raise SystemExit("regulation: the trim logic fragment has no single sim_args to point at the .vvp")
    return text


def steady_efficiency(vectors, start, stop):
    """The integrators' growth from start to stop, and the efficiency over that span: what the
    stage delivers less the divider's share, over all that the stage, drivers and logic draw."""
    time = measure.vector(vectors, "time")
    grown = {name: measure.growth(time, measure.vector(vectors, f"v({name})"), start, stop)
             for name in ("q_stage", "q_drive", "q_deliver", "e_stage", "e_drive", "e_logic", "e_deliver", "e_divider")}
    useful = grown["e_deliver"] - grown["e_divider"]
    return grown, measure.efficiency(useful, [grown["e_stage"], grown["e_drive"], grown["e_logic"]])


def die_voltage(vectors, name):
    """A node against the die's vss, which moves on its own package leg."""
    return measure.vector(vectors, name) - measure.vector(vectors, DIE_VSS)


def figures(vectors, plan, vdd):
    time = measure.vector(vectors, "time")
    vout = die_voltage(vectors, "v(vout)")
    vin = die_voltage(vectors, "v(vin)")
    gate = measure.vector(vectors, GATE)
    enable = measure.vector(vectors, "v(en)")
    vddl_pin = measure.vector(vectors, "v(vddl)")
    pulses = measure.rising_edges(time, gate, 0.5 * vdd)
    enabled = measure.rising_edges(time, enable, 0.5 * float(np.median(vddl_pin)))
    if len(enabled) != 1:
        raise measure.MeasureError(f"en rose {len(enabled)} times in the run, not once")
    lead, lag = 20e-9, 5e-9
    result = {}

    # steady 1 mA
    start, stop = plan["steady_1ma"]
    heavy = measure.pulses_inside(pulses, start, stop, least=2)
    _, heavy_valleys = measure.valleys(time, vout, heavy, lead, lag)
    part = measure.window_slice(time, heavy[0], heavy[-1])
    result["ripple_1ma_mv"] = 1e3 * (vout[part].max() - vout[part].min())
    span = heavy[-1] - heavy[0]
    count = len(heavy) - 1
    grown, result["efficiency_pct"] = steady_efficiency(vectors, heavy[0], heavy[-1])
    result["pulse_rate_1ma_mhz"] = 1e-6 * count / span
    lows, ripples = [heavy_valleys], [measure.pulse_ripple(time, vout, heavy, lead, lag)]
    result["vin_swing_v"] = measure.peak_to_peak(time, vin, start, stop)

    # loss budget at 1 mA
    if plan["step_at"]:
        vin_mean = measure.energy(time, vin, heavy[0], heavy[-1]) / span
        half = 0.5 * grown["q_deliver"]
        result["stage_charge_pc"] = 1e12 * grown["q_stage"] / count
        result["transfer_charge_pc"] = 1e12 * half / count
        result["driver_charge_pc"] = 1e12 * grown["q_drive"] / count
        result["driver_capacitance_pf"] = result["driver_charge_pc"] / vin_mean
        result["loss_ratio_uw"] = 1e6 * (vin_mean * half - grown["e_deliver"]) / span
        result["loss_stage_uw"] = 1e6 * (grown["e_stage"] - vin_mean * half) / span
        result["loss_driver_uw"] = 1e6 * grown["e_drive"] / span
        result["loss_divider_uw"] = 1e6 * grown["e_divider"] / span
        result["loss_logic_uw"] = 1e6 * grown["e_logic"] / span

    # slow ramp from 1 to 0.8 mA, where the pulse pattern changes lock
    if plan["ramp"]:
        ramp = measure.pulses_inside(pulses, *plan["ramp"], least=2)
        lows.append(measure.valleys(time, vout, ramp, lead, lag)[1])
        ripples.append(measure.pulse_ripple(time, vout, ramp, lead, lag))

    # steady 0.1 mA
    # at 0.1 mA and 3.6 V a pulse lands only every 2 us or so, so one pulse is taken as enough,
    # with its peak up to the end of the window
    light = measure.pulses_inside(pulses, *plan["steady_0ma1"], least=1)
    light_times, light_valleys = measure.valleys(time, vout, light, lead, lag)
    lows.append(light_valleys)
    if len(light) > 1:
        ripples.append(measure.pulse_ripple(time, vout, light, lead, lag))
    part = measure.window_slice(time, light[-1], plan["steady_0ma1"][1])
    ripples.append(vout[part].max() - light_valleys[-1])

    # logic energy per clock and per pulse, from the heavy and light windows
    if plan["step_at"]:
        light_start, light_stop = plan["steady_0ma1"]
        light_count = len(pulses[(pulses >= light_start) & (pulses < light_stop)])
        light_energy = measure.growth(time, measure.vector(vectors, "v(e_logic)"), light_start, light_stop)
        clocks = np.array([[span / CLOCK_PERIOD, count], [(light_stop - light_start) / CLOCK_PERIOD, light_count]])
        if abs(np.linalg.det(clocks)) < 1e-9 * np.abs(clocks).max() ** 2:
            raise measure.MeasureError("the heavy and light windows have the same pulse density")
        per_clock, per_pulse = np.linalg.solve(clocks, [grown["e_logic"], light_energy])
        result["logic_clock_pj"] = 1e12 * per_clock
        result["logic_pulse_pj"] = 1e12 * per_pulse

    every = np.concatenate(lows)
    result["valley_min_v"] = float(every.min())
    result["valley_max_v"] = float(every.max())
    result["ripple_max_mv"] = 1e3 * max(ripples)
    result["valley_1ma_v"] = float(heavy_valleys.mean())
    result["valley_0ma1_v"] = float(light_valleys.mean())

    # step from 0.1 to 1 mA
    if plan["step_at"]:
        step = plan["step_at"]
        before = light_valleys[light_times < step]
        if len(before) == 0:
            raise measure.MeasureError("no valley before the load step")
        after = measure.window_slice(time, step, min(step + 1.5e-6, time[-1]))
        result["undershoot_mv"] = 1e3 * (before[-1] - vout[after].min())

    # start-up from enable
    if plan["step_at"]:
        first = pulses[(pulses > enabled[0]) & (pulses < start)]
        if len(first) < 2:
            raise measure.MeasureError("fewer than two pulses between enable and the steady window")
        start_times, start_valleys = measure.valleys(time, vout, np.concatenate((first, heavy)), lead, lag)
        result["startup_us"] = 1e6 * measure.settle_time(start_times, start_valleys, VALLEY_FLOOR, enabled[0])
        window = measure.window_slice(time, enabled[0], enabled[0] + 2e-6)
        result["startup_peak_ma"] = 1e3 * float(np.abs(measure.vector(vectors, PACKAGE_CURRENT)[window]).max())
    result["cb_min_v"] = float(die_voltage(vectors, BOTTOM_PLATE)[time >= enabled[0]].min())

    # end of the phase-2 drive limit after a start from 0 V; a run from near regulation has none
    if plan["step_at"]:
        soft = measure.vector(vectors, SOFT)
        released = measure.rising_edges(time, -soft, -0.5 * float(np.median(vddl_pin)), enabled[0])
        if len(released) == 0:
            raise measure.MeasureError("soft start never ended")
        result["soft_release_us"] = 1e6 * (released[0] - enabled[0])
    return result


def simulate(folder, name, text):
    """Runs a deck in the run folder. Messages on stderr go to a file of their own, since they can
    land in the middle of a printed number."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as messages:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=messages)
    output = (folder / f"{name}.log").read_text(errors="replace")
    problem = ERRORS.search(output) or ERRORS.search((folder / f"{name}.err").read_text(errors="replace"))
    if done.returncode != 0 or problem:
        raise SystemExit(f"{name}: ngspice failed (exit {done.returncode}{', ' + problem[0] if problem else ''}); see {folder}/{name}.log")
    return output


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd, temp = float(setting("SIGNOFF_VDD")), float(setting("SIGNOFF_TEMP"))
    vddl = float(setting("SIGNOFF_VDDL"))
    plan = SHORT if setting("SIGNOFF_SEED", "") else FULL
    parts = (setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), logic_fragment(folder))
    top = split_top(folder)

    output = simulate(folder, "regulation_trim", search_deck(vddl, plan["initial"], *parts))
    found = re.search(r"^found\s*=\s*(\S+)", output, re.M)
    done = re.search(r"^done_level\s*=\s*(\S+)", output, re.M)
    searched = re.search(r"^initial_ratio\s*=\s*(\S+)", output, re.M)
    if not found or not done or not searched:
        raise SystemExit("regulation: the trim run printed no code")
    if float(done[1]) < vddl / 2:
        raise SystemExit("regulation: the trim logic never finished its search")
    code = int(round(float(found[1])))

    (folder / "regulation.raw").unlink(missing_ok=True)
    output = simulate(folder, "regulation", run_deck(plan, vdd, temp, vddl, code, *parts, top))
    ran = re.search(r"^initial_ratio\s*=\s*(\S+)", output, re.M)
    if plan["initial"] and (not ran or abs(float(ran[1]) / float(searched[1]) - 1) > SAME_SAMPLE):
        raise SystemExit("regulation: the search and the run hold different mismatch samples (tap ratio at the first operating point)")
    try:
        result = figures(measure.read_raw(folder / "regulation.raw"), plan, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"regulation: {error}")
    print(f"run_code = {code}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
