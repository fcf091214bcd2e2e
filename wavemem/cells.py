"""Cell spread and gain spread from the read values that the cells bench writes."""

import math
import os
import sys

BASELINE = 0.9
LOW = 0.5
HIGH = 1.3
CELLS = 32
COLUMNS = ("cell", "level", "vout_read")


class ReadError(Exception):
    pass


def load(path):
    """Return {(cell, level): vout} from the bench's wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error}")
    if not lines:
        raise ReadError(f"{path} is empty")

    header = lines[0]
    try:
        index = {name: header.index(name) for name in COLUMNS}
    except ValueError:
        raise ReadError(f"{path} lacks one of the columns {', '.join(COLUMNS)}")

    reads = {}
    for number, row in enumerate(lines[1:], start=2):
        try:
            cell = int(round(float(row[index["cell"]])))
            level = round(float(row[index["level"]]), 3)
            value = float(row[index["vout_read"]])
        except (IndexError, ValueError):
            raise ReadError(f"{path} line {number} is not a row of numbers")
        if not math.isfinite(value):
            raise ReadError(f"{path} line {number} holds {value}")
        reads[(cell, level)] = value

    missing = [(cell, level) for cell in range(CELLS) for level in (BASELINE, LOW, HIGH)
               if (cell, level) not in reads]
    if missing:
        raise ReadError(f"{path} has no read for {len(missing)} cell and level pairs, "
                        f"first cell {missing[0][0]} at {missing[0][1]} V")
    return reads


def rms_about_mean(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def spread_mv(reads):
    """Worst level's rms spread of (read - baseline) over the cells, in mV."""
    worst = 0.0
    for level in (LOW, HIGH):
        steps = [reads[(cell, level)] - reads[(cell, BASELINE)] for cell in range(CELLS)]
        worst = max(worst, rms_about_mean(steps))
    return 1e3 * worst


def gain_spread_pct(reads):
    """rms of each cell's gain over 0.5 to 1.3 V about the mean gain, in % of the mean."""
    gains = [(reads[(cell, HIGH)] - reads[(cell, LOW)]) / (HIGH - LOW) for cell in range(CELLS)]
    mean = sum(gains) / len(gains)
    if mean <= 0:
        raise ReadError(f"mean gain {mean:.4g} is not positive")
    return 100 * rms_about_mean(gains) / mean


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        reads = load(os.path.join(folder, "cells.txt"))
        spread = spread_mv(reads)
        gain = gain_spread_pct(reads)
    except ReadError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    print(f"spread_mv = {spread:.6g}")
    print(f"gain_spread_pct = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
