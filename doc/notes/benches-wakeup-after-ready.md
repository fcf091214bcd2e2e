# Wake-up judged after READY

The wake-up bench drives chain, servo and bias with the sequencer's control waveforms, now a
coarse part of LOCK on alternate edges and a fine part on every edge (see the sequencer's LOCK
note). It runs the tester's code search in TRIM, then wakes from a discharged loop capacitor with
the found code and runs until four waves launched after the READY edge have stopped moving
(spread within 0.25 % of their mean). Their mean is the final span, because those waves run in
the regime that acquires. `wakeup_ns` is the time from EN to the first wave after which every
span stays within 0.5 % of that final span, and it is printed only when the final span lies
within 2 % of 32 ns. The bench also prints `ready_ns`, the time from EN to READY.

Earlier the wake ended at the first settled window of LOCK, before READY, so the final span was
that of waves launched on alternate edges, and the run went on in chunks of four cycles.

## Tolerances

The search only reads SLOW after each probe and runs at reltol 1e-3. The wake runs at reltol
1e-4 with gear and a 1 ns longest step. At sf_hot with reltol 1e-3, a run of the previous cut saw
the detector's DN flip-flop set at 616.9 ns with no rising edge on REF or TAP, after which VCTL
fell and the loop settled at two periods. The same deck at reltol 1e-4 woke normally. Every node
of the detector's reset path is driven by a static kit gate (OR2, NAND2, delay buffer, AND2B, and
the flip-flops' own clocked feedback), so reading the netlist finds no weakly held node there,
and we take the spurious DN as a time-step error of the looser setting.

The wake's setting was compared with a tighter run: the same wake at sf_hot from code 1 at
reltol 1e-5 (schematic, the bench's deck and session run by hand, 39.0 CPU-minutes for the wake
alone). Wave by wave the spans of the two runs differ by at most 0.095 % of 32 ns in the coarse
part and the first fine waves, where the loop forgets it, and by at most 0.014 % after READY.
The final span error is +0.088 % at 1e-4 and +0.092 % at 1e-5, and `wakeup_ns` is 714.44 and
714.43 ns, so reltol 1e-4 holds both figures far inside their limits.

## Runs

Schematic, `wakeup` bench, circuits of this cut:

| Corner | Code | Start | ready_ns | wakeup_ns | Final span error | CPU minutes |
|---|---|---|---|---|---|---|
| sf_hot | 1 | +23.75 % | 742.25 | 714.44 | +0.088 % | 20.5 |
| tt | 8 | -4.07 % | 742.25 | 650.41 | +0.032 % | 24.0 |

The spans of the sf_hot wake, as errors against 32 ns, were +23.75, +14.84 and +9.09 % in the
coarse part, +5.59, +3.64, +2.17, +1.28, +0.72, +0.43 and +0.22 % in the fine part, and +0.14,
+0.09, +0.07 and +0.06 % after READY. Each comparison removes about 0.4 of the error in both
parts, so the span is still 0.1 % long when the captured wave would leave. At tt they were -4.07,
-2.76 and -1.55 % in the coarse part, -0.88, -0.90, -0.50, -0.18, -0.03, +0.01 and +0.02 % in the
fine part, and +0.05, +0.06, 0.00 and +0.03 % after READY. The change to launches on every edge
holds the second fine wave at the first one's error, as the starving bias takes the load of the
extra edges in flight.
