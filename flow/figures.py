#!/usr/bin/env python3
"""Slack and violation figures of the routed trim_ctrl, read from the flow's reports."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^(?P<group>\S.*?)\s+(?P<slack>-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")

# Counts from the route step and the final report. The drv counts are the
# slew, capacitance and fanout limits that OpenROAD calls design rules.
ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__pins",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def worst_slack(path):
    """Least slack over the path groups of one report_checks -format slack_only."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ReportError(f"{path}: not a slack_only report")

    slacks = []
    for line in lines[2:]:
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: cannot read '{line}'")
        slacks.append(float(match["slack"]))
    return min(slacks)


def counts(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics file")

    total = 0
    for key in keys:
        value = metrics.get(key)
        # bool is an int to Python, and a negative count means not run
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count for {key}")
        total += value
    return total


def klayout_items(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def figures(reports, logs):
    setup = min(worst_slack(reports / f"6_setup_slack_{corner}.rpt") for corner in CORNERS)
    hold = min(worst_slack(reports / f"6_hold_slack_{corner}.rpt") for corner in CORNERS)
    violations = (
        counts(logs / "5_2_route.json", ROUTE_COUNTS)
        + counts(logs / "6_report.json", FINISH_COUNTS)
        + klayout_items(reports / "6_drc.lyrdb")
    )
    return setup, hold, violations


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(Path(arguments[0]), Path(arguments[1]))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
