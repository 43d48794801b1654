#!/usr/bin/env python3
# ==============================================================================
# run_tests.py : known-answer tests of the bench measurement routines
# ==============================================================================
"""Runs each deck in tests/cases with ngspice and checks what it prints, then
checks the bench scripts' own routines (trim, crossings, model) on known,
garbled and missing input."""

import functools
import importlib.util
import math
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
    "trip_known":          [("equal", "up_ok", 1, 0), ("equal", "up_level", 0.30, 0.002),
                            ("equal", "down_ok", 1, 0), ("equal", "down_level", 0.25, 0.002)],
    "trip_swapped":        [("equal", "swapped_ok", 0, 0), ("absent", "swapped_level"),
                            ("equal", "right_ok", 1, 0), ("equal", "right_level", 0.30, 0.002)],
    "trip_twice":          [("equal", "twice_ok", 0, 0), ("absent", "twice_level")],
    "trip_missing":        [("error",), ("equal", "missing_ok", 0, 0), ("absent", "missing_level")],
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


def raises(function, *args, **keywords):
    """Whether the script's function stopped with its BenchError."""
    runs = load_script("runs")
    try:
        getattr(runs, function)(*args, **keywords)
    except runs.BenchError:
        return True
    return False


def trim_figures_known():
    found = load_script("runs").figures(SAMPLE_OUTPUT, ["raw_e", "code", "trimmed_e"])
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
    found = load_script("runs").figures("code = 3\n", ["raw_e", "code", "trimmed_e"])
    if found != {"code": 3.0}:
        faults.append(f"read {found} from a run that printed only the code")
    return faults


def trim_header_nominal():
    faults = []
    nominal = load_script("runs").nominal_header(MISMATCH_HEADER)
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


# ------------------------------------------------------------------------------
# Model bench measurements
# ------------------------------------------------------------------------------

def runs_raises(function, *args, **keywords):
    runs = load_script("runs")
    try:
        getattr(runs, function)(*args, **keywords)
    except runs.BenchError:
        return True
    return False


def step_trace(rate, tau, curve, jump=45e-6, step_at=10.5e-9):
    """The answer that step_fit assumes, sampled every 2 ns to 700 ns."""
    times, values = [], []
    for index in range(351):
        time = index * 2e-9
        after = max(time - step_at, 0.0)
        settled = 1.0 - math.exp(-after / tau)
        value = 0.0 if time < step_at else (jump + rate * (after - tau * settled)
                                            + curve * (after * after / 2 - tau * after
                                                       + tau * tau * settled))
        times.append(time)
        values.append(value)
    return times, values


def model_step_known():
    runs = load_script("runs")
    faults = []
    for rate, tau, curve in [(700.0, 30e-9, 1.8e8), (350.0, 60e-9, 0.0)]:
        times, values = step_trace(rate, tau, curve)
        found = runs.step_fit(times, values, 10.5e-9, 5e-9, 650e-9)
        if abs(found[0] / rate - 1) > 0.02 or abs(found[1] / tau - 1) > 0.05:
            faults.append(f"rate {rate} and lag {tau} read as {found[0]:.4g} and {found[1]:.4g}")
        if abs(found[2] - curve) > 0.05 * 1.8e8:
            faults.append(f"slow term {curve} read as {found[2]:.4g}")
    times, values = step_trace(700.0, 30e-9, 0.0)
    if not runs_raises("step_fit", times, [0.0] * len(times), 10.5e-9, 5e-9, 650e-9):
        faults.append("a flat trace gave a lag")
    if not runs_raises("step_fit", times[:5], values[:5], 10.5e-9, 5e-9, 650e-9):
        faults.append("five points gave a fit")
    return faults


