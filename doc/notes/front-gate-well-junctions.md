# Input gate: well junctions and the delay on a sine

The input gate's NMOS pair sits in an isolated p-well that follows VIN while the gate is on, and
its PMOS pair in an n-well that also follows VIN. Both wells are driven through switches of
several kohm, so their junction capacitance makes them lag a fast input and brings back part of
the body effect that the ties remove. The schematic therefore holds the three well junctions,
sized from the planned layout, with the deep n-well on VDDA.

| Instance | Junction | Outline | Area | Perimeter | Card |
|---|---|---|---|---|---|
| XD1 | p-well to deep n-well | 16 x 14 um around M1, M7 and the tie | 224 um2 | 60 um | `well_junction_pw2dn` |
| XD2 | deep n-well to substrate | 22 x 20 um with its n-well ring | 440 um2 | 84 um | `well_junction_ps2dn` |
| XD3 | n-well to substrate | 64 x 28 um around the two 720/0.35 arrays and the ties | 1792 um2 | 184 um | `well_junction_ps2dn` |

At tt an AC check of the cards gives 74 fF on the p-well at 0.5 V and 204 fF on the n-well at
1.0 V. The model set that sign-off simulates with has no n-well to substrate diode, so XD3 uses
the substrate to deep n-well card, which has 7 % more capacitance at zero bias.

The gate_delay bench steps settled DC levels, which cannot show how far the wells lag a moving
input. It also drives a full-scale 93.75 MHz sine (0.5 to 1.3 V) from the 50 ohm source and takes
the delay of the bus at five levels (0.6 to 1.2 V) on both edges, against the VIN pin
(`sine_delay_spread_ps`) and against the source (`sine_source_delay_spread_ps`). Both are printed
and gate nothing.

## Results

Schematic with the three junctions, gate_delay and feedthrough benches. The step spread is the
figure of the gate_delay row (at most 10 ps), and the feedthrough is that of the feedthrough row
(at most 0.5 mV).

| Corner | Step spread, pin to bus | Sine spread, pin to bus | Sine spread, source to bus | HD2 of the pin | HD3 of the pin | Feedthrough |
|---|---|---|---|---|---|---|
| tt | 2.48 ps | 6.98 ps | 196.5 ps | -44.5 dBc | -51.6 dBc | 0.155 mV |
| ss_cold | 8.09 ps | 12.39 ps | 237.4 ps | -36.5 dBc | -43.2 dBc | 0.184 mV |
| ff_hot | 1.58 ps | 4.86 ps | 177.8 ps | -53.1 dBc | -63.8 dBc | 0.157 mV |
| sf_hot | 3.57 ps | 9.16 ps | 207.4 ps | -41.0 dBc | -49.2 dBc | 0.194 mV |
| fs_cold | 4.98 ps | 9.49 ps | 197.8 ps | -51.3 dBc | -63.7 dBc | 0.143 mV |

Both rows are met at every corner. Without the junctions the step spread was 2.36 ps at tt and
7.41 ps at ss_cold (same bench, schematic), so the junctions cost about 0.7 ps at the worst corner.
The sine spreads moved by less than 0.4 ps and HD2 by at most 1 dB. HD3 moved by less than 0.5 dB
except at fs_cold, where it went from -60.4 to -63.7 dBc.

On the sine the pin-to-bus spread is two to five ps larger than on the steps, and at ss_cold it is
above the 10 ps that the row holds for the steps. Against the source the spread is 180 to 240 ps,
because the pin lags the source through 50 ohm by an amount that depends on the level. This is
the same nonlinear pin capacitance that sets HD2, which misses the -60 dBc aim at every corner.

The bench's time-step settings hold with the junctions in. A run at ss_cold with reltol 1e-5 in
both phases gave a step spread of 8.0932 ps, a sine spread of 12.39 ps, HD2 of -36.511 dBc and HD3
of -43.205 dBc, the same as the bench's own run to the printed digits.

## Why the kit's junction cards stopped the transient

An earlier cut used the kit's own subcircuits (`sky130_fd_pr__model__parasitic__diode_pw2dn` and
`sky130_fd_pr__model__parasitic__diode_ps2dn`). The gate_delay runs at tt and ss_cold then
stopped with "timestep too small", and ngspice named the node `enable_n`. A run cut to the first
step passed.

The cause is the series resistance of those cards. The kit gives `rs = 900e-12` and ngspice
divides it by the instance area, which the cards take in um2, so the 224 um2 junction gets about
4e-12 ohm between its pin and an internal node. A conductance of 2.5e11 S next to the kohm
switches leaves the matrix without usable precision. A deck holding only XD1's kit card behind a
5 kohm source shows it plainly. The operating point puts the p-well at 0.452 V instead of 0.5 V,
with 9.5 uA leaving the source and a few pA reaching the supply, and the transient stops shortly
after the first edge with the same message. In the gate_delay deck at tt, the present cards with
the kit's `rs` put back pass the first step (15.9 ps against 15.0 ps without it) and stop within
20 ps of the start of every later run, naming `vin` or no node at all. The node that ngspice names
is only where the error surfaces.

The gate therefore uses copies of the two kit cards, placed in the schematic, with `rs` left out
and every other parameter kept, including the corner parameters (`sw_pw_dnw_cj`,
`sw_dnw_sub_cj`). A few pico-ohms in series with a junction changes no figure, and no simulator
setting was loosened.

## Other benches with the junctions

The other benches that hold the gate were run at every corner with the junctions in (schematic,
with the earlier 16/0.15 and 48/0.15 bus switch and the stability levels of that time).
The table gives the worst corner of each. Settling at ss_cold read 42.225 ns without the
junctions, noise at ff_hot did not move, and the capture error at tt went from 0.541 to 0.500 mV.

| Bench | Figure | Worst | Corner |
|---|---|---|---|
| droop | droop | 0.078 mV | sf_hot |
| levels | amplifier saturation margin | 6.0 mV | fs_cold |
| settling | settling time | 42.2 ns | ss_cold |
| noise | total output noise at 85 C | 445.2 uV | ff_hot |
| stability | readout amplifier phase margin | 65.9 deg | ss_cold |
| stability | output buffer phase margin | 66.8 deg | ff_hot |
| ghost | ghost of the previous wave | 10.16 mV | ss_cold |
| capture | capture error | 2.02 mV | ss_cold |

Every row is met except ghost (a printed stretch aim) and capture at ss_cold, which were missed in
the same way before the junctions.
