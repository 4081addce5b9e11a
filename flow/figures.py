#!/usr/bin/env python3
"""Worst slack and routing violations of a clock generator run of the OpenROAD flow."""

import os
import re
import sys

CORNERS = ("slow", "fast")
STAGE = os.path.join("sky130hd", "kaofold_clkgen", "base")

SLACK_RE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS_RE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_RE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def worst_slack(text, source):
    """Smallest slack of a report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_RE.match(line)
        if not match:
            raise ReportError(f"{source}: cannot read slack line '{line.strip()}'")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{source}: slack {value} does not agree with {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{source}: no path with a slack")
    return min(slacks)


def worst_of_corners(slacks):
    """Worst slack over the corners, which must all be there."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise ReportError(f"no slack for corner {', '.join(missing)}")
    return min(slacks[corner] for corner in CORNERS)


def route_violations(text, source):
    """Violations of the last detailed-routing pass plus antenna nets of the last check."""
    drc = [int(m.group(1)) for m in map(VIOLATIONS_RE.match, text.splitlines()) if m]
    antennas = [int(m.group(1)) for m in map(ANTENNA_RE.match, text.splitlines()) if m]
    if not drc:
        raise ReportError(f"{source}: no violation count of the detailed router")
    if not antennas:
        raise ReportError(f"{source}: no antenna check")
    return drc[-1] + antennas[-1]


def figures(run):
    reports = os.path.join(run, "reports", STAGE)
    setup = {}
    hold = {}
    for corner in CORNERS:
        for delay, table in (("max", setup), ("min", hold)):
            path = os.path.join(reports, f"clkgen_{corner}_{delay}.rpt")
            table[corner] = worst_slack(read(path), path)
    route_log = os.path.join(run, "logs", STAGE, "5_2_route.log")
    return {
        "setup_slack_ns": worst_of_corners(setup),
        "hold_slack_ns": worst_of_corners(hold),
        "violations": route_violations(read(route_log), route_log),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