def model_slope_known():
    runs = load_script("runs")
    times = [index * 1e-9 for index in range(300)]
    faults = []
    for rising in (3.0e4, -1.5e4):
        found = runs.slope(times, [0.2 + rising * time for time in times], 60e-9, 160e-9)
        if abs(found / rising - 1) > 1e-6:
            faults.append(f"slope {rising} read as {found}")
    if not runs_raises("slope", times, times, 500e-9, 600e-9):
        faults.append("a window without points gave a slope")
    return faults


def model_table_garbled():
    runs = load_script("runs")
    faults = []
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "step.txt"
        good = "".join(f" {index * 1e-9:.4e}  {0.5 + index * 1e-6:.6e} \n" for index in range(20))
        path.write_text(good)
        times, values = runs.table(path)
        if len(times) != 20 or abs(values[3] - 0.500003) > 1e-9:
            faults.append("a clean table was misread")
        for text in [good + " 2.1e-8 nan\n", good.replace("e-09", "e-0x", 1), " 0 0.5\n"]:
            path.write_text(text)
            if not runs_raises("table", path):
                faults.append(f"a garbled table was read: {text[-30:]!r}")
        if not runs_raises("table", Path(folder) / "absent.txt"):
            faults.append("a missing table was read")
    return faults


def search_output(rows):
    lines = [f"pixel {index} thr8_e {thr:.3f} step_low_e {low:.3f} step_high_e {high:.3f} code {code} "
             f"final_e {final:.3f} half_e {final - 40:.3f}"
             for index, (thr, low, high, code, final) in enumerate(rows)]
    return "\n".join(lines + [f"pixels = {len(rows)}"]) + "\n"


def model_searched_known():
    """Pixels within reach must end within a step of the charge at half
    occupancy, those beyond it at the end code; the step is the one on the
    code's side of 8."""
    runs = load_script("runs")
    faults = []
    inside = (1000.0, 66.0, 70.0, 8, 1040.0)
    high = (900.0, 66.0, 66.0, 10, 1110.0)
    low = (1100.0, 50.0, 50.0, 6, 985.0)
    near_low = (1100.0, 70.0, 50.0, 6, 980.0)
    beyond_top = (400.0, 60.0, 60.0, 15, 820.0)
    beyond_short = (400.0, 60.0, 60.0, 14, 760.0)
    beyond_bottom = (1700.0, 60.0, 60.0, 0, 1220.0)
    every = [inside, high, low, near_low, beyond_top, beyond_short, beyond_bottom]
    for order in (every, every[::-1], every[3:] + every[:3]):
        pixels, failures, codes = runs.searched(search_output(order), 1000.0)
        if (pixels, failures) != (7, 3):
            faults.append(f"{pixels} pixels and {failures} failures, 7 and 3 expected")
        if sorted(codes) != [0, 6, 6, 8, 10, 14, 15]:
            faults.append(f"codes {codes}")
    text = search_output([inside, high])
    for garbled, error in [(text.replace("half_e 1000.000", "half_e nan"), "unreadable pixel line"),
                           (text.replace("pixels = 2", "pixels = 3"), "2 pixel lines"),
                           (text.replace("code 8", "code eight"), "unreadable pixel line"),
                           (text.replace("step_high_e 70.000 ", ""), "unreadable pixel line"),
                           (text.replace("pixels = 2\n", ""), "not printed: pixels")]:
        faults += runs_error("searched", error, garbled, 1000.0)
    return faults


def runs_error(function, expected, *args, **keywords):
    """A negative case: the routine of runs.py must stop with a BenchError
    whose text holds the expected words."""
    runs = load_script("runs")
    try:
        getattr(runs, function)(*args, **keywords)
    except runs.BenchError as fault:
        if expected not in str(fault):
            return [f"{function} stopped with {str(fault)!r}, not {expected!r}"]
        return []
    return [f"{function} passed input that must fail with {expected!r}"]


