# Clock buffer shorted by a net name

## Seen

The top level named the clock pin `CLK` and the output of its `clkbuf_4` pin buffer `clk`.
ngspice folds every name to lower case, so both were one node: the buffer's input and output
were joined, and the buffer became a latch that the 50 ohm clock source had to overdrive at
every edge. The chain's launch gates and the sequencer took the pin itself, with the latch's
regeneration on every edge. A scan of the whole-macro netlist for names that differ only in
case found this net and one in the servo (`DET_RST` and the OR2 output `det_rst`).

## Fix

The buffer drives `clk_buf`, which feeds the sequencer and the chain. The servo's internal
reset net was renamed in the same way. Any new net must differ from every port of its
subcircuit in more than case.
