# Read loop phase margin and the bus switch

In a read the readout amplifier drives the bus through the bus switch, and the cell's capacitor
closes the loop from the bus back to the summing node. The switch's resistance, with the bus
behind it, is a pole in that feedback path. The switch is a transmission gate of nfet 32/0.15
and pfet 96/0.15, driven by a kit nor2_2 and inv_2, and the read loop keeps 63.7 degrees or more
over the whole output range at every locked corner (64.7 or more at the crossings).

## Failure

Earlier cuts had a switch of nfet 16/0.15 and pfet 48/0.15, driven by a nor2_1 and an inv_1.
The stability bench held the read configuration only at 0.6, 1.0, 1.2, 1.4 and 1.45 V, where it
read at least 65.9 degrees at ss_cold, and passed. Between those levels the margin at ss_cold fell
to 55.6 degrees at 0.9 V, so the readout stability row was missed inside the signal range (a cell
written near 0.8 V reads at about 0.9 V). The crossing ss_rc_low (ss, 1.71 V, 0 C, low passives)
had 57.2 degrees there.

| AOUT (V) | 0.6 | 0.85 | 0.875 | 0.9 | 0.925 | 0.95 | 1.0 | 1.2 | 1.4 |
|---|---|---|---|---|---|---|---|---|---|
| phase margin at ss_cold, 16/48 switch (deg) | 71.9 | 63.1 | 58.8 | 55.6 | 56.0 | 59.2 | 65.9 | 72.2 | 73.3 |
| phase margin at ss_cold, 32/96 switch (deg) | 72.8 | 68.2 | 65.7 | 63.7 | 63.9 | 66.0 | 69.9 | 73.5 | 74.3 |

## Cause

Near mid-supply at slow transistors, 1.71 V and 0 C, both devices of the switch have the least
overdrive. The levels bench reads the 16/48 switch at 4.0 kohm at 0.9 V against 1.5 kohm at
1.0 V and 0.14 kohm at 0.6 V. At the other locked corners it stays below 1.3 kohm (fs_cold,
0.85 V), and the margin above 67 degrees.

## Fix

The stability bench now holds the read configuration at 0.85, 0.875, 0.9, 0.925 and 0.95 V as
well, and the levels bench reports the switch's resistance at the same levels, so the dip is
judged at every corner. Both switch devices are twice as wide (2.0 kohm at 0.9 V at ss_cold), and
so are the kit gates that drive them, so that their edges keep the timing that they had.

## Attempts

Stability runs at ss_cold (schematic, `signoff sim` of one bench at one corner), worst of the
read levels above:

| Change | Phase margin (deg) |
|---|---|
| none (16/48 switch) | 55.6 |
| nfet doubled alone (32/0.15) | 59.1 |
| pfet doubled alone (96/0.15) | 60.4 |
| compensation capacitor on AOUT 0.15 pF instead of 0.3 pF | 57.4 |
| compensation capacitor on AOUT removed | 60.7 |
| both devices doubled | 63.7 |
| both devices tripled | 67.2 |

Both devices doubled with the nor2_1 and inv_1 kept was the first full attempt. It met the row,
but the larger gate load slowed the switch's edges (the pfet's gate crossed half supply 0.55 ns
later), and at ss_cold the falling read settled in 35.2 ns instead of 27.4 ns. Doubling the
drivers as well restores those edges exactly, and the falling read settles in 29.1 ns. The table
gives the block runs of the benches that the switch touches for the three circuits.

| Figure | Corner | 16/48, nor2_1, inv_1 | 32/96, nor2_1, inv_1 | 32/96, nor2_2, inv_2 |
|---|---|---|---|---|
| readout_pm_deg | ss_cold | 55.6 | 63.7 | 63.7 |
| settle_ns (rising read, falling read) | ss_cold | 42.2 (42.2, 27.4) | 44.4 (44.4, 35.2) | 44.5 (44.5, 29.1) |
| spread_mv, worst of 8 samples | tt | 0.034 | 0.090 | 0.050 |
| gain_spread_pct, worst of 8 samples | tt | 0.0037 | 0.0108 | 0.0059 |
| capture_error_mv | tt, ss_cold, fs_cold | 0.50, 2.02, 0.71 | 0.56, 2.03, 0.85 | 0.48, 1.96, 0.67 |
| feedthrough_mv, worst corner | sf_hot | 0.194 | 0.183 | 0.183 |
| total_uv at 85 C, worst corner | ff_hot | 445.2 | 441.3 | 441.4 |
| droop_mv, worst corner | sf_hot | 0.078 | 0.069 | 0.078 |

The whole macro with the taken switch, at tt (pattern, block run), reads all 32 cells with a
readback error of 0.75 mV (0.76 mV before), instants within 7.1 ps rms (7.5 ps before) and a lock
error of 0.08 %. At the crossings of `make crossed` it settles in 34.7 to 46.0 ns (ss_hot), where
the earlier switch took 32.3 to 43.6 ns.

The rising read at ss_cold settles about 2.3 ns later with either of the wider switches. That read
slews the bus for most of its time, and the wider switch adds its channel and junction
capacitance, roughly 0.1 pF estimated from the device areas, to the load that the amplifier
slews. The cell spread and gain spread rose at tt and stay far inside their limits of 1 mV and
0.1 %; their cause was not looked into. The input gate's delay spread, HD2 and HD3, the bias
start and the ghost moved by less than 1 % at every corner.
