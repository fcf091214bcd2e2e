# Detector clear pulse

In the first lock run at tt the loop ran the chain to its fastest setting. The detector clear path was a bare NAND2 and AND2B loop, and the DN flip-flop cleared itself before the UP flip-flop had reset, so the clear pulse was a runt. UP dropped to about 1.35 V and latched high again, and the pump drove VCTL up at every comparison.

The first fix put a dlygate4sd3_1 between the NAND2 and the AND2B, which stretched the clear pulse to roughly a nanosecond at the cost of a matching UP and DN overlap in every comparison. With UP and DN 16% apart that overlap was most of the first cut's 230 ps offset, so the delay cell became a buf_1. UP and DN also see the same loads now: a second NAND2 with its inputs swapped, a twin of the SLOW flip-flop clocked by REF with DN on its input, and one inverter each.

## Runaway at ff_hot with the buf_1

With the buf_1 the wake-up bench ran away at ff_hot: the spans went 32.4, 32.3, 27.0, 17.3, 13.2 and 11.6 ns and VCTL climbed to 1.68 V. A wake of the same circuits from code 0 at ff_hot, with the detector's nodes saved, shows why. In the second comparison REF rose 0.26 ns before TAP. UP and DN rose, and the clear pulse (`clear_b` low) lasted only 0.24 ns at mid-supply, against a minimum reset width of about 0.19 ns at fast input slews in the kit's ff timing data, and more at the pulse's own slew. Both outputs fell, but the UP flip-flop had not been cleared inside: it came back high 15.6 ns later, on the falling edge of REF, with no TAP edge behind it, and held UP for 43 ns until the next TAP edge. Every later comparison did the same, so the pump charged VCTL for most of each cycle.

A clkdlybuf4s25_1 in place of the buf_1 adds about 0.12 ns at ff and 0.16 ns at tt (kit timing data); the clear pulse was then 0.34 to 0.38 ns at ff_hot, and a wake from code 16 at ff_hot locked. It was not enough for the trim search, which runs the ff process at 1.80 V and 27 C. There, at code 0, REF led TAP by 3.2 ns, but UP was cleared 0.4 ns after it rose and 2.8 ns before TAP, which only a DN output already high can do: the DN flip-flop had come back high after an earlier clear, as the UP flip-flop did at ff_hot. SLOW then read fast at code 0 after reading slow at codes 2 and 3, and the search stopped on a SLOW reading that is not monotonic in the code.

The longer the clear pulse, the longer UP and DN overlap in every comparison, and the UP and DN mismatch over that overlap adds to the static offset: the cut with the clkdlybuf4s25_1 (and the new preset tree and string) reads 15.7 ps at ss_cold against 13.8 ps before, and 17.2 ps at sf_hot against 14.3 ps (doc/notes/servo-offset.md).

With a clkdlybuf4s50_1 (about 0.5 ns of clear pulse at ff) the search at ff, 1.80 V and 27 C gave the same readings: in the first wave after the change to code 0, UP was cleared 0.5 ns after it rose and 1.2 ns before TAP, and SLOW read fast at code 0. In each failing comparison the flip-flop that came back high had been cleared while its clock was high, and it came back on that clock's falling edge, so a wider clear pulse alone does not fix it. This is open: the next step is a detector whose flip-flops cannot store a one across a clear while their clock is high (D taken from the other output, or a clear held until the clock falls), checked by the trim search at ff, 27 C and the offset bench at every corner.

## The reset net's name

The servo decodes the detector's reset as DET_RST or EN low in an OR2, and that OR2's output
was named `det_rst`, which ngspice folds into the port `DET_RST` (doc/notes/top-clock-net-name.md).
The OR2 therefore drove its own input, held the line high like a latch, and fought the driver
that released the detector. Every run above had that clash. With the output renamed
(`det_reset`) and the clkdlybuf4s25_1 kept in the clear path, the whole CI run's wake-up bench
searched code 4 at ff, 1.80 V and 27 C with SLOW monotonic, and woke at ff_hot in 1194 ns. The
clash is therefore the likely cause of the flip-flops that came back high; no run has isolated it.
