# Servo runs crawled at picosecond steps

## Seen

The first runs of `benches/servo_offset.sp` with the pump's hold buffer took minutes for a few
nanoseconds: from the moment EN rose, and again some comparisons later, the step fell to a few
picoseconds while every node was quiet.

## Causes

1. While VCTL is at 0 V the buffer and the pump have no current (every one is a replica of the
   starving NMOS), so HOLD and the pump's nodes floated, set only by junction leakage, and the
   EN edge kicked them. A 1 Tohm resistor from HOLD to ground alone made the run fast, so the
   floating node was the trouble.
2. After that, the trapezoidal rule still rang on the quiet pump nodes after some comparisons.

## Fixes

1. An NMOS ties HOLD to VCTL while EN is low (VCTL is then discharged), so HOLD starts at VCTL
   and never floats. Tying it during the preset as well, as first tried, put the buffer's output
   against the string through the tie and pulled VCTL about 100 mV off the preset.
2. The servo deck runs with gear (and reltol 1e-5 for its accuracy); it takes about 2.5 CPU
   minutes a corner. The lock bench uses gear as well.
