# Cell 1 of the window reads high at the fast corners

## Seen

With the end cells and the two-part LOCK, cells 30 and 31 no longer stand out in the pattern
bench, but cell 1 does, and cell 0 reads a little low. Residuals of the reads after the offset
and gain fit, in mV (schematic, pattern bench, whole CI run of commit 3e7f3bb):

| Corner | Cell 0 | Cell 1 | Cells 2 to 29 | Cell 30 | Cell 31 | readback_error_mv |
|---|---|---|---|---|---|---|
| tt | -0.29 | +0.76 | -0.16 to +0.10 | +0.25 | +0.23 | 0.76 |
| ss_cold | +0.30 | +0.31 | -0.57 to +0.52 | +0.79 | +0.76 | 0.79 |
| ff_hot | -0.38 | +1.96 | -0.35 to +0.19 | +0.24 | +0.26 | 1.96 |
| sf_hot | -0.32 | -0.19 | -0.32 to +0.22 | +0.42 | +0.25 | 0.42 |
| fs_cold | -0.32 | +1.05 | -0.39 to +0.33 | +0.66 | +0.61 | 1.05 |

Block runs of the same bench before the output buffer moved to BUS gave cell 1 at +0.89 (tt),
+2.03 (ff_hot) and +1.17 mV (fs_cold), so the buffer change plays no part.

Every cell is well inside the 10 mV of the function row, and the readback error at tt is within
the 2 mV of its row, so no locked row is missed. The capture bench, which writes the core on an
exact 1 ns grid with the end cells pulsed as the chain pulses them, does not show cell 1 at
ff_hot (0.61 mV over all cells), so the cause lies in the chain's timing of the pulses.

## Suspected cause

The end cells of the wave before the captured one open with that wave's tap 37, through an
inverting NAND3, the pulse gate and its inverter. One period after a launch, tap 37 of that wave
falls on tap 5 of the next, which is where cell 1 opens, one inverter ahead of tap 5 through
tapb 5. So the end cells open about two gate delays after cell 1 and kick the bus and VCOM while
cell 1 settles. The stage delay is held at 1 ns by the servo at every corner, but gate delays are
shortest at ff_hot, where the kick comes closest. The first cut of the end cells, which opened
them on tapb 36 and tapb 37, put the same kick on cells 0 and 1 at tt, and moving the opening by
0.25 ns removed it there.

This has not been shown by a run yet. The next step is a run with the end pulses ending one stage
later (a 38th stage as the load of stage 37, or the pulse ended by tapb 38), at ff_hot and tt.
