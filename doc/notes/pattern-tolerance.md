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

## The comparison behind the setting

`doc/runs/accuracy.md` is the output of `make accuracy` as written, from runs on the circuits of
commit eb70350, before the end cells and the two-part LOCK. The bench column is the deck with
the settings that it carries (gear, reltol 1e-4, `set xtrtol=7`, 2 ns longest step), and five
other settings were given to the comparison as extra runs. The former settings (reltol 1e-3)
moved the readback error by 1.05 mV and the rms of the sampling instants by 6.5 ps. Tightening
the truncation tolerance alone (trtol 1) or the relative tolerance part way (3e-4 with xtrtol 3)
brought the readback error in but left the instants 3 to 10 ps off, and 10 ps steps forced over
the captured wave mended neither. The instants follow the span of the captured wave, which the
servo sets over LOCK, so every comparison of LOCK has to be integrated as well as the reference
does.

The reference of that record runs at reltol 1e-4 itself, so it shows what the method, trtol and
the step limit change, and not whether reltol 1e-4 is tight enough. A reference at reltol 1e-5
with a 0.1 ns longest step has not been run on these circuits, and the tolerances are not yet
chosen per phase of the run. Both stay in the open items.
