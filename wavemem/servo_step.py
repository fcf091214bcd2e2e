"""Servo step bench: the starving bias's settling after a VCTL step, and the loop gain from a set step."""

import os
import sys
from pathlib import Path

import numpy as np

from wavemem import wakeup
from wavemem.wakeup import PERIOD_NS, WakeupError, crossings, fall, rise

RELTOL = 1e-4
CODE = 16
CODE_LEVEL = 0.613
VCTL_STEP_V = 5e-3
STEP_EDGE = 6
SETTLING_PERIODS = 6
STEP_CHARGE_C = 20e-15
STEP_AFTER_READY = 4
WAVES_AFTER_STEP = 8
FLOOR_PCT = 0.15
RATIOS = 3


def settling_deck(reltol):
    wires = {name: " ".join(f"wr{index}_{name}" for index in range(34)) for name in ("a", "b")}
    loads = "\n".join(f"Cwr{index}_{name} wr{index}_{name} 0 20f" for name in ("a", "b") for index in range(34))
    step = rise(STEP_EDGE) + 5
    return f"""* servo step bench, part 1: two chains on one clock, one with a VCTL step
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.options klu method=gear reltol={reltol}

* supplies and clock
Vddd vddd 0 {{vdd}}
Vclk clk_src 0 PULSE(0 {{vdd}} {wakeup.FIRST_EDGE_NS}n 100p 100p 15.9n 32n)
Rclk clk_src clk_pin 50
xclk clk_pin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4

* launches and references on every edge, as in ACQUIRE
Ven en_src 0 PWL(0 0 2n 0 2.1n {{vdd}})
xlaunch en_src 0 0 vddd vddd launch_en sky130_fd_sc_hd__buf_2
xref en_src 0 0 vddd vddd ref_en sky130_fd_sc_hd__buf_2
xwrite en_src 0 0 vddd vddd wr_en sky130_fd_sc_hd__buf_2

* VCTL at the code-16 level, stepped in chain a just after a comparison would end
Vstep vstep_src 0 PWL(0 {{{CODE_LEVEL}*vdd}} {step}n {{{CODE_LEVEL}*vdd}} {step + 0.1}n {{{CODE_LEVEL}*vdd + {VCTL_STEP_V}}})
Rstep vstep_src vctl_a 50
Vhold vhold_src 0 {{{CODE_LEVEL}*vdd}}
Rhold vhold_src vctl_b 50

* chains, each with its write lines and its detector pins
xa vddd 0 clk launch_en ref_en wr_en vctl_a ref_a tap_a {wires['a']} chain
xb vddd 0 clk launch_en ref_en wr_en vctl_b ref_b tap_b {wires['b']} chain
{loads}
Cref_a ref_a 0 10f
Ctap_a tap_a 0 10f
Cref_b ref_b 0 10f
Ctap_b tap_b 0 10f

.control
set num_threads=1
save v(xa.vp) v(xb.vp) v(xa.tap4) v(xa.tap36) v(xb.tap4) v(xb.tap36)
.endc
.end
"""


