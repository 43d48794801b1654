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
    lines = [f"pixel {index} thr8_e {thr:.3f} step_e {step:.3f} code {code} "
             f"final_e {final + 40:.3f} half_e {final:.3f}"
             for index, (thr, step, code, final) in enumerate(rows)]
    return "\n".join(lines + [f"pixels = {len(rows)}"]) + "\n"


def model_searched_known():
    runs = load_script("runs")
    faults = []
    inside = (1000.0, 66.0, 8, 1040.0)
    high = (900.0, 66.0, 10, 1070.0)
    low = (1100.0, 50.0, 6, 945.0)
    for order in ([inside, high, low], [low, inside, high], [high, low, inside]):
        pixels, failures, codes = runs.searched(search_output(order), 1000.0)
        if (pixels, failures) != (3, 2):
            faults.append(f"{pixels} pixels and {failures} failures, 3 and 2 expected")
        if sorted(codes) != [6, 8, 10]:
            faults.append(f"codes {codes}")
    text = search_output([inside, high])
    for garbled in [text.replace("half_e 1040.000", "half_e nan"),
                    text.replace("pixels = 2", "pixels = 3"),
                    text.replace("code 8", "code eight"),
                    text.replace("pixels = 2\n", "")]:
        if not runs_raises("searched", garbled, 1000.0):
            faults.append(f"garbled search output was read: {garbled!r}")
    return faults


BLOCKS = {"c_total": 175e-15, "c_f": 5.6e-15, "gain_re": -100.0, "gain_im": 20.0,
          "c_fb_total": 62e-15, "in_re": 0.022, "y_out": 1.2e-6, "c_out_own": 26e-15,
          "baseline_v": 0.43, "fire_0": 0.439, "fire_8": 0.4265, "fire_15": 0.4154,
          "release_8": 0.4309}


def model_blocks_known():
    runs = load_script("runs")
    faults = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        for name, (rate, tau, curve) in {"step_small.txt": (700.0, 30e-9, 1.8e8),
                                         "step_large.txt": (3.0e4, 30e-9, 0.0)}.items():
            times, values = step_trace(rate, tau, curve)
            (work / name).write_text("".join(f" {t:.6e}  {v:.9e}\n" for t, v in zip(times, values)))
        found, trip = runs.block_parameters(BLOCKS, work)
        expected = {"c_in": 169.4e-15, "c_f": 5.6e-15, "c_x": -1.75e-15,
                    "g_m": 100.0 * 1.2e-6 + 20.0 * 2 * math.pi * 1e6 * 26e-15,
                    "r_out": 1 / 1.2e-6, "g_k": 700.0 * 175e-15 / 2e-3, "tau_k": 30e-9,
                    "i_half": 3.0e4 * 175e-15, "omega_slow": 1.8e8 / 700.0}
        for name, value in expected.items():
            if abs(found[name] / value - 1) > 0.03:
                faults.append(f"{name} = {found[name]:.4g}, {value:.4g} expected")
        if abs(trip["step_v"] - (0.439 - 0.4154) / 15) > 1e-6:
            faults.append(f"DAC step {trip['step_v']:.4g} V")
        if abs(trip["hyst_v"] - (0.4309 - 0.4265)) > 1e-6:
            faults.append(f"hysteresis {trip['hyst_v']:.4g} V")
        swapped = dict(BLOCKS, fire_0=BLOCKS["fire_15"], fire_15=BLOCKS["fire_0"])
        if not runs_raises("block_parameters", swapped, work):
            faults.append("a DAC whose trip falls with the code was passed")
        if not runs_raises("block_parameters", dict(BLOCKS, release_8=0.42), work):
            faults.append("a release above the trip was passed")
        (work / "step_small.txt").unlink()
        if not runs_raises("block_parameters", BLOCKS, work):
            faults.append("a missing step trace was passed")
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
        (work / "pixels.txt").write_text("1180 66\n840 50\n")
        run = subprocess.run([str(binary), f"+params={CASES / 'model_typical.par'}", "+mode=search",
                              f"+pixels={work / 'pixels.txt'}", "+seed=5"],
                             capture_output=True, text=True, timeout=300)
        found = re.findall(r"pixel \d+ thr8_e (\S+) step_e (\S+) code (\d+) final_e (\S+) half_e (\S+)",
                           run.stdout)
        if run.returncode != 0 or len(found) != 2:
            return [f"the search run failed: {run.stdout[-300:]!r}"]
        for thr8, step, code, final, half in found:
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
        (work / "pixels.txt").write_text("1180 sixty\n")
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
