#!/usr/bin/env python3
# ==============================================================================
# logic.py : trim logic bench, Icarus and Verilator, and reset test
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import FAILED, ROOT, BenchError, figures  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
LIBRARIES = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
SEARCH = [ROOT / "model/islet_model_tb.sv", ROOT / "model/islet_model.sv", ROOT / "rtl/islet_trim.sv"]
RESET = [ROOT / "model/islet_trim_reset_tb.sv", ROOT / "rtl/islet_trim.sv"]
PARAMETERS = ROOT / "model/typical.par"


def run(command, log, work):
    """Runs one tool in the run folder; a non-zero exit or an error line fails."""
    done = subprocess.run([str(part) for part in command], cwd=work, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0 or FAILED.search(text):
        raise BenchError(f"{Path(str(command[0])).name} failed, see {log}")
    return text


def icarus(sources, top, output, work):
    libraries = [item for path in LIBRARIES for item in ("-l", path)]
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", output, *sources, *libraries],
        work / f"{top}.iverilog.log", work)


def whole_count(value, name):
    if value != int(value) or value < 0:
        raise BenchError(f"{name} = {value:g} is not a count")
    return int(value)


def check_failures(text, tool):
    """The failures that a self-checking run printed, which must match its
    'check:' lines, one for each failure."""
    failures = whole_count(figures(text, ["failures"], required=True)["failures"], f"{tool} failures")
    reported = sum(1 for line in text.splitlines() if line.startswith("check:"))
    if reported != failures:
        raise BenchError(f"{tool} printed {reported} check lines for failures = {failures}")
    return failures


def failure_count(icarus_text, verilator_text, reset_text):
    """Failures of both self-checking runs with the reset test's value
    errors, and the unknown outputs after reset."""
    icarus = check_failures(icarus_text, "Icarus")
    verilator = check_failures(verilator_text, "Verilator")
    reset = figures(reset_text, ["unknown_outputs", "reset_value_errors"], required=True)
    return {"icarus_failures":    icarus,
            "verilator_failures": verilator,
            "failures":           icarus + verilator + whole_count(reset["reset_value_errors"],
                                                                   "reset_value_errors"),
            "unknown_outputs":    whole_count(reset["unknown_outputs"], "unknown_outputs")}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    for path in [*SEARCH, *RESET, PARAMETERS, *LIBRARIES]:
        if not path.is_file():
            raise BenchError(f"missing {path}")
    check = [f"+params={PARAMETERS}", "+mode=check"]

    # self-checking search, Icarus
    icarus(SEARCH, "islet_model_tb", work / "check.vvp", work)
    icarus_text = run(["vvp", "-n", work / "check.vvp", *check], work / "check_icarus.log", work)

    # the same bench, Verilator
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "-Wno-SPECIFYIGN", "--top-module", "islet_model_tb", "-Mdir", work / "verilated",
         *SEARCH, *LIBRARIES], work / "verilator.log", work)
    verilator_text = run([work / "verilated" / "Vislet_model_tb", *check],
                         work / "check_verilator.log", work)

    # reset test, Icarus, where unknown values exist
    icarus(RESET, "islet_trim_reset_tb", work / "reset.vvp", work)
    reset_text = run(["vvp", "-n", work / "reset.vvp"], work / "reset.log", work)

    for name, value in failure_count(icarus_text, verilator_text, reset_text).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"logic bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
