# Sequencer advanced on an edge that never came

In the first d_cosim run the launch enable toggled 2 ns after a falling edge, as if a rising
edge had arrived, and every later launch came one edge early. A `$display` in the Verilog
showed the reset input bit turning to x when the detector-reset output changed, and x was
taken as an edge by both `always_ff` blocks.

Cause: the Icarus shim of ngspice 45 can turn an input bit that did not change into x when an
output of the same instance changes.

Fix: `sequencer_cosim`, the simulation wrapper around the synthesisable sequencer, keeps the
last known level of each input bit and ignores x and z. The sequencer itself is unchanged.
