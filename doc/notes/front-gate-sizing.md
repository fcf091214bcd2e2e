# Input gate: delay spread against the real bus

An lvt gate of 80/0.15 (NMOS) and 160/0.35 (PMOS) gave a 21 ps delay spread at tt. The NMOS is nearly off above 1.0 V because of its body effect, so the PMOS alone carries the top of the range, and the sum of the two conductances dips near 0.9 V. At 100/0.15 and 600/0.35 the spread was 6.0 ps at ss_cold with the first memory cell. Once the cell got its capacitor from b to VSS, the floating cells loaded the bus about twice as much, and the same gate gave 26 ps.
We now put the NMOS in an isolated p-well whose body follows VIN while the gate is on and goes to VSS while it is off, as the PMOS well goes to VDDA. The junction between that p-well and its deep n-well loads only the p-well tie. With 200/0.15 and two PMOS of 600/0.35 the worst spread is 7.5 ps (ss_cold). The gate drivers stay at one inv_16 and one inv_4, because stiffer drivers raised it to 19 ps.
The PMOS well tie was first a lone PMOS. At VIN = 0.5 V it had only 0.5 V of gate drive, and after EN rose the well sat at 0.71 V for tens of nanoseconds at ss_cold, so a small lvt NMOS now ties it in parallel. While off, that PMOS tie saw 1.4 V at zero gate drive and leaked 44 nA into VIN at ff_hot. At L = 0.5 it leaks well under 1 nA.

## Off-state ties

To stop the input reaching the bus in READ, the well ties and the gate holds are now much stiffer while the gate is off (see feedthrough-well-tie.md). The 600/0.15 well tie hangs about 220 fF of junction on the well, so the well follows VIN less well at an edge, and the top of the range slowed. The PMOS pair went from 2 x 600 to 2 x 720 um to win that back, the NMOS from 200 to 180 um to keep the low end in line, and M3 from 10 to 20 um so that the well still comes down from VDDA within about 10 ns of EN at ss_cold. The table gives the gate_delay bench before (first cut) and after, schematic, both without the well junctions.

| Corner | Spread, pin to bus | Spread from the 50 ohm source | HD2 of the pin | HD3 of the pin |
|---|---|---|---|---|
| tt | 3.36 to 2.36 ps | 4.25 to 2.76 ps | -45.4 to -43.9 dBc | -51.6 to -51.2 dBc |
| ss_cold | 7.58 to 7.41 ps | 10.09 to 10.25 ps | -37.7 to -36.3 dBc | -44.2 to -43.2 dBc |
| ff_hot | 0.96 to 1.44 ps | 0.89 to 0.50 ps | -54.6 to -52.2 dBc | -64.5 to -63.6 dBc |
| sf_hot | 3.38 to 3.32 ps | 4.13 to 2.86 ps | -42.3 to -40.8 dBc | -49.7 to -49.1 dBc |
| fs_cold | 4.26 to 4.64 ps | 2.95 to 2.60 ps | -53.0 to -50.3 dBc | -59.4 to -60.4 dBc |

The worst spread (ss_cold) went down a little, but ff_hot and fs_cold rose by about 0.4 ps, and the source spread at ss_cold by 0.16 ps. The wider PMOS costs 1.4 to 2.7 dB of HD2. HD2 and HD3 come from a full-scale 93.75 MHz sine through 50 ohm, and the pin distortion is set by the PMOS pair's channel capacitance of about 4 pF, which turns on and off across the range. HD2 misses the aim of -60 dBc at every corner (-52.2 dBc at best, ff_hot). A constant-Vgs NMOS switch without the PMOS pair is what would change it.

The well junctions to the deep n-well and to the substrate were added later. They raise the worst spread from 7.41 to 8.09 ps (ss_cold), as given in the note "Input gate: well junctions and the delay on a sine", section Results.
