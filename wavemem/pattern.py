"""Figures of the whole-macro pattern and resume benches, from the table that their decks write."""

import math
import os
import sys

import numpy as np

CELLS = 32
WAVES = 3
PERIOD_NS = 32.0
CORRECT_MV = 10.0
KINDS = ("sample", "read", "span")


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
        if len(words) != 5 or words[0] not in KINDS:
            raise PatternError(f"{path}:{number}: unreadable line {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise PatternError(f"{path}:{number}: unreadable number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise PatternError(f"{path}:{number}: value that is not finite in {line!r}")
        if values[0] != int(values[0]) or values[1] != int(values[1]):
            raise PatternError(f"{path}:{number}: capture or index is not a whole number in {line!r}")
        rows.append((words[0], int(values[0]), int(values[1]), values[2], values[3]))
    return rows


def arrange(rows, captures=1):
    """Per capture: sampling times and inputs, read values, and the tap-4 to tap-36 spans of the last waves.

    Every value must be present once, and no two cells may share a sampling time, an input or a
    read, because a measure that failed in the deck would repeat the value of the one before.
    """
    samples = np.full((captures, CELLS, 2), np.nan)
    reads = np.full((captures, CELLS), np.nan)
    spans = np.full((captures, WAVES), np.nan)
    for kind, capture, index, first, second in rows:
        limit = WAVES if kind == "span" else CELLS
        if not (0 <= capture < captures and 0 <= index < limit):
            raise PatternError(f"{kind} row for capture {capture}, index {index} is out of range")
        if kind == "sample":
            target = samples[capture, index]
            if not np.isnan(target).all():
                raise PatternError(f"sample of capture {capture}, cell {index} is given twice")
            samples[capture, index] = (first, second)
        elif kind == "read":
            if not np.isnan(reads[capture, index]):
                raise PatternError(f"read of capture {capture}, cell {index} is given twice")
            reads[capture, index] = second
        else:
            if not np.isnan(spans[capture, index]):
                raise PatternError(f"span of capture {capture}, wave {index} is given twice")
            spans[capture, index] = second
    for name, values in (("sample", samples), ("read", reads), ("span", spans)):
        if np.isnan(values).any():
            raise PatternError(f"the table lacks {int(np.isnan(values).sum())} {name} values")
    # The deck writes -1 where a span measure failed.
    if np.any(spans <= 0):
        raise PatternError("a span measure failed")
    for capture in range(captures):
        for name, values in (("sampling time", samples[capture, :, 0]), ("input", samples[capture, :, 1]),
                             ("read", reads[capture])):
            if len(np.unique(values)) != CELLS:
                raise PatternError(f"capture {capture} repeats a {name}")
    return samples, reads, spans


def fit_errors(inputs, reads):
    """Residuals in volts of the reads after a least-squares offset and gain against the inputs."""
    matrix = np.column_stack([np.ones_like(inputs), inputs])
    coefficients, *_ = np.linalg.lstsq(matrix, reads, rcond=None)
    return reads - matrix @ coefficients


def span_errors_pct(spans):
    return (np.asarray(spans) / 1e-9 - PERIOD_NS) / PERIOD_NS * 100


def lock_error_pct(spans):
    """The tap-4 to tap-36 span error of the wave furthest from one period, signed, in percent."""
    errors = span_errors_pct(spans)
    return float(errors[np.argmax(np.abs(errors))])


def instant_rms_ps(times):
    """Rms deviation of the sampling instants from a grid of one period over 32, mean offset removed."""
    times = np.asarray(times, float)
    deviations = times - np.arange(len(times)) * PERIOD_NS / CELLS * 1e-9
    return float(np.sqrt(np.mean((deviations - deviations.mean()) ** 2)) / 1e-12)


def figures(samples, reads, spans):
    result = {"readback_error_mv": [], "cells_correct": [], "lock_error_pct": [], "lock_signed_pct": [],
              "captured_span_error_pct": [], "captured_span_signed_pct": [], "instant_rms_ps": []}
    for capture in range(len(reads)):
        inputs = samples[capture, :, 1]
        residuals = fit_errors(inputs, reads[capture]) * 1e3
        result["readback_error_mv"].append(float(np.max(np.abs(residuals))))
        result["cells_correct"].append(int(np.sum(np.abs(residuals) <= CORRECT_MV)))
        signed = lock_error_pct(spans[capture])
        result["lock_error_pct"].append(abs(signed))
        result["lock_signed_pct"].append(signed)
        # the deck writes the captured wave, the last launched, as wave 0
        captured = float(span_errors_pct(spans[capture, 0]))
        result["captured_span_error_pct"].append(abs(captured))
        result["captured_span_signed_pct"].append(captured)
        result["instant_rms_ps"].append(instant_rms_ps(samples[capture, :, 0]))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    captures = int(argv[0]) if argv else 1
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(*arrange(read_table(os.path.join(folder, "pattern.txt")), captures))
    except PatternError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1

    # The first capture is the pattern bench's, and a resume bench adds the second.
    for name, values in result.items():
        print(f"{name} = {values[0]:.6g}")
        for capture, value in enumerate(values[1:], 2):
            print(f"{name}_{capture} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
