# Phase margin took the last level, not the worst

The stability testbench keeps the worst phase margin over its loop of operating points. Its
first form assigned the running minimum inside the loop, after an `ac` analysis.

Cause: ngspice's `let` writes into the current plot, and every `ac` run opens a new plot, so the
next comparison read the starting value again from the `const` plot. The printed figure would
have been the margin of the last level (75 degrees at tt) instead of the worst one (68 degrees,
the reset configuration).

Fix: the value is copied into a shell variable, `setplot const` is selected, and the minimum is
assigned there, for the readout amplifier and the output buffer alike.
