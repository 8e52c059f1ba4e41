"""Figures of the logic's OpenROAD run, read from the flow's own reports and metrics."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# every check is judged at both corners: setup can fail fast and hold slow
CORNERS = ("slow", "fast")
SIDES = ("setup", "hold", "recovery", "removal")

# reports under reports/PLATFORM/DESIGN/VARIANT, metrics under logs/ beside it
CORNER_REPORT = "6_corners.rpt"
DRC_REPORT = "6_drc.lyrdb"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DRV_KEYS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout")

SLACK_NAMES = [f"{side}_slack_ns" for side in SIDES] + \
    [f"{side}_slack_{corner}_ns" for side in SIDES for corner in CORNERS]

CORNER_LINE = re.compile(r"^corner (\S+) (setup|hold|recovery|removal)_slack_ns (\S+)$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def corner_slacks(text):
    """{(corner, side): ns} from the corner report; any other line is an error."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"corner report, line {number}: can't read '{line.strip()}'")
        corner, side, value = match.groups()
        try:
            slack = float(value)
        except ValueError as error:
            raise FlowReportError(f"corner report, line {number}: '{value}' is no number") from error
        if not math.isfinite(slack):
            # OpenSTA gives an infinite slack when nothing is timed at the corner
            raise FlowReportError(f"corner report, line {number}: no path is timed ({value})")
        if (corner, side) in slacks:
            raise FlowReportError(f"corner report, line {number}: a second {side} slack at the {corner} corner")
        slacks[(corner, side)] = slack
    return slacks


def slack(slacks, corner, side):
    if (corner, side) not in slacks:
        raise FlowReportError(f"corner report has no {side} slack at the {corner} corner")
    return slacks[(corner, side)]


def slack_figures(slacks):
    """The worst of each side over both corners, and each corner's own figure beside it."""
    found = {}
    for side in SIDES:
        each = {corner: slack(slacks, corner, side) for corner in CORNERS}
        found[f"{side}_slack_ns"] = min(each.values())
        found.update({f"{side}_slack_{corner}_ns": value for corner, value in each.items()})
    return found


def metric_sum(text, keys, name):
    """Sum of integer metrics from an ORFS metrics file; a missing key is an error."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{name}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{name}: not a metrics object")
    total = 0
    for key in keys:
        if key not in metrics:
            raise FlowReportError(f"{name}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
            raise FlowReportError(f"{name}: {key} = {value!r} is no count")
        total += int(value)
    return total


def drc_count(text):
    """Items of a KLayout report database; a deck that ran writes its categories even when clean."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"DRC report: not a report database ({error})") from error
    if database.tag != "report-database" or database.find("categories") is None:
        raise FlowReportError("DRC report: no report-database with categories")
    if len(database.find("categories")) == 0:
        raise FlowReportError("DRC report: no rule categories, so the deck did not run")
    count = 0
    for item in database.iterfind("items/item"):
        text = item.findtext("multiplicity", "1").strip()
        if not text.isdigit() or int(text) < 1:
            raise FlowReportError(f"DRC report: multiplicity '{text}' of an item is no count")
        count += int(text)
    return count


def figures(reports, logs):
    slacks = corner_slacks(read_text(Path(reports) / CORNER_REPORT))
    return {
        **slack_figures(slacks),
        "route_violations": metric_sum(read_text(Path(logs) / ROUTE_METRICS), ROUTE_KEYS, ROUTE_METRICS),
        "drc_violations": drc_count(read_text(Path(reports) / DRC_REPORT)),
        "drv_violations": metric_sum(read_text(Path(logs) / FINAL_METRICS), DRV_KEYS, FINAL_METRICS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder of the design")
    parser.add_argument("logs", help="the flow's logs folder of the design")
    args = parser.parse_args(argv)
    try:
        found = figures(args.reports, args.logs)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name in SLACK_NAMES:
        print(f"{name} = {found[name]:.4f}")
    for name in ("route_violations", "drc_violations", "drv_violations"):
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
