# Chain locked at tap 36 against a matched reference

## Why

The first chain locked tap 32 against the reference clock taken after its gate and one dummy
stage. The sampling taps (cell i closes at tap i + 4, tapb of that stage through its pulse gate)
then did not span one period: the wrap step from cell 31 to the next wave's cell 0 was about
80 ps longer than the others, and tap 32 carried the detector's load while its neighbours
carried gate inputs.

## What the chain is now

- 37 stages. The servo compares tap 36 of a wave with the reference edge one period later,
  taken after a copy of the launch clock gate (`rgclk`) and four dummy stages. The gates and
  stages 1 to 4 are in both paths, so at lock OUT36 - OUT4 equals one period: the sampling taps
  4 to 35 span it, and cell 0 of the next wave closes one stage after cell 31. Stage 37 loads
  stage 36, and a fifth dummy stage loads dummy stage 4, as stage 5 loads stage 4.
- Every tap and tapb carries a NAND3 input with its other inputs high (a pulse gate where one is
  used, a dummy elsewhere). Tap 36 and reference tap 4 each drive a NAND3 A input like every
  other tap; an inverter behind it drives the wire (20 ohm, 5 fF) to the detector, the same for
  both. The detector itself gives REF and TAP the same two flip-flop clock pins.
- Node names: `gclk` (gated launch), `tap1` to `tap37`, `tapb1` to `tapb37`, `out1` to `out37`,
  `rgclk`, `rtap1` to `rtap5`. Probe `v(xchain.tap4)` and `v(xchain.tap36)` for the span of a
  wave. The port TAP is the buffered copy of tap 36 at the detector, about 0.1 ns later than tap
  36, so a span taken to the net on the TAP port reads that much long.
- The port lists are unchanged in position: `chain VDDD VSS CLK LAUNCH_EN REF_EN WR_EN VCTL REF
  TAP WR0..WR31` and `servo VDDA VDDD VSS EN TAP REF DET_RST PRESET_EN P0..P4 VCTL SLOW`.

## Lock point

The chain alone with VCTL from a source (gear, 50 ps step limit), span of tap 4 to tap 36 of a
wave launched alone, in ns:

| VCTL (V) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| 1.00 | 41.06 | 43.80 | 48.59 | 35.47 | 45.54 |
| 1.06 | 31.62 | 34.48 | 37.72 | 29.25 | 34.05 |
| 1.12 | 25.48 | 28.63 | 30.27 | 24.99 | 27.11 |
| 1.18 | 21.44 | 24.73 | 25.04 | 22.01 | 22.76 |

Interpolated, the span is 32 ns at VCTL = 1.058, 1.085, 1.106, 1.034 and 1.078 V, that is 0.588,
0.635, 0.585, 0.604 and 0.630 of VDDA: the same spread as the first chain, about 0.008 of VDDA
lower. The preset string now spans 0.558 to 0.663 of VDDA with code 16 at 0.613
(doc/notes/servo-preset-resistance.md). From this table code 16 gives about 27.2, 36.3, 27.0,
30.5 and 36.4 ns at tt, ss_cold, ff_hot, sf_hot and fs_cold, 0.84 to 1.14 periods. Code 0 lies
below the table at the cold corners; extrapolated it gives at most about 1.7 periods (fs_cold),
and code 31 at least about 0.63 periods (ff_hot), inside the 0.5 to 2 periods that alternate
launches capture.
