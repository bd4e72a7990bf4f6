import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/autreg_model.sv"
PARAMS = ROOT / "model/autreg_model_params.sv"
RUNNER = ROOT / "model/autreg_model_run.sv"
BENCH = ROOT / "tests/model/autreg_model_tb.sv"
CASES = ROOT / "tests/cases"
SUMMARY = re.compile(r"^model: (\d+) passed, (\d+) failed$", re.M)

def compile_and_run(folder, sources, top, *arguments):
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-N", str(binary), *arguments], capture_output=True, text=True, cwd=folder)


def bench_summary(folder, model_text):
    model = folder / "autreg_model.sv"
    model.write_text(model_text)
    run = compile_and_run(folder, [model, BENCH], "autreg_model_tb")
    found = SUMMARY.search(run.stdout)
    assert found, run.stdout + run.stderr
    return int(found[1]), int(found[2]), run.stdout


def test_model_bench_passes(tmp_path):
    passed, failed, output = bench_summary(tmp_path, MODEL.read_text())
    assert failed == 0, output
    assert passed >= 15


# Each entry is a deliberate test bug, applied to a copy of the model only: the bench must fail.
MUTATIONS = {
    "flying capacitor doubled": ("assign c_series = c_fly * c_out / (c_fly + c_out);",
                                 "assign c_series = 2.0 * c_fly * c_out / (2.0 * c_fly + c_out);"),
    "switch resistance doubled": ("assign r1 = r_s1 + r_s2;\n    assign r2 = r_s3 + r_s4;",
                                  "assign r1 = 2.0 * (r_s1 + r_s2);\n    assign r2 = 2.0 * (r_s3 + r_s4);"),
    "phases swapped": ("conduct(vin - v_fly - vout, r1, duration, charge);",
                       "conduct(vin - v_fly - vout, r2, duration, charge);"),
    "offset sign": ("+ offset) < vref;", "- offset) < vref;"),
    "gate charge per clock": ("e_vin += vin * c_gate * vin;\n", ""),
}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_model_bench_catches(tmp_path, name):
    old, new = MUTATIONS[name]
    text = MODEL.read_text()
    assert text.count(old) == 1, f"the model no longer holds the line that {name} changes"
    _, failed, output = bench_summary(tmp_path, text.replace(old, new))
    assert failed > 0, output


def params_text(**changes):
    lines = []
    for line in (CASES / "model_params_tt.txt").read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in changes:
            if changes[name] is None:
                continue
            line = changes[name]
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_model(folder, text, *extra):
    path = folder / "params.txt"
    path.write_text(text)
    arguments = [f"+params={path}", "+vin=3.3", "+code=16", "+load=1e-3", "+vout_start=1.36",
                 "+settle=200", "+cycles=800", *extra]
    return compile_and_run(folder, [MODEL, PARAMS, RUNNER], "autreg_model_run", *arguments)


def test_runner_prints_figures(tmp_path):
    run = run_model(tmp_path, params_text())
    assert run.returncode == 0, run.stdout + run.stderr
    efficiency = float(re.search(r"^model_efficiency_pct = (\S+)$", run.stdout, re.M)[1])
    assert 50 < efficiency < 90


@pytest.mark.parametrize("case, message", [
    ({"r_s2": None}, "r_s2 is missing"),
    ({"c_fly": "c_fly = 146 pF"}, "is not 'name = number'"),
    ({"c_fly": "c_fly = abc"}, "is not 'name = number'"),
    ({"c_fly": "c_fly=146e-12"}, "is not 'name = number'"),
    ({"c_fly": "c_flying = 146e-12"}, "names no parameter"),
    ({"c_fly": "c_fly = 146e-12\nc_fly = 146e-12"}, "gives c_fly twice"),
    ({"c_fly": "c_fly = -146e-12"}, "out of range"),
])
def test_bad_parameters_stop_the_model(tmp_path, case, message):
    run = run_model(tmp_path, params_text(**case))
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert "model_efficiency_pct" not in run.stdout


def test_missing_parameter_file_stops_the_model(tmp_path):
    run = compile_and_run(tmp_path, [MODEL, PARAMS, RUNNER], "autreg_model_run", f"+params={tmp_path / 'none.txt'}",
                          "+vin=3.3", "+code=16", "+load=1e-3", "+vout_start=1.36", "+settle=1",
                          "+cycles=10")
    assert run.returncode != 0
    assert "cannot open" in run.stdout + run.stderr


def test_missing_operating_point_stops_the_model(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(params_text())
    run = compile_and_run(tmp_path, [MODEL, PARAMS, RUNNER], "autreg_model_run", f"+params={path}",
                          "+code=16", "+load=1e-3", "+vout_start=1.36", "+settle=1", "+cycles=10")
    assert run.returncode != 0
    assert "+vin is missing" in run.stdout + run.stderr
