"""Figures of the whole-macro pattern bench, from the table that its deck writes."""

import math
import os
import sys

import numpy as np

CELLS = 32
CAPTURES = 2
WAVES = 4
PERIOD_NS = 32.0
CORRECT_MV = 10.0


class PatternError(Exception):
    pass


def read_table(path):
    """Rows of (kind, capture, index, a, b) from the deck's table file."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise PatternError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 5 or words[0] not in ("sample", "read", "delay"):
            raise PatternError(f"{path}:{number}: unreadable line {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise PatternError(f"{path}:{number}: unreadable number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PatternError(f"{path}:{number}: value that is not finite in {line!r}")
        rows.append((words[0], int(values[0]), int(values[1]), values[2], values[3]))
    return rows


def arrange(rows):
    """Per capture: sampling times, input at those times, read values, launch-to-tap-32 delays."""
    samples = np.full((CAPTURES, CELLS, 2), np.nan)
    reads = np.full((CAPTURES, CELLS), np.nan)
    delays = np.full((CAPTURES, WAVES), np.nan)
    for kind, capture, index, first, second in rows:
        limit = WAVES if kind == "delay" else CELLS
        if not (0 <= capture < CAPTURES and 0 <= index < limit):
            raise PatternError(f"{kind} row for capture {capture}, index {index} is out of range")
        if kind == "sample":
            samples[capture, index] = (first, second)
        elif kind == "read":
            reads[capture, index] = second
        else:
            delays[capture, index] = second - first
    for name, values in (("sample", samples), ("read", reads), ("delay", delays)):
        if np.isnan(values).any():
            raise PatternError(f"the table lacks {int(np.isnan(values).sum())} {name} values")
    return samples, reads, delays


def fit_errors(inputs, reads):
    """Residuals in volts of the reads after a least-squares offset and gain against the inputs."""
    matrix = np.column_stack([np.ones_like(inputs), inputs])
    coefficients, *_ = np.linalg.lstsq(matrix, reads, rcond=None)
    return reads - matrix @ coefficients


def lock_error_pct(delays):
    """The launch-to-tap-32 delay error of the wave furthest from one period, signed, in percent."""
    errors = (np.asarray(delays) / 1e-9 - PERIOD_NS) / PERIOD_NS * 100
    return float(errors[np.argmax(np.abs(errors))])


def figures(samples, reads, delays):
    result = {"readback_error_mv": [], "cells_correct": [], "lock_error_pct": []}
    raw_errors = []
    for capture in range(CAPTURES):
        inputs = samples[capture, :, 1]
        residuals = fit_errors(inputs, reads[capture]) * 1e3
        result["readback_error_mv"].append(float(np.max(np.abs(residuals))))
        result["cells_correct"].append(int(np.sum(np.abs(residuals) <= CORRECT_MV)))
        result["lock_error_pct"].append(lock_error_pct(delays[capture]))
        raw_errors.append(reads[capture] - inputs)
    result["ghost_mv"] = [float(np.max(np.abs(raw_errors[1] - raw_errors[0])) * 1e3)]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(*arrange(read_table(os.path.join(folder, "pattern.txt"))))
    except PatternError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for name, values in result.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
