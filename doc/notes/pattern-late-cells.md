# Late cells of the window read low

In the first whole-macro pattern runs, cells 29 and 31 read 1.2 to 3.7 mV below the fitted line
at tt and up to 6 mV below at sf_hot, in both captures, while the other cells lie within about
1.5 mV. This sets the readback error at tt to 2.89 and 3.66 mV, over the 2 mV limit.

Both cells are written by the last wave before STOP, and their write pulses end 33 to 35 ns
after its launch, after the next rising edge of CLK. On that edge no wave is launched, but the
matched reference gate passes the edge to the detector and the charge pump acts on the wave that
just reached tap 32. The pulse of cell 29 ends on stage 33 and that of cell 31 on stage 35,
beyond tap 32 with its extra detector load.

Cause: not found yet. The runs measure each sampling instant from the write gate's crossing, so
a shift of the instants alone would not show. The next step is a chain-and-core bench that
stops after one wave, to compare the write-gate edges and the bus of cells 28 to 31 with and
without the reference edge.

## With the tap-36 servo

The pattern runs of the revised chain and servo, with the bench's STOP fixed
(doc/notes/pattern-stop-missed.md), read all 32 cells within 10 mV at every corner. The
readback error is 2.27 mV at tt (cell 22 at -2.27 mV, cell 31 at +1.67 mV), 1.65 mV at ff_hot,
3.58 mV at sf_hot, 4.29 mV at fs_cold and 4.64 mV at ss_cold, where cells 30 and 31 read 4.6 and
4.2 mV high. The late cells still stand out, now high instead of low, so the cause is still
open. The edge at 1248 ns, which launches nothing but passes the reference gate while cells 28
to 31 close, is the first suspect.

The time-step reference of `make accuracy` (reltol 1e-4, trtol 1) reads the tt capture at 1.23
mV instead of 2.27 mV (doc/runs/accuracy.md), so part of the spread of the reads comes from the
bench's time step (doc/notes/pattern-tolerance.md).

## On tight settings

With the bench at reltol 1e-4 and in the reference alike (tt, doc/runs/accuracy.md), cells 0 to
29 lie within 0.4 mV of the fitted line and cells 30 and 31 read 0.9 to 1.2 mV high. The rest of
the old scatter was numerical, and the two late cells are what remains of the circuit's own error.
They are the two cells whose write pulses end on stages 34 and 35, after the reference edge at
launch + 32 ns.

The cause, the missing turn-on kick of the next wave's cells, and the fix, two end cells that the
circuits now carry, are in doc/notes/pattern-late-cells-cause.md. With them, cells 30 and 31 lie
within 0.8 mV of the fit at every corner in the CI run of 3e7f3bb, and cell 1 stands out instead
(doc/notes/pattern-first-cells.md).
