# Static offset of the detector and pump

## First cut

Two identical edges at zero skew moved VCTL by -0.67 mV per comparison at tt, so the loop
settled with the tap about 230 ps late: UP was about 6.1 uA and DN 5.1 uA over a reset overlap
of about 1 ns, and the switches at the far ends of the current sources (`src` at VDDA and `snk`
at VSS while idle) shared their nodes' charge into VCTL at every pulse.

## What was changed, and what each step gave

`benches/servo_offset.sp` feeds the servo REF and TAP edges from the same kit buffers, every
64 ns as in LOCK, with TAP 0, +20, -20, +100 and -100 ps after REF, four comparisons each,
VCTL starting at the code-16 preset. `offset_ps` is the skew at which VCTL does not move,
interpolated. Leakage over the 64 ns between comparisons is in it.

1. Steering. Each current flows all the time and a pair of switches sends it to VCTL or to
   HOLD, a node that a follower holds at VCTL, so the current sources' nodes stay at VCTL and
   nothing is shared at a switch event. In this kit the switches must be PMOS for both currents:
   VCTL sits at 1.03 to 1.11 V, where an NMOS with its gate at 1.71 V does not conduct and a
   pfet_01v8 (its threshold is near 1 V) barely does; pfet_01v8_lvt passes the current.
2. Make-before-break. With each pair's gates from an OR2 and a NOR2 the pair was off for
   about 100 ps at each edge; the PMOS source then charged its node to 1.4 V and the NMOS sink
   pulled its own to 0.8 V, and VCTL lost about 1 mV per comparison. The gates now come from a
   cross-coupled NOR2 pair, so one switch of a pair is always on, and UP and DN pass identical
   gates.
3. Matched currents. The UP source is a cascoded copy of a PMOS mirror whose input is a replica
   of the starving NMOS; the DN sink is a cascoded copy of that replica. The NMOS cascodes take
   their gate from VCTL itself, the PMOS cascodes from a narrow PMOS diode fed by a third
   replica. UP and DN now differ by -0.7 to +0.8% over the lock range of every corner (the plain
   mirrors differed by -2.7 to +1.4%), which over an overlap of about 0.4 ns is 3 ps at most.
4. The follower. Its offset reaches the current sources' nodes (about 4 fF each with the
   smallest switches) at every switch event, both in the same direction: 1 mV of HOLD offset
   cost about 1 ps at tt and 1.6 ps at ss_cold. The follower is a single NMOS-input stage on
   four replica tails with an lvt PMOS mirror, 0.8 pF on its output: 35 to 39 dB, -1.9 to +0.5
   mV. A two-stage follower reached 66 dB and 0.3 mV, but its Miller capacitor let the output
   slew at only 5 mV/ns from the discharged state, so HOLD was still 0.8 V below VCTL when the
   detector was released; it was dropped.
5. Numerics. The deck runs with gear and reltol 1e-5 (doc/notes/chain-instants.md).

## Offset against the steps, offset_ps

| Cut | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| steering, make-before-break, plain mirrors | 12.8 | 24.3 | 5.6 | 18.3 | 11.8 |
| with cascoded mirrors and the smallest switches | 11.6 | 18.0 | 8.3 | 18.0 | 12.1 |
| twice the replica current, 0.84 um switches | 8.7 | 13.8 | not run | 14.3 | not run |
| the same with a clkdlybuf4s25_1 in the clear path (this cut) | 10.1 | 15.7 | 7.6 | 17.2 | 6.7 |

The runs of the cut before the last at ff_hot and fs_cold were stopped from outside before they
finished. The last cut also has the lvt preset tree and the moved string, so its runs start from
a code-16 level of 0.613 of VDDA. Its hold buffer had 71.7, 74.3, 70.1, 73.5 and 71.0 degrees of
phase margin at tt, ss_cold, ff_hot, sf_hot and fs_cold. Each corner took 2.5 to 3.5 CPU
minutes.

Buffer of the cut before, from the same bench (loop opened at its inverting input, the pump idle
as its load): phase margin 71.7, 74.2, 70.3, 73.5 and 71.0 degrees and DC gain 35.6, 36.9,
31.9, 33.2 and 37.7 dB at tt, ss_cold, ff_hot, sf_hot and fs_cold; pump current from the slope
of the offset bench 13.2 uA at tt, 8.1 at ss_cold and 11.5 at sf_hot; HOLD -1.3, -2.0 and -2.5
mV from VCTL.

## What is left

With no current in the pump (sources cut off in a dev copy, HOLD ideal) the smallest switches
alone took 0.055 fC from VCTL per comparison at tt; companions of the same size with the
opposite gate did not change it, so it is not feedthrough but the uneven split of the channel
charge between turn-on and turn-off. That was 8 ps at tt and about 13 ps at ss_cold with one
replica current (4.1 uA at ss_cold). The pump now carries twice the replica current (8.1 uA at
ss_cold, 13.2 uA at tt); the smallest lvt switches did not pass it at ss_cold (the DN node fell
to 0.24 V), so they are 0.84 um wide, and the offset fell by about a quarter. Beyond that, a
wider switch takes proportionally more charge, so more current buys little.