def model_steps_known():
    runs = load_script("runs")
    faults = []
    low, high = runs.dac_steps({0: 420.0, 8: 1080.0, 15: 1697.0})
    if abs(low - 82.5) > 1e-9 or abs(high - 88.142857) > 1e-5:
        faults.append(f"steps {low:.6g} and {high:.6g}, 82.5 and 88.1429 expected")
    low, high = runs.dac_steps({15: 1259.76, 0: 263.672, 8: 771.485})
    if abs(low - 63.4766) > 1e-3 or abs(high - 69.75357) > 1e-3:
        faults.append(f"steps {low:.6g} and {high:.6g} from thresholds given out of order")
    low, high = runs.dac_steps({2: 170.0, 8: 680.0, 15: 1300.0})
    if abs(low - 85.0) > 1e-9 or abs(high - 88.571429) > 1e-5:
        faults.append(f"steps {low:.6g} and {high:.6g} from code 2, 85 and 88.5714 expected")
    faults += runs_error("dac_steps", "does not rise", {0: 1697.0, 8: 1080.0, 15: 420.0})
    faults += runs_error("dac_steps", "does not rise", {0: 420.0, 8: 1800.0, 15: 1697.0})
    faults += runs_error("dac_steps", "thresholds at codes", {0: 420.0, 15: 1697.0})
    faults += runs_error("dac_steps", "thresholds at codes", {0: 420.0, 1: 500.0, 8: 1080.0, 15: 1697.0})
    faults += runs_error("dac_steps", "thresholds at codes", {0: 420.0, 8: 1080.0, 14: 1600.0})
    return faults


def model_zero_charge_known():
    """The trial at zero charge decides whether a code trips below the
    baseline, which moves the low threshold to the next code."""
    runs = load_script("runs")
    faults = []
    for text, expected in [("trial: qhit 0, 0 edges, valid 0\ntrial: qhit 3000, 0 edges, valid 0\n", True),
                           ("trial: qhit 0, 1 edges, valid 1\ntrial: qhit 3000, 1 edges, valid 1\n", True),
                           ("trial: qhit 0, 0 edges, valid 1\ntrial: qhit 3000, 1 edges, valid 1\n", False)]:
        if runs.fires_without_charge(text) != expected:
            faults.append(f"{text.splitlines()[0]!r} read as {not expected}")
    faults += runs_error("fires_without_charge", "0 trials at zero charge",
                         "trial: qhit 3000, 1 edges, valid 1\n")
    faults += runs_error("fires_without_charge", "0 trials at zero charge",
                         "trial: qhit 0, one edges, valid 1\n")
    faults += runs_error("fires_without_charge", "2 trials at zero charge",
                         "trial: qhit 0, 0 edges, valid 1\n" * 2)
    return faults


def model_offset_known():
    runs = load_script("runs")
    faults = []
    for trimmed, final, step, expected in [(1041.02, 1023.19, 66.3365, (17.83, 0.268781)),
                                           (1023.19, 1041.02, 88.0, (-17.83, -0.202614))]:
        found = runs.model_offset(trimmed, final, step)
        if abs(found[0] - expected[0]) > 1e-6 or abs(found[1] - expected[1]) > 1e-5:
            faults.append(f"offset {found}, {expected} expected")
    faults += runs_error("model_offset", "DAC step", 1041.02, 1023.19, 0.0)
    return faults


def model_errors_known():
    """The gain and injected-charge errors of the model bench: the second
    argument is the reference, so the two orders differ."""
    runs = load_script("runs")
    faults = []
    for value, reference, expected in [(152.98, 148.63, 2.926731), (148.63, 152.98, 2.843509),
                                       (1000.1, 1005.6, 0.546937)]:
        found = runs.percent_error(value, reference)
        if abs(found - expected) > 1e-5:
            faults.append(f"{value} against {reference} gave {found:.6g} %, {expected} expected")
    faults += runs_error("percent_error", "no error of", 152.98, 0.0)
    faults += runs_error("percent_error", "no error of", float("nan"), 148.63)
    return faults


