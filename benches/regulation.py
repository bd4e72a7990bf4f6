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
TRIM_TIME = 1.0e-6
ENABLE_AT = 0.2e-6
VALLEY_FLOOR = 1.32
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|cannot open|could not find|mismatched xspice", re.I | re.M)

# load sequence of the full run: (time, mA); a mismatch sample starts from initial conditions near
# regulation and skips start-up and the load step, since its rows read only the valleys
FULL = {
    "load": [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 10e-9, 1.0), (5.5e-6, 1.0), (7.5e-6, 0.8),
             (7.51e-6, 0.1), (12.5e-6, 0.1), (12.51e-6, 1.0), (13.5e-6, 1.0)],
    "stop": 13.5e-6,
    "initial": None,
    "steady_1ma": (4.0e-6, 5.5e-6),
    "ramp": (5.5e-6, 7.5e-6),
    "steady_0ma1": (8.0e-6, 12.5e-6),
    "step_at": 12.5e-6,
}
SHORT = {
    "load": [(0, 0), (ENABLE_AT, 0), (ENABLE_AT + 10e-9, 1.0), (2.2e-6, 1.0), (2.21e-6, 0.1), (7.0e-6, 0.1)],
    "stop": 7.0e-6,
    "initial": 1.37,
    "steady_1ma": (0.8e-6, 2.2e-6),
    "ramp": None,
    "steady_0ma1": (2.6e-6, 7.0e-6),
    "step_at": None,
}


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SystemExit(f"regulation: {name} is not set; run this bench through signoff")
    return value


def pwl(points):
    return " ".join(f"{time:.6g} {{{value * 1e-3:.6g}*load_scale}}" for time, value in points)


