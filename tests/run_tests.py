#!/usr/bin/env python3
# ==============================================================================
# run_tests.py : known-answer tests of the bench measurement routines
# ==============================================================================
"""Runs each deck in tests/cases with ngspice and checks what it prints, then
checks the trim bench's own script on known, garbled and missing input."""

import functools
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
BENCH = CASES.parent.parent / "bench"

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
    "settle_never":        [("equal", "settle_last", 60e-6, 1e-9), ("equal", "settled", 0, 0)],
    "enc_ktc":             [("equal", "enc_ok", 1, 0), ("equal", "enc_value", 401.8, 4.0)],
    "enc_no_charge":       [("error",), ("equal", "enc_ok", 0, 0), ("absent", "enc_value")],
    "worst_of_two":        [("equal", "first_order", 0.2, 1e-9), ("equal", "second_order", 0.2, 1e-9)],
    "saturation_two_passes": [("equal", "first_a", 0.15472, 5e-4), ("equal", "first_b", 0.02449, 5e-4),
                              ("equal", "worst_a", 0.05481, 5e-4), ("equal", "worst_b", 0.02449, 5e-4)],
    "saturation_missing":  [("error",), ("absent", "sat_c_v")],
    "saturation_stale":    [("error",), ("absent", "worst_b")],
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


# ------------------------------------------------------------------------------
# Trim bench script
# ------------------------------------------------------------------------------

SAMPLE_OUTPUT = """No. of Data Rows : 641
code0                                3.559e-09
trial: qhit 1000, 1 edges, valid 1
raw_e = 1587.11
before              =  4.500006e-01
code = 3
trimmed_e = 9.40235e+02
"""

MISMATCH_HEADER = """* tt sample 4
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=4
"""


@functools.cache
def load_script(name):
    """A bench script of bench/ as a module, for its functions."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_trim():
    return load_script("trim")


def raises(function, *args, **keywords):
    """Whether the script's function stopped with its BenchError."""
    trim = load_trim()
    try:
        getattr(trim, function)(*args, **keywords)
    except trim.BenchError:
        return True
    return False


def trim_figures_known():
    found = load_trim().figures(SAMPLE_OUTPUT, ["raw_e", "code", "trimmed_e"])
    expected = {"raw_e": 1587.11, "code": 3.0, "trimmed_e": 940.235}
    return [] if found == expected else [f"read {found}, expected {expected}"]


def trim_figures_garbled():
    faults = []
    for text in ["trimmed_e = nan\n", "trimmed_e = \n", "trimmed_e = 9.4.1\n",
                 "trimmed_e = 940\ntrimmed_e = 941\n"]:
        if not raises("figures", text, ["trimmed_e"]):
            faults.append(f"{text!r} was read without an error")
    return faults


def trim_figures_missing():
    faults = []
    if not raises("figures", SAMPLE_OUTPUT, ["vref_v", "dvth_v"], required=True):
        faults.append("missing references were not an error")
    found = load_trim().figures("code = 3\n", ["raw_e", "code", "trimmed_e"])
    if found != {"code": 3.0}:
        faults.append(f"read {found} from a run that printed only the code")
    return faults


def trim_header_nominal():
    faults = []
    nominal = load_trim().nominal_header(MISMATCH_HEADER)
    for line in [".lib /kit/cornerMOSlv.lib mos_tt", ".lib /kit/cornerRES.lib res_typ",
                 ".lib /kit/cornerDIO.lib dio_tt", ".option seed=4"]:
        if line not in nominal.splitlines():
            faults.append(f"the nominal header lacks {line!r}")
    if "mismatch" in nominal:
        faults.append("the nominal header still names a mismatch section")
    if not raises("nominal_header", ".include /kit/sg13g2_moslv_mismatch.lib\n"):
        faults.append("an unknown mismatch line was passed on")
    return faults


def trim_command_failed_simulation():
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / "header.spice").write_text("* nokit\n.lib /nonexistent/nokit/models.lib mos_tt_mismatch\n")
        (work / "cells.spice").write_text("")
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(work / "header.spice"),
                           SIGNOFF_NETLIST=str(work / "cells.spice"))
        run = subprocess.run([sys.executable, str(BENCH / "trim.py")], env=environment,
                             capture_output=True, text=True, timeout=120)
    faults = []
    if run.returncode == 0:
        faults.append("the script exited 0 on a failed simulation")
    if re.search(r"(?m)^\w+ = ", run.stdout):
        faults.append(f"the script printed a figure: {run.stdout.strip()!r}")
    return faults


# ------------------------------------------------------------------------------
# Crossings document
# ------------------------------------------------------------------------------

CROSSING_ROWS = {"Charge sensitivity": ("gain", "pulse"), "Discriminator tail": ("sat_xdt", "loop")}

