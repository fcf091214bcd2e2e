import numpy as np
import pytest

from wavemem import wakeup


def test_crossings_of_a_known_ramp():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert wakeup.crossings(times, values, 0.9) == pytest.approx([0.9, 3.4])


def test_falling_edges_are_not_crossings():
    times = np.linspace(0, 1, 11)
    assert wakeup.crossings(times, 1 - times, 0.5).size == 0


def test_garbled_waveform_fails():
    with pytest.raises(wakeup.WakeupError):
        wakeup.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_waveform("/nonexistent/waveform.txt")


def test_waves_pair_in_order_even_beyond_one_period():
    launches = np.arange(8) * 32e-9
    arrivals = launches + 40e-9
    _, delays = wakeup.wave_delays(launches, arrivals)
    assert delays == pytest.approx(np.full(8, 40e-9))
    with pytest.raises(wakeup.WakeupError):
        wakeup.wave_delays(launches[:3], arrivals[:5])


def lock_run(first_error, gain, waves=30, spacing=64e-9, start=10e-9):
    launches = 384e-9 + np.arange(waves) * spacing
    errors = first_error * (1 - gain) ** np.arange(waves)
    return launches, 32e-9 * (1 + errors), start


def test_settle_time_of_a_geometric_lock():
    launches, delays, start = lock_run(0.07, 0.25)
    settle, final = wakeup.settle_time(launches, delays, start)
    # 7% falls below 0.5% after 10 comparisons at a gain of 0.25
    assert settle == pytest.approx(launches[10] - start)
    assert final == pytest.approx(32e-9, rel=1e-3)


def test_settle_time_fails_when_still_moving():
    launches, delays, start = lock_run(0.07, 0.02, waves=12)
    with pytest.raises(wakeup.WakeupError):
        wakeup.settle_time(launches, delays, start)


def test_loop_gain_sign_and_size():
    assert wakeup.loop_gain(lock_run(0.07, 0.25)[1]) == pytest.approx(0.25, abs=0.005)
    assert wakeup.loop_gain(lock_run(-0.07, 0.4)[1]) == pytest.approx(0.4, abs=0.005)
    assert wakeup.loop_gain(lock_run(0.07, 1.5)[1]) == pytest.approx(1.5, abs=0.005)


def test_loop_gain_ignores_a_static_offset():
    _, delays, _ = lock_run(0.01, 0.3)
    # a close trim and a final span 0.5% long still read the loop's own gain
    assert wakeup.loop_gain(delays * 1.005) == pytest.approx(0.3, abs=0.005)
    assert wakeup.loop_gain(delays * 0.995) == pytest.approx(0.3, abs=0.005)


def test_cycle_counts_come_from_the_sequencer(tmp_path):
    assert wakeup.sequencer_cycles() == (8, 6, 7)
    source = tmp_path / "sequencer.sv"
    source.write_text("localparam int WAKE_CYCLES = 4;\nlocalparam int COARSE_CYCLES = 6;\n")
    with pytest.raises(wakeup.WakeupError, match="FINE_CYCLES"):
        wakeup.sequencer_cycles(source)
    source.write_text("localparam int WAKE_CYCLES = 4;\nlocalparam int WAKE_CYCLES = 5;\n"
                      "localparam int COARSE_CYCLES = 2;\nlocalparam int FINE_CYCLES = 3;\n")
    with pytest.raises(wakeup.WakeupError, match="WAKE_CYCLES"):
        wakeup.sequencer_cycles(source)
    source.write_text("localparam int FINE_CYCLES = 3;\nlocalparam int COARSE_CYCLES = 2;\n"
                      "localparam int WAKE_CYCLES = 5;\n")
    assert wakeup.sequencer_cycles(source) == (5, 2, 3)


def test_control_waveforms_follow_the_sequencer_order():
    controls = wakeup.control_waveforms(8, 6, 7)
    # preset from the falling edge after WAKE is entered until the falling edge after LOCK is entered
    assert controls["preset_en"] == [(wakeup.fall(2), "vdd"), (wakeup.fall(10), "vdd*trim")]
    launch = controls["launch_en"]
    assert launch[0] == (wakeup.rise(10), "vdd")
    assert launch[1] == (wakeup.rise(11), "0")
    # coarse launches on alternate edges, then every edge unless TRIM holds the servo open
    assert [level for _, level in launch[:8]] == ["vdd", "0", "vdd", "0", "vdd", "0", "vdd", "vdd*(1-trim)"]
    assert launch[7][0] == pytest.approx(wakeup.rise(17))
    assert all(level in ("vdd", "vdd*(1-trim)") for _, level in launch[6:])
    reference = controls["ref_en"]
    assert all(ref[0] == pytest.approx(own[0] + 32) and ref[1] == own[1] for own, ref in zip(launch, reference))
    # the detector is released on the falling edge after the first launch
    assert controls["det_rst"] == [(wakeup.fall(11), "0")]
    assert wakeup.ready_edge(8, 6, 7) == 23


def test_waves_after_ready_leave_after_its_edge():
    starts = (wakeup.rise(np.arange(18, 30)) + 4.0) * 1e-9
    delays = np.full(starts.size, 32e-9) * (1 + 0.01 * np.arange(starts.size))
    chosen, chosen_delays = wakeup.after_ready(starts, delays, 23)
    # the wave launched on the READY edge itself belongs to LOCK
    assert chosen[0] == pytest.approx((wakeup.rise(24) + 4.0) * 1e-9)
    assert chosen.size == 6
    assert chosen_delays[0] == pytest.approx(delays[6])


def test_in_band_needs_four_still_waves():
    still = 32e-9 * np.array([1.05, 1.0, 1.0004, 0.9998, 1.0001, 1.0])
    assert wakeup.in_band(still)
    # a wave 0.3 % off among the last four is still moving, whichever it is
    for position in range(-4, 0):
        moving = still.copy()
        moving[position] *= 1.003
        assert not wakeup.in_band(moving)
    assert not wakeup.in_band(still[-3:])


def test_probes_read_slow_once_per_two_launches():
    edges = wakeup.probe_edges(8, 3)
    assert edges == [12, 16, 20]
    assert wakeup.fall(edges[0]) == pytest.approx(416.0)


def test_pwl_holds_each_level_until_the_next_step():
    text = wakeup.pwl([(10.0, "vdd"), (20.0, "0")], initial="0")
    assert text == "PWL(0 {0} 10.25n {0} 10.35n {vdd} 20.25n {vdd} 20.35n {0})"
