# Pattern bench never left ACQUIRE

## Seen

The whole-macro pattern runs took over 60 CPU-minutes and never got to their measures. A run
that saved the control lines from 1150 to 1500 ns showed the chain launching on every edge, the
input gate on and VALID low all the time: the macro stayed in ACQUIRE to the end of the run.

## Cause

The STOP pulse (1075 to 1170 ns) was placed for a shorter LOCK. With 8 WAKE and 24 LOCK cycles
READY rises on the edge at 1120 ns, and the sequencer takes STOP only on the third edge of
ACQUIRE (1216 ns), after the pulse had ended. The chain then ran for the whole 4.3 us, and the
readout never started.

When the runs were made to reach their measures, two faults of the control script showed. A
`meas ... TRIG ... VAL=v(half)` is rejected, because a TRIG or TARG level must be a number, and
`$&span$name` reads the vector `span` followed by the variable, not the vector `span0`.

## Fix

STOP was made one clock cycle wide around the third ACQUIRE edge (1216 ns with that LOCK), and
the ramp, the sine and the end of the run followed it. The levels are taken from a scalar
(`half_level`), and each value is copied into a plain vector before it is written. With the
two-part LOCK of 13 cycles the same edge falls at 864 ns, and the sequencer now also keeps a STOP
seen on the first two ACQUIRE edges, so the bench's STOP spans 848 to 880 ns.
