#!/usr/bin/env python3
# ==============================================================================
# trim.py : trim bench, the logic's code applied on transistors
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import model_parameters  # noqa: E402
from runs import (BenchError, code_step, dac_steps, low_threshold, model_offset,  # noqa: E402
                  pulse_threshold, references, run_model, search_rows, searched, write_parameters)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])

    # one VREF and VTH for every sample, from a run without mismatch
    vref, vth = references(work, Path(os.environ["SIGNOFF_HEADER"]).read_text())
    print(f"vref_v = {vref!r}")
    print(f"vth_v = {vth!r}")

    # the sample: raw threshold, DAC steps from pulses, the model's parameters
    raw_e = pulse_threshold(work, 8, "raw")
    low_code, low_e = low_threshold(work, "code")
    high_e = pulse_threshold(work, 15, "code15")
    step_low_e, step_high_e = dac_steps({low_code: low_e, 8: raw_e, 15: high_e})
    values, channel = model_parameters(work, "10n")
    write_parameters(work / "model.par", values)
    print(f"raw_e = {raw_e:.6g}")
    print(f"low_code = {low_code}")
    print(f"threshold_low_e = {low_e:.6g}")
    print(f"threshold_15_e = {high_e:.6g}")
    print(f"step_low_e = {step_low_e:.6g}")
    print(f"step_high_e = {step_high_e:.6g}")
    print(f"inject_e = {channel['charge_e']:.6g}")

    # islet_trim against the noisy model of this sample
    (work / "pixels.txt").write_text(f"{raw_e:.3f} {step_low_e:.6g} {step_high_e:.6g}\n")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    text = run_model(work, "search", work / "search.log", f"+params={work / 'model.par'}",
                     f"+pixels={work / 'pixels.txt'}", f"+seed={seed}")
    _, failures, codes = searched(text, channel["charge_e"])
    row = search_rows(text)[0]
    predicted_e = row["final_e"]
    print(f"code = {codes[0]}")
    print(f"model_failures = {failures}")
    print(f"predicted_e = {predicted_e:.6g}")

    # the code as pins on the same sample, against the model's threshold there
    trimmed_e = pulse_threshold(work, codes[0], "trimmed")
    offset_e, offset_steps = model_offset(trimmed_e, predicted_e, code_step(row))
    print(f"trimmed_e = {trimmed_e:.6g}")
    print(f"model_offset_e = {offset_e:.6g}")
    print(f"model_offset_steps = {offset_steps:.6g}")
    print(f"model_error_steps = {abs(offset_steps):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"trim bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
