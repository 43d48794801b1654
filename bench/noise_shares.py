#!/usr/bin/env python3
# ==============================================================================
# noise_shares.py : each noise source's share of the ENC
# ==============================================================================

import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\S+)\s+=\s+(\S+)$")


def read_totals(path):
    """Integrated output noise (V rms) of every source, by name, from the
    noise_devices bench's noise_devices.txt. A source's parts (flicker,
    thermal and the like) are left out where the source's own total is
    given."""
    values = {}
    for line in Path(path).read_text().splitlines():
        found = LINE.match(line.strip())
        if not found:
            raise ValueError(f"{path}: unreadable line: {line!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: unreadable line: {line!r}") from None
        if name.startswith("onoise_total_"):
            values[name[len("onoise_total_"):]] = value
    if not values:
        raise ValueError(f"{path}: no onoise_total_ values")
    names = set(values)
    totals = {name: value for name, value in values.items()
              if not any(name.startswith(other + "_") for other in names if other != name)}
    return totals


def shares(path, per_electron_v):
    """(name, electrons) from the largest down, and their quadrature sum."""
    if per_electron_v <= 0:
        raise ValueError("the peak of one electron must be positive")
    totals = read_totals(path)
    ranked = sorted(((name, value / per_electron_v) for name, value in totals.items()),
                    key=lambda item: item[1], reverse=True)
    return ranked, sum(e * e for _, e in ranked) ** 0.5


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: noise_shares.py NOISE_DEVICES_TXT PER_ELECTRON_V")
    ranked, total = shares(sys.argv[1], float(sys.argv[2]))
    for name, electrons in ranked:
        if electrons >= 1:
            print(f"{electrons:8.1f} e  {name}")
    print(f"{total:8.1f} e  quadrature sum")


if __name__ == "__main__":
    main()
