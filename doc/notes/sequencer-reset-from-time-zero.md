# Sequencer reset held from time zero was never applied

A short Icarus run of the sequencer with RST_N low from time zero and released at 5 ns showed
`launch_en`, `ready` and the new `off` output unknown until the third clock edge, and the state
reached OFF only through the `default` branch of the state case.

Cause: the asynchronous reset is written as `always_ff @(posedge clk or negedge rst_n)`. A reset
that is already low when the simulation starts makes no falling edge, so no reset branch runs.
The d_cosim wrapper started every held input at 0, so in the whole-macro decks RST_N never fell
either, and the bridges passed unknown outputs to the kit buffers for the first cycles.

Fix: the wrapper starts its held inputs unknown and takes the first known level 1 ps into the
run, so a reset that is low from the start falls from unknown to 0 and the reset branch runs. The
RTL is unchanged, because a real part sees the reset as a level. The Icarus reset test that the
specification asks for is still to be written, and it must cover a reset released before the
first clock edge.
