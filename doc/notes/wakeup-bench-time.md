# Wake-up testbench too slow for its time limit

The wake-up testbench runs the tester's code search as one ngspice run per probe, each from EN
through the 8-cycle preset to the first comparison (640 ns of chain, servo, sequencer and
bias), and then the wake-up itself (2.4 us). With eight runs sharing the machine, one probe took
about 14 minutes, so the six probes and the wake-up need well over the 30 minutes that a bench
gets, and the row `wakeup` gets no figure.

Cause: every probe repeats the wake from EN, which is more than half of its simulated time, and
the chain needs about 30 time points per nanosecond while it runs.

Fix, not done yet: run the search in one ngspice session that wakes once in TRIM mode, changes
the code between comparisons and resumes the transient, as a tester would. That cuts the
simulated time of the search by about three. The row stays in the list of open items until then.
