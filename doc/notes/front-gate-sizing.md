# Input gate: delay spread against the real bus

An lvt gate of 80/0.15 (NMOS) and 160/0.35 (PMOS) gave a 21 ps delay spread at tt. The NMOS is nearly off above 1.0 V because of its body effect, so the PMOS alone carries the top of the range, and the sum of the two conductances dips near 0.9 V. At 100/0.15 and 600/0.35 the spread was 6.0 ps at ss_cold with the first memory cell. Once the cell got its capacitor from b to VSS, the floating cells loaded the bus about twice as much, and the same gate gave 26 ps.
We now put the NMOS in an isolated p-well whose body follows VIN while the gate is on and goes to VSS while it is off, as the PMOS well goes to VDDA. The junction between that p-well and its deep n-well is not in the schematic, and it loads only the p-well tie. With 200/0.15 and two PMOS of 600/0.35 the worst spread is 7.5 ps (ss_cold). The gate drivers stay at one inv_16 and one inv_4, because stiffer drivers raised it to 19 ps.
The PMOS well tie was first a lone PMOS. At VIN = 0.5 V it had only 0.5 V of gate drive, and after EN rose the well sat at 0.71 V for tens of nanoseconds at ss_cold, so a small lvt NMOS now ties it in parallel. While off, that PMOS tie saw 1.4 V at zero gate drive and leaked 44 nA into VIN at ff_hot. At L = 0.5 it leaks well under 1 nA.
