#!/usr/bin/env python3
# ==============================================================================
# cosim.py : trim logic in d_cosim against a deck search
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import BenchError, figures  # noqa: E402

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
VVP = ROOT / "build" / "cosim" / "islet_trim.vvp"
SOURCES = [ROOT / "rtl" / "islet_trim.sv", BENCH / "cosim_top.sv"]

# an aborted transient leaves a partial plot that the control block still reads
FAILED = re.compile(r"(?m)^\s*(Error|error:|ERROR|FATAL)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small")


def compiled_logic():
    """The compiled logic, which must exist and be newer than its sources."""
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing (make {VVP.relative_to(ROOT)})")
    built = VVP.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{VVP} is older than {', '.join(stale)}")
    return VVP


def simulate(deck, log):
    """Runs one deck in the run folder and returns what ngspice printed."""
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=os.environ["SIGNOFF_DIR"],
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed on {deck.name}, see {log}")
    return text


def whole(values, name):
    value = values[name]
    if value != round(value):
        raise BenchError(f"{name} = {value} is not a whole number")
    return int(round(value))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    logic = compiled_logic()

    # threshold and deck search
    text = simulate(BENCH / "cosim_search.sp", work / "search.log")
    search = figures(text, ["vref_v", "dvth_v", "code_deck"], required=True)
    code_deck = whole(search, "code_deck")

    # the logic on the channel
    (work / "cosim_setup.spice").write_text(
        f".param dvth={search['dvth_v']!r}\n"
        f".model trim d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=100p\n")
    text = simulate(BENCH / "cosim.sp", work / "cosim.log")
    result = figures(text, ["code", "fires", "injections"], required=True)
    code = whole(result, "code")

    print(f"vth_v = {search['vref_v'] + search['dvth_v']!r}")
    print(f"code_deck = {code_deck}")
    print(f"code = {code}")
    print(f"fires = {whole(result, 'fires')}")
    print(f"injections = {whole(result, 'injections')}")
    print(f"code_error = {abs(code - code_deck)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"cosim bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
