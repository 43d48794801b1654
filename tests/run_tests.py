#!/usr/bin/env python3
# ==============================================================================
# run_tests.py : known-answer tests of the bench measurement routines
# ==============================================================================
"""Runs each deck in tests/cases with ngspice and checks what it prints."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"

# name: list of (kind, key, value, tolerance)
#   equal  key value tol : printed and within tol of value
#   absent key           : printed empty or not at all
#   error                : ngspice reported an error
EXPECT = {
    "edges_known":         [("equal", "edge_count", 3, 0), ("equal", "edge_valid", 1, 0)],
    "edges_high_start":    [("equal", "edge_valid", 0, 0)],
    "edges_falling":       [("equal", "first_valid", 0, 0), ("equal", "second_count", 1, 0),
                            ("equal", "second_valid", 1, 0)],
    "edges_missing":       [("error",), ("equal", "edge_valid", 0, 0)],
    "bisect_rising":       [("equal", "bis_ok", 1, 0), ("equal", "bis_value", 700, 7.1)],
    "bisect_falling":      [("equal", "bis_ok", 1, 0), ("equal", "bis_value", 700, 7.1)],
    "bisect_no_bracket":   [("equal", "bis_ok", 0, 0), ("absent", "bis_value")],
    "bisect_stuck":        [("equal", "bis_ok", 0, 0), ("absent", "bis_value")],
    "loopgain_two_pole":   [("equal", "loop_margin", 51.90, 0.5), ("equal", "loop_dc", 1000, 1)],
    "loopgain_three_pole": [("equal", "loop_margin", -72.78, 0.5)],
    "settle_two_bumps":    [("equal", "with_bump", 46.0e-6, 0.1e-6),
                            ("equal", "without_bump", 34.54e-6, 0.1e-6)],
    "enc_ktc":             [("equal", "enc_ok", 1, 0), ("equal", "enc_value", 401.8, 4.0)],
    "enc_no_charge":       [("error",), ("equal", "enc_ok", 0, 0), ("absent", "enc_value")],
    "worst_of_two":        [("equal", "first_order", 0.2, 1e-9), ("equal", "second_order", 0.2, 1e-9)],
}


def printed(text):
    """{name: last text after '=' on a line 'name = ...'} of the run."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = ?(.*)$", text):
        found[name] = value.strip()
    return found


def check(name, text):
    values, faults = printed(text), []
    for rule in EXPECT[name]:
        kind = rule[0]
        if kind == "error":
            if not re.search(r"(?m)^Error", text):
                faults.append("ngspice reported no error")
            continue
        key = rule[1]
        given = values.get(key, "")
        if kind == "absent":
            if given:
                faults.append(f"{key} = {given}, where none may be printed")
            continue
        try:
            number = float(given)
        except ValueError:
            faults.append(f"{key} is {given!r}, not a number")
            continue
        if abs(number - rule[2]) > rule[3]:
            faults.append(f"{key} = {number:g}, expected {rule[2]:g} within {rule[3]:g}")
    return faults


def main():
    if shutil.which("ngspice") is None:
        print("ngspice is not on PATH, so no test can run")
        print("0 passed, 1 failed")
        return 1
    decks = sorted(path.stem for path in CASES.glob("*.sp"))
    passed = failed = 0
    for name in sorted(set(decks) | set(EXPECT)):
        if name not in EXPECT:
            faults = ["the case has no expectation in run_tests.py"]
        elif name not in decks:
            faults = ["the case deck is missing"]
        else:
            run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=CASES, capture_output=True,
                                 text=True, timeout=120)
            faults = check(name, run.stdout + run.stderr)
        if faults:
            failed += 1
            print(f"FAIL {name}: " + "; ".join(faults))
        else:
            passed += 1
            print(f"pass {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
