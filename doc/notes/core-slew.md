# Readout amplifier could not slew the bus inside the reset

The first readout amplifier ran 40 uA in the tail and 30 uA per fold. The bus with its floating cells and the compensation capacitor is 1.5 to 2.5 pF, so AOUT slewed at about 20 mV/ns, and a reset after a 1.4 V read had not returned to VBIAS after 16 ns. A 0.5 V cell read after a 1.3 V cell came out at 0.35 V.
We raised the tail to 100 uA and each fold to 100 uA with the device widths scaled to keep their current densities. The amplifier now takes about 0.46 mW at tt, and the settling bench meets 50 ns at ss_cold.
