"""Tie cell levels"""

import math
import os
import sys
from pathlib import Path

LEVELS = "ties_levels.txt"
COLUMNS = ("v(vdd)", "v(l_hi)", "v(l_lo)")


class TiesError(Exception):
    pass


def read_levels(path):
    """VDD and both tie outputs from the bench's one operating point."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TiesError(f"{path}: cannot read the levels ({error.strerror})") from None

    # The first column is the operating point's scale, which ngspice names after the first vector
    if not lines or tuple(lines[0].split()[1:]) != COLUMNS:
        raise TiesError(f"{path}: the header does not end in {' '.join(COLUMNS)}")
    if len(lines) != 2:
        raise TiesError(f"{path}: {len(lines) - 1} rows of levels, not 1")
    try:
        values = [float(word) for word in lines[1].split()[1:]]
    except ValueError:
        values = []
    if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
        raise TiesError(f"{path}:2: not {len(COLUMNS) + 1} numbers: {lines[1].strip()!r}")
    levels = dict(zip(COLUMNS, values))
    if levels["v(vdd)"] <= 0:
        raise TiesError(f"{path}: VDD is {levels['v(vdd)']:g} V")
    return levels


def fractions(levels):
    vdd = levels["v(vdd)"]
    return {"tiehi_fraction": levels["v(l_hi)"] / vdd, "tielo_fraction": levels["v(l_lo)"] / vdd}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ties: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    print(f"ties: reading {Path(folder) / LEVELS}", file=sys.stderr)
    try:
        values = fractions(read_levels(Path(folder) / LEVELS))
    except TiesError as error:
        print(f"ties: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