def model_spread_goal():
    model = load_script("model")
    faults = []
    if model.raw_spread_goal() != 180.0:
        faults.append(f"the raw-spread goal read as {model.raw_spread_goal()}, 180 expected")
    with tempfile.TemporaryDirectory() as folder:
        for text, expected in [('[[goal]]\nfigure = "spec.dispersion"\nmax = 180\n', "no single goal"),
                               ('[[goal]]\nfigure = "spec.dispersion_raw"\nmax = "wide"\n', "no single goal"),
                               ('[[goal]\nfigure = "spec.dispersion_raw"\n', "is not TOML")]:
            path = Path(folder) / "islet.toml"
            path.write_text(text)
            try:
                model.raw_spread_goal(path)
                faults.append(f"{text!r} gave a spread")
            except model.BenchError as fault:
                if expected not in str(fault):
                    faults.append(f"{text!r} stopped with {str(fault)!r}")
        try:
            model.raw_spread_goal(Path(folder) / "absent.toml")
            faults.append("a missing configuration gave a spread")
        except OSError:
            pass
    return faults


BLOCKS = {"c_total": 175e-15, "c_f": 5.6e-15, "gain_re": -100.0, "gain_im": 20.0,
          "c_fb_total": 62e-15, "in_re": 0.022, "y_out": 1.2e-6, "c_out_own": 26e-15,
          "fire_8": 0.4265, "release_8": 0.4309}


def model_blocks_known():
    runs = load_script("runs")
    faults = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        for name, (rate, tau, curve) in {"step_small.txt": (700.0, 30e-9, 1.8e8),
                                         "step_large.txt": (3.0e4, 30e-9, 0.0)}.items():
            times, values = step_trace(rate, tau, curve)
            (work / name).write_text("".join(f" {t:.6e}  {v:.9e}\n" for t, v in zip(times, values)))
        found, hyst_v = runs.block_parameters(BLOCKS, work)
        expected = {"c_in": 169.4e-15, "c_f": 5.6e-15, "c_x": -1.75e-15,
                    "g_m": 100.0 * 1.2e-6 + 20.0 * 2 * math.pi * 1e6 * 26e-15,
                    "r_out": 1 / 1.2e-6, "g_k": 700.0 * 175e-15 / 2e-3, "tau_k": 30e-9,
                    "i_half": 3.0e4 * 175e-15, "omega_slow": 1.8e8 / 700.0}
        for name, value in expected.items():
            if abs(found[name] / value - 1) > 0.03:
                faults.append(f"{name} = {found[name]:.4g}, {value:.4g} expected")
        if abs(hyst_v - (0.4309 - 0.4265)) > 1e-6:
            faults.append(f"hysteresis {hyst_v:.4g} V")
        faults += runs_error("block_parameters", "no hysteresis", dict(BLOCKS, release_8=0.42), work)
        (work / "step_small.txt").unlink()
        faults += runs_error("block_parameters", "no data", BLOCKS, work)
    return faults


