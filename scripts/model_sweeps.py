#!/usr/bin/env python3
"""Runs the real-number model over load and input at each corner, and for long ripple records with
load steps, from the parameters that the model bench wrote: python model_sweeps.py RUNS OUT.

RUNS holds one model bench run folder for each corner (RUNS/CORNER/spec/model/CORNER). OUT gets
model_efficiency.png, model_ripple.png and model_tables.rst. Every point is written, and the
tables mark each one that misses a limit of the specification."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/autreg_model.sv", "model/autreg_model_params.sv", "model/autreg_model_run.sv"]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LOADS_MA = [0.1 * step for step in range(1, 11)]
INPUTS_V = [3.0 + 0.05 * step for step in range(13)]
LOAD_INPUTS_V = (3.0, 3.3, 3.6)
RECORD_INPUTS_V = (3.0, 3.3, 3.6)
SETTLE, CYCLES = 2000, 20000
# 1 ms record: the load steps between 0.1 and 1 mA every 100 us
RECORD_CYCLES, STEP_CYCLES = 20000, 2000
PERIOD_US = 0.05
LIMITS = {"efficiency_pct": 62.0, "ripple_mv": 150.0, "valley_low_v": 1.32, "valley_high_v": 1.38,
          "undershoot_mv": 60.0}
FIGURES = ("model_efficiency_pct", "model_vout_mean_v", "model_valley_min_v", "model_valley_max_v",
           "model_ripple_max_mv", "model_pulse_rate_mhz")


class SweepError(Exception):
    pass


def corner_inputs(runs, corner):
    """The parameter file and trim code that the model bench wrote at a corner."""
    folder = Path(runs) / corner / "spec/model" / corner
    params = folder / "model_params.txt"
    log = folder / "command.log"
    if not params.exists() or not log.exists():
        raise SweepError(f"no model bench run at {corner} in {folder}")
    found = re.findall(r"^trim_code = (\d+)$", log.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise SweepError(f"{log} gives {len(found)} trim codes, not one")
    return params, int(found[0])


def parse_run(output):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SweepError(f"the model printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def read_trace(path):
    rows = []
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["time_us", "load_ma", "vout_v", "pulse", "valley_v"]:
        raise SweepError(f"{path} has no trace header")
    for number, line in enumerate(lines[1:], 2):
        parts = line.split()
        try:
            if len(parts) != 5:
                raise ValueError
            rows.append((float(parts[0]), float(parts[1]), float(parts[2]), int(parts[3]), float(parts[4])))
        except ValueError:
            raise SweepError(f"{path} line {number} is garbled: {line!r}") from None
    if len(rows) < 2:
        raise SweepError(f"{path} holds no record")
    return rows


def undershoot(rows, window_us=2.0):
    """Largest drop after a step up in load: the last valley before the step less the lowest valley
    within window_us after it, in volts. A step with no pulse before it is not judged."""
    worst, steps = 0.0, 0
    for index in range(1, len(rows)):
        if rows[index][1] <= rows[index - 1][1]:
            continue
        before = [row[4] for row in rows[:index] if row[3]]
        after = [row[4] for row in rows[index:] if row[3] and row[0] - rows[index][0] <= window_us]
        if not before or not after:
            continue
        steps += 1
        worst = max(worst, before[-1] - min(after))
    if steps == 0:
        raise SweepError("no load step with pulses on both sides")
    return worst


def run(binary, params, code, vin, extra):
    arguments = ["vvp", "-N", str(binary), f"+params={params}", f"+vin={vin:g}", f"+code={code}",
                 "+vout_start=1.36", *extra]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise SweepError(f"the model failed at {' '.join(arguments[3:])}: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_run(done.stdout)


def mark(value, ok):
    return f"{value}" if ok else f"{value} (miss)"


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_sweeps.py RUNS OUT")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    work = runs / "sweeps"
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "autreg_model_run.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "autreg_model_run", "-o", str(binary),
                    *[str(ROOT / source) for source in SOURCES]], check=True)
    try:
        inputs = {corner: corner_inputs(runs, corner) for corner in CORNERS}
        jobs = {}
        with ThreadPoolExecutor(max_workers=4) as pool:
            for corner, (params, code) in inputs.items():
                for vin in LOAD_INPUTS_V:
                    for load in LOADS_MA:
                        jobs[("load", corner, vin, round(load, 2))] = pool.submit(
                            run, binary, params, code, vin, [f"+load={load * 1e-3:g}", f"+settle={SETTLE}", f"+cycles={CYCLES}"])
                for vin in INPUTS_V:
                    jobs[("input", corner, round(vin, 2), 1.0)] = pool.submit(
                        run, binary, params, code, vin, [f"+load=1e-3", f"+settle={SETTLE}", f"+cycles={CYCLES}"])
                for vin in RECORD_INPUTS_V:
                    trace = work / f"record_{corner}_{vin:.1f}.txt"
                    jobs[("record", corner, vin, trace)] = pool.submit(
                        run, binary, params, code, vin,
                        ["+load_low=0.1e-3", "+load_high=1e-3", f"+step_cycles={STEP_CYCLES}", "+settle=0",
                         f"+cycles={RECORD_CYCLES}", f"+trace={trace}"])
            results = {key: job.result() for key, job in jobs.items()}
        records = {(corner, vin): (results[(kind, corner, vin, trace)], read_trace(trace))
                   for kind, corner, vin, trace in results if kind == "record"}
    except SweepError as error:
        raise SystemExit(f"model sweeps: {error}")

    # efficiency against load and input
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for color, corner in enumerate(CORNERS):
        for vin, style in zip(LOAD_INPUTS_V, (":", "-", "--")):
            values = [results[("load", corner, vin, round(load, 2))]["model_efficiency_pct"] for load in LOADS_MA]
            left.plot(LOADS_MA, values, style, color=f"C{color}")
        right.plot(INPUTS_V, [results[("input", corner, round(vin, 2), 1.0)]["model_efficiency_pct"] for vin in INPUTS_V],
                   color=f"C{color}", label=corner)
    for axis in (left, right):
        axis.axhline(LIMITS["efficiency_pct"], color="gray", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
    left.set_xlabel("load (mA)")
    left.set_ylabel("efficiency (%)")
    left.set_title("against load, 3.0 V dotted, 3.3 V solid, 3.6 V dashed", fontsize=8)
    right.set_xlabel("input (V)")
    right.set_title("against input at 1 mA", fontsize=8)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_efficiency.png", dpi=90)
    plt.close(figure)

    # ripple record at the typical corner and 3.3 V
    _, rows = records[("tt", 3.3)]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(9, 4.6))
    time = [row[0] for row in rows]
    upper.plot(time, [row[2] for row in rows], linewidth=0.3)
    upper.set_ylabel("vout (V)")
    upper.set_xlabel("time (us), load 0.1 and 1 mA in turn every 100 us")
    first_step = next(row[0] for index, row in enumerate(rows) if index and row[1] > rows[index - 1][1])
    zoom = [row for row in rows if first_step - 1.5 <= row[0] <= first_step + 3.0]
    lower.plot([row[0] for row in zoom], [row[2] for row in zoom], ".-", linewidth=0.6, markersize=2,
               label="vout half a period after each rising edge")
    lower.plot([row[0] for row in zoom if row[3]], [row[4] for row in zoom if row[3]], "o", markersize=3,
               label="valley, at the start of phase 1")
    lower.set_xlabel("time (us), the first step from 0.1 to 1 mA")
    lower.set_ylabel("vout (V)")
    lower.legend(fontsize=7)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_ripple.png", dpi=90)
    plt.close(figure)

    # tables
    text = [".. generated by scripts/model_sweeps.py (make model-sweeps); edit the script, not this file", ""]
    rows = []
    for corner in CORNERS:
        for vin in LOAD_INPUTS_V:
            cells = [f"{corner}, {vin:.1f} V"]
            for load in LOADS_MA:
                value = results[("load", corner, vin, round(load, 2))]["model_efficiency_pct"]
                cells.append(f"{value:.1f}" if load < 0.95 else mark(f"{value:.1f}", value >= LIMITS["efficiency_pct"]))
            rows.append(cells)
    text.append(table("Efficiency against load (%, model)", ["corner, input"] + [f"{load:.1f} mA" for load in LOADS_MA], rows))
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for vin in INPUTS_V[::2]:
            value = results[("input", corner, round(vin, 2), 1.0)]["model_efficiency_pct"]
            cells.append(mark(f"{value:.1f}", value >= LIMITS["efficiency_pct"]))
        rows.append(cells)
    text.append(table("Efficiency against input at 1 mA (%, model)", ["corner"] + [f"{vin:.1f} V" for vin in INPUTS_V[::2]], rows))
    rows = []
    for (corner, vin), (figures, trace) in records.items():
        drop = 1e3 * undershoot(trace)
        low, high = figures["model_valley_min_v"], figures["model_valley_max_v"]
        rows.append([f"{corner}, {vin:.1f} V", mark(f"{figures['model_ripple_max_mv']:.1f}", figures["model_ripple_max_mv"] <= LIMITS["ripple_mv"]),
                     mark(f"{low:.4f}", low >= LIMITS["valley_low_v"]), mark(f"{high:.4f}", high <= LIMITS["valley_high_v"]),
                     mark(f"{drop:.1f}", drop <= LIMITS["undershoot_mv"])])
    text.append(table("Ripple records of 1 ms, load stepped between 0.1 and 1 mA every 100 us (model)",
                      ["corner, input", "ripple (mV)", "valley min (V)", "valley max (V)", "undershoot (mV)"], rows))
    (out / "model_tables.rst").write_text("\n".join(text))
    print(f"model sweeps: {len(results)} model runs, written to {out}")


if __name__ == "__main__":
    main()
