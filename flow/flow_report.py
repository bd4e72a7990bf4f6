"""Figures of one OpenROAD flow run of the trim logic, read from its logs and reports."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^(\S+) (max|min) (\S+)$")

# worst_slack's answer where no path is constrained
UNCONSTRAINED_NS = 1e6

# The final check_antennas writes its counts after the repair passes, so the
# last of a repeated key is the routed design's.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")

# every register of the trim logic is clocked through the kit's one integrated clock gate
CLOCK_GATES = "finish__design__instance__count__class:clock_gate_cell"


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{where}: {text!r} is not a number") from error
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise ReportError(f"{where}: {text} ns is no slack of a constrained path")
    return value


def drc_items(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: no item list of a KLayout report database")
    return len(items.findall("item"))


def corner_slacks(path):
    """{(corner, 'max' or 'min'): ns}, with every corner's setup and hold."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    slacks = {}
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        match = SLACK_LINE.match(line.strip())
        if not match or match[1] not in CORNERS:
            raise ReportError(f"{where}: unread line {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise ReportError(f"{where}: {match[1]} {match[2]} given twice")
        slacks[key] = number(match[3], where)
    missing = [f"{corner} {side}" for corner in CORNERS for side in ("max", "min") if (corner, side) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def figures(log_dir, report_dir):
    log_dir, report_dir = Path(log_dir), Path(report_dir)
    route_path, finish_path = log_dir / "5_2_route.json", log_dir / "6_report.json"
    route, finish = read_metrics(route_path), read_metrics(finish_path)

    # router DRC, antenna nets, KLayout DRC items and max slew, cap and fanout violators
    violations = sum(count(route, key, route_path) for key in ROUTE_COUNTS)
    violations += sum(count(finish, key, finish_path) for key in FINISH_COUNTS)
    violations += drc_items(report_dir / "6_drc.lyrdb")

    gates = count(finish, CLOCK_GATES, finish_path) if CLOCK_GATES in finish else 0
    if gates != 1:
        raise ReportError(f"{finish_path}: the routed design holds {gates} clock gates, not one")

    slacks = corner_slacks(report_dir / "6_corner_slack.rpt")
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)

    # The corner lines must agree with the flow's own worst slack over all corners.
    for key, worst in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        flow_value = finish.get(key)
        if isinstance(flow_value, bool) or not isinstance(flow_value, (int, float)):
            raise ReportError(f"{finish_path}: {key} is {flow_value!r}")
        if abs(flow_value - worst) > 0.001:
            raise ReportError(f"{finish_path}: {key} is {flow_value} ns, the corners give {worst} ns")

    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_report.py LOG_DIR REPORT_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(*arguments)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
