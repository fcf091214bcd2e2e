# Sequencer outputs and the d_cosim port width

The sequencer drives 48 bits into ngspice through d_cosim: 16 control and status bits on the
wrapper's first output port and the 32 read selects (active low, one per cell) on a second. The
XSPICE instance still has one output node list, and the Icarus shim fills it port after port,
each port most significant bit first. The read drivers gate each select with one read window of
kit cells, so the read lines keep their non-overlap with the reset.

## Failure

The first sequencer drove its 32 one-hot read selects and its other outputs from one 47-bit port.
Only the reset outputs moved in ngspice, and on the wrong nodes.

Cause: the shim keeps a port's value in one 32-bit word, so a port wider than 32 bits wraps.

The next cut moved to a 5-bit address (15 bits in all) and a decoder of kit cells in the read
drivers (218 transistors in every whole-macro deck), which also fed the ADDR pins into logic.

Fix: a port of its own for the selects. A small deck with a two-port module (16 and 32 bits, a
counter and a walking one) showed every bit on its own node in ngspice 45, bit 31 included.
