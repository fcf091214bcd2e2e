# The captured wave's span at ff_hot

## Seen

With the two-part LOCK the pattern bench measures the tap-4 to tap-36 span of the three ACQUIRE
waves. In the CI run of 3e7f3bb (schematic) the two waves before the captured one span 32.009
and 32.005 ns at ff_hot, and the captured wave 32.054 ns (+0.17 %). At fs_cold the captured wave
is 31.988 ns against 32.009 and 32.015 ns before it. The instant spread follows: 15.6 ps at
ff_hot and 13.1 ps at fs_cold, against 7.1 to 9.4 ps at the other corners, and the row
(10 ps) is missed at those two corners.

## What it is not

It is not the loop still settling. The waves before the captured one are within 0.03 % at
both corners, and `make servo_step` reads the highest loop gain of the five corners at ff_hot.

## Suspected cause

The captured wave is the last one launched: STOP is taken on its launch edge, so no wave follows
it down the chain. Every earlier wave runs its last stages while the next wave's first stages
draw from the same starving bias, and the captured wave runs them alone. The next run is a
chain-and-servo bench that launches one more wave after the captured one without writing it,
against the present sequence, at ff_hot. The fix, if that is the cause, is a launch after STOP
whose write pulses are held off, so the captured wave sees the same load as every other.
