#!/usr/bin/env python3
"""trim bench: divider, comparator and trim logic with switching off.

The search runs with the trim logic in d_cosim. A second ngspice process, whose netlist differs only
in the XSPICE lines (which draw no mismatch), solves the divider ratio at all 32 codes by operating
points, finds the output threshold at one code by bisection, and steps the code by eight for the tap
settling. ngspice can't run d_cosim in a second analysis of one process, hence the two processes;
the tap at the first operating point is compared between them to show that both drew the same
sample."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from regulation import ROOT, logic_fragment, setting, simulate  # noqa: E402

TARGET = 1.35
CODES = 32
RUN_OFFSET = 4
THRESHOLD_CODE = 14
SETTLE_FROM, SETTLE_TO = 12, 20
BISECTIONS = 9
SEARCH_LOW, SEARCH_HIGH = 1.29, 1.43
COARSE_LOW, COARSE_HIGH = 1.15, 1.35
SAME_SAMPLE_MV = 0.2
DRIVES = ("en", "sel_ref", "t4", "t3", "t2", "t1", "t0")


def level(code, bit, vddl):
    return vddl * ((code >> bit) & 1)


def without_logic(fragment, vddl):
    """The trim logic's fragment with its XSPICE parts replaced by sources on the buffer inputs."""
    kept, skipping = [], False
    for line in fragment.split("\n"):
        word = line.strip().lower()
        if word.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = word.startswith((".model", "a"))
        if not skipping:
            kept.append(line)
    # code 14 until 235 ns, then 12, 20 at 685 ns and 12 again at 1185 ns, each at a falling clock
    # edge as the trim logic would, so the tap is sampled 75 ns later at a rising edge
    for name in DRIVES:
        if name.startswith("t"):
            bit = int(name[1])
            points = [(0, THRESHOLD_CODE), (235e-9, SETTLE_FROM), (685e-9, SETTLE_TO), (1185e-9, SETTLE_FROM)]
            shape, previous = [], level(THRESHOLD_CODE, bit, vddl)
            for time, code in points:
                shape += [f"{time:.6g} {previous:g}", f"{time + 1e-9:.6g} {level(code, bit, vddl):g}"]
                previous = level(code, bit, vddl)
            kept.append(f"vdrive_{name} trim_drive_{name} 0 dc 0 pwl({' '.join(shape[1:])})")
        else:
            kept.append(f"vdrive_{name} trim_drive_{name} 0 dc 0")
    return "\n".join(kept)


def circuit(vddl, header, netlist, logic, search, vdd):
    start = vddl if search else 0
    return f"""* trim bench
.include "{header}"
.include "{netlist}"
{logic}
vground vss 0 0

* logic supply
vlogic vlogic 0 {vddl}
rlogic vlogic vddl_package 1
llogic vddl_package vddl 1n
vtester vtester 0 {vddl}

* clock from the tester, 1 ns edges, low at the operating point
vclk_drive clk_drive 0 pulse(0 {vddl} 10n 1n 1n 24n 50n)
xbclk clk_drive 0 0 vtester vtester clk sky130_fd_sc_hd__buf_2

* trim logic controls
vrst trim_rst_n 0 pwl(0 0 40n 0 41n {vddl})
vstart trim_start 0 pwl(0 0 80n 0 81n {start} 130n {start} 131n 0)

* reference, trim input and vout from the tester
vreference reference 0 0.9
rreference reference vref 10k
vtrim trim_source 0 {TARGET}
rtrim trim_source trim_ref 100
vout_source vout_source 0 dc {TARGET}
rout_source vout_source vout 100

* input supply for the divider's select switches
vsupply supply 0 {vdd}
rsupply supply vin 0.1
xdivider vddl 0 vin vout trim_ref sel_ref t4 t3 t2 t1 t0 tap coarse_tap divider
xcomparator vddl 0 clk tap vref pulse decision comparator
xcoarse vddl 0 clk coarse_tap vref coarse coarse
cwire_tap tap 0 5f
cwire_coarse_tap coarse_tap 0 5f
cpulse_load pulse 0 10f
ccoarse_load coarse 0 10f
xbdecision decision 0 0 vtester vtester decision_seen sky130_fd_sc_hd__buf_2
"""


