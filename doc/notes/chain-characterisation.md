# Chain characterisation

## Stage

Each `delay_stage` is two current-starved inverters followed by a two-inverter tap buffer. The starving NMOS (0.6/2) takes its gate from VCTL. The starving PMOS (4/2) takes its gate from `vp`, which a replica of one starving NMOS sets through a diode of the starving PMOS size, so both edges of the wave follow VCTL and the rising and falling waves travel at nearly the same speed. The switching devices are 1/0.15 and 2/0.15.

The tap buffer gives two outputs. `tapb` comes from a fast first inverter and `tap` from a second inverter with a weak 0.42/0.45 pull-up. The pulse gate of cell i is a NAND3 of tap i+1, tapb i+4 and WR_EN, followed by an inv_2 driver, so WRi rises with tap i+1 and falls with tap i+4. The chain has 37 stages and a matched reference path (doc/notes/chain-tap36-lock.md). Because the turn-off input comes from `tapb`, cell i opens 0.2 to 0.3 ns before cell i+3 closes.

We lock the rising edge only. On a falling wave tap i+1 falls before tapb i+4 rises, so the NAND never sees both inputs high and no pulse is made.

## First chain (tap 32 lock, 36 stages)

The tables of the first chain (VCTL staircase, delay from `gclk` to tap 32) and its first lock
runs are in the history of this file. Its lock points spread over 0.594 to 0.640 of VDDA, which
set the preset string: 0.582 to 0.654 of VDDA, code 16 at 0.619, 31 steps of 2.3 mV per volt of
supply, powered only while EN and PRESET_EN are both high (142 uA at tt during the 256 ns
preset), with a source resistance of 5.4 to 8.0 kohm at tt over the codes.

## Present chain

The lock points of the 37-stage chain and the delays at codes 0, 16 and 31 are in
doc/notes/chain-tap36-lock.md: 0.585 to 0.635 of VDDA, code 16 at 0.84 to 1.14 periods, the
ends at about 0.63 to 1.7 periods. The string now spans 0.558 to 0.663 of VDDA
(doc/notes/servo-preset-resistance.md).

## Lock, earlier cut

`benches/chain_lock.sp` runs the chain and the servo from code 16 with the control pins from
piecewise-linear sources through kit buffers, as the sequencer drives them: 8 cycles of preset,
24 LOCK cycles with launches on alternate edges, then a launch on every edge. It prints the span
of tap 4 to tap 36 (`span_ns`, `lock_error_pct` over the last four waves), the loop gain over
the first three comparisons, the preset error of the first wave, the sampling instants of the
last three waves against a grid of 1 ns (`instant_rms_ps`, with the wrap step), `inflight_ps`
and the chain power.

One run at tt was made on an earlier cut (four replica branches on `vp` and no capacitor, tap 36
loaded by the detector directly, one replica current in the pump, about 9.4 uA): span 32.24 ns
(0.75%), loop gain 0.29 (ratios 0.74, 0.70, 0.68), instant spread 18.7 ps rms with a wrap step
of 972 ps against a mean step of 1001 ps, chain power 0.227 mW, 30 CPU minutes. Most of its
0.24 ns of span error was the difference between the loads of tap 4 (a NAND3 input) and tap 36
(the detector, through the wire), which the present buffers remove; most of its instant spread
was the bias disturbance of doc/notes/chain-bias-stiffness.md.
