# Reset switch left the summing node off after a high read

With an NMOS-only reset switch (3/0.15, gate at VDDA), the reset that follows a 1.3 V read starts with AOUT near 1.43 V, where the switch has about 0.4 V of gate drive. The summing node was still 8 mV above VBIAS when the reset opened 16 ns later (settling bench, tt), and that residue reached the next read through the summing-node capacitance.
We made the reset switch a transmission gate (nfet and pfet 8/0.15, complement from a kit inverter inside the core). The residue is now 0.13 mV at tt.
