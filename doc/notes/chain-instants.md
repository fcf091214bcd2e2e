# Sampling instants need a tighter time step than the lock

The first lock bench measured the sampling instants with the default settings (trapezoidal,
reltol 1e-3, a 0.1 ns step limit), and its step from one cell to the next jittered by about
15 ps rms in a wave that should be uniform. That is numerical: the truncation-error control
lets each stage's crossing err by tens of picoseconds, which is more than the 5 to 10 ps that
the instant spread is held to.

We compared settings on the new chain alone at tt with VCTL fixed at 1.08 V, one wave launched
alone, the 32 WRi falling instants from the gated launch, each against the same run at reltol
1e-4 and trtol 1 (the reference; 0.1 ns step limit). The error is split into a slope (a rate
error, which the servo absorbs because it locks the span) and what remains.

| Setting | Slope against reference (ps per cell) | Remainder rms, max (ps) | CPU (s, 250 ns, shared machine) |
|---|---|---|---|
| trapezoidal, reltol 1e-3, 0.1 ns | +2.3 | 11.9, 27.8 | 145 |
| reference: reltol 1e-4, trtol 1, 0.1 ns | | | 397 |
| gear, reltol 1e-3, 0.05 ns | -0.8 | 1.5, 3.1 | 210 |
| reltol 1e-4, 0.1 ns | +0.5 | 1.9, 5.4 | 269 |
| gear, reltol 1e-3, 0.1 ns | +1.7 | 3.7, 9.8 | 183 |

`benches/chain_lock.sp` uses gear with a 50 ps step limit. The decks that hold the whole macro
choose their own settings by the comparison of `make accuracy`.

The servo's offset is a different matter: VCTL moves by microvolts per comparison, and at the
default reltol the truncation error of the loop capacitor's charge (reltol times 2 pF times
1.1 V) is larger than the charge of a 20 ps offset. `benches/servo_offset.sp` runs with gear and
reltol 1e-5; on an earlier cut of the pump at tt it gave 12.8 ps at reltol 1e-5 and 1e-6
alike, and 15.1 ps at 1e-4. With the trapezoidal rule the same deck crawled at steps of a few
picoseconds after the first comparisons and did not finish (doc/notes/servo-hold-float.md).
