# Whole-macro decks cost more than one run may take

The pattern bench was cut to one capture from EN with code 16 (4.28 us simulated, about 0.55 us
of it with the chain running). At tt it still ran past its 30-minute limit, and a second run with
a 60-minute limit ran past 54 CPU-minutes before it was stopped. A run of the same deck with
stops at set times showed 597 time points and 4,822 Newton iterations for the first 300 ns, the
quiet WAKE phase: eight iterations per point at about 10 ms each. The chain-side wake-up deck,
with no d_cosim in it, needed about four iterations per point.

Cause: every iteration evaluates about 2,000 kit transistors whether they switch or not, and the
whole-macro deck needs about twice the iterations per point of the chain-side deck. The second
run also held a chain and servo that were being reworked at the time, so its figure is an upper
bound.

Fixes so far: the read decoder went from and3 gates to one NOR per line with the read phase in the
low predecode, about 200 fewer transistors; KLU replaces the default solver in every long
transient (a 200 ns piece of the wake-up deck took 13.2 s instead of 22.9 s, with the same time
points). Device bypass took it to 9.9 s, but it is not used until the time-step comparison of
`make accuracy` has been run with it. The whole-macro benches keep a limit above 30 minutes, and
the 30-minute aim stays in the list of open items with the measured CPU time.
