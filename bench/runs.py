# ==============================================================================
# runs.py : ngspice runs, figures and the model's parameters
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
MODEL_BINARY = ROOT / "build" / "model" / "Vislet_model_tb"
Q_E = 1.602177e-19
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILED = re.compile(r"(?m)^(Error|error:|ERROR|FATAL|%Fatal|%Error)")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Printed figures and runs
# ------------------------------------------------------------------------------

def figures(text, names, required=False):
    """{name: value} of the lines 'name = number' that a run printed."""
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


def percent_error(value, reference):
    """|value - reference| as a percentage of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise BenchError(f"no error of {value!r} against a reference of {reference!r}")
    return 100 * abs(value - reference) / reference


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


def simulate(deck, log, work):
    """Runs one ngspice deck in the folder work and returns what it printed."""
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    text = run.stdout + run.stderr
    log.write_text(text)
    if run.returncode != 0 or FAILED.search(text):
        raise BenchError(f"ngspice failed on {Path(deck).name}, see {log}")
    return text


def compose(deck, work, name, header="$SIGNOFF_HEADER", **parameters):
    """A copy of a bench deck in work that includes the header and the cells,
    with some of its .param values replaced. Its includes point back to bench/."""
    lines = Path(deck).read_text().splitlines()
    body = [lines[0], f".include {header}", ".include $SIGNOFF_NETLIST"]
    left = dict(parameters)
    for line in lines[1:]:
        include = re.fullmatch(r"(\s*\.include\s+)(\S+)\s*", line, re.IGNORECASE)
        if include and not include.group(2).startswith(("/", "$")):
            line = include.group(1) + str(BENCH / include.group(2))
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            for key in list(left):
                line, count = re.subn(rf"(\b{key}\s*=\s*)\S+", rf"\g<1>{left[key]}", line)
                if count:
                    del left[key]
        body.append(line)
    if left:
        raise BenchError(f"{Path(deck).name} sets no .param " + ", ".join(sorted(left)))
    path = Path(work) / name
    path.write_text("\n".join(body) + "\n")
    return path


def table(path):
    """Columns of a wrdata file of one vector: times and values."""
    times, values = [], []
    try:
        text = Path(path).read_text()
    except OSError as fault:
        raise BenchError(f"no data: {fault}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(field) for field in fields):
            raise BenchError(f"unreadable line in {Path(path).name}: {line!r}")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    if len(times) < 10:
        raise BenchError(f"{Path(path).name} holds {len(times)} points")
    return times, values


# ------------------------------------------------------------------------------
# Step fits
# ------------------------------------------------------------------------------

def _solve3(matrix, vector):
    """Gaussian elimination of a 3 x 3 system."""
    rows = [list(matrix[index]) + [vector[index]] for index in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][3] / rows[index][index] for index in range(3)]


def step_fit(times, values, step_at, start, stop):
    """Fits the input's answer to a small step on fb,
    v = jump + a (t - tau (1 - e^-t/tau)) + b (t^2/2 - tau t + tau^2 (1 - e^-t/tau)),
    t after the step: a lagged return of rate a and a slow loop b/a that
    integrates it. Returns (a, tau, b) at the tau of least residual."""
    points = [(time - step_at, value) for time, value in zip(times, values)
              if start <= time - step_at <= stop]
    if len(points) < 20:
        raise BenchError("too few points after the step")
    best = None
    for tenth_ns in range(20, 2001, 5):
        tau = tenth_ns * 1e-10
        basis = []
        for time, value in points:
            settled = 1.0 - math.exp(-time / tau)
            basis.append(((1.0, time - tau * settled,
                           time * time / 2 - tau * time + tau * tau * settled), value))
        matrix = [[sum(row[0][i] * row[0][j] for row in basis) for j in range(3)] for i in range(3)]
        vector = [sum(row[0][i] * row[1] for row in basis) for i in range(3)]
        jump, rate, curve = _solve3(matrix, vector)
        residual = sum((value - jump - rate * f[1] - curve * f[2]) ** 2 for f, value in basis)
        if best is None or residual < best[0]:
            best = (residual, rate, tau, curve)
    _, rate, tau, curve = best
    if tau <= 2.0e-9 or tau >= 200e-9:
        raise BenchError(f"the lag fit ends at its limit, {tau * 1e9:.1f} ns")
    return rate, tau, curve


def slope(times, values, start, stop):
    """Least-squares slope of values between two times."""
    points = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    if len(points) < 5:
        raise BenchError("too few points for a slope")
    count = len(points)
    mean_t = sum(time for time, _ in points) / count
    mean_v = sum(value for _, value in points) / count
    spread = sum((time - mean_t) ** 2 for time, _ in points)
    return sum((time - mean_t) * (value - mean_v) for time, value in points) / spread


# ------------------------------------------------------------------------------
# Model parameters from the block runs
# ------------------------------------------------------------------------------

BLOCK_FIGURES = ["c_total", "c_f", "gain_re", "gain_im", "c_fb_total", "in_re", "y_out",
                 "c_out_own", "fire_8", "release_8"]
STEP_SMALL = 2e-3
STEP_AT = 10.5e-9


def block_parameters(blocks, work):
    """The preamplifier and Krummenacher parameters of islet_model, and the
    discriminator's hysteresis in volts, from what model_blocks.sp printed
    and wrote."""
    omega = 2 * math.pi * 1e6
    c_total = blocks["c_total"]
    c_f = blocks["c_f"]
    c_x = c_total * blocks["in_re"] - c_f
    admittance = complex(blocks["y_out"], omega * blocks["c_out_own"])
    g_m = -(complex(blocks["gain_re"], blocks["gain_im"]) * admittance).real
    c_fb_load = blocks["c_fb_total"] - c_f * (1 - blocks["in_re"])

    times, values = table(Path(work) / "step_small.txt")
    rate, tau_k, curve = step_fit(times, values, STEP_AT, 5e-9, 650e-9)
    # the large step saturates the pair, and the same form gives its current
    times, values = table(Path(work) / "step_large.txt")
    i_half = c_total * step_fit(times, values, STEP_AT, 5e-9, 650e-9)[0]

    found = {
        "c_in":       c_total - c_f,
        "c_f":        c_f,
        "c_x":        c_x,
        "c_out":      blocks["c_out_own"] + c_fb_load,
        "g_m":        g_m,
        "r_out":      1.0 / blocks["y_out"],
        "i_half":     i_half,
        "g_k":        rate * c_total / STEP_SMALL,
        "tau_k":      tau_k,
        "omega_slow": curve / rate,
    }
    if abs(complex(blocks["gain_re"], blocks["gain_im"])) < 10:
        raise BenchError("the amplifier's gain at 1 MHz is under 10: the op is not the channel's")
    for name, value in found.items():
        if not value > 0 and name != "c_x":
            raise BenchError(f"the block runs give {name} = {value:.4g}")

    # hysteresis at code 8, from the DC trip and release against VTH
    hyst_v = blocks["release_8"] - blocks["fire_8"]
    if not hyst_v > 0:
        raise BenchError(f"no hysteresis: {hyst_v:.4g} V")
    return found, hyst_v


# ------------------------------------------------------------------------------
# Pulse thresholds on the channel
# ------------------------------------------------------------------------------

def references(work, header):
    """VREF and the VTH of a 1000 e threshold at code 8 on a run without
    mismatch, written for trim.sp; returns both in volts."""
    work = Path(work)
    (work / "nominal_header.spice").write_text(nominal_header(header))
    text = simulate(BENCH / "trim_references.sp", work / "references.log", work)
    found = figures(text, ["vref_v", "dvth_v"], required=True)
    vref = found["vref_v"]
    vth = vref + found["dvth_v"]
    (work / "references.spice").write_text(f".param vref_fixed={vref!r} vth_fixed={vth!r}\n")
    return vref, vth


ZERO_CHARGE_TRIAL = re.compile(r"(?m)^trial: qhit 0, (\d+) edges, valid ([01])$")


def threshold_run(work, code, name):
    """One run of trim.sp at a code; returns what it printed."""
    work = Path(work)
    (work / "code.spice").write_text(f".param code={code}\n")
    return simulate(BENCH / "trim.sp", work / f"{name}.log", work)


def pulse_threshold(work, code, name):
    """Charge of the sensor hit that just fires at one code, in electrons,
    at the VTH of references()."""
    return figures(threshold_run(work, code, name), ["threshold_e"], required=True)["threshold_e"]


def fires_without_charge(text):
    """Whether the bisection's trial at zero charge fired or started with hit
    high, so that the trip lies below the baseline."""
    trials = ZERO_CHARGE_TRIAL.findall(text)
    if len(trials) != 1:
        raise BenchError(f"{len(trials)} trials at zero charge, one expected")
    edges, valid = trials[0]
    return int(edges) > 0 or valid == "0"


def low_threshold(work, name):
    """The pulse threshold at the lowest code whose trip lies above the
    baseline, from code 0 up: (code, electrons). A sample with a low raw
    threshold trips with no charge at code 0."""
    for code in range(8):
        text = threshold_run(work, code, f"{name}{code}")
        found = figures(text, ["threshold_e"])
        if "threshold_e" in found:
            return code, found["threshold_e"]
        if not fires_without_charge(text):
            raise BenchError(f"no threshold at code {code}, see {name}{code}.log")
    raise BenchError("the trip lies below the baseline at codes 0 to 7")


def dac_steps(thresholds):
    """DAC steps in electrons below and above code 8, from pulse thresholds
    {code: electrons} at one code below 8 (0 where it can be measured), at 8
    and at 15."""
    low_codes = sorted(code for code in thresholds if code < 8)
    if len(thresholds) != 3 or len(low_codes) != 1 or low_codes[0] < 0 or 8 not in thresholds \
            or 15 not in thresholds:
        raise BenchError(f"thresholds at codes {sorted(thresholds)}, not at a code below 8, 8 and 15")
    low_code = low_codes[0]
    low, middle, high = thresholds[low_code], thresholds[8], thresholds[15]
    if not low < middle < high:
        raise BenchError("the pulse threshold does not rise with the code: " + str(thresholds))
    return (middle - low) / (8 - low_code), (high - middle) / 7


# ------------------------------------------------------------------------------
# The model's testbench
# ------------------------------------------------------------------------------

MODEL_ORDER = ["c_in", "c_f", "c_x", "c_out", "g_m", "r_out", "i_half", "g_k", "tau_k",
               "omega_slow", "enc_e", "hyst_e", "q_inj_e", "q_pulse_e"]


def write_parameters(path, values, header=()):
    """The parameter file of islet_model_tb, after comment lines of header."""
    missing = [name for name in MODEL_ORDER if name not in values]
    if missing:
        raise BenchError("model parameters missing: " + ", ".join(missing))
    width = max(map(len, MODEL_ORDER))
    lines = [f"# {line}\n" for line in header]
    lines += [f"{name:<{width}} {values[name]!r}\n" for name in MODEL_ORDER]
    Path(path).write_text("".join(lines))


def read_parameters(path):
    """{name: value} of a parameter file, every parameter exactly once."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in MODEL_ORDER or not NUMBER.fullmatch(fields[1]):
            raise BenchError(f"unreadable parameter line in {Path(path).name}: {line!r}")
        if fields[0] in values:
            raise BenchError(f"{fields[0]} twice in {Path(path).name}")
        values[fields[0]] = float(fields[1])
    missing = [name for name in MODEL_ORDER if name not in values]
    if missing:
        raise BenchError(f"{Path(path).name} lacks " + ", ".join(missing))
    return values


