#!/usr/bin/env python3
# ==============================================================================
# crossings.py : crossing runs of the channel, written to doc/crossings.rst
# ==============================================================================

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "bench/crossings.toml"
BENCHES = ["pulse", "noise", "loop", "hits", "supply", "power", "inject", "recovery"]
OUT = "build/signoff/crossings"
DOC = "doc/crossings.rst"


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load_config(path, seen=None):
    """The configuration and every file it includes, as one list of tables."""
    seen = seen or []
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    data = tomllib.loads((ROOT / path).read_text())
    tables = [data]
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        tables += load_config(name, seen + [path])
    return tables


def rows_by_about(tables):
    """{about: (row name, bench)} of every [[spec]] row."""
    rows = {}
    for table in tables:
        for spec in table.get("spec", []):
            about = spec.get("about", spec["name"])
            if about in rows:
                raise CrossingError(f"two rows share the words {about!r}")
            rows[about] = (spec["name"], spec["figure"].split(".")[0])
    return rows


# ------------------------------------------------------------------------------
# One crossing's run
# ------------------------------------------------------------------------------

def read_table(text, rows):
    """[(row name, bench, status)] from signoff's table.md, in its order."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if "Row" not in header or "Status" not in header:
        raise CrossingError("the table has no Row and Status columns")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingError(f"a table line has {len(cells)} cells, not {len(header)}: {line}")
        about, status = cells[header.index("Row")], cells[header.index("Status")]
        if about not in rows or not status:
            raise CrossingError(f"the table line matches no row of the configuration: {line}")
        found.append(rows[about] + (status,))
    return found


def read_values(text, crossing):
    """{row name: [(condition, value, unit, netlist)]} from signoff's values.csv."""
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"values.csv has the columns {reader.fieldnames}")
    values = {}
    for entry in reader:
        if None in entry or None in entry.values():
            raise CrossingError(f"a line of values.csv has {len(entry)} fields, not 5: {entry}")
        where = entry["where"].split()
        if not where or where[0] != crossing:
            raise CrossingError(f"a value of {entry['row']} is at {entry['where']!r}, not {crossing}")
        try:
            finite = math.isfinite(float(entry["value"]))
        except ValueError:
            finite = False
        if not finite:
            raise CrossingError(f"{entry['row']} has the value {entry['value']!r}")
        condition = " ".join(where[1:]) or "none"
        values.setdefault(entry["row"], []).append(
            (condition, entry["value"], entry["unit"], entry["netlist"]))
    return values


def read_details(text):
    """{row name: signoff's words after the row's status} from its printed log."""
    details = {}
    for name, words in re.findall(r"(?m)^row (\w+), (.*)$", text):
        details[name] = words
    return details


def read_run(folder, log_text, crossing, rows):
    """Every figure of one crossing as (row, bench, condition, value, unit, netlist, status)."""
    table = read_table((folder / "spec" / "table.md").read_text(), rows)
    values = read_values((folder / "spec" / "values.csv").read_text(), crossing)
    details = read_details(log_text)
    entries = []
    for name, bench, status in table:
        for condition, value, unit, netlist in values.get(name, [("none", "none", "", "none")]):
            entries.append((name, bench, condition, value, unit, netlist, status))
    unknown = set(values) - {name for name, _, _ in table}
    if unknown:
        raise CrossingError("values.csv holds rows that the table lacks: " + ", ".join(sorted(unknown)))
    return entries, details


def simulate(crossing, jobs, out):
    log = ROOT / out / f"{crossing}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", crossing, "--samples", "0",
               "-j", str(jobs), "--out", f"{out}/{crossing}"]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    # signoff sim exits 1 when a row is missed, which the document reports
    if run.returncode not in (0, 1):
        raise CrossingError(f"signoff sim exited {run.returncode} at {crossing}, see {log}")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def simple_table(header, lines):
    """A reStructuredText simple table, its columns as wide as their cells."""
    widths = [max(len(str(cells[column])) for cells in [header] + lines)
              for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in lines] + [rule, ""]


def heading(title, mark):
    return [title, mark * len(title), ""]


