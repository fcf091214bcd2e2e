# Benches ran seven times slower than needed

A 600 ns run of the sequencer with its read drivers took 63 s of analysis with a print step of
50 ps, and 8.7 s with a print step of 1 ns.

Cause: ngspice limits its largest time step to the print step of `tran` when no maximum step
is given, so a fine print step forces about 12,000 points on a mostly quiet circuit.

Fix: the decks use a print step of 1 ns and a maximum step of their own choosing, and leave
the fine steps at the edges to the truncation-error control.
