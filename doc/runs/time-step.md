# Time step of the core benches

The cells and droop benches read settled outputs at set times, long after every edge, yet their
`tran` lines (100 ps print step, no longest step given) held ngspice to 100 ps steps. Each deck
was run as it was and with a 1 ns step (`tran 1n ...`), otherwise unchanged, through
`signoff sim` on the schematic.

| Bench | Corner | Figure | 100 ps | 1 ns | Change against the limit | CPU, 100 ps | CPU, 1 ns |
|---|---|---|---|---|---|---|---|
| cells | tt, no mismatch | spread_mv | 0.0665 | 0.0391 | 2.7 % of 1 mV | 268 s | 65 s |
| cells | tt, no mismatch | gain_spread_pct | 0.00364 | 0.00354 | 0.1 % of 0.1 % | | |
| droop | ss_cold | droop_mv | 0.344 | 0.309 | 3.5 % of 1 mV | 68 s | 21 s |

The 96 reads of the cells bench differ by 0.027 mV rms and 0.106 mV at most. Every figure moved
by well under a tenth of its limit, so both benches now run with the 1 ns step. The settling,
feedthrough, ghost and gate-delay benches resolve fast edges or sub-millivolt differences and keep
their fine steps.
