#!/usr/bin/env python3
"""Flow figures from the final reports."""

import argparse
import json
import math
import os
import re
import sys

SLACK_LINE = re.compile(r"^(\S+) setup (\S+) hold (\S+)$")
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
SLACK_LIMIT_NS = 1e6
METRIC_TOLERANCE_NS = 1e-3


class FigureError(Exception):
    pass


def log(message):
    print(f"flow figures: {message}", file=sys.stderr, flush=True)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: not a number: {text!r}") from None
    # The timer gives about 1e30 where no path is constrained
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FigureError(f"{where}: no constrained path ({text})")
    return value


def corner_slacks(text, corners):
    """Return {corner: (setup, hold)} from the summary lines of the corner report."""
    if not corners:
        raise FigureError("no corners given")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        name, setup, hold = match.groups()
        if name in found:
            raise FigureError(f"corner {name} given twice (line {number})")
        where = f"corner {name}"
        found[name] = (slack_value(setup, where), slack_value(hold, where))
    missing = [name for name in corners if name not in found]
    if missing:
        raise FigureError(f"no slack for corner {', '.join(missing)}")
    return {name: found[name] for name in corners}


def drc_count(report_text, metrics_text):
    """Return the routing violations, counted in the report and checked against the metric."""
    counted = len(VIOLATION.findall(report_text))
    if report_text.strip() and not counted:
        raise FigureError("the DRC report is not empty but lists no violation")
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FigureError(f"the route metrics are not JSON: {error}") from None
    reported = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(reported, int) or reported < 0:
        raise FigureError("the route metrics give no DRC count")
    if reported != counted:
        raise FigureError(f"the DRC report lists {counted} violations but the route metrics {reported}")
    return counted


def check_worst(worst, metrics_text, key):
    # The flow's own metric is the worst over every corner, so it must match
    try:
        metrics = json.loads(metrics_text)
    except ValueError as error:
        raise FigureError(f"the final metrics are not JSON: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, (int, float)):
        raise FigureError(f"the final metrics give no {key}")
    if abs(value - worst) > METRIC_TOLERANCE_NS:
        raise FigureError(f"{key} is {value} but the corners' worst is {worst}")


def figures(reports, logs, corners):
    slacks = corner_slacks(read_text(os.path.join(reports, "6_corner_slack.rpt")), corners)
    for name, (setup, hold) in slacks.items():
        log(f"{name}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())

    final_metrics = read_text(os.path.join(logs, "6_report.json"))
    check_worst(setup, final_metrics, "finish__timing__setup__ws")
    check_worst(hold, final_metrics, "finish__timing__hold__ws")

    violations = drc_count(read_text(os.path.join(reports, "5_route_drc.rpt")),
                           read_text(os.path.join(logs, "5_2_route.json")))
    log(f"routing violations: {violations}")
    return setup, hold, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    parser.add_argument("--corners", required=True, help="corner names, separated by spaces")
    args = parser.parse_args(argv)

    try:
        setup, hold, violations = figures(args.reports, args.logs, args.corners.split())
    except FigureError as error:
        log(f"error: {error}")
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
