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


def search_lengths(text):
    """N_HIGH and N_LOW that the cosim top gives islet_trim."""
    found = {}
    for name in ("N_HIGH", "N_LOW"):
        values = re.findall(rf"\.{name}\s*\(\s*(\d+)\s*\)", text)
        if len(values) != 1:
            raise BenchError(f"{len(values)} settings of {name} in the cosim top")
        found[name] = int(values[0])
    return found["N_HIGH"], found["N_LOW"]


def injection_error(injections, code, n_high, n_low):
    """How far a search's injection count lies from what islet_trim must
    fire: two bits of n_high, two of n_low and the rounding step of n_low,
    which is left out when the bits end at code 15."""
    allowed = [2 * n_high + 3 * n_low]
    if code == 15:
        allowed.append(2 * n_high + 2 * n_low)
    if not 0 <= code <= 15:
        raise BenchError(f"code {code} is not a 4-bit code")
    return min(abs(injections - count) for count in allowed)


def code_error(pairs):
    """Worst difference over pixels of (logic's code, deck's code)."""
    if not pairs:
        raise BenchError("no pixel searched")
    for code, deck in pairs:
        if not (0 <= code <= 15 and 0 <= deck <= 15):
            raise BenchError(f"codes {code} and {deck} are not both 4-bit codes")
    return max(abs(code - deck) for code, deck in pairs)


def whole(values, name):
    value = values[name]
    if value != round(value):
        raise BenchError(f"{name} = {value} is not a whole number")
    return int(round(value))


def run_pixel(work, logic, dvth, name):
    """The logic's search on the channel at one VTH: (code, fires, injections)."""
    (work / "cosim_setup.spice").write_text(
        f".param dvth={dvth!r}\n"
        f".model trim d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"] delay=100p\n")
    text = simulate(BENCH / "cosim.sp", work / f"{name}.log")
    result = figures(text, ["code", "fires", "injections"], required=True)
    return whole(result, "code"), whole(result, "fires"), whole(result, "injections")


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    logic = compiled_logic()
    n_high, n_low = search_lengths((BENCH / "cosim_top.sv").read_text())

    # threshold and deck search, at mid-range and at the top of the range
    text = simulate(BENCH / "cosim_search.sp", work / "search.log")
    search = figures(text, ["vref_v", "dvth_v", "code_deck", "dvth_end_v", "code_deck_end"],
                     required=True)
    pixels = {"": (search["dvth_v"], whole(search, "code_deck")),
              "_end": (search["dvth_end_v"], whole(search, "code_deck_end"))}
    print(f"vth_v = {search['vref_v'] + search['dvth_v']!r}")

    # the logic on the channel, one search a pixel
    codes, injection_errors = [], []
    for suffix, (dvth, code_deck) in pixels.items():
        code, fires, injections = run_pixel(work, logic, dvth, f"cosim{suffix}")
        codes.append((code, code_deck))
        injection_errors.append(injection_error(injections, code, n_high, n_low))
        print(f"code_deck{suffix} = {code_deck}")
        print(f"code{suffix} = {code}")
        print(f"fires{suffix} = {fires}")
        print(f"injections{suffix} = {injections}")
    print(f"code_error = {code_error(codes)}")
    print(f"injection_error = {max(injection_errors)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"cosim bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
