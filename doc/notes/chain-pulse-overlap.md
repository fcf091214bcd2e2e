# Write pulse hand-over

The first pulse gates took both of their inputs from the same tap buffer output path, with a symmetric 0.65/0.15 and 1.3/0.15 second inverter. Cell 3 then closed only 25 ps after cell 0 opened at tt, which is too little margin against mismatch.

We now take the turn-off input from `tapb`, the output of the first tap inverter, and gave the second inverter a weak 0.42/0.45 pull-up, so the turn-on input (`tap`) rises later. The gap is now 0.24 ns at tt and 0.23 to 0.31 ns at the other corners in the chain characterisation runs.
