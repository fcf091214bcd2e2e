"""Production trim search of the preset code, driven by the SLOW flag in TRIM mode."""

import math


class TrimError(ValueError):
    """SLOW readings that no monotonic chain could give."""


def _read(slow_of_code, code, seen):
    reading = slow_of_code(code)
    if isinstance(reading, bool):
        slow = reading
    elif type(reading) is int and reading in (0, 1):
        slow = bool(reading)
    else:
        raise TrimError(f"SLOW at code {code} read {reading!r}, not 0 or 1")

    # slow codes must all sit below fast ones
    for other, other_slow in seen.items():
        if (other < code and slow and not other_slow) or (other > code and other_slow and not slow):
            raise TrimError(
                f"SLOW is not monotonic in the code: code {other} reads {int(other_slow)}, "
                f"code {code} reads {int(slow)}"
            )
    seen[code] = slow
    return slow


def search(slow_of_code, bits=5):
    """Return the preset code whose chain delay brackets one clock period from below.

    slow_of_code(code) runs one TRIM comparison at that code and returns SLOW
    (True when the chain's total delay is longer than one period). A higher code
    gives a faster chain, so SLOW reads 1 up to some code and 0 above it. The search
    sets the bits MSB first and makes at most bits + 1 comparisons. It raises
    TrimError when the readings cannot come from a monotonic chain.
    """
    if type(bits) is not int or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    top = (1 << bits) - 1
    seen = {}

    # successive approximation on the last slow code
    last_slow = 0
    for bit in reversed(range(bits)):
        trial = last_slow | (1 << bit)
        if _read(slow_of_code, trial, seen):
            last_slow = trial

    # Delay-free rule: we return the first code that does not read SLOW, the faster of
    # the two codes around one period, because the tester never sees a delay.
    if last_slow == top and seen.get(top):
        # every code reads slow, so the fastest is nearest; code 0 is read to check the table
        _read(slow_of_code, 0, seen)
        return top
    if last_slow == 0:
        # code 0 is the one code the approximation never reads
        return 1 if _read(slow_of_code, 0, seen) else 0

    # the spare comparison checks the slow end, where an aliased reading would show
    _read(slow_of_code, 0, seen)
    return last_slow + 1


def slow_from_delays(delays_ns, period_ns=32):
    """Return a slow_of_code function for a table of chain delay against code.

    The table lists the total chain delay in ns for codes 0, 1, 2 and so on. It must
    fall with the code, and every delay must lie below two periods, the range in
    which alternate launches keep SLOW monotonic.
    """
    if not period_ns > 0:
        raise ValueError(f"period must be positive, got {period_ns!r}")
    delays = [float(delay) for delay in delays_ns]
    if not delays:
        raise ValueError("the delay table is empty")
    for code, delay in enumerate(delays):
        if not math.isfinite(delay) or delay < 0:
            raise ValueError(f"delay at code {code} is {delay!r} ns")
        if delay >= 2 * period_ns:
            raise ValueError(
                f"delay at code {code} is {delay} ns, two periods or more, where SLOW is not monotonic"
            )
    for code in range(1, len(delays)):
        if delays[code] > delays[code - 1]:
            raise ValueError(
                f"delay rises from {delays[code - 1]} ns at code {code - 1} to {delays[code]} ns "
                f"at code {code}; a higher code must give a faster chain"
            )

    def slow_of_code(code):
        if not 0 <= code < len(delays):
            raise IndexError(f"code {code} is outside the table of {len(delays)} codes")
        return delays[code] > period_ns

    return slow_of_code