def model_threshold_known():
    """The model's noiseless threshold at the searched code, from its own
    testbench, against thr8 + (code - 8) step, so a swapped DAC sign or a
    doubled step shows."""
    binary = load_script("runs").MODEL_BINARY
    if not binary.exists():
        return [f"no model build at {binary}"]
    faults = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / "pixels.txt").write_text("1180 66 66\n840 44 56\n")
        run = subprocess.run([str(binary), f"+params={CASES / 'model_typical.par'}", "+mode=search",
                              f"+pixels={work / 'pixels.txt'}", "+seed=5"],
                             capture_output=True, text=True, timeout=300)
        found = re.findall(r"pixel \d+ thr8_e (\S+) step_low_e (\S+) step_high_e (\S+) code (\d+) "
                           r"final_e (\S+) half_e (\S+)", run.stdout)
        if run.returncode != 0 or len(found) != 2:
            return [f"the search run failed: {run.stdout[-300:]!r}"]
        for thr8, low, high, code, final, half in found:
            step = low if int(code) < 8 else high
            linear = float(thr8) + (int(code) - 8) * float(step)
            if abs(float(final) - linear) > 0.03 * float(step) + 15:
                faults.append(f"code {code} of a {thr8} e pixel leaves {final} e, not {linear:.1f} e")
            if not 0 < float(final) - float(half) < 100:
                faults.append(f"half occupancy at {half} e against {final} e without noise")
            if abs(float(half) - 1000.1) > float(step):
                faults.append(f"a {thr8} e pixel ends {half} e from 1000.1 e")
        (work / "bad.par").write_text((CASES / "model_typical.par").read_text().replace("g_k", "g_kk"))
        run = subprocess.run([str(binary), f"+params={work / 'bad.par'}", "+mode=gain"],
                             capture_output=True, text=True, timeout=60)
        if run.returncode == 0:
            faults.append("an unknown parameter name ran")
        (work / "pixels.txt").write_text("1180 sixty 66\n")
        run = subprocess.run([str(binary), f"+params={CASES / 'model_typical.par'}", "+mode=search",
                              f"+pixels={work / 'pixels.txt'}"], capture_output=True, text=True, timeout=60)
        if run.returncode == 0:
            faults.append("a garbled pixel line ran")
    return faults


def model_compose_parameters():
    runs = load_script("runs")
    faults = []
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text("title\n.param ileak=10n qhit=1616\n.include channel.spice\n.end\n")
        text = runs.compose(deck, folder, "out.sp", ileak="0").read_text()
        if ".param ileak=0 qhit=1616" not in text or f".include {runs.BENCH / 'channel.spice'}" not in text:
            faults.append(f"composed deck: {text!r}")
        if not text.startswith("title\n.include $SIGNOFF_HEADER\n"):
            faults.append("the composed deck lost its title or header")
        if not runs_raises("compose", deck, folder, "out.sp", ikrum="5n"):
            faults.append("a parameter the deck lacks was accepted")
    return faults



def model_parameter_file():
    """The writer and reader of the parameter file, round trip and garbled."""
    runs = load_script("runs")
    faults = []
    values = runs.read_parameters(CASES / "model_typical.par")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "typical.par"
        runs.write_parameters(path, values, ["typical.par : generated", "Commit: 0000000"])
        text = path.read_text()
        if not text.startswith("# typical.par : generated\n# Commit: 0000000\n"):
            faults.append("the header lines are not written first")
        if runs.read_parameters(path) != values:
            faults.append("the written file does not read back the same values")
        for garbled, expected in [(text.replace("g_k ", "g_kk "), "unreadable parameter line"),
                                  (text + "g_m 1e-4\n", "g_m twice"),
                                  (text.replace("enc_e", "# enc_e"), "lacks enc_e"),
                                  (text.replace(f"{values['tau_k']!r}", "nan"), "unreadable parameter line")]:
            path.write_text(garbled)
            faults += runs_error("read_parameters", expected, path)
        values.pop("q_pulse_e")
        faults += runs_error("write_parameters", "missing: q_pulse_e", path, values)
    return faults


# ------------------------------------------------------------------------------
# Cosim and logic bench figures
# ------------------------------------------------------------------------------

def script_error(module, function, expected, *args):
    """A negative case on a bench script's routine: it must stop with the
    script's BenchError holding the expected words."""
    try:
        getattr(module, function)(*args)
    except module.BenchError as fault:
        if expected not in str(fault):
            return [f"{function} stopped with {str(fault)!r}, not {expected!r}"]
        return []
    return [f"{function} passed input that must fail with {expected!r}"]


