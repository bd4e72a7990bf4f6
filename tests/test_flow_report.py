import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_report.py"
CASE = ROOT / "tests" / "cases" / "flow_report"


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    edit(folder / "logs" / "6_report.json", "{", '{\n  "finish__design__instance__count__class:clock_gate_cell": 1,', count=1)
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder / "logs"), str(folder / "reports")],
                          capture_output=True, text=True)


def printed(done):
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def set_slacks(folder, slow, fast):
    lines = [f"slow max {slow[0]}", f"slow min {slow[1]}", f"fast max {fast[0]}", f"fast min {fast[1]}"]
    (folder / "reports" / "6_corner_slack.rpt").write_text("\n".join(lines) + "\n")
    path = folder / "logs" / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__setup__ws"] = min(slow[0], fast[0])
    metrics["finish__timing__hold__ws"] = min(slow[1], fast[1])
    path.write_text(json.dumps(metrics))


def edit(path, old, new, count=-1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_known_answer(tmp_path):
    done = run(copy_case(tmp_path))
    assert done.returncode == 0, done.stderr
    assert printed(done) == {"violations": 8, "setup_slack_ns": 12.1925, "hold_slack_ns": -0.0312}


@pytest.mark.parametrize("slow, fast", [((3.5, 0.4), (7.25, 0.15)), ((7.25, 0.15), (3.5, 0.4))])
def test_worst_corner_in_either_order(tmp_path, slow, fast):
    folder = copy_case(tmp_path)
    set_slacks(folder, slow, fast)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert printed(done)["setup_slack_ns"] == 3.5
    assert printed(done)["hold_slack_ns"] == 0.15


def test_negative_setup_kept(tmp_path):
    folder = copy_case(tmp_path)
    set_slacks(folder, (-0.42, 0.8), (1.5, 0.1))
    assert printed(run(folder))["setup_slack_ns"] == -0.42


def remove(folder, name):
    (folder / name).unlink()


BROKEN = {
    "no corner report": lambda folder: remove(folder, "reports/6_corner_slack.rpt"),
    "no DRC database": lambda folder: remove(folder, "reports/6_drc.lyrdb"),
    "no route metrics": lambda folder: remove(folder, "logs/5_2_route.json"),
    "no fast corner": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "fast max 14.0894\nfast min -0.0312\n", ""),
    "no hold line": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "slow min 0.8188\n", ""),
    "garbled slack": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "slow max 12.1925", "slow max 12.19.25"),
    "unknown corner": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "slow max 12.1925", "typical max 12.1925"),
    "extra line": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "fast max", "worst slack max 1.0\nfast max"),
    "repeated line": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "fast max 14.0894", "slow max 14.0894"),
    "unconstrained": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "fast max 14.0894", "fast max 1e+30"),
    "not a number": lambda folder: edit(folder / "reports/6_corner_slack.rpt", "fast max 14.0894", "fast max nan"),
    "flow disagrees": lambda folder: edit(folder / "logs/6_report.json", '"finish__timing__hold__ws": -0.0312', '"finish__timing__hold__ws": 0.0312'),
    "truncated metrics": lambda folder: edit(folder / "logs/5_2_route.json", '"detailedroute__flow__errors__count": 0\n}', ""),
    "no DRC count": lambda folder: edit(folder / "logs/5_2_route.json", '"detailedroute__route__drc_errors": 3,', ""),
    "count as text": lambda folder: edit(folder / "logs/6_report.json", '"finish__timing__drv__max_cap": 2', '"finish__timing__drv__max_cap": "2"'),
    "negative count": lambda folder: edit(folder / "logs/6_report.json", '"finish__timing__drv__max_slew": 0', '"finish__timing__drv__max_slew": -1'),
    "truncated database": lambda folder: edit(folder / "reports/6_drc.lyrdb", "</report-database>", ""),
    "database without items": lambda folder: (folder / "reports/6_drc.lyrdb").write_text("<report-database/>\n"),
    "no clock gate": lambda folder: edit(folder / "logs/6_report.json", '"finish__design__instance__count__class:clock_gate_cell": 1,', ""),
    "clock gate count zero": lambda folder: edit(folder / "logs/6_report.json", "clock_gate_cell\": 1", "clock_gate_cell\": 0"),
    "two clock gates": lambda folder: edit(folder / "logs/6_report.json", "clock_gate_cell\": 1", "clock_gate_cell\": 2"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    BROKEN[name](folder)
    done = run(folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "flow report:" in done.stderr


def test_wrong_arguments_fail(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
