# LOCK in a coarse and a fine part

LOCK runs in two parts. The coarse part launches and compares on alternate edges, so a wave
that takes up to two periods is still paired with its own reference edge, which is the capture
range that the end codes of the preset string need. The fine part launches and compares on every
edge, as ACQUIRE does, so the starving bias carries the same edges in flight when READY rises
as when the wave is captured. READY rises on the last edge of the fine part.

| Part | Cycles | Launches | Comparisons |
|---|---|---|---|
| coarse | 6 (`COARSE_CYCLES`) | cycles 0, 2 and 4 | cycles 1, 3 and 5 |
| fine | 7 (`FINE_CYCLES`) | cycles 6 to 12 | cycles 7 to 12, then on every ACQUIRE edge |

The detector is released on the falling edge after the first launch, as before, and the return
from READ enters the same LOCK from cycle 0. With 8 WAKE cycles and EN high before the clock edge
at 32 ns, READY rises on the edge at 768 ns, and a STOP is taken on the third ACQUIRE edge
(864 ns), which launches the captured wave. A STOP seen on the first or second ACQUIRE edge is
kept and taken on the third, so a host that pulses STOP for one cycle still gets its readout.
TRIM holds the count at zero, so the coarse part runs for as long as TRIM is high, the preset
stays on and READY stays low. When TRIM drops, a whole LOCK follows.

## Sizing

The counts follow the loop-gain estimate of the servo and the spans at code 16. From the chain's
lock-point table (chain, VCTL from a source), code 16 starts the chain at 0.84 to 1.14 periods, so
the worst start is about 16 %. Three coarse comparisons at the lowest gain read from a code-16
start in the servo's loop-gain note (0.26 per comparison at ss_cold) leave about 6 % of it, inside
the range in which an every-edge comparison still pairs each wave with its own reference. In the
fine part each correction reaches only part of the wave in flight. A chain-and-servo bench of the
previous cut measured that eight every-edge cycles at the end of LOCK bring the instant spread to
7.9 ps (tt), 8.1 ps (ss_cold) and 7.9 ps (ff_hot), against 34.4 ps with alternate launches to the
end. With seven fine cycles the captured wave follows nine every-edge comparisons, the last on
its own launch edge. The lowest gain at the present pump and loop capacitor is what limits
this, and a centred loop gain would let both parts shrink.

## Order check

`rtl/sequencer_order_tb.sv` is a short Icarus run of the sequencer alone. It checks the launch
pattern of LOCK from a wake and from READ (`L.L.L.LLLLLLL`, READY on cycle 12), that a one-cycle
STOP on any of the first three ACQUIRE edges ends ACQUIRE after exactly three waves, that TRIM
keeps the coarse part and READY low, and that a whole LOCK follows when TRIM drops:

    iverilog -g2012 -s sequencer_order_tb -o build/rtl/order.vvp rtl/sequencer_order_tb.sv rtl/sequencer.sv
    vvp -n build/rtl/order.vvp

It prints ORDER CHECK PASS. The previous sequencer (24 LOCK cycles on alternate edges, STOP taken
only when high on the third edge) fails it on ten checks. The self-checking sequencer testbench
is still to be written.

## Pattern run at tt

The whole-macro pattern bench at tt (schematic, gear, reltol 1e-4, `xtrtol` 7, 2 ns longest
step, KLU) with this LOCK and the end cells:

| Figure | Value |
|---|---|
| cells_correct | 32 |
| readback_error_mv | 0.891 |
| lock_error_pct (worst of the three ACQUIRE waves) | 0.086 |
| captured_span_error_pct | 0.009 (span 32.003 ns) |
| instant_rms_ps | 7.65 |
| acq_power_mw | 1.816 |
| CPU time | 39.2 minutes |

The three ACQUIRE spans were 32.027, 32.011 and 32.003 ns, so the loop was still taking out
the last tenth of a percent while the macro acquired. The run took 39.2 CPU-minutes against 63 to
67 with 24 LOCK cycles. The other corners have not been run with this LOCK.