def cosim_figures_known():
    cosim = load_script("cosim")
    faults = []
    lengths = cosim.search_lengths((BENCH / "cosim_top.sv").read_text())
    if lengths != (3, 3):
        faults.append(f"search lengths {lengths}, (3, 3) expected")
    faults += script_error(cosim, "search_lengths", "0 settings of N_LOW", ".N_HIGH (3), .N_LOOW (3)")
    faults += script_error(cosim, "search_lengths", "2 settings of N_HIGH",
                           ".N_HIGH (3), .N_HIGH (4), .N_LOW (3)")
    for injections, code, expected in [(15, 7, 0), (12, 15, 0), (15, 15, 0), (12, 14, 3),
                                       (16, 7, 1), (9, 0, 6)]:
        found = cosim.injection_error(injections, code, 3, 3)
        if found != expected:
            faults.append(f"{injections} injections ending at code {code}: error {found}, {expected} expected")
    if cosim.injection_error(1024, 9, 128, 256) != 0 or cosim.injection_error(768, 15, 128, 256) != 0:
        faults.append("the full-length search counts were not accepted")
    faults += script_error(cosim, "injection_error", "not a 4-bit code", 15, 16, 3, 3)
    for pairs in ([(7, 7), (15, 13)], [(15, 13), (7, 7)], [(13, 15), (7, 8)]):
        if cosim.code_error(pairs) != 2:
            faults.append(f"code error of {pairs} is {cosim.code_error(pairs)}, 2 expected")
    faults += script_error(cosim, "code_error", "no pixel searched", [])
    faults += script_error(cosim, "code_error", "not both 4-bit codes", [(16, 15)])
    return faults


ICARUS_CHECK = """noise_offset_e = 44.0
pixel 0 thr8_e 1000.100 code 7 final_e 1041.2 half_e 997.2
failures = 0
"""
VERILATOR_CHECK = """noise_offset_e = 44.0
check: offset 180 e ends at code 5, half occupancy at 1088.1 e for 1000.1 e
pixel 1 thr8_e 1180.100 code 5 final_e 1132.1 half_e 1088.1
failures = 1
"""
RESET_RUN = """unknown_outputs = 0
reset_value_errors = 2
"""


def logic_failures_known():
    logic = load_script("logic")
    faults = []
    for first, second in [(ICARUS_CHECK, VERILATOR_CHECK), (VERILATOR_CHECK, ICARUS_CHECK)]:
        found = logic.failure_count(first, second, RESET_RUN)
        if found["failures"] != 3 or found["unknown_outputs"] != 0:
            faults.append(f"failure count {found}, 3 failures expected")
    found = logic.failure_count(ICARUS_CHECK, ICARUS_CHECK, RESET_RUN.replace("unknown_outputs = 0",
                                                                              "unknown_outputs = 4"))
    if found["unknown_outputs"] != 4 or found["failures"] != 2:
        faults.append(f"reset figures {found}")
    for garbled, expected in [(VERILATOR_CHECK.replace("failures = 1", "failures = 2"), "1 check lines"),
                              (VERILATOR_CHECK.replace("failures = 1\n", ""), "not printed: failures"),
                              (ICARUS_CHECK.replace("failures = 0", "failures = 0.5"), "is not a count"),
                              (ICARUS_CHECK.replace("failures = 0", "failures = none"), "not a number")]:
        faults += script_error(logic, "failure_count", expected, ICARUS_CHECK, garbled, RESET_RUN)
    faults += script_error(logic, "failure_count", "not printed: reset_value_errors", ICARUS_CHECK,
                           ICARUS_CHECK, "unknown_outputs = 0\n")
    return faults


# ------------------------------------------------------------------------------
# Flow figures and the routed netlist
# ------------------------------------------------------------------------------

