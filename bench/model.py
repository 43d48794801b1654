#!/usr/bin/env python3
# ==============================================================================
# model.py : model bench, parameters from block runs, gain and search
# ==============================================================================

import os
import random
import sys
import tomllib
import zlib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import (BENCH, BLOCK_FIGURES, ROOT, Q_E, BenchError,  # noqa: E402
                  block_parameters, compose, dac_steps, figures, low_threshold, percent_error,
                  pulse_threshold, references, run_model, searched, simulate, write_parameters)

# The pixels are a fixed test population, not a measured one: offsets drawn
# with a fixed seed at the raw-spread goal of the configuration, the widest
# raw spread that the project accepts.
CONFIGURATION = ROOT / "signoff" / "islet.toml"
RAW_SPREAD_FIGURE = "spec.dispersion_raw"
PIXELS = 200
PIXEL_SEED = 7
VCAL_STEP = 0.0685
DEFAULT_LEAKAGE = "10n"


def channel_figures(work, leakage):
    """Gain, ENC and injected charge of the channel, by the pulse, noise and
    inject benches' own decks at this corner."""
    pulse = compose(BENCH / "pulse.sp", work, "pulse.sp", ileak=leakage)
    found = figures(simulate(pulse, work / "pulse.log", work), ["gain_mv_fc"], required=True)
    noise = compose(BENCH / "noise.sp", work, "noise.sp", ileak=leakage)
    found |= figures(simulate(noise, work / "noise.log", work), ["enc_e"], required=True)
    inject = compose(BENCH / "inject.sp", work, "inject.sp")
    found |= figures(simulate(inject, work / "inject.log", work), ["charge_e"], required=True)
    return found


def raw_spread_goal(path=CONFIGURATION):
    """The max of the raw-spread goal in the configuration, in electrons."""
    try:
        configuration = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as fault:
        raise BenchError(f"{Path(path).name} is not TOML: {fault}") from None
    limits = [goal.get("max") for goal in configuration.get("goal", [])
              if goal.get("figure") == RAW_SPREAD_FIGURE]
    if len(limits) != 1 or not isinstance(limits[0], (int, float)) or not limits[0] > 0:
        raise BenchError(f"{Path(path).name} holds no single goal max on {RAW_SPREAD_FIGURE}")
    return float(limits[0])


def model_parameters(work, leakage):
    """Every parameter of islet_model at this corner and leakage, and the
    channel's figures, from block runs composed at that leakage."""
    deck = compose(BENCH / "model_blocks.sp", work, "blocks.sp", ileak=leakage)
    blocks = figures(simulate(deck, work / "blocks.log", work), BLOCK_FIGURES, required=True)
    values, hyst_v = block_parameters(blocks, work)
    channel = channel_figures(work, leakage)
    per_electron_v = channel["gain_mv_fc"] * 1e-3 * Q_E * 1e15
    values |= {
        "enc_e":     channel["enc_e"],
        "hyst_e":    hyst_v / per_electron_v,
        "q_inj_e":   channel["charge_e"],
        "q_pulse_e": 1616.0,
    }
    return values, channel


def pulse_steps(work):
    """Pulse thresholds at codes 0 (or the lowest code that trips above the
    baseline), 8 and 15 on the channel without mismatch, VTH set for 1000 e
    at code 8 in the references' own deck, and the DAC steps that they give.
    Code 8 is bisected again in the deck of the others, whose fixed VREF and
    VTH sources place it about 20 e lower."""
    references(work, Path(os.environ["SIGNOFF_HEADER"]).read_text())
    low_code, low_e = low_threshold(work, "threshold_")
    thresholds = {low_code: low_e}
    for code in (8, 15):
        thresholds[code] = pulse_threshold(work, code, f"threshold_{code}")
    return thresholds, dac_steps(thresholds)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    given = os.environ.get("SIGNOFF_ILEAK")
    leakage = given or DEFAULT_LEAKAGE

    values, channel = model_parameters(work, leakage)
    write_parameters(work / "model.par", values)
    for name in ("c_in", "c_f", "c_x", "c_out", "g_m", "r_out", "i_half", "g_k", "tau_k",
                 "omega_slow", "hyst_e"):
        print(f"{name} = {values[name]:.6g}")

    # gain of the model against the channel's
    text = run_model(work, "gain", work / "gain.log", f"+params={work / 'model.par'}")
    model_gain = figures(text, ["gain_mv_fc"], required=True)["gain_mv_fc"]
    error = percent_error(model_gain, channel["gain_mv_fc"])
    print(f"model_gain_mv_fc = {model_gain:.6g}")
    print(f"channel_gain_mv_fc = {channel['gain_mv_fc']:.6g}")
    print(f"gain_error_pct = {error:.6g}")
    if given:
        return 0

    # Injected charge against the drawn Cinj at this corner. The runs at a
    # given leakage stop above: the search and this charge do not depend on
    # the row's leakage, and run once a corner at the bench's 10 nA.
    text = simulate(BENCH / "model_cinj.sp", work / "cinj.log", work)
    c_inj = figures(text, ["c_inj"], required=True)["c_inj"]
    expected_e = c_inj * VCAL_STEP / Q_E
    print(f"inject_e = {channel['charge_e']:.6g}")
    print(f"inject_expected_e = {expected_e:.6g}")
    print(f"inject_error_pct = {percent_error(channel['charge_e'], expected_e):.6g}")

    # DAC step from pulse thresholds on transistors
    thresholds, (step_low_e, step_high_e) = pulse_steps(work)
    for code, electrons in sorted(thresholds.items()):
        print(f"threshold_{'low' if code < 8 else code}_e = {electrons:.6g}")
    print(f"low_code = {min(thresholds)}")
    print(f"step_low_e = {step_low_e:.6g}")
    print(f"step_high_e = {step_high_e:.6g}")

    # Search over the test population about the injected charge at code 8:
    # the global VTH is set by a threshold scan with the injector before the
    # pixels are trimmed.
    spread_e = raw_spread_goal()
    draw = random.Random(PIXEL_SEED)
    centre_e = channel["charge_e"]
    lines = [f"{centre_e + draw.gauss(0.0, spread_e):.3f} {step_low_e:.6g} {step_high_e:.6g}\n"
             for _ in range(PIXELS)]
    (work / "pixels.txt").write_text("".join(lines))
    seed = zlib.crc32(os.environ.get("SIGNOFF_CORNER", "").encode()) % 1000 + 1
    text = run_model(work, "search", work / "search.log", f"+params={work / 'model.par'}",
                     f"+pixels={work / 'pixels.txt'}", f"+seed={seed}")
    pixels, failures, codes = searched(text, channel["charge_e"])
    print(f"pixel_spread_e = {spread_e:.6g}")
    print(f"pixels = {pixels}")
    print(f"code_low = {min(codes)}")
    print(f"code_high = {max(codes)}")
    print(f"sar_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"model bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
