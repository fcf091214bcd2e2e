"""Tests of the preset code search."""

import math

import pytest

from wavemem.trim import TrimError, search, slow_from_delays

PERIOD = 32.0


def counted(slow_of_code):
    calls = []

    def wrapper(code):
        calls.append(code)
        return slow_of_code(code)

    return wrapper, calls


def nearest_code(delays, period=PERIOD):
    return min(range(len(delays)), key=lambda code: abs(delays[code] - period))


def linear(first, last, codes=32):
    return [first + (last - first) * code / (codes - 1) for code in range(codes)]


def geometric(first, last, codes=32):
    return [first * (last / first) ** (code / (codes - 1)) for code in range(codes)]


def every_edge_reading(delays, period=PERIOD):
    # a launch on every edge sees the delay modulo one period
    return lambda code: (delays[code] % period) < period / 2


# tables with codes below half a period and above one and a half


def test_linear_table_over_two_periods_gives_nearest_code():
    delays = linear(62.0, 12.0)
    assert delays[0] > 1.5 * PERIOD and delays[-1] < 0.5 * PERIOD
    slow, calls = counted(slow_from_delays(delays))
    code = search(slow)
    assert code == nearest_code(delays) == 19
    assert len(calls) <= 6


def test_table_down_to_zero_delay():
    delays = linear(63.5, 0.0)
    code = search(slow_from_delays(delays))
    assert delays[code] <= PERIOD < delays[code - 1]
    assert code == 16


def test_rule_takes_the_fast_neighbour_even_when_the_slow_one_is_nearer():
    # 32.2 ns at code 12 and 30.5 ns at code 13: the search cannot see which is closer
    delays = geometric(60.0, 12.0)
    assert nearest_code(delays) == 12
    code = search(slow_from_delays(delays))
    assert code == 13
    assert delays[code] <= PERIOD < delays[code - 1]


@pytest.mark.parametrize("slow_codes", range(33))
def test_every_boundary_position(slow_codes):
    slow, calls = counted(lambda code: code < slow_codes)
    code = search(slow)
    assert code == min(slow_codes, 31)
    assert len(calls) <= 6
    assert all(0 <= call <= 31 for call in calls)


def test_other_widths_and_period():
    delays = linear(70.0, 20.0, codes=8)
    code = search(slow_from_delays(delays, period_ns=40.0), bits=3)
    assert code == 5
    assert delays[5] <= 40.0 < delays[4]


# ends of the range


def test_every_code_fast_gives_code_0():
    delays = linear(31.0, 8.0)
    slow, calls = counted(slow_from_delays(delays))
    assert search(slow) == 0 == nearest_code(delays)
    assert len(calls) == 6


def test_every_code_slow_gives_code_31():
    delays = linear(63.0, 33.0)
    slow, calls = counted(slow_from_delays(delays))
    assert search(slow) == 31 == nearest_code(delays)
    assert len(calls) == 6


def test_only_code_0_slow_gives_code_1():
    delays = [33.0] + linear(31.0, 10.0, codes=31)
    assert search(slow_from_delays(delays)) == 1


# tables that must be refused


def test_rising_table_is_refused():
    with pytest.raises(ValueError, match="faster chain"):
        slow_from_delays(linear(12.0, 62.0))


def test_rising_slow_readings_raise():
    delays = linear(12.0, 62.0)
    with pytest.raises(TrimError, match="not monotonic"):
        search(lambda code: delays[code] > PERIOD)


def test_table_at_two_periods_is_refused():
    with pytest.raises(ValueError, match="two periods"):
        slow_from_delays(linear(70.0, 12.0))


@pytest.mark.parametrize("table", [[], [30.0, -1.0], [40.0, math.nan], [40.0, math.inf]])
def test_bad_tables_are_refused(table):
    with pytest.raises(ValueError):
        slow_from_delays(table)


# garbled readings


def test_launch_on_every_edge_is_caught():
    delays = linear(62.0, 12.0)
    with pytest.raises(TrimError, match="not monotonic"):
        search(every_edge_reading(delays))


def test_slow_end_reading_fast_is_caught():
    with pytest.raises(TrimError, match="not monotonic"):
        search(lambda code: 0 < code < 20)


@pytest.mark.parametrize("reading", [None, 2, "1", 0.5])
def test_reading_that_is_not_a_flag_raises(reading):
    with pytest.raises(TrimError, match="not 0 or 1"):
        search(lambda code: reading)


def test_code_outside_the_table_raises():
    with pytest.raises(IndexError):
        search(slow_from_delays(linear(62.0, 12.0)), bits=6)


@pytest.mark.parametrize("bits", [0, -1, 2.0, None])
def test_bad_width_raises(bits):
    with pytest.raises(ValueError):
        search(lambda code: False, bits=bits)