@functools.cache
def load_flow(name):
    spec = importlib.util.spec_from_file_location(f"{name}_flow", BENCH.parent / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flow_error(name, error, function, expected, *args):
    module = load_flow(name)
    try:
        getattr(module, function)(*args)
    except getattr(module, error) as fault:
        if expected not in str(fault):
            return [f"{function} stopped with {str(fault)!r}, not {expected!r}"]
        return []
    return [f"{function} passed input that must fail with {expected!r}"]


def flow_figures_known():
    figures = load_flow("figures")
    log = (CASES / "flow_figures.log").read_text()
    report = (CASES / "flow_drc.rpt").read_text()
    faults = []
    swapped = (log.replace("slow", "other").replace("fast", "slow").replace("other", "fast"))
    for text in (log, swapped):
        found = figures.flow_figures(text, report)
        expected = {"setup_slack_ns": 18.5187, "hold_slack_ns": 0.1242, "violations": 3}
        if found != expected:
            faults.append(f"figures {found}, {expected} expected")
    if figures.flow_figures(log, "")["violations"] != 1:
        faults.append("an empty DRC report did not leave the antenna count alone")
    for garbled_log, garbled_report, expected in [
            (log.replace("hold_slack_fast_ns = 0.1242", "hold_slack_fast_ns = nan"), report,
             "unreadable line"),
            (log.replace("setup_slack_fast_ns = 21.0020\n", ""), report, "printed 0 times"),
            (log + "setup_slack_slow_ns = 17.0\n", report, "printed 2 times"),
            (log.replace("antenna_violations = 1", "antenna_violations = 1.5"), report, "not a count"),
            (log, report + "Total violations: 2\n", "unparsed report line")]:
        faults += flow_error("figures", "FigureError", "flow_figures", expected, garbled_log, garbled_report)
    run = subprocess.run([sys.executable, str(BENCH.parent / "flow" / "figures.py"), str(CASES / "flow_figures.log"),
                          str(CASES / "absent.rpt")], capture_output=True, text=True, timeout=60)
    if run.returncode == 0 or "flow: " not in run.stderr or run.stdout:
        faults.append(f"a missing DRC report gave exit {run.returncode} and {run.stdout!r}")
    return faults


def routed_netlist_known():
    netlist = load_flow("cdl_netlist")
    cdl = (CASES / "trim_known.cdl").read_text()
    cells = (CASES / "trim_cells.spice").read_text()
    spef = (CASES / "trim_known.spef").read_text()
    faults = []
    text, count = netlist.convert(cdl, cells, spef)
    lines = text.splitlines()
    if count != 9:
        faults.append(f"{count} instances, 9 expected")
    if lines[0] != ".subckt islet_trim clk rst_n start hit inject code[0] code[1] code[2] code[3] busy VDD VSS":
        faults.append(f"subcircuit card {lines[0]!r}")
    for line in ["Xflag\\[0\\]$_DFF_PN0_ hits\\[0\\] gclk hit rst_n VDD VSS sg13g2_dfrbpq_1",
                 "cw1 _000_ VSS 1.5e-15", "cw2 clk VSS 3e-15", "cw3 code[2] VSS 2.25e-15",
                 "cw4 hits\\[0\\] VSS 4e-15"]:
        if line not in lines:
            faults.append(f"no line {line!r}")
    if lines[-1] != ".ends" or sum(line.startswith("cw") for line in lines) != 4:
        faults.append("the wire loads or the end card differ")
    for garbled_cdl, garbled_spef, expected in [
            (cdl.replace("sg13g2_or2_1", "sg13g2_or9_1"), spef, "is not in the SPICE library"),
            (cdl.replace("X_101_ _000_ busy start", "X_101_ _000_ busy"), spef, "4 nodes for the 5 pins"),
            (cdl.replace("rst_n start VDD VSS", "rst_n strt VDD VSS"), spef, "differ from"),
            (".INCLUDE sg13g2_stdcell.cdl\n" + cdl, spef, "unparsed card"),
            (cdl.replace(".ENDS islet_trim", ""), spef, "no complete .SUBCKT"),
            (cdl.replace(".SUBCKT islet_trim", ".SUBCKT islet_trim_x"), spef, "expected one .SUBCKT"),
            (cdl, spef.replace("*3 code[2]", "*3 code[7]"), "is not in the CDL"),
            (cdl, spef.replace("*C_UNIT 1 PF\n", ""), "no *C_UNIT"),
            (cdl, spef.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), "unreadable unit"),
            (cdl, spef.replace("*D_NET *3", "*D_NET *9"), "not in the name map"),
            (cdl, spef.replace("*D_NET clk 0.003", "*D_NET clk 3.0.3"), "unreadable net"),
            (cdl, spef.replace("*D_NET clk 0.003", "*D_NET *1 0.003"), "twice")]:
        faults += flow_error("cdl_netlist", "NetlistError", "convert", expected, garbled_cdl, cells, garbled_spef)
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "islet_trim.spice"
        run = subprocess.run([sys.executable, str(BENCH.parent / "flow" / "cdl_netlist.py"),
                              str(CASES / "trim_known.cdl"), str(CASES / "absent.spice"),
                              str(CASES / "trim_known.spef"), str(output)],
                             capture_output=True, text=True, timeout=60)
        if run.returncode == 0 or "cdl_netlist: " not in run.stderr or output.exists():
            faults.append(f"a missing cell library gave exit {run.returncode}")
    return faults