def period_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise WakeupError(f"too few points from {start / 1e-9:.1f} to {stop / 1e-9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def bias_settling(time, difference, step):
    """Fraction of the final vp change reached one period after the step, and the time to 90 %.

    The difference of vp between the stepped chain and its twin removes the ripple of the edges in
    flight. The final change is the mean over the last two periods of the run, and the level one
    period after the step is the mean over the 2 ns around it.
    """
    period = PERIOD_NS * 1e-9
    final = period_mean(time, difference, step + (SETTLING_PERIODS - 2) * period, step + SETTLING_PERIODS * period)
    if abs(final) < 1e-5:
        raise WakeupError("vp did not follow the VCTL step")
    one_period = period_mean(time, difference, step + period - 1e-9, step + period + 1e-9)
    # Time to 90 %: the last moment at which the change, averaged over 2 ns, is below 90 % of its
    # final value. The average keeps out the spikes where the two chains' edges are not aligned.
    grid = np.arange(step, time[-1], 0.1e-9)
    window = 20
    smooth = np.convolve(np.interp(grid, time, difference), np.ones(window) / window, mode="valid")
    centres = grid[window // 2:window // 2 + smooth.size]
    below = np.nonzero(smooth / final < 0.9)[0]
    if below.size == 0 or below[-1] + 1 >= smooth.size:
        raise WakeupError("vp never held 90 % of its final change")
    return one_period / final, float(centres[below[-1] + 1] - step), final


def span_fractions(starts_a, spans_a, starts_b, spans_b, step):
    """The change of span in the stepped chain against its twin, per wave, as fractions of the final change."""
    count = min(len(spans_a), len(spans_b))
    if count < 6 or np.max(np.abs(starts_a[:count] - starts_b[:count])) > 2e-9:
        raise WakeupError("the two chains' waves do not pair")
    change = np.asarray(spans_a[:count]) - np.asarray(spans_b[:count])
    final = float(np.mean(change[-2:]))
    if abs(final) < 1e-12:
        raise WakeupError("the span did not follow the VCTL step")
    starts = np.asarray(starts_a[:count])
    # the wave in flight at the step, then the first wave launched after it
    in_flight = np.nonzero(starts < step)[0]
    if in_flight.size == 0 or in_flight[-1] + 1 >= count:
        raise WakeupError("no wave around the step")
    index = in_flight[-1]
    return change[index] / final, change[index + 1] / final, final


def settling_figures(folder, reltol, vdd):
    session = wakeup.Session(folder, settling_deck(reltol), name="settling")
    try:
        step = (rise(STEP_EDGE) + 5) * 1e-9
        session.command("delete all", f"tran 0.1n {(step + SETTLING_PERIODS * PERIOD_NS * 1e-9) / 1e-9:.3f}n 0 1n")
        session.command("wrdata settling.txt v(xa.vp) v(xb.vp) v(xa.tap4) v(xa.tap36) v(xb.tap4) v(xb.tap36)")
        data = np.loadtxt(Path(folder) / "settling.txt")
    finally:
        session.close()
    if data.ndim != 2 or data.shape[1] < 12:
        raise WakeupError("settling.txt does not hold the six saved signals")
    time = data[:, 0]
    fraction, settle, final_vp = bias_settling(time, data[:, 1] - data[:, 3], step)
    waves = {}
    for name, first, last in (("a", 5, 7), ("b", 9, 11)):
        waves[name] = wakeup.wave_delays(crossings(time, data[:, first], vdd / 2),
                                         crossings(time, data[:, last], vdd / 2))
    in_flight, first_wave, final_span = span_fractions(*waves["a"], *waves["b"], step)
    print(f"vp_change_mv = {final_vp * 1e3:.4g}")
    print(f"vp_fraction_one_period = {fraction:.4g}")
    print(f"vp_settle_90_ns = {settle / 1e-9:.4g}")
    print(f"span_fraction_in_flight = {in_flight:.4g}")
    print(f"span_fraction_next_wave = {first_wave:.4g}")
    print(f"delay_sensitivity_ns_per_v = {final_span / 1e-9 / VCTL_STEP_V:.4g}")


def step_deck(cycles, step_time_ns):
    text = wakeup.deck(*cycles, CODE)
    current = STEP_CHARGE_C / 1e-9
    source = (f"* set step: {STEP_CHARGE_C / 1e-15:.0f} fC into the loop capacitor just after a comparison\n"
              f"Istep 0 vctl PWL(0 0 {step_time_ns}n 0 {step_time_ns + 0.1}n {current:.4g} "
              f"{step_time_ns + 1.1}n {current:.4g} {step_time_ns + 1.2}n 0)\n\n")
    return text.replace(".control\n", source + ".control\n", 1)


def step_gain(starts, delays, step, ready):
    """Loop gain per comparison from the set step: one minus the mean ratio of successive span errors.

    Errors are taken against the mean span of the waves launched after READY that reached tap 36
    before the step, and the first RATIOS ratios whose earlier error stands above FLOOR_PCT are
    used, from the first wave launched after the step. The wave in flight at the step is left out.
    """
    starts, delays = np.asarray(starts), np.asarray(delays)
    before = delays[(starts > ready) & (starts + delays < step)]
    if before.size < 3:
        raise WakeupError("fewer than three waves between READY and the step")
    baseline = float(np.mean(before))
    after = delays[starts > step]
    if after.size < RATIOS + 2:
        raise WakeupError("too few waves after the step")
    errors = after - baseline
    floor = baseline * FLOOR_PCT / 100
    ratios = [errors[k + 1] / errors[k] for k in range(len(errors) - 1) if abs(errors[k]) > floor][:RATIOS]
    if len(ratios) < 2:
        raise WakeupError("the set step left fewer than two errors above the floor")
    drift = float(np.ptp(before) / baseline * 100)
    return 1 - float(np.mean(ratios)), errors[0] / baseline * 100, drift, [float(r) for r in ratios]


def step_figures(folder, reltol, vdd, temperature):
    cycles = wakeup.sequencer_cycles()
    ready_index = wakeup.ready_edge(*cycles)
    step_edge = ready_index + STEP_AFTER_READY
    step_time = rise(step_edge) + 5
    session = wakeup.Session(folder, step_deck(cycles, step_time), name="step")
    try:
        session.command(f"alterparam vdd={vdd}", "alterparam trim=0", f"alterparam code={CODE}", "reset",
                        f"option temp={temperature}")
        wakeup.set_code(session, CODE, vdd)
        session.run_until(fall(step_edge + WAVES_AFTER_STEP), first=True, reltol=reltol)
        starts, delays = wakeup.spans(session, vdd, rise(cycles[0] + wakeup.WAKE_EDGE + 1))
    finally:
        session.close()
    gain, first_error, drift, ratios = step_gain(starts, delays, step_time * 1e-9,
                                                 (rise(ready_index) + PERIOD_NS / 2) * 1e-9)
    print(f"step_error_pct = {first_error:.4g}")
    print(f"pre_step_drift_pct = {drift:.4g}")
    print("step_ratios = " + " ".join(f"{ratio:.4g}" for ratio in ratios))
    print(f"loop_gain = {gain:.4g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    reltol = float(argv[0]) if argv else RELTOL
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        settling_figures(folder, reltol, vdd)
        step_figures(folder, reltol, vdd, temperature)
    except (WakeupError, KeyError, OSError, ValueError) as error:
        print(f"servo_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
