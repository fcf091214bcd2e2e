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
by well under a tenth of its limit, so both benches now run with the 1 ns step.

The feedthrough and ghost benches held a 50 ps step in the same way (a 50 ps print step and no
longest step). Each was run at tt with a longest step of 0.5 ns and of 1 ns, otherwise unchanged,
through `signoff sim` on the schematic, against its 50 ps figure from the whole CI run of commit
1026e3e (same circuits). The CPU times of the new runs were taken with about twelve simulations
sharing eight cores, so they are upper bounds.

| Bench | Corner | Figure | 50 ps | 0.5 ns | 1 ns | Change at 0.5 ns against the limit | CPU, 50 ps (CI) | CPU, 0.5 ns | CPU, 1 ns |
|---|---|---|---|---|---|---|---|---|---|
| feedthrough | tt | feedthrough_mv | 0.1537 | 0.1542 | 0.1558 | 0.1 % of 0.5 mV | 6.2 min | 1.9 min | 1.9 min |
| ghost | tt | ghost_mv | 3.019 | 2.960 | 2.963 | 2.0 % of 3 mV | 5.0 min | 2.8 min | 2.5 min |

Both benches now run with the 0.5 ns longest step. The settling and gate-delay benches measure
edges and delays to a few picoseconds and keep their fine steps.
