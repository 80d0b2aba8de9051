#!/usr/bin/env python3
"""Route violations and worst slacks of the SAR logic after the OpenROAD flow."""

import argparse
import math
import os
import re
import sys

from codes import MeasureError

ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
CORNER = re.compile(r"corner (\S+)$")
WORST = re.compile(r"worst slack (max|min) (\S+)$")
FAILURE = re.compile(r"(\[ERROR|Error:)")


def read_lines(path):
    """Lines of a report, without line ends; a missing file fails."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as report:
        return report.read().splitlines()


def count_violations(path):
    """Entries of the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(read_lines(path), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise MeasureError(f"{path} line {number} is not part of a violation: {line.strip()}")
    return count


def final_violations(path):
    """The violation count of the detailed router's last iteration, from its log."""
    lines = read_lines(path)
    if ROUTE_DONE not in (line.strip() for line in lines):
        raise MeasureError(f"{path} does not say that detailed routing completed")

    counts = [ROUTE_COUNT.match(line.strip()) for line in lines]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise MeasureError(f"{path} has no violation count")
    if not counts[-1].isdigit():
        raise MeasureError(f"{path} gives the violation count as {counts[-1]}")
    return int(counts[-1])


def route_violations(report, log):
    """Violations left after routing; the report and the log must agree, so that an empty report counts."""
    listed = count_violations(report)
    logged = final_violations(log)
    if listed != logged:
        raise MeasureError(f"{report} lists {listed} violations, but {log} ends with {logged}")
    return listed


def slack_value(path, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path} gives a slack of {text}")
    if not math.isfinite(value):
        raise MeasureError(f"{path} gives a slack of {text}, so no path was timed")
    return value


def corner_slacks(path):
    """Corner name, worst setup slack and worst hold slack in ns from one corner's timing report."""
    corners, slacks = [], {"max": [], "min": []}
    for number, line in enumerate(read_lines(path), start=1):
        line = line.strip()
        if FAILURE.match(line):
            raise MeasureError(f"{path} line {number} reports an error: {line}")
        match = CORNER.match(line)
        if match:
            corners.append(match.group(1))
            continue
        if line.startswith("worst slack"):
            match = WORST.match(line)
            if not match:
                raise MeasureError(f"{path} line {number} can't be read: {line}")
            slacks[match.group(1)].append(slack_value(path, match.group(2)))

    if len(corners) != 1:
        raise MeasureError(f"{path} names {len(corners)} corners, not one")
    for kind, name in (("max", "setup"), ("min", "hold")):
        if len(slacks[kind]) != 1:
            raise MeasureError(f"{path} gives {len(slacks[kind])} worst {name} slacks, not one")
    return corners[0], slacks["max"][0], slacks["min"][0]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True, help="DRC report of the detailed router")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("timing", nargs="+", help="timing report of one corner, one for each corner")
    options = parser.parse_args(arguments)

    try:
        violations = route_violations(options.drc_report, options.route_log)
        corners = [corner_slacks(path) for path in options.timing]
        names = [name for name, _, _ in corners]
        if len(set(names)) != len(names):
            raise MeasureError(f"the timing reports repeat a corner: {' '.join(names)}")
    except MeasureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, setup, hold in corners:
        print(f"setup_slack_{name}_ns = {setup:.4f}")
        print(f"hold_slack_{name}_ns = {hold:.4f}")

    setup_corner = min(corners, key=lambda corner: corner[1])
    hold_corner = min(corners, key=lambda corner: corner[2])
    print(f"flow_figures: worst setup at {setup_corner[0]}, worst hold at {hold_corner[0]}")
    print(f"setup_slack_ns = {setup_corner[1]:.4f}")
    print(f"hold_slack_ns = {hold_corner[2]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
