# Capture error of the core at ss_cold

The capture bench writes three waves into the core through the input gate from a 50 ohm source,
with write pulses from kit inverters on an exact 1 ns grid and the end cells pulsed as the chain
pulses them. The first two waves are at 0.5 V. The third is a 25 mV/ns ramp that starts 1 ns
before its cell 0 opens, so the previous wave's cells all hold 0.5 V. The stored value of each
cell is taken as bus minus `b` at one instant after the last write, fitted against the cell
index, and the largest residual is scaled to the output by the ratio of the read slope to the
stored slope (`capture_error_mv`, at most 1 mV). The bench also reads all 32 cells back and
prints the same figure for the reads (`read_error_mv`).

## Results

Schematic, capture bench.

| Corner | capture_error_mv | read_error_mv |
|---|---|---|
| tt | 0.54 | 0.46 |
| ss_cold | 2.03 | 2.15 |
| ff_hot | 0.61 | 0.66 |
| sf_hot | 0.62 | 0.50 |
| fs_cold | 0.74 | 0.78 |

The row is missed at ss_cold. A run at ss_cold with reltol 1e-5 and a 0.1 ns longest step,
against the bench's 1e-4 and 0.5 ns, gave 2.07 mV, so the figure is not numerical.

## The miss at ss_cold

The stored residuals at ss_cold form a smooth bow: +1.0 mV at cell 0, -1.1 mV at cells 16 to 18
and +2.0 mV at cell 31. A cubic fitted through cells 0 to 29 leaves cells 30 and 31 at -0.25 and
-0.45 mV, so the bow is a nonlinearity of the write path and not the late-cell offset that the end
cells remove. The reads follow the stored values within 0.12 mV, so the readout plays no part, and
moving the output buffer between AOUT and BUS changed the read figure of the earlier ramp (below)
by 0.04 mV. Every cell that turns on while the ramp is written draws C (Vbus - 0.5 V) from the bus
through the input gate, and at ss_cold the gate is at its most resistive, so we suspect the bus's
level dependent response to these charges. This is not yet shown and the row stays open.

An earlier form of the bench used the pattern's ramp, which starts 6 ns before the captured
wave at 19 mV/ns, so that the last cells of the previous wave already hold the start of the
ramp. It gave 0.62 (tt), 1.96 (ss_cold), 0.32 (ff_hot), 1.03 (sf_hot) and 1.15 mV (fs_cold).

## The crossed corners point at the supply

`make crossed` runs the capture bench at the crossings of process, supply, temperature and
passives (doc/runs/crossed.md). Slow transistors at 1.89 V and 0 C give 0.47 mV, while slow
transistors at 1.71 V give 1.28 mV at 85 C, 1.33 mV at 0 C with low passives and 2.02 mV at
0 C with high passives (the locked ss_cold). Every other crossing lies between 0.64 and 0.72 mV. So the bow follows the low supply at slow transistors,
where the input gate and the write switches have the least overdrive, more than it follows
temperature. The next run is the same bench at ss_cold with the gate's drive and well-tie
levels printed across the ramp.
