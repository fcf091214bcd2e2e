# Read lines from the sequencer

The sequencer registers one active-low select per cell (`read_select_n`) on the falling edge
that opens the amplifier reset, and holds it until the same edge of the next cell. The read
drivers turn the selects into the read lines RD0 to RD31 with one shared read window and a
nor2_1 per line. The window is a nand2_4 of the read phase and its copy through the delay gate,
so it opens one delay after the read phase and shuts with the read phase itself. A read switch
therefore closes about 1 ns after the reset opens, and opens again before the delay gate lets
the next reset close. The select changes while the window is shut, so a line cannot glitch, and
the ADDR pins only tell the host which cell is on VOUT.

`make read_order` runs the sequencer and the read drivers alone from EN through all 32 reads,
with the core's read switches as the load, and records the smallest margins of the 32 reads in
`doc/runs/read_order.txt` (schematic):

| Corner | Reset open to read on (ns) | Read off to reset close (ns) | VALID fall to read off (ns) | Read off to next read on (ns) |
|---|---|---|---|---|
| tt | 1.05 | 0.67 | 16.13 | 17.15 |
| ss_cold | 1.00 | 0.69 | 16.16 | 17.17 |
| ff_hot | 0.82 | 0.55 | 16.11 | 16.90 |
| sf_hot | 1.28 | 0.81 | 16.14 | 17.43 |
| fs_cold | 1.09 | 0.68 | 16.18 | 17.18 |

In the whole macro we ran a copy of the pattern bench cut after the first three reads, at tt
(schematic), once on this circuit and once on the decoder's. The reset-to-read gap is 1.26 ns
against 0.98 ns with the decoder, and each read minus its sampled input agrees with the
decoder's within 0.05 mV:

| Cell | Read minus input, decoder (mV) | Read minus input, selects (mV) |
|---|---|---|
| 0 | 128.83 | 128.80 |
| 1 | 128.61 | 128.66 |
| 2 | 128.90 | 128.91 |

The two runs took 37.6 and 35.1 CPU-minutes on a shared machine, and their acquisition power
(1.7955 mW) agree, and their ACQUIRE spans (31.90 to 31.97 ns) within 8 ps.

A whole-macro deck holds 1,979 transistors, against 2,053 with the earlier address decoder
(counted in the expanded `wavemem` netlist). The read drivers went from 250 to 176 transistors. The saving
is smaller than the decoder itself because every line still needs a kit gate of its own to keep
the gap to the reset.

## Failure

The first window was an inverter (inv_4) on the read phase. In a hand-run form of the
read-order deck at tt (schematic) the reset-to-read gap at half swing came to 0.55 ns, against
0.72 ns with the decoder in the same deck, because one inverter is faster than the decoder's
nand4. An inv_2 gave 0.52 ns. At ff_hot the decoder gave 0.45 ns, so the gaps were already thin
at the fast corner.

Fix: the window opens with the delayed read phase. In the same hand-run deck it gave 1.00 ns at
tt and 0.69 ns at ff_hot for the reset-to-read gap, and 0.64 and 0.45 ns for the read-to-reset
gap (decoder 0.59 and 0.41 ns). The readout benches that drive the read switch from sources
already close it 1 ns after the reset opens.
