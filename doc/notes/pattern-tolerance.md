# Pattern bench read the capture through its own time-step error

At reltol 1e-3 with `set xtrtol=7` the pattern bench read the readback error at tt as 2.27 mV,
over the 2 mV of its row, and the sampling instants scattered by about 15 ps from one cell to the
next. A run of the same deck at reltol 1e-4, trtol 1, the trapezoidal rule and a 0.5 ns longest
step read 1.23 mV, and its instants lie on a smooth line whose slope is the span error of the
captured wave.

Cause: the truncation tolerance that xtrtol relaxes lets each write switch turn off within a few
coarse steps, so every cell keeps a slightly different numerical pedestal, and each comparison of
LOCK leaves a slightly different charge on the loop capacitor. A 0.5 ns longest step did not help,
and trtol 1 fixed the pedestals but left the instants 10 ps off, because the span still came out of
a loosely integrated LOCK.

Fix: the pattern and resume decks run at reltol 1e-4 with gear and `set xtrtol=7`, which holds
every figure within a tenth of its limit of the reference (doc/runs/accuracy.md). The readback
error at tt is then 1.22 mV, within its row. A pattern run costs about twice as much as before.
