# Input gate: well junctions and the delay on a sine

The input gate's NMOS pair sits in an isolated p-well that follows VIN while the gate is on, and
its PMOS pair in an n-well that also follows VIN. The gate_delay bench steps settled DC levels,
so it cannot show how far those wells lag a moving input. It now also drives a full-scale
93.75 MHz sine (0.5 to 1.3 V) from the 50 ohm source and takes the delay of the bus at five
levels (0.6 to 1.2 V) on both edges, against the VIN pin (`sine_delay_spread_ps`) and against
the source (`sine_source_delay_spread_ps`). Both are printed and gate nothing.

## Results

Schematic, gate_delay bench, without the well junctions (see below).

| Corner | Step spread, pin to bus | Sine spread, pin to bus | Sine spread, source to bus | HD2 of the pin | HD3 of the pin |
|---|---|---|---|---|---|
| tt | 2.36 ps | 7.22 ps | 190.6 ps | -43.9 dBc | -51.2 dBc |
| ss_cold | 7.41 ps | 12.38 ps | 229.8 ps | -36.3 dBc | -43.2 dBc |
| ff_hot | 1.44 ps | 5.23 ps | 172.7 ps | -52.2 dBc | -63.6 dBc |
| sf_hot | 3.32 ps | 9.41 ps | 202.5 ps | -40.8 dBc | -49.1 dBc |
| fs_cold | 4.64 ps | 9.51 ps | 187.6 ps | -50.3 dBc | -60.4 dBc |

On the sine the pin-to-bus spread is two to five ps larger than on the steps, and at ss_cold it
is above the 10 ps that the project row holds for the steps. Against the source the spread is
170 to 230 ps, because the pin lags the source through 50 ohm by an amount that depends on the
level. This is the same nonlinear pin capacitance that sets HD2, which misses the -60 dBc aim at
every corner.

## Well junctions, not yet in the schematic

The junctions were sized from the planned layout: the p-well to deep n-well junction as 16 x 14 um
around the 180/0.15 pair and its tie (224 um2, 60 um), the deep n-well to substrate junction as
22 x 20 um with its n-well ring (440 um2, 84 um), and the n-well to substrate junction as 64 x 28 um
around the two 720/0.35 arrays and the ties (1792 um2, 184 um), with the deep n-well on VDDA. At
tt that is about 89 fF on the p-well at 0.5 V and about 180 fF on the n-well at 1 V.

The model set that sign-off simulates with has subcircuits for the p-well to deep n-well and the
substrate to deep n-well diodes, but none for the n-well to substrate diode, so the substrate to
deep n-well model stands in for it (7 % more capacitance at zero bias). With the three diodes in
the schematic, the gate_delay runs at tt and ss_cold stopped with "timestep too small" at the
node `enable_n` inside the gate. A hand run of the whole deck without KLU stopped the same way,
while a hand run cut to the first step passed, with and without KLU. The cause is not found, so the junctions are
not in the committed schematic and the figures above are without them. This is open.