CROSSING_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Charge sensitivity | at least 80 | 141.4 | mV/fC | tt_hot ileak=10n | 141.4 | 141.5 | met on the schematic |
| Discriminator tail | at least 0 | -0.019 | V | tt_hot ileak=0 | -0.019 | -0.018 | missed on the schematic |
"""

CROSSING_VALUES = """row,where,value,unit,netlist
gain,tt_hot ileak=0,141.48,mV/fC,schematic
gain,tt_hot ileak=10n,141.43,mV/fC,schematic
sat_xdt,tt_hot ileak=0,-0.019,V,schematic
"""

CROSSING_LOG = """row gain, met on the schematic: 141.43 mV/fC (at least 80) at tt_hot ileak=10n
row sat_xdt, missed on the schematic: -0.019 V (at least 0) at tt_hot ileak=0
"""


def load_crossings():
    return load_script("crossings")


def crossing_run(table=CROSSING_TABLE, values=CROSSING_VALUES):
    """read_run on a run folder that holds the given files; None leaves a file out."""
    crossings = load_crossings()
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "spec"
        spec.mkdir()
        if table is not None:
            (spec / "table.md").write_text(table)
        if values is not None:
            (spec / "values.csv").write_text(values)
        return crossings.read_run(Path(folder), CROSSING_LOG, "tt_hot", CROSSING_ROWS)


def crossings_known():
    entries, details = crossing_run()
    expected = [("gain", "pulse", "ileak=0", "141.48", "mV/fC", "schematic", "met on the schematic"),
                ("gain", "pulse", "ileak=10n", "141.43", "mV/fC", "schematic", "met on the schematic"),
                ("sat_xdt", "loop", "ileak=0", "-0.019", "V", "schematic", "missed on the schematic")]
    faults = [] if entries == expected else [f"read {entries}"]
    corner = {"name": "tt_hot", "process": "tt", "vdd": 1.2, "temp": 70}
    text = load_crossings().render([corner], {"tt_hot": (entries, details)}, "build/signoff/x", "")
    missed = [line for line in text.split("Rows not met")[-1].splitlines() if line.startswith("tt_hot ")]
    if len(missed) != 1 or "sat_xdt" not in missed[0] or "-0.019 V (at least 0)" not in missed[0]:
        faults.append(f"the rows not met read {missed}")
    return faults


def crossings_garbled():
    crossings, faults = load_crossings(), []
    bad_tables = [CROSSING_TABLE.replace("Charge sensitivity |", "Charge gain |"),
                  CROSSING_TABLE.replace(" met on the schematic |", " |"),
                  CROSSING_TABLE.replace("| 141.4 | 141.5 |", "| 141.4 |")]
    bad_values = [CROSSING_VALUES.replace("141.48", "nan"), CROSSING_VALUES.replace("141.48", "141,48"),
                  CROSSING_VALUES.replace("tt_hot ileak=0,-0.019", "tt ileak=0,-0.019"),
                  CROSSING_VALUES.replace("row,where", "name,where"),
                  CROSSING_VALUES + "enc,tt_hot ileak=10n,150,e rms,schematic\n"]
    cases = [({"table": table}, f"a garbled table was read: {table.splitlines()[2]!r}")
             for table in bad_tables]
    cases += [({"values": values}, f"garbled values were read: {values!r}") for values in bad_values]
    for files, fault in cases:
        try:
            crossing_run(**files)
            faults.append(fault)
        except crossings.CrossingError:
            pass
    return faults


def crossings_missing():
    faults = []
    for table, values in [(None, CROSSING_VALUES), (CROSSING_TABLE, None)]:
        try:
            crossing_run(table=table, values=values)
            faults.append("a run without " + ("table.md" if table is None else "values.csv") + " was read")
        except OSError:
            pass
    return faults


def crossings_netlist_note():
    """extracted_note on run folders whose cell netlists hold the core drawn, not, or both."""
    crossings, faults = load_crossings(), []
    extracted = "* The cells of bench pulse\n* islet_core, extracted by Magic\n"
    schematic = "* The cells of bench pulse\n* islet_core\n"
    injector = "* The cells of bench inject\n* islet_inject\n"
    cases = [([extracted, extracted, injector], "Every run's cells.spice held the core as extracted"),
             ([schematic, injector], "Every run's cells.spice held the core as a schematic"),
             ([schematic, extracted], "Some runs'"),
             ([extracted, schematic], "Some runs'"),
             ([injector], None), ([], None)]
    for texts, expected in cases:
        with tempfile.TemporaryDirectory() as folder:
            for index, text in enumerate(texts):
                run = Path(folder) / f"crossing{index}" / "spec" / "pulse" / "tt_hot"
                run.mkdir(parents=True)
                (run / "cells.spice").write_text(text)
            try:
                note = crossings.extracted_note(folder)
            except crossings.CrossingError:
                note = None
        if expected is None:
            if note is not None:
                faults.append(f"runs without the core gave {note!r}")
        elif note is None or not note.startswith(expected):
            faults.append(f"{len(texts)} runs gave {note!r}, expected {expected!r}")
    return faults


SCRIPT_CASES = {
    "trim_figures_known":             trim_figures_known,
    "trim_figures_garbled":           trim_figures_garbled,
    "trim_figures_missing":           trim_figures_missing,
    "trim_header_nominal":            trim_header_nominal,
    "trim_command_failed_simulation": trim_command_failed_simulation,
    "crossings_known":                crossings_known,
    "crossings_garbled":              crossings_garbled,
    "crossings_missing":              crossings_missing,
    "crossings_netlist_note":         crossings_netlist_note,
}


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
    for name, case in SCRIPT_CASES.items():
        try:
            faults = case()
        except Exception as fault:
            faults = [f"the case stopped: {fault!r}"]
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
