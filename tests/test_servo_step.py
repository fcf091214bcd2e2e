import numpy as np
import pytest

from wavemem import servo_step
from wavemem.wakeup import WakeupError


def first_order(tau, step=200e-9, final=-4e-3, stop=500e-9):
    time = np.linspace(0, stop, 50001)
    difference = np.where(time > step, final * (1 - np.exp(-(time - step) / tau)), 0.0)
    return time, difference, step


def window_final(tau, final=-4e-3):
    # the mean over periods 4 to 6 after the step, which the bench takes as the final change
    return final * (1 - tau / 64e-9 * (np.exp(-128e-9 / tau) - np.exp(-192e-9 / tau)))


def test_bias_settling_of_a_known_time_constant():
    fraction, settle, final = servo_step.bias_settling(*first_order(20e-9))
    assert fraction == pytest.approx(1 - np.exp(-32 / 20), abs=2e-3)
    assert settle == pytest.approx(20e-9 * np.log(10), rel=1e-2)
    assert final == pytest.approx(-4e-3, rel=1e-3)


def test_bias_settling_sees_a_slower_bias_and_either_sign():
    slow, slow_settle, _ = servo_step.bias_settling(*first_order(40e-9))
    rising, rising_settle, _ = servo_step.bias_settling(*first_order(40e-9, final=3e-3))
    expected = -4e-3 * (1 - np.exp(-32 / 40)) / window_final(40e-9)
    assert slow == pytest.approx(expected, abs=2e-3)
    assert slow < 0.6
    assert rising == pytest.approx(slow, abs=1e-3)
    assert slow_settle == pytest.approx(rising_settle, rel=1e-3)
    level = 0.9 * window_final(40e-9) / -4e-3
    assert slow_settle == pytest.approx(-40e-9 * np.log(1 - level), rel=1e-2)


def test_spikes_of_unaligned_edges_do_not_hold_back_the_settling_time():
    time, difference, step = first_order(20e-9)
    # 0.2 ns spikes of half the change every 16 ns, as where the two chains' edges differ
    spikes = (((time - step) % 16e-9) < 0.2e-9) & (time > step)
    _, settle, _ = servo_step.bias_settling(time, difference - 2e-3 * spikes, step)
    assert settle == pytest.approx(20e-9 * np.log(10), rel=0.05)


def test_bias_that_does_not_move_fails():
    time, difference, step = first_order(20e-9, final=0.0)
    with pytest.raises(WakeupError):
        servo_step.bias_settling(time, difference, step)


def test_span_fractions_pick_the_waves_around_the_step():
    starts = 20e-9 + np.arange(10) * 32e-9
    twin = np.full(10, 32e-9)
    change = np.array([0, 0, 0, 0, 0.3, 0.8, 1.0, 1.0, 1.0, 1.0]) * 0.5e-9
    in_flight, next_wave, final = servo_step.span_fractions(starts, twin + change, starts, twin, 150e-9)
    assert in_flight == pytest.approx(0.3)
    assert next_wave == pytest.approx(0.8)
    assert final == pytest.approx(0.5e-9)
    with pytest.raises(WakeupError):
        servo_step.span_fractions(starts, twin + change, starts + 5e-9, twin, 150e-9)


def lock_after_step(gain, step_error=0.03, waves_before=4, waves_after=8, offset=0.0):
    period = 32e-9
    starts = np.arange(waves_before + waves_after) * period
    errors = np.zeros(starts.size)
    errors[waves_before:] = step_error * (1 - gain) ** np.arange(waves_after)
    return starts, period * (1 + offset + errors), starts[waves_before] - period / 2, -period


def test_step_gain_of_a_geometric_response():
    for gain in (0.3, 0.6, 1.4):
        measured, first, drift, ratios = servo_step.step_gain(*lock_after_step(gain))
        assert measured == pytest.approx(gain, abs=1e-6)
        assert first == pytest.approx(3.0, rel=1e-6)
        assert drift == pytest.approx(0.0, abs=1e-9)
        assert len(ratios) == servo_step.RATIOS


def test_step_gain_ignores_a_static_offset_and_the_sign_of_the_step():
    measured, first, _, _ = servo_step.step_gain(*lock_after_step(0.5, step_error=-0.02, offset=0.004))
    assert measured == pytest.approx(0.5, abs=1e-6)
    assert first == pytest.approx(-2.0, rel=1e-2)


def test_step_gain_stops_at_the_floor():
    # a gain of 0.9 takes 3 % below 0.15 % after two comparisons, so only two ratios count
    measured, _, _, ratios = servo_step.step_gain(*lock_after_step(0.9))
    assert len(ratios) == 2
    assert measured == pytest.approx(0.9, abs=1e-6)
    with pytest.raises(WakeupError):
        servo_step.step_gain(*lock_after_step(0.99))


def test_wave_in_flight_at_the_step_is_left_out():
    starts, delays, step, ready = lock_after_step(0.5)
    # a wave that leaves just before the step and is half stepped counts neither before nor after
    delays = delays.copy()
    delays[3] *= 1.015
    step = starts[3] + 1e-9
    measured, first, drift, _ = servo_step.step_gain(starts, delays, step, ready)
    assert measured == pytest.approx(0.5, abs=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_step_gain_needs_waves_before_the_step():
    starts, delays, step, ready = lock_after_step(0.5, waves_before=2)
    with pytest.raises(WakeupError):
        servo_step.step_gain(starts, delays, step, ready)
