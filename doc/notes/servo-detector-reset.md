# Detector clear pulse

In the first lock run at tt the loop ran the chain to its fastest setting. The detector clear path was a bare NAND2 and AND2B loop, and the DN flip-flop cleared itself before the UP flip-flop had reset, so the clear pulse was a runt. UP dropped to about 1.35 V and latched high again, and the pump drove VCTL up at every comparison.

We put a dlygate4sd3_1 between the NAND2 and the AND2B. It stretches the clear pulse to roughly a nanosecond, which both kit flip-flops reset within, at the cost of a matching UP and DN overlap in every comparison.