def extracted_note(out):
    """What the runs' cell netlists held of the core, read from their headers."""
    texts = [path.read_text() for path in sorted((ROOT / out).glob("*/spec/*/*/cells.spice"))]
    texts = [text for text in texts if "* islet_core" in text]
    if not texts:
        raise CrossingError(f"no cells.spice under {out} holds the core")
    extracted = ["* islet_core, extracted by Magic" in text for text in texts]
    if all(extracted):
        return ("Every run's cells.spice held the core as extracted from its layout, and the "
                "other cells as schematics, whatever that column reads.")
    if not any(extracted):
        return "Every run's cells.spice held the core as a schematic."
    return "Some runs' cells.spice held the core as extracted from its layout, others as a schematic."


def render(corners, results, out, note):
    text = [f".. Generated by bench/crossings.py (make crossings) from the runs in {out}.",
            "   Edit the generator or bench/crossings.toml, never this file.", ""]
    text += heading("ISLET crossing runs", "=")
    text += [
        "The channel is run once at each crossing of the supply, temperature and passive",
        "ranges listed below, which pair the extremes in ways that the five corners of",
        "the specification do not.",
        "At each crossing the benches " + ", ".join(BENCHES[:-1]) + " and " + BENCHES[-1],
        f"run through ``signoff sim {CONFIG} BENCHES --corner CROSSING --samples 0``,",
        "at the leakages that their rows use. The status is signoff's own wording for a",
        "row at that crossing over all of its conditions, so it is given once for each",
        "row. No row is judged by this file. The netlist column is signoff's own as",
        "well. " + note, ""]

    text += heading("1. Crossings", "-")
    text += ["The crossing corners of configuration " + CONFIG + " are listed in the following table.", ""]
    lines = [[c["name"], c["process"], f"{c['vdd']:.2f}", str(c["temp"]),
              c.get("res", "typ")] for c in corners]
    text += simple_table(["Crossing", "Process", "AVDD (V)", "Temperature (C)", "Passives"], lines)

    text += heading("2. Figures", "-")
    for number, corner in enumerate(corners, 1):
        name = corner["name"]
        entries, _ = results[name]
        text += heading(f"2.{number}. {name}", "~")
        text += [f"The figures of crossing {name} (configuration {CONFIG}) are listed in the",
                 "following table.", ""]
        lines, previous = [], None
        for row, bench, condition, value, unit, netlist, status in entries:
            lines.append([row, bench, condition, value, unit, netlist,
                          status if row != previous else ""])
            previous = row
        text += simple_table(["Row", "Bench", "Condition", "Value", "Unit", "Netlist", "Status"],
                             lines)

    text += heading("3. Rows not met", "-")
    lines = []
    for corner in corners:
        entries, details = results[corner["name"]]
        for row, bench in dict.fromkeys((row, bench) for row, bench, *rest in entries
                                        if not rest[-1].startswith(("met", "measured"))):
            lines.append([corner["name"], row, bench, details.get(row, "no words printed")])
    if lines:
        text += ["The rows that signoff did not report as met, with its words, are listed in the",
                 "following table.", ""]
        text += simple_table(["Crossing", "Row", "Bench", "Signoff"], lines)
    else:
        text += ["Signoff reported every row as met at every crossing.", ""]
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Runs the crossings and writes " + DOC)
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for signoff sim")
    parser.add_argument("--out", default=OUT, help="folder of the runs")
    parser.add_argument("--no-run", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()

    tables = load_config(CONFIG)
    corners = tables[0].get("corner", [])
    if not corners:
        raise CrossingError(f"{CONFIG} lists no crossing corner")
    rows = rows_by_about(tables)

    results = {}
    for corner in corners:
        if not arguments.no_run:
            simulate(corner["name"], arguments.jobs, arguments.out)
        log = (ROOT / arguments.out / f"{corner['name']}.log").read_text()
        results[corner["name"]] = read_run(ROOT / arguments.out / corner["name"], log,
                                           corner["name"], rows)

    (ROOT / DOC).write_text(render(corners, results, arguments.out, extracted_note(arguments.out)))
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as fault:
        print(f"crossings stopped: {fault}", file=sys.stderr)
        sys.exit(1)
