# Worst-case figures kept only the last operating point

The stability testbench keeps the worst phase margin over its loop of operating points. Its
first form assigned the running minimum inside the loop, after an `ac` analysis.

Cause: ngspice's `let` writes into the current plot, and every `ac` run opens a new plot, so the
next comparison read the starting value again from the `const` plot. The printed figure would
have been the margin of the last level (75 degrees at tt) instead of the worst one (68 degrees,
the reset configuration).

Fix: the value is copied into a shell variable, `setplot const` is selected, and the minimum is
assigned there, for the readout amplifier and the output buffer alike. The levels testbench
kept its saturation margin, bus-switch resistance, output levels and gains the same way and got
the same fix; at tt its figures did not move, because the worst margin fell on the last level.