def search_deck(vddl, vdd, parts):
    half = vddl / 2
    return circuit(vddl, *parts, search=True, vdd=vdd) + f"""
.save v(tap) v(t4) v(t3) v(t2) v(t1) v(t0) v(trim_done)
.control
tran 0.2n 900n 0 1n
let initial_tap = v(tap)[0]
let initial_code = (v(t4)[0] gt {half}) * 16 + (v(t3)[0] gt {half}) * 8 + (v(t2)[0] gt {half}) * 4
let initial_code = initial_code + (v(t1)[0] gt {half}) * 2 + (v(t0)[0] gt {half})
print initial_tap initial_code
let last = length(v(t4)) - 1
let found = (v(t4)[last] gt {half}) * 16 + (v(t3)[last] gt {half}) * 8 + (v(t2)[last] gt {half}) * 4
let found = found + (v(t1)[last] gt {half}) * 2 + (v(t0)[last] gt {half})
let done_level = v(trim_done)[last]
print found done_level
.endc
.end
"""


def measure_deck(vddl, vdd, parts, settle=True):
    header, netlist, logic = parts
    half = vddl / 2
    lines = []
    for code in range(CODES):
        lines += [f"alter vdrive_t{bit} dc={level(code, bit, vddl):g}" for bit in (4, 3, 2, 1, 0)]
        lines += ["op", f"let tap_{code} = v(tap)", f"let top_{code} = v(vout)", f"print tap_{code} top_{code}"]
    lines += [f"alter vdrive_t{bit} dc={level(THRESHOLD_CODE, bit, vddl):g}" for bit in (4, 3, 2, 1, 0)]
    # tap time constant at code 14 with the clock low
    lines += time_constant_lines("vout_source", "tap")
    # the main comparator decides at the rising edge at 110 ns, the coarse one at the falling
    # edge at 85 ns and holds its result through the next precharge
    bisection = "\n".join([bisection_lines("decision", "115n", SEARCH_LOW, SEARCH_HIGH, "threshold_at_code", half),
                           bisection_lines("coarse", "105n", COARSE_LOW, COARSE_HIGH, "coarse_threshold_v", half)])
    # the tap settling is a corner row, so a mismatch sample leaves its 1.7 us out
    if settle:
        bisection += f"""
alter vout_source dc = {TARGET}
tran 0.2n 1700n 0 1n
meas tran up_tap find v(tap) at=759.5n
meas tran up_final find v(tap) at=1159.5n
meas tran down_tap find v(tap) at=1259.5n
meas tran down_final find v(tap) at=1659.5n"""
    return circuit(vddl, header, netlist, without_logic(logic, vddl), search=False, vdd=vdd) + f"""
.save v(tap) v(vout) v(decision) v(coarse) v(t4)
.control
{chr(10).join(lines)}
{bisection}
.endc
.end
"""


def bisection_lines(node, at, low, high, name, half):
    """Control lines that bisect the output level at which node, high while the output is low,
    turns, and print it as name. Shell variables carry the bounds, since a vector made by let is
    lost when tran opens a new plot."""
    return f"""set low = {low}
set high = {high}
repeat {BISECTIONS}
  let middle = ($low + $high) / 2
  set middle_value = "$&middle"
  alter vout_source dc = $middle_value
  tran 0.2n 120n 0 1n
  meas tran seen find v({node}) at={at}
  if seen gt {half}
    set low = "$middle_value"
  else
    set high = "$middle_value"
  end
end
let {name} = ($low + $high) / 2
print {name}"""


