# Ghost of the previous wave

When a cell starts to track, its capacitor still holds the value of the previous wave, and the bus must supply the charge C (Vbus - Vprevious) to bring it to the input. With the chain's timing every cell turns on at the instant the cell three places earlier samples, so part of that kick is still on the bus when a cell opens. The ghost bench writes the same ramp (0.5 to 1.3 V across the window, cell 0 sampled 4 ns after the launch and cell 31 at 35 ns) after a wave at 0.5 V and after one at 1.3 V (launched 45 ns earlier, with VIN back at 0.5 V in between), in two copies of core, gate and buffer with the write pulses from kit inverters, and reads cells 0, 15, 25, 27, 28, 29 and 30. The figure `ghost_mv` is the largest change of a read between the two copies.

## What the bench shows

A run that compared the held `b` nodes of all 32 cells at ss_cold (first gate) found the change growing along the window, from 2.4 mV at cell 0 to 8.9 mV at cell 29, and under 1 mV for cells 30 and 31, which no later cell kicks. During the second wave the VIN pin of the two copies differed by 1.2 to 5 mV, nearly as much as the bus. The charge of the previous wave therefore comes through the 50 ohm source and the gate on every cell turn-on, and the gate's own kick recovery is only part of the ghost. This is why the reads near the end of the window are the ones the bench keeps.

## Results

Ghost bench, schematic, core as committed.

| Corner | First gate | Gate with the off-state ties | CPU time |
|---|---|---|---|
| tt | | 3.01 mV | 222 s |
| ss_cold | 9.50 mV | 9.21 mV | 248 s |
| ff_hot | | 2.02 mV | 216 s |
| sf_hot | | 3.93 mV | 225 s |
| fs_cold | | 5.87 mV | 231 s |

The figure is printed and not held to a limit, and it feeds the model's ghost term. At ss_cold it stays above the 3 mV at which a clear of each cell before its write was to be considered.
