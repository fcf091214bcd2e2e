# Icarus refused the sequencer

Icarus reported a syntax error on the declaration of the cell counter.

Cause: `cell` is a reserved word of Verilog configurations.

Fix: the counter is named `read_cell`.
