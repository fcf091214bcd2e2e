# Cell 1 of the window reads high at the fast corners

## Seen

With the end cells and the two-part LOCK, cells 30 and 31 no longer stand out in the pattern
bench, but cell 1 does, and cell 0 reads a little low. Residuals of the reads after the offset
and gain fit, in mV (schematic, pattern bench, runs of the merged chain, servo and sequencer
before the output buffer moved to BUS):

| Corner | Cell 0 | Cell 1 | Cells 2 to 29 | Cell 30 | Cell 31 | readback_error_mv |
|---|---|---|---|---|---|---|
| tt | -0.32 | +0.89 | -0.24 to +0.06 | +0.32 | +0.31 | 0.89 |
| ss_cold | +0.36 | +0.33 | -0.62 to +0.53 | +0.81 | +0.95 | 0.95 |
| ff_hot | -0.51 | +2.03 | -0.23 to +0.12 | +0.24 | +0.35 | 2.03 |
| sf_hot | -0.22 | -0.14 | -0.44 to +0.29 | +0.67 | +0.77 | 0.77 |
| fs_cold | -0.39 | +1.17 | -0.49 to +0.31 | +0.61 | +0.57 | 1.17 |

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
