import pytest

import numpy as np

from wavemem import wakeup

PERIOD = 32e-9


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


CYCLES = (8, 6, 7)
READY_S = (wakeup.rise(wakeup.ready_edge(*CYCLES)) + wakeup.PERIOD_NS / 2) * 1e-9


def fake_wake(results):
    """Stands in for wake(): each call returns the next code's (starts, spans, last edge)."""
    calls = iter(results)

    def wake(session, code, vdd, temperature, wake_cycles, ready_edge_index):
        assert ready_edge_index == wakeup.ready_edge(*CYCLES)
        return next(calls)
    return wake


def lock(final_pct):
    """Waves every period from EN + 0 ns, halving an error of 4 ns; wave 5 is the first within 0.5 %."""
    count = np.arange(30)
    starts = wakeup.ENABLE_NS * 1e-9 + count * PERIOD
    spans = PERIOD * (1 + final_pct / 100) + 4e-9 * 0.5 ** count
    return starts, spans, 40


@pytest.mark.parametrize("final_pct, shown", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_wakeup_ns_only_within_2_pct(monkeypatch, capsys, final_pct, shown):
    monkeypatch.setattr(wakeup, "search_code", lambda session, wake_cycles: 16)
    monkeypatch.setattr(wakeup, "wake", fake_wake([lock(final_pct)]))
    wakeup.wakeup_figures(None, 1.8, 27, CYCLES)
    found = printed(capsys)
    assert float(found["final_error_pct"]) == pytest.approx(final_pct, abs=1e-3)
    assert ("wakeup_ns" in found) is shown
    if shown:
        assert float(found["wakeup_ns"]) == pytest.approx(5 * 32)


def test_no_wakeup_ns_when_not_settled(monkeypatch, capsys):
    starts, spans, edge = lock(0.1)
    spans = spans + np.where(np.arange(len(spans)) % 2, 1, -1) * 0.01 * PERIOD
    monkeypatch.setattr(wakeup, "search_code", lambda session, wake_cycles: 16)
    monkeypatch.setattr(wakeup, "wake", fake_wake([(starts, spans, edge)]))
    wakeup.wakeup_figures(None, 1.8, 27, CYCLES)
    assert "wakeup_ns" not in printed(capsys)


def ends(errors_pct, before=(), after=()):
    """Waves from one code: some before READY, four after it, then more that must not count."""
    errors = [*before, *errors_pct, *after]
    starts = READY_S + (np.arange(len(errors)) - len(before) + 0.5) * PERIOD
    spans = PERIOD * (1 + np.array(errors) / 100)
    return starts, spans, 0


@pytest.mark.parametrize("position", range(4))
def test_ends_take_the_worst_of_the_first_four_waves_after_ready(monkeypatch, capsys, position):
    errors = [0.1, -0.2, 0.15, 0.05]
    errors[position] = -0.6
    monkeypatch.setattr(wakeup, "wake", fake_wake([ends(errors, before=[5.0], after=[3.0]),
                                                   ends([0.3, 0.2, -0.1, 0.1])]))
    wakeup.ends_figures(None, 1.8, 27, CYCLES)
    found = printed(capsys)
    assert float(found["lock_error_code0_signed_pct"]) == pytest.approx(-0.6)
    assert float(found["lock_error_code31_signed_pct"]) == pytest.approx(0.3)
    assert float(found["worst_lock_error_pct"]) == pytest.approx(0.6)


@pytest.mark.parametrize("order", [0, 1])
def test_ends_take_the_worse_code(monkeypatch, capsys, order):
    runs = [ends([0.2, 0.1, 0.0, -0.1]), ends([0.0, 0.9, 0.1, 0.0])]
    monkeypatch.setattr(wakeup, "wake", fake_wake(runs if order == 0 else runs[::-1]))
    wakeup.ends_figures(None, 1.8, 27, CYCLES)
    assert float(printed(capsys)["worst_lock_error_pct"]) == pytest.approx(0.9)


def test_ends_fail_with_fewer_than_four_waves_after_ready(monkeypatch):
    monkeypatch.setattr(wakeup, "wake", fake_wake([ends([0.1, 0.1, 0.1]), ends([0.1] * 4)]))
    with pytest.raises(wakeup.WakeupError):
        wakeup.ends_figures(None, 1.8, 27, CYCLES)
