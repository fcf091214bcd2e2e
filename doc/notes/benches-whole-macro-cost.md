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