def deck(plan, phase, vdd, temp, vddl, code, header, netlist, logic):
    """One netlist for both processes, so that a mismatch sample draws the same in each. The trim
    process runs the search at 27 C and 3.3 V; the run process reloads its code at the corner."""
    half = vddl / 2
    if phase == "trim":
        values = f"input_level=3.3 start_level={vddl} load_level=0 load_scale=0"
        control = f"""option temp=27
tran 0.2n {TRIM_TIME:.4g} 0 1n
let last = length(v(t4)) - 1
let found = (v(t4)[last] gt {half}) * 16 + (v(t3)[last] gt {half}) * 8 + (v(t2)[last] gt {half}) * 4
let found = found + (v(t1)[last] gt {half}) * 2 + (v(t0)[last] gt {half})
let done_level = v(trim_done)[last]
print found done_level"""
    else:
        values = f"input_level={vdd} start_level=0 load_level={vddl} load_scale=1 " + " ".join(
            f"code{bit}={(code >> bit) & 1}" for bit in range(5))
        if plan["initial"]:
            values += f" initial_level={plan['initial']}"
        control = f"""set filetype=binary
option temp={temp}
tran 0.2n {plan["stop"]:.4g} 0 1n
write regulation.raw"""
    return f"""* regulation bench
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/autreg.spice"
{logic}

.param vddl={vddl} input_level=3.3 load_scale=0 start_level={vddl} load_level=0
.param code4=0 code3=0 code2=0 code1=0 code0=0 initial_level=0
.param {values}

* the trim logic's cells name their ground vss
vground vss 0 0

* input supply, board and package
vsource vsource 0 {{input_level}}
cboard vsource board_esr 1u
rboard_esr board_esr 0 10m
rpackage vsource vin_package 0.1
lpackage vin_package vin 2n

* logic supply
vlogic vlogic 0 {{vddl}}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {{vddl}}

* clock from the tester, 1 ns edges
vclk_drive clk_drive 0 pulse(0 {{vddl}} 10n 1n 1n 24n 50n)
xbclk clk_drive 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2

* trim logic controls: trim in the first run, reload of the stored code in the second
vrst trim_rst_n 0 pwl(0 0 40n 0 41n {{vddl}})
vstart trim_start 0 pwl(0 0 80n 0 81n {{start_level}} 130n {{start_level}} 131n 0)
vload trim_load 0 pwl(0 0 {ENABLE_AT - 40e-9:.4g} 0 {ENABLE_AT - 39e-9:.4g} {{load_level}})
vcode4 trim_code4 0 {{code4*vddl}}
vcode3 trim_code3 0 {{code3*vddl}}
vcode2 trim_code2 0 {{code2*vddl}}
vcode1 trim_code1 0 {{code1*vddl}}
vcode0 trim_code0 0 {{code0*vddl}}

* reference and trim input
vreference reference 0 0.9
rreference reference vref 10k
vtrim trim_source 0 1.35
rtrim trim_source trim_ref 100

* load through a sense source
vsense vout load 0
iload load 0 pwl({pwl(plan["load"])})

xdut vin vout 0 vddl clk en vref trim_ref sel_ref t4 t3 t2 t1 t0 decision autreg
.ic v(vout)={{initial_level}} v(xdut.xpower.ct)={{initial_level}} v(xdut.xpower.cb)=0

.save v(vout) v(vin) i(lpackage) v(vddl) i(llogic) v(xdut.g2) v(xdut.xpower.cb) i(vsense) v(en) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_done) v(xdut.soft)

.control
{control}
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


def figures(vectors, plan, vdd):
    time = measure.vector(vectors, "time")
    vout = measure.vector(vectors, "v(vout)")
    gate = measure.vector(vectors, "v(xdut.g2)")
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
    heavy = measure.pulses_inside(pulses, start, stop)
    _, heavy_valleys = measure.valleys(time, vout, heavy, lead, lag)
    part = measure.window_slice(time, heavy[0], heavy[-1])
    result["ripple_1ma_mv"] = 1e3 * (vout[part].max() - vout[part].min())
    supplies = [(measure.vector(vectors, "v(vin)"), measure.vector(vectors, "i(lpackage)")),
                (vddl_pin, measure.vector(vectors, "i(llogic)"))]
    result["efficiency_pct"] = measure.efficiency(time, vout, measure.vector(vectors, "i(vsense)"), supplies, heavy[0], heavy[-1])
    result["pulse_rate_1ma_mhz"] = 1e-6 * (len(heavy) - 1) / (heavy[-1] - heavy[0])
    lows, ripples = [heavy_valleys], [measure.pulse_ripple(time, vout, heavy, lead, lag)]

    # slow ramp from 1 to 0.8 mA, where the pulse pattern changes lock
    if plan["ramp"]:
        ramp = measure.pulses_inside(pulses, *plan["ramp"])
        lows.append(measure.valleys(time, vout, ramp, lead, lag)[1])
        ripples.append(measure.pulse_ripple(time, vout, ramp, lead, lag))

    # steady 0.1 mA
    light = measure.pulses_inside(pulses, *plan["steady_0ma1"])
    light_times, light_valleys = measure.valleys(time, vout, light, lead, lag)
    lows.append(light_valleys)
    ripples.append(measure.pulse_ripple(time, vout, light, lead, lag))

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
        result["startup_peak_ma"] = 1e3 * float(np.abs(measure.vector(vectors, "i(lpackage)")[window]).max())
    result["cb_min_v"] = float(measure.vector(vectors, "v(xdut.xpower.cb)")[time >= enabled[0]].min())
    soft = measure.vector(vectors, "v(xdut.soft)")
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

    output = simulate(folder, "regulation_trim", deck(plan, "trim", vdd, temp, vddl, 0, *parts))
    found = re.search(r"^found\s*=\s*(\S+)", output, re.M)
    done = re.search(r"^done_level\s*=\s*(\S+)", output, re.M)
    if not found or not done:
        raise SystemExit("regulation: the trim run printed no code")
    if float(done[1]) < vddl / 2:
        raise SystemExit("regulation: the trim logic never finished its search")
    code = int(round(float(found[1])))

    (folder / "regulation.raw").unlink(missing_ok=True)
    simulate(folder, "regulation", deck(plan, "run", vdd, temp, vddl, code, *parts))
    try:
        result = figures(measure.read_raw(folder / "regulation.raw"), plan, vdd)
    except measure.MeasureError as error:
        raise SystemExit(f"regulation: {error}")
    print(f"run_code = {code}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
