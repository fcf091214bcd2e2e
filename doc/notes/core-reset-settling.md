# Reset left the previous read on the summing node at ss_cold

With the settling bench timed against the history-free read (the same cell read after a long reset), a 0.5 V cell read right after a 1.3 V cell came out 17.6 mV low at ss_cold. During the 16 ns reset the amplifier had to pull AOUT and the whole bus (about 1.4 pF of floating cells, input gate and wiring) from 1.43 V back to VBIAS, and the bus followed AOUT through the bus switch (1.5 kohm at ss_cold) about 120 mV behind. The summing node was still about 20 mV above its settled level when the reset opened, and that charge reached the output whole, because the summing-node capacitance is about that of the cell.

The bus does not need to be at VBIAS between reads, since the read drives it again and the floating cells keep their charge. The bus switch now opens during every reset (its gate is BUSEN and not RST, from a kit nor2 inside the core), so the reset only settles AOUT and the summing node. With that light load the reset loop had only 27 degrees of phase margin, so a 1.46 pF MIM capacitor joins AOUT through a transmission gate while RST is high. It holds VBIAS between resets, which also pulls AOUT most of the way back by charge sharing when the next reset starts.

The history error is now 0.28 mV and settle_ns is 39.3 ns at ss_cold, with 64 to 71 degrees in the readout loop over the corners and both configurations. The reset timing is unchanged.
