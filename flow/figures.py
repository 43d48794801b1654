#!/usr/bin/env python3
# ==============================================================================
# figures.py : flow figures from the timing log and DRC report
# ==============================================================================
"""Worst setup and hold slack over the two Liberty corners and the count of
routing and antenna violations, from what figures.tcl printed and wrote.

Usage: figures.py FIGURES.log FINAL_DRC.rpt
"""

import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(\.\d+)?([eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def printed(text, name):
    """The one value of a line 'name = number' in the log."""
    values = []
    for line in text.splitlines():
        if re.match(rf"\s*{name}\s*=", line):
            match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", line)
            if match is None:
                raise FigureError(f"unreadable line: {line.strip()!r}")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise FigureError(f"{name} is printed {len(values)} times")
    return values[0]


def routing_violations(report):
    """Violations listed in a check_drc report; an empty report holds none."""
    count = 0
    for line in report.splitlines():
        if line.strip().startswith("violation type:"):
            count += 1
        elif "violation" in line.lower():
            raise FigureError(f"unparsed report line: {line.strip()!r}")
    return count


def flow_figures(log, report):
    """{setup_slack_ns, hold_slack_ns, violations}."""
    setup = [printed(log, f"setup_slack_{corner}_ns") for corner in CORNERS]
    hold = [printed(log, f"hold_slack_{corner}_ns") for corner in CORNERS]
    antennas = printed(log, "antenna_violations")
    if antennas != int(antennas) or antennas < 0:
        raise FigureError(f"antenna_violations = {antennas:g} is not a count")
    return {"setup_slack_ns": min(setup), "hold_slack_ns": min(hold),
            "violations": routing_violations(report) + int(antennas)}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as log, open(argv[2]) as report:
            found = flow_figures(log.read(), report.read())
    except (OSError, FigureError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
