#!/usr/bin/env python3
# ==============================================================================
# trim.py : trim bench, the logic's code applied on transistors
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import model_parameters  # noqa: E402
from runs import (BENCH, BenchError, figures, nominal_header, run_model, searched,  # noqa: E402
                  simulate, write_parameters)


def threshold(work, code, name):
    """Trip charge of a sensor hit on this sample at one code, in electrons."""
    (work / "code.spice").write_text(f".param code={code}\n")
    text = simulate(BENCH / "trim.sp", work / f"{name}.log", work)
    return figures(text, ["threshold_e"], required=True)["threshold_e"]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # references without mismatch
    (work / "nominal_header.spice").write_text(nominal_header(header))
    text = simulate(BENCH / "trim_references.sp", work / "references.log", work)
    references = figures(text, ["vref_v", "dvth_v"], required=True)
    vref = references["vref_v"]
    vth = vref + references["dvth_v"]
    (work / "references.spice").write_text(f".param vref_fixed={vref!r} vth_fixed={vth!r}\n")
    print(f"vref_v = {vref!r}")
    print(f"vth_v = {vth!r}")

    # the sample: raw threshold and the model's parameters
    raw_e = threshold(work, 8, "raw")
    values, channel, step_e = model_parameters(work, "10n")
    write_parameters(work / "model.par", values)
    print(f"raw_e = {raw_e:.6g}")
    print(f"step_e = {step_e:.6g}")
    print(f"inject_e = {channel['charge_e']:.6g}")

    # islet_trim against the noisy model of this sample
    (work / "pixels.txt").write_text(f"{raw_e:.3f} {step_e:.6g}\n")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    text = run_model(work, "search", work / "search.log", f"+params={work / 'model.par'}",
                     f"+pixels={work / 'pixels.txt'}", f"+seed={seed}")
    _, failures, codes = searched(text, channel["charge_e"])
    print(f"code = {codes[0]}")
    print(f"model_failures = {failures}")

    # the code as pins on the same sample
    print(f"trimmed_e = {threshold(work, codes[0], 'trimmed'):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"trim bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
