#!/usr/bin/env python3
# ==============================================================================
# trim.py : trim bench, nominal references then one sample
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILED = re.compile(r"(?m)^(Error|error:|ERROR|FATAL)")


class BenchError(Exception):
    pass


def nominal_header(text):
    """The header with each mismatch library section replaced by its nominal one."""
    lines = []
    for line in text.splitlines():
        if "mismatch" in line.lower():
            match = re.fullmatch(r"(\s*\.lib\s+\S+\s+)(\w+)_mismatch\s*", line, re.IGNORECASE)
            if match is None:
                raise BenchError(f"no nominal form for the header line: {line.strip()}")
            line = match.group(1) + match.group(2)
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(text, names, required=False):
    """{name: value} of the lines 'name = number' that ngspice printed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if match is None or match.group(1) not in names:
            continue
        name, given = match.groups()
        if NUMBER.fullmatch(given) is None:
            raise BenchError(f"{name} is printed as {given!r}, not a number")
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = float(given)
    missing = [name for name in names if name not in found]
    if required and missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def simulate(deck, log):
    """Runs one deck in the run folder and returns what ngspice printed."""
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=os.environ["SIGNOFF_DIR"],
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return text


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # references without mismatch
    (work / "nominal_header.spice").write_text(nominal_header(header))
    text = simulate(BENCH / "trim_references.sp", work / "references.log")
    references = figures(text, ["vref_v", "dvth_v"], required=True)
    vref = references["vref_v"]
    vth = vref + references["dvth_v"]
    (work / "references.spice").write_text(f".param vref_fixed={vref!r} vth_fixed={vth!r}\n")
    print(f"vref_v = {vref!r}")
    print(f"vth_v = {vth!r}")

    # the sample
    text = simulate(BENCH / "trim.sp", work / "sample.log")
    values = figures(text, ["raw_e", "code", "trimmed_e"])
    for name, value in values.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"trim bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