def time_constant_lines(source, node):
    """Control lines that print tap_time_constant_ns, 1 / (2 pi f) at the -3 dB corner of node
    over source."""
    return [f"alter {source} acmag=1", "ac dec 40 1meg 100g", f"meas ac tap_low find vdb({node}) at=1meg",
            "let tap_edge = tap_low - 3", f"meas ac tap_corner when vdb({node})=$&tap_edge fall=1",
            "let tap_time_constant_ns = 1e9 / (2 * 3.14159265 * tap_corner)", "print tap_time_constant_ns",
            f"alter {source} acmag=0"]


def values(output):
    found = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", output, re.M):
        found[name.lower()] = float(value)
    return found


def figures(found, vddl, settle=True):
    try:
        ratio = [found[f"tap_{code}"] / found[f"top_{code}"] for code in range(CODES)]
        threshold_at_code = found["threshold_at_code"]
        coarse = found["coarse_threshold_v"]
        taps = {name: found[name] for name in ("up_tap", "up_final", "down_tap", "down_final")} if settle else None
        trimmed = int(round(found["found"]))
        found["tap_time_constant_ns"]
        done = found["done_level"]
        same = abs(found["initial_tap"] - found[f"tap_{int(round(found['initial_code']))}"])
    except KeyError as missing:
        raise SystemExit(f"trim: no figure {missing} in the ngspice logs")
    if done < vddl / 2:
        raise SystemExit("trim: the trim logic never finished its search")
    if same > SAME_SAMPLE_MV * 1e-3:
        raise SystemExit(f"trim: the two processes disagree by {same * 1e3:.3f} mV on the tap, so they hold different samples")
    if any(later >= earlier for earlier, later in zip(ratio, ratio[1:])):
        raise SystemExit("trim: the divider ratio does not fall with every code step")
    if not SEARCH_LOW + 0.001 < threshold_at_code < SEARCH_HIGH - 0.001:
        raise SystemExit(f"trim: the threshold at code {THRESHOLD_CODE} lies at the end of the search range")
    if not COARSE_LOW + 0.001 < coarse < COARSE_HIGH - 0.001:
        raise SystemExit("trim: the coarse threshold lies at the end of its search range")

    compared = threshold_at_code * ratio[THRESHOLD_CODE]
    threshold = [compared / value for value in ratio]
    steps = [later - earlier for earlier, later in zip(threshold, threshold[1:])]
    expected = max([code for code in range(CODES) if threshold[code] <= TARGET], default=0)
    result = {
        "trim_code": trimmed,
        "expected_code": min(expected + RUN_OFFSET, CODES - 1),
        "step_mv": 1e3 * max(steps),
        "step_min_mv": 1e3 * min(steps),
        "threshold_0_v": threshold[0],
        "threshold_31_v": threshold[-1],
        "span_margin_mv": 1e3 * min(TARGET - threshold[0], threshold[CODES - 1 - RUN_OFFSET] - TARGET),
        "comparator_offset_mv": 1e3 * (compared - 0.9),
        "coarse_threshold_v": coarse,
        "tap_time_constant_ns": found["tap_time_constant_ns"],
    }
    if settle:
        result["tap_error_mv"] = 1e3 * max(abs(taps["up_tap"] - taps["up_final"]) / ratio[SETTLE_TO],
                                           abs(taps["down_tap"] - taps["down_final"]) / ratio[SETTLE_FROM])
    return result


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vddl, vdd = float(setting("SIGNOFF_VDDL")), float(setting("SIGNOFF_VDD"))
    parts = (setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), logic_fragment(folder))
    settle = not setting("SIGNOFF_SEED", "")
    found = values(simulate(folder, "trim_search", search_deck(vddl, vdd, parts)))
    found |= values(simulate(folder, "trim_measure", measure_deck(vddl, vdd, parts, settle)))
    for name, value in figures(found, vddl, settle).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
