# Ghost of the previous wave: clear or model

When a cell turns on to track, its capacitor still holds the previous wave, and the bus supplies
C (Vbus - Vprevious) through the input gate and the 50 ohm source. Part of that kick is still on
the bus when the cell two places earlier opens, so every stored value depends a little on the
previous wave. The ghost bench writes the same ramp after a wave at 0.5 V and after one at 1.3 V
and prints the largest change of a read (`ghost_mv`, a stretch row of 3 mV that gates nothing).

## Figures

Ghost bench, schematic, with the end cells and the output buffer on BUS. The change grows along
the window, for example at ss_cold from 3.0 mV at cell 0 to 10.1 mV at cell 29 (7.9 mV at cell
30, which the end cells now kick).

| Corner | ghost_mv |
|---|---|
| tt | 3.01 |
| ss_cold | 10.10 |
| ff_hot | 2.00 |
| sf_hot | 3.94 |
| fs_cold | 6.13 |

## A clear before each write

The design of the DRS3 chip clears each cell before it is written (Design and Performance of the
5 GHz Waveform Digitizing Chip DRS3, section III), so that the charge drawn at turn-on no longer
depends on the previous wave. In our cell the metal-3 plate sits on the bus, so the charge on the
capacitor cannot be set to a known value while the bus carries the input, unless `b` is first
joined to the bus. A clear would therefore need, in each of the 34 cells, a switch from `b` to
the bus that closes just before the write switch, and 34 more pulse gates in the chain to drive
them. The clear switch moves `b` from its held level to the bus, and that step still draws
charge from the bus through the 22 fF capacitor from `b` to VSS and the junctions of `b`, about
a tenth of the cell's charge. So a clear would cut the ghost to roughly a tenth (about 1 mV at
ss_cold), at the price of a third switch on every island (more leakage and junction on `b`, so
more droop and a larger write kT/C), another pulse per cell whose timing the servo does not hold,
and a new cell and chain. None of this was simulated.

## Decision

We keep the ghost in the model and do not add a clear in this cut. The ghost is set by the
previous wave and the bus's response through the gate and the source, it is 2.0 to 3.9 mV at
tt and the hot corners and 6.1 and 10.1 mV at the cold ones, and the changes a clear needs reach into the cell, the
chain and its timing. The model's ghost term takes the figures above, and the stretch row stays
missed and printed. If the ghost must be met later, a clear with its own cell and
chain bench is the path, and the first figure to get is the ghost with the clear switch at
ss_cold.
