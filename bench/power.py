#!/usr/bin/env python3
# ==============================================================================
# power.py : power bench, analog channel and idle trim logic
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runs import BENCH, BenchError, compose, figures, simulate  # noqa: E402


def main():
    work = Path(os.environ["SIGNOFF_DIR"])

    # the channel after a supply ramp
    deck = compose(BENCH / "power.sp", work, "power.sp")
    analog = figures(simulate(deck, work / "power.log", work), ["settle_us", "analog_uw"])
    if "settle_us" in analog:
        print(f"settle_us = {analog['settle_us']:.6g}")

    # the trim logic between searches
    deck = compose(BENCH / "power_logic.sp", work, "power_logic.sp")
    logic = figures(simulate(deck, work / "power_logic.log", work), ["logic_uw"], required=True)
    print(f"logic_uw = {logic['logic_uw']:.6g}")

    if "analog_uw" not in analog:
        print("no power figure: the channel gave none, see power.log", file=sys.stderr)
        return 0
    print(f"analog_uw = {analog['analog_uw']:.6g}")
    print(f"power_uw = {analog['analog_uw'] + logic['logic_uw']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as fault:
        print(f"power bench stopped: {fault}", file=sys.stderr)
        sys.exit(1)
