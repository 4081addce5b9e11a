#!/usr/bin/env python3
"""Violation count of Magic's antenna check, read from the log of layout/antenna.tcl."""

import re
import sys

START = "Running antenna checks."
END = "antennacheck finished."
VIOLATION_RE = re.compile(r"^Antenna violation detected at plane (\S+)( contact)?$")
RATIO_RE = re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$")
RECT_RE = re.compile(r"^(Gate|Antenna) rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$")
FEEDBACK_RE = re.compile(r"^antenna feedback (\d+)$")
REPORT_PREFIXES = ("Antenna", "Effective antenna", "Gate rect", "antenna feedback")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def number(text, line, source):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{source}: cannot read the ratio in '{line}'")


def violations(text, source):
    """Violations counted in the check's report, which must have run to its end."""
    lines = [line.strip() for line in text.splitlines()]
    if START not in lines:
        raise ReportError(f"{source}: the antenna check did not start")
    begin = lines.index(START)
    if END not in lines[begin:]:
        raise ReportError(f"{source}: the antenna check did not finish")
    end = lines.index(END, begin)

    count = 0
    for index in range(begin + 1, end):
        line = lines[index]
        match = VIOLATION_RE.match(line)
        if match:
            following = lines[index + 1] if index + 1 < end else ""
            ratio = RATIO_RE.match(following)
            if not ratio:
                raise ReportError(f"{source}: violation without its ratio after '{line}'")
            if number(ratio.group(1), following, source) <= number(ratio.group(2), following, source):
                raise ReportError(f"{source}: ratio within its limit in '{following}'")
            count += 1
        elif line.startswith(REPORT_PREFIXES) and not (RATIO_RE.match(line) or RECT_RE.match(line)):
            raise ReportError(f"{source}: cannot read '{line}'")

    # every violation marks its gate and wires as feedback, so the two counts agree on zero
    marks = [int(m.group(1)) for m in map(FEEDBACK_RE.match, lines[end:]) if m]
    if len(marks) != 1:
        raise ReportError(f"{source}: no feedback count after the check")
    if (count == 0) != (marks[0] == 0):
        raise ReportError(f"{source}: {count} violations against {marks[0]} feedback areas")
    return count


def main(argv):
    if len(argv) != 1:
        print("usage: antenna.py LOG", file=sys.stderr)
        return 2
    try:
        count = violations(read(argv[0]), argv[0])
    except ReportError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
