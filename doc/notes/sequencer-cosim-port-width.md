# Read selects did not fit in one d_cosim vector

The first sequencer drove 32 one-hot read selects, 47 output bits in one vector. Only the reset
outputs moved in ngspice, on the wrong nodes.

Cause: the Icarus shim keeps a port's value in one 32-bit word and maps the bits most
significant first onto the node list, so a 47-bit port wraps.

Fix: the sequencer outputs the 5-bit cell address, 15 bits in all, and a decoder of kit cells
(`read_drivers`) makes the 32 read enables. Node lists in the decks read from the most
significant bit down.