def noise_shares_known():
    shares = load_script("noise_shares")
    faults = []
    known = CASES / "noise_devices_known.txt"
    ranked, total = shares.shares(known, 1e-5)
    expected = [("n.xps.nsg13_lv_pmos", 40.0), ("n.xm1.nsg13_lv_nmos", 30.0), ("r.xsensor.rshot", 0.5)]
    if [name for name, _ in ranked] != [name for name, _ in expected] or any(
            abs(got - want) > 1e-6 for (_, got), (_, want) in zip(ranked, expected)):
        faults.append(f"shares {ranked}, {expected} expected")
    if abs(total - (40.0 ** 2 + 30.0 ** 2 + 0.5 ** 2) ** 0.5) > 1e-6:
        faults.append(f"quadrature sum {total}")
    text = known.read_text()
    for garbled, expected_text in [
            (text.replace("= 3.000000e-04", "= three"), "unreadable line"),
            ("enc_e = 5.0\n", "no onoise_total_ values")]:
        path = Path(tempfile.mkdtemp()) / "noise_devices_garbled.txt"
        path.write_text(garbled)
        try:
            shares.shares(path, 1e-5)
            faults.append(f"a garbled file passed, {expected_text!r} expected")
        except ValueError as error:
            if expected_text not in str(error):
                faults.append(f"error {error!r}, {expected_text!r} expected")
        finally:
            path.unlink()
    for bad in (0.0, -1e-5):
        try:
            shares.shares(known, bad)
            faults.append(f"a peak of {bad} passed")
        except ValueError:
            pass
    try:
        shares.shares(CASES / "absent_noise_devices.txt", 1e-5)
        faults.append("a missing file passed")
    except OSError:
        pass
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
    "model_step_known":               model_step_known,
    "model_slope_known":              model_slope_known,
    "model_table_garbled":            model_table_garbled,
    "model_searched_known":           model_searched_known,
    "model_blocks_known":             model_blocks_known,
    "model_threshold_known":          model_threshold_known,
    "model_compose_parameters":       model_compose_parameters,
    "model_steps_known":              model_steps_known,
    "model_zero_charge_known":        model_zero_charge_known,
    "model_offset_known":             model_offset_known,
    "model_errors_known":             model_errors_known,
    "model_spread_goal":              model_spread_goal,
    "model_parameter_file":           model_parameter_file,
    "cosim_figures_known":            cosim_figures_known,
    "logic_failures_known":           logic_failures_known,
    "flow_figures_known":             flow_figures_known,
    "routed_netlist_known":           routed_netlist_known,
    "noise_shares_known":             noise_shares_known,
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
