# Servo step bench

The `servo_step` bench measures the two things that decide how fast and how safely the servo
locks: how quickly the starving bias follows a change of VCTL, and how much of a span error one
comparison removes. It runs two ngspice sessions from `wavemem/servo_step.py`, both at gear,
reltol 1e-4 and a 1 ns longest step.

## Starving bias settling

Two chains run on one clock with launches, references and write pulses on every edge, as in
ACQUIRE, each with VCTL at the code-16 level (0.613 VDDA) from a source through 50 ohm. Five
nanoseconds after the sixth clock edge, where a comparison would end, VCTL of the first chain
steps up by 5 mV. The difference of `vp` between the two chains removes the ripple of the edges
in flight. The bench prints the final change of `vp` (mean over the fifth and sixth periods
after the step), the fraction of it reached one period after the step, the time to 90 % of it
(on a 2 ns average, because the two chains' edges drift apart and leave spikes in the
difference), the span change of the wave in flight at the step and of the next wave as fractions
of the final span change, and the chain's delay sensitivity.

## Loop gain from a set step

Chain, servo and bias wake from code 16 with the sequencer's control waveforms, as in the
wake-up bench. Five nanoseconds after the fourth ACQUIRE edge, 20 fC is driven into VCTL in 1 ns,
which moves the span by about 2 to 3 %. The errors of the waves launched after the step are
taken against the mean span of the waves between READY and the step, and `loop_gain` is one
minus the mean ratio of successive errors over the first three errors above 0.15 %. The wave in
flight at the step is left out. This is the gain per comparison in the regime that acquires,
where each correction reaches only part of the wave in flight.

## Runs

Schematic, `servo_step` bench at tt (the time to 90 % was taken again from the same run's
waveform after the 2 ns average was added):

| Figure | tt |
|---|---|
| vp_change_mv (VCTL +5 mV) | -2.48 |
| vp_fraction_one_period | 0.863 |
| vp_settle_90_ns | 36.6 |
| span_fraction_in_flight | 0.795 |
| span_fraction_next_wave | 0.974 |
| delay_sensitivity_ns_per_v | -95.3 |
| step_error_pct (first wave after the step) | -2.13 |
| pre_step_drift_pct | 0.032 |
| step_ratios | 0.592, 0.492, 0.421 |
| loop_gain | 0.499 |
| CPU minutes, settling part and step part | 25.1 and 26.1 |

After the set step the spans read -2.08, -1.22, -0.58, -0.22 and 0.00 % against 32 ns, from a
baseline of +0.04 %. The ratios fall from 0.59 to 0.42, so the loop is not quite first order, and
the gain of 0.50 per comparison at tt lies below the 0.55 to 1.05 that the servo is to be centred
on. The project row `loop_gain` is therefore not in the configuration yet.

The change of `vp` follows a time constant of about 16 ns: 39 % after 8 ns, 63 % after 16 ns,
86 % after 32 ns and 95 % after 48 ns. A wave launched one period after the step carries 97 % of
the final span change.

The settling part alone took 25 CPU-minutes, because two chains with a launch on every edge
make about twice the time points of one, so a corner costs about 50 CPU-minutes and the bench
runs as `make servo_step`, outside CI. Its record at every corner (`doc/runs/servo_step.txt`)
gives a loop gain of 0.31 (ss_cold), 0.41 (sf_hot), 0.45 (fs_cold), 0.51 (tt) and 0.74
(ff_hot). At ff_hot the third ratio falls below zero, where the error has reached the wave-to-wave
scatter, and it is in the mean, so 0.74 overstates the gain there; the first two ratios alone
give 0.55.