def run_model(work, mode, log, *arguments):
    """Runs the Verilator build of the model's testbench; returns its output."""
    if not MODEL_BINARY.exists():
        raise BenchError(f"no model build at {MODEL_BINARY} (make model)")
    run = subprocess.run([str(MODEL_BINARY), f"+mode={mode}", *arguments], cwd=work,
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    Path(log).write_text(text)
    if run.returncode != 0 or FAILED.search(text):
        raise BenchError(f"the model run failed, see {log}")
    return text


PIXEL_LINE = re.compile(r"pixel (\d+) thr8_e (\S+) step_low_e (\S+) step_high_e (\S+) code (\d+) "
                        r"final_e (\S+) half_e (\S+)")
PIXEL_FIELDS = {"thr8_e": 2, "step_low_e": 3, "step_high_e": 4, "final_e": 6, "half_e": 7}


def search_rows(text):
    """The pixel lines of a search run, as dicts of thr8_e, the two DAC
    steps, code, final_e (noiseless) and half_e (half occupancy), checked
    against the printed count."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("pixel "):
            continue
        match = PIXEL_LINE.fullmatch(line.strip())
        if match is None or not all(NUMBER.fullmatch(match.group(index))
                                    for index in PIXEL_FIELDS.values()):
            raise BenchError(f"unreadable pixel line: {line!r}")
        row = {name: float(match.group(index)) for name, index in PIXEL_FIELDS.items()}
        row["code"] = int(match.group(5))
        rows.append(row)
    count = figures(text, ["pixels"], required=True)["pixels"]
    if count != len(rows) or not rows:
        raise BenchError(f"{len(rows)} pixel lines for pixels = {count:g}")
    return rows


def code_step(row):
    """The DAC step on the side of code 8 where the pixel's code lies."""
    return row["step_low_e"] if row["code"] < 8 else row["step_high_e"]


def converged(row, charge_e):
    """Whether a searched pixel ends at half occupancy within one DAC step of
    the injected charge or, when the charge lies beyond the DAC's reach, at
    the end code on that side."""
    if abs(row["half_e"] - charge_e) <= code_step(row):
        return True
    offset_e = row["final_e"] - row["half_e"]
    lowest_e = row["thr8_e"] - 8 * row["step_low_e"] - offset_e
    highest_e = row["thr8_e"] + 7 * row["step_high_e"] - offset_e
    if charge_e < lowest_e:
        return row["code"] == 0
    if charge_e > highest_e:
        return row["code"] == 15
    return False


def searched(text, charge_e):
    """Pixels of a search run, those not converged, and the codes:
    (pixels, failures, codes)."""
    rows = search_rows(text)
    failures = sum(1 for row in rows if not converged(row, charge_e))
    return len(rows), failures, [row["code"] for row in rows]


def model_offset(trimmed_e, final_e, step_e):
    """Threshold on transistors less the model's at the same code, in
    electrons and in DAC steps."""
    if not step_e > 0:
        raise BenchError(f"DAC step of {step_e!r} e")
    offset_e = trimmed_e - final_e
    return offset_e, offset_e / step_e
