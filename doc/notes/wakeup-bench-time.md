# Wake-up testbench too slow for its time limit

The wake-up testbench first ran the tester's code search as one ngspice run per probe, each from
EN through the preset to the first comparison, and then the wake-up itself. With eight runs
sharing the machine one probe took about 14 minutes, so the bench timed out at 30 minutes and the
row `wakeup` got no figure.

Cause: every probe repeated the wake from EN, and the sequencer in d_cosim forced trtol to 1.

Fix: the bench now holds chain, servo and bias with the sequencer's waveforms from piecewise-linear
sources through kit buffers, and runs the whole search and the wake in one ngspice session that
`wavemem/wakeup.py` drives through a pipe. The search changes the code pins between comparisons
and resumes the transient, one settling wave and one compared wave per probe, as a tester would.
The wake stops as soon as the span has held its band. The first such run at tt took 17.5
CPU-minutes with the default solver. With KLU a 200 ns piece of the same deck takes 43% less time,
so the whole bench is expected near 10 CPU-minutes a corner.
