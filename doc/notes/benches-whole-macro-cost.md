# Whole-macro decks cost more than one run may take

The first pattern runs with one capture from EN took over 60 CPU-minutes and never finished.
Most of that was a bench fault: the STOP pulse came before ACQUIRE, so the chain ran for the
whole 4.3 us (doc/notes/pattern-stop-missed.md). With STOP taken, a run at tt takes about 26
CPU-minutes: WAKE, LOCK and ACQUIRE (1.25 us, 10 to 12 time points per ns while the chain runs)
take about 18, and the readout (3.1 us, about 2.5 points per ns) about 8.

Each Newton iteration costs about 15 ms, because every iteration evaluates about 2,000 kit
transistors whether they switch or not, and the deck needs about five iterations per point. KLU
replaces the default solver in every long transient (a 200 ns piece of the wake-up deck took
13.2 s instead of 22.9 s, with the same time points). Device bypass (`.options bypass=1`) gave
the same iterations and no saving on the whole macro. A relative tolerance of 2e-3 cut a tt run
from 28 to 23 CPU-minutes, but the comparison of `make accuracy` showed that even reltol 1e-3 reads
the capture through its own time-step error, and the decks now run at reltol 1e-4
(doc/notes/pattern-tolerance.md), which about doubles a pattern run.

## Where a pattern run spends its time

A copy of the pattern deck at tt (circuits of commit 8463b44) was run with `rusage` at the
boundaries of the sequencer's states. Its ngspice ran with its default threads (about 1.4 cores
busy), so its seconds are not the CPU time of a CI run; the point counts are exact, and the
shares show where the time goes.

| Phase | Simulated | Time points | Points per ns | Analysis time |
|---|---|---|---|---|
| WAKE | 0 to 270 ns | 1,330 | 4.9 | 69 s (2 %) |
| LOCK, 12 waves | 270 to 1120 ns | 37,576 | 44 | 1,877 s (67 %) |
| ACQUIRE, 3 waves | 1120 to 1265 ns | 8,917 | 61 | 257 s (9 %) |
| READ, 32 cells | 1265 to 4344 ns | 19,807 | 6.4 | 589 s (21 %) |

Each wave that runs down the chain costs about 3,000 time points, because every stage, tap
buffer and pulse gate switches at its own moment and each of these edges takes several points at
reltol 1e-4. LOCK therefore costs two thirds of the run, and its length is set by the number of
comparisons that the loop needs from code 16 at the lowest loop gain. Two further runs of the
first 526 ns (WAKE and four LOCK waves, one thread each, on a shared machine) rejected 2,783 of
9,485 time points with a 2 ns longest step and 2,645 of 10,420 with 0.25 ns, at 3.9 Newton
iterations a point. The shorter step took 11 % longer, so the longest step does not limit LOCK.

With 65 CPU-minutes a run in CI, two thirds of it over 12 LOCK waves, a wave costs 3 to 4
CPU-minutes, and the 15 waves of each of the five corners come to 225 to 270 CPU-minutes at the
setting that passes the comparison of `make accuracy`. The levers left are fewer LOCK waves (a
higher or better-matched loop gain, or a closer start than code 16) and fewer transistors in
the whole macro.
