Design review
=============

The plan of the macro was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand and with
single-block simulations of their own sizes, and reported the faults below. A second
reading of the plan added S1 to S3, a review of the first whole-macro circuits added V1 to
V11, a review of the plan's second revision added V12 to V16, and a review of the repaired
circuits added W1 to W13. A loop-gain run across the middle of the output range added W14.
The plan carries every fix. Each fault is covered by a bench or test of this project, and
the last column gives the result of that run as it stands. Results come from schematic
simulations (no layout is drawn yet). A bench that has not been run yet is said to be so.

Severity: *blocks* means a row of the specification fails without the fix, *risk* means
a row is near its limit, *margin* means a figure is degraded but the row holds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - VCOM = VBIAS = 0.75 V at ss_cold: weak write and read switches, a read-switch
       pole near 18 MHz inside the read loop, a PMOS pair that cannot sit at 0.75 V.
     - blocks
     - VCOM 0.65 V, VBIAS 0.75 V, NMOS input pair in weak inversion, read and reset
       switches at least 1.5 um wide, write switch about 6/0.15.
     - ``stability`` at every corner, ``levels`` report
     - see `Results`_
   * - R2
     - A waiting cell at 1.3 V has its node b below ground while lower cells are read,
       so its off switches leak; one high cell after 31 low ones droops by mV at ff_hot.
     - risk
     - VBIAS as high as the swing allows, then a longer write switch, then a MIM from b
       to VSS.
     - ``droop`` (project row, 1 mV, every corner)
     - see `Results`_
   * - R3
     - Default code 16 put the control voltage where the chain delay is 2.5 to 4
       periods, so the servo locked on a harmonic.
     - blocks
     - Preset string centred on the locked control voltages of all corners, alternate
       launches until READY.
     - ``pattern`` (lock error from code 16), ``servo_ends`` (codes 0 and 31)
     - see `Results`_
   * - R4
     - The detector's first comparison paired the previous wave with the next reference
       edge, and the first launch after READ met a reference with an empty chain.
     - blocks
     - Detector held in reset while the servo is open and released on a falling edge
       after the first launch, no launch during the preset, return from READ through
       LOCK with READY low.
     - ``make resume`` (the return through LOCK and a second capture, outside CI), the
       order check of the sequencer
     - see `Results`_
   * - R5
     - 10 uA into 2 pF gave 1 to 3 corrections per error, a limit cycle above 2.
     - risk
     - Pump current mirrored from the starving bias, 2 to 3 uA, loop gain 0.1 to 0.5
       per comparison.
     - ``wakeup`` prints ``loop_gain``
     - see `Results`_
   * - R6
     - String, tree and tie switch of about 45 kohm into 2 pF left 24% of the preset
       step after 4 cycles.
     - risk
     - Preset source at most about 12 kohm, 8 cycles of preset, loop capacitor
       discharged while EN is low.
     - ``wakeup`` prints ``close_error_pct`` from a loop capacitor at 0 V
     - see `Results`_
   * - R7
     - VALID fell on the edge that starts the next reset, so the ADC sampled a moving
       VOUT.
     - blocks
     - Reset for half a cycle from a rising edge, read on the falling edge, VALID falls
       64 ns later on a falling edge, next reset 16 ns after that.
     - ``pattern`` samples VOUT 1 ns after VALID falls
     - see `Results`_
   * - R8
     - The cell turning on still holds the previous wave and kicks the bus, so the next
       sample keeps mV of the previous wave.
     - margin
     - VCOM 0.65 V, stiff VCOM with on-macro decoupling, ghost carried in the model.
     - ``pattern`` prints ``ghost_mv``
     - see `Results`_
   * - R9
     - An lvt gate with its well at VDD nearly turns off at mid-range at ss_cold, so
       the bus delay moves by about 47 ps with level.
     - risk
     - PMOS well on the input side while the gate conducts, 10 ps limit on the bus
       delay spread.
     - ``gate_delay`` at every corner
     - see `Results`_
   * - R10
     - Stage mismatch of about 10 ps limits SNDR to about 40 dB without timing
       correction.
     - margin
     - Record the expected figure, carry the gate into the model, add a timing
       calibration to the tester.
     - model bench (not built yet)
     - open, listed in the pending list
   * - R11
     - With 31 floating cells on the bus the noise total is 350 to 410 uV against
       500 uV.
     - margin
     - Cc at least 0.8 pF, floating cells counted in the load.
     - ``noise`` at 85 C with each term printed
     - see `Results`_
   * - R12
     - A wake-up bench of the whole macro and five pattern runs put CI near 45 minutes.
     - margin
     - Wake-up holds only the chain side, every bench's CPU time is recorded.
     - CPU times in the README
     - see `Results`_
   * - R13
     - A launch on every edge makes SLOW wrong outside 0.5 to 1.5 periods, so the trim
       search lands on a wrong code.
     - blocks
     - TRIM keeps the alternate launches, ``wakeup_ns`` only where the final delay is
       within 2% of 32 ns.
     - ``tests/test_trim.py``, ``wakeup``
     - see `Results`_
   * - R14
     - Reset and read overlapping, write pulses of the last wave cut at STOP, a STOP
       right after resume.
     - blocks
     - Non-overlapping reset and read phases, write pulses and input gate kept until
       the falling edge after the last wave, STOP ignored on the first two edges of
       ACQUIRE.
     - ``pattern``; the sequencer bench is not built yet
     - see `Results`_
   * - R15
     - Settling timed from the reset never sees a full-scale step, and .noise and
       loop-gain runs rail in the read configuration.
     - blocks
     - Settling from the read switch closing for a 1.3 V cell after a 0.5 V cell and the
       reverse, DC-only bias path in .noise and loop gain.
     - ``settling``, ``noise``, ``stability``
     - see `Results`_
   * - R16
     - Sampling instants from nominal timing turn a 0.2 ns offset into 2.4 mV on the ramp.
     - blocks
     - Each sampling instant is the simulated crossing of its write gate in the same run.
     - ``pattern``
     - see `Results`_
   * - S1
     - In READ the bus reaches 1.4 V while VIN may sit at 0.5 V, so a PMOS well tied to
       the input forward-biases the gate's bus-side junction and clamps the bus.
     - blocks
     - The gate's PMOS well is switched to VIN only while it conducts and to VDDA
       otherwise. The pattern bench returns VIN to 0.5 V before the readout.
     - ``pattern``, ``gate_delay`` prints ``off_leak_na``
     - see `Results`_
   * - S2
     - The wake-up bench retrimmed the code at every supply and temperature, which the
       tester cannot do, so a part trimmed at 27 C and woken at 85 C was never shown.
     - risk
     - The code is searched at 1.80 V and 27 C at the corner's process, and the wake-up
       runs at the corner's supply and temperature.
     - ``wakeup``
     - see `Results`_
   * - S3
     - In LOCK the gated clock has no edge when a correct wave arrives, so the detector
       calls a correct chain one period late.
     - blocks
     - The reference is CLK through a matched copy of the clock gate, enabled for the
       edge one period after each launch, in LOCK and in ACQUIRE alike.
     - ``pattern`` lock error, ``servo_ends``
     - see `Results`_
   * - V1
     - CI took about 490 CPU-minutes, five whole-macro pattern runs of 82 to 90 minutes each,
       which a 2-core machine cannot finish in 120 minutes.
     - blocks
     - One capture per pattern run, the second capture in ``resume`` at tt only, the ghost on
       a core bench, the wake-up and servo-end benches on the chain side without d_cosim,
       KLU on every long transient.
     - CPU time of every run in the README
     - see `Results`_
   * - V2
     - ``set xtrtol=7`` with the trapezoidal rule moved tap arrivals by 160 ps against a tight
       reference.
     - risk
     - Whole-macro settings chosen by comparison with a run at reltol 1e-4 and trtol 1.
     - ``make accuracy``, recorded in ``doc/runs/accuracy.md``
     - see `Results`_
   * - V3
     - At ss_cold a 0.5 V cell read after a 1.3 V cell read 16.7 mV low, because the reset
       left the summing node 25 mV off.
     - blocks
     - The bus switch opens during every reset, and a 1.46 pF reset load keeps the reset
       loop stable. ``settling`` is timed against the history-free read in both directions.
     - ``settling`` (ss_cold)
     - see `Results`_
   * - V4
     - Noise was 511 to 541 uV at 85 C, and the bench's own bias path added 49 to 86 uV.
     - blocks
     - Quieter output buffer (wider native pair, longer mirrors, filtered sink bias, larger
       Miller capacitor), a noiseless servo path in the bench, every term printed.
     - ``noise`` at every corner at 85 C
     - see `Results`_
   * - V5
     - A full-scale input moving during READ reached VOUT as about 9 mV of ripple.
     - blocks
     - See V13. The pattern input keeps moving through the readout.
     - ``feedthrough`` (project row, 0.5 mV), ``pattern``
     - see `Results`_
   * - V6
     - Sampling instants spread about 26 ps rms, with an 80 ps longer step across the wrap,
       because the servo locked tap 32 and that tap carried the detector.
     - risk
     - Tap 36 locked against the reference through a matched gate and four dummy stages,
       equal loads on every used tap, a stiffer starving bias.
     - ``pattern`` prints ``instant_rms_ps`` (project row, 10 ps)
     - see `Results`_
   * - V7
     - The gate loads the VIN pin nonlinearly, about -46 dBc HD2 at 93.75 MHz from 50 ohm.
     - risk
     - Less and more linear capacitance on VIN; HD2 and HD3 and the spread from the source
       printed.
     - ``gate_delay`` at every corner
     - see `Results`_
   * - V8
     - A 20 ns low pulse on EN discharged the loop capacitor while READY stayed high.
     - blocks
     - Any low level on EN sets a latch that powers the macro down and is released only by
       the sequencer's OFF state.
     - ``make en_pulse``, recorded in ``doc/runs/``
     - see `Results`_
   * - V9
     - TRIM raised in LOCK kept the cycle count, so READY rose after one launch.
     - blocks
     - The LOCK count is held at zero while TRIM is high.
     - RTL; the sequencer bench is not built yet
     - see `Results`_
   * - V10
     - Cells 29 and 31 read 1.2 to 3.7 mV low at tt.
     - blocks
     - See the note on the late cells in ``doc/notes/``.
     - ``pattern`` (``function_typical``), ``resume``
     - see `Results`_
   * - V11
     - Measures passed instants with 6 digits and reused names in loops.
     - risk
     - ``FIND ... WHEN`` in one measure, a name per cell, and the post-processing fails on a
       missing or repeated value.
     - ``pattern``, ``tests/test_pattern.py``
     - see `Results`_
   * - V12
     - Detector and pump had about 230 ps of static offset.
     - blocks
     - Shorter reset overlap, UP and DN from one mirrored branch, pump nodes held at VCTL.
     - ``servo_offset`` (project row, 20 ps)
     - see `Results`_
   * - V13
     - A series-shunt-series gate raised the delay spread from 8 to 67 ps.
     - blocks
     - One series element in the write path; the feedthrough is removed where it lands.
     - ``feedthrough``, ``gate_delay``
     - see `Results`_
   * - V14
     - The revised plan still came to about 410 CPU-minutes.
     - blocks
     - As V1; each bench's CPU time measured.
     - CPU time of every run in the README
     - see `Results`_
   * - V15
     - A 16-cycle LOCK raised READY about 2.4% off.
     - risk
     - LOCK sized from the lowest loop gain and the largest trimmed-code error (since W1, a
       coarse and a fine part).
     - ``wakeup`` (``loop_gain``), ``pattern`` lock error
     - see `Results`_
   * - V16
     - An EN pulse of 0.3 ns discharged VCTL without a restart.
     - blocks
     - The latch of V8.
     - ``make en_pulse``
     - see `Results`_

   * - W1
     - READY rose in the alternate-launch regime of LOCK, while the wave is captured with a
       launch on every edge, so the captured span was still re-settling (26.9 ps of instant
       spread at fs_cold) and the wake-up was judged before READY.
     - blocks
     - LOCK in two parts: 6 coarse cycles on alternate edges, then 7 fine cycles with a launch
       and a comparison on every edge, READY at the end of the fine part. The wake-up is judged
       after READY.
     - ``pattern`` (``captured_span_error_pct``, ``instant_rms_ps``), ``wakeup``
     - see `Results`_
   * - W2
     - The loop gain per comparison spread from 0.21 to 0.56, so LOCK needed 24 cycles.
     - risk
     - Measure the starving bias's settling and the gain from a set step, then centre the gain
       at 0.55 to 1.05.
     - servo step bench, ``wakeup``
     - see `Results`_
   * - W3
     - ``bias_start`` loaded IB_AMP with about 0.1 pF instead of the readout amplifier.
     - blocks
     - The readout amplifier and the output buffer are the bench's loads, and the amplifier's
       tail current is judged.
     - ``bias_start`` at every corner
     - see `Results`_
   * - W4
     - ``droop`` compared two cells with different bus histories.
     - blocks
     - Each cell is compared with itself, written the same way and read right after writing
       from the same bus level.
     - ``droop`` at every corner
     - see `Results`_
   * - W5
     - The noise estimate took kT/C on 200 fF and left out the band below 1 MHz.
     - risk
     - Write term from the island's capacitance at the corner, band from 300 kHz, the part
       below 1 MHz printed.
     - ``noise`` at every corner at 85 C
     - see `Results`_
   * - W6
     - The input gate's switched wells had no junction diodes.
     - risk
     - Junctions with areas from the planned layout, the deep n-well on VDDA, and the delay
       spread on a full-scale 93.75 MHz sine with HD2 and HD3 of the pin.
     - ``gate_delay`` at every corner
     - see `Results`_
   * - W7
     - A STOP on the first two edges of ACQUIRE was dropped.
     - blocks
     - STOP is latched and taken on the third edge.
     - order check in ``tests/test_sequencer_order.py``; the sequencer bench is not built yet
     - see `Results`_
   * - W8
     - Cells 30 and 31 missed the next wave's turn-on kick, up to 4.6 mV at ss_cold.
     - risk
     - Two end cells written on every wave with taps 33 and 34 and never read; their pulse
       gates take the places of the dummy loads on those taps.
     - ``pattern`` at every corner, ``capture`` (project row, 1 mV)
     - see `Results`_
   * - W9
     - Settling missed at ff, 1.89 V, 85 C with high passives (63.9 ns).
     - risk
     - The output buffer follows BUS instead of AOUT, so its slewing no longer kicks the
       summing node as the reset ends.
     - ``settling`` at ff_rc_high, ``make crossed``
     - see `Results`_
   * - W10
     - No lever found brought CI to 240 CPU-minutes.
     - blocks
     - Shorter LOCK, read selects from the sequencer in place of the decoder, wake-up ending
       four waves after READY, a generated record of every run's CPU time.
     - ``doc/runs/ci.md``
     - see `Results`_
   * - W11
     - Open items and records that were not exact, and tests that a changed threshold or a
       worst in the last position would pass.
     - honesty
     - Items and records corrected; tests of the 10 mV threshold, a worst in every position,
       the end-code selection and the 2 % gate of ``wakeup_ns``.
     - project tests
     - see `Results`_
   * - W12
     - ``preset_dac.sch`` was 2,494 lines of label stubs, and benches carried hand-typed PWL
       tables.
     - style
     - The preset DAC is drawn with vector instances, and the core benches write with PULSE
       sources.
     - reading
     - see `Results`_
   * - W13
     - VOUT rose to 2.37 V, 0.57 V above VDDA, for about 150 ns at wake.
     - blocks
     - The buffer holds its first stage and VOUT at VDDA until the sequencer leaves OFF.
     - ``pattern`` prints ``vout_margin_mv`` (project row, 0 mV)
     - see `Results`_
   * - W14
     - The read loop had 55.6 degrees at ss_cold near 0.9 V, where the bus switch is
       weakest, between the levels that ``stability`` sampled.
     - risk
     - Bus switch and its drivers doubled, 0.85 to 0.95 V sampled.
     - ``stability``, ``levels`` at every corner
     - see `Results`_

Results
-------

Every figure below is from schematic simulations; no layout is drawn yet. *CI run* is the whole
``bash .ci/run`` of commit 3227660 on a clean clone (SIGNOFF OPEN, ``doc/runs/ci.md``), *block
run* a ``signoff sim`` of one bench at one corner on the same circuits unless it says otherwise,
*crossed* the ``make crossed`` record in ``doc/runs/crossed.md``.

- R1: readout phase margin 63.7 (ss_cold) to 71.2 degrees over the reset and 10 read levels, buffer
  66.8 (ff_hot) to 85.3 degrees (CI run). The amplifier's gain at 1.45 V falls to 46 to 52 dB at the
  1.71 V corners (``levels`` in the CI run), an accuracy risk for the pattern rather than a row.
- R2, W4: each cell is compared with itself; ``droop_mv`` 0.005 to 0.078 mV (sf_hot) (CI run).
- R3, R4, S3, W1: the pattern bench locks from code 16 at every corner with lock errors of 0.041
  (sf_hot) to 0.16 % (ss_cold) over the three ACQUIRE waves, and the captured wave's span is
  within 0.16 % (ff_hot) (CI run). The wake-up bench, judged against the four waves after READY,
  wakes in 554 (fs_cold) to 714 ns (sf_hot), READY at 742 ns (CI run). The return through LOCK
  (``make resume``) and the end codes (``make servo_ends``) have not been run on these circuits;
  their records are from the circuits before the end cells and the two-part LOCK.
- R5, V15, W2: ``make servo_step`` (``doc/runs/servo_step.txt``) reads the gain per comparison
  from a set step as 0.31 (ss_cold) to 0.74 (ff_hot, 0.55 from its first two comparisons), with the starving bias taking 81 to 87 % of a
  VCTL step within one period; the wake-up bench's ratio of successive errors reads 0.31 (fs_cold)
  to 0.58 (ff_hot) (CI run). The gain is not yet centred on 0.55 to 1.05, listed as
  ``loop_gain``. LOCK is 6 coarse and 7 fine cycles.
- R6: ``close_error_pct`` -4.1 % (tt) to +23.8 % (sf_hot) from the searched codes (CI run).
- R7, R14, W7: the pattern bench reads VOUT 1 ns after VALID falls; a STOP on any of the first three
  ACQUIRE edges ends ACQUIRE after exactly three waves in the order check
  (``tests/test_sequencer_order.py``), which also checks the LOCK launches and READY.
- R8: ``ghost_mv`` 2.1 to 10.2 mV (ss_cold) (CI run), a printed stretch row. A clear of each cell
  before its write was weighed and not taken; the ghost stays in the model
  (``doc/notes/core-ghost-clear.md``).
- R9, V7, V13, W6: ``delay_spread_ps`` 1.6 to 8.1 ps (ss_cold) from the pin with the well
  junctions in the gate; on a full-scale 93.75 MHz sine 4.9 to 12.4 ps (ss_cold), printed; HD2
  -36.5 to -53.1 dBc and HD3 -43.2 to -63.8 dBc, short of the -60 dBc goal (CI run).
- R10: not covered yet, the model is not built.
- R11, V4, W5: ``total_uv`` 388.6 (ss_cold) to 441.4 uV (ff_hot) at 85 C (CI run), with the write
  term on the island's capacitance (206 to 269 fF) and the band from 300 kHz; the bias path's
  share is printed at 0 uV.
- R12, V1, V14, W10: the CI run took 250.4 CPU-minutes and 32 minutes on 8 cores, with pattern runs
  of 28.0 to 29.6 and wake-up runs of 14.1 to 16.9 CPU-minutes; below the plan of 300 and above the
  aim of 240, listed as ``ci_time``. The pattern runs took 30.3 to 31.6 minutes in the CI run of
  4f955e3 on the same decks, so ``run_time`` stays listed. The read selects from the sequencer
  took 74 transistors out of each whole-macro deck.
- R13: ``tests/test_trim.py`` passes, and the wake-up bench runs the search through the pipe at
  every corner (CI run, codes 8, 16, 4, 1 and 18 at tt, ss_cold, ff_hot, sf_hot and fs_cold).
- R15, V3, W9: ``settle_ns`` 44.5 ns at ss_cold against the history-free read (CI run). With the
  output buffer on BUS the crossing ff, 1.89 V, 85 C with high passives settles in 42.5 ns, and
  every crossing in 34.7 to 46.0 ns (crossed, 72 runs on these circuits, whose misses are bias
  start at every crossing and the capture error at ss_hot and ss_rc_low, both listed).
- R16, V11: every sampling instant and input comes from one ``FIND ... WHEN`` measure of the
  cell's last write pulse, and ``tests/test_pattern.py`` checks that a missing, repeated or failed
  value fails.
- S1: ``off_leak_na`` at most 0.28 nA (sf_hot, block run of the first revision's gate bench).
- S2: the code is searched at 1.80 V and 27 C in TRIM in the same ngspice session that then
  wakes the macro at the corner.
- V2, W11: ``make accuracy`` ran on the circuits before the end cells and the two-part LOCK, and
  its reference shares reltol 1e-4; the record is as its generator wrote it, with the commentary
  in ``doc/notes/pattern-tolerance.md``. A reference at reltol 1e-5 is listed as open.
- V5: ``feedthrough_mv`` 0.13 to 0.18 mV against 0.5 mV (CI run); the pattern input moves through
  the whole readout.
- V6, V12: ``instant_rms_ps`` 6.9 (sf_hot) to 14.5 ps (ff_hot) (CI run), met at tt, ss_cold and
  sf_hot and listed at fs_cold and ff_hot. At ff_hot the captured wave, which has no wave launched
  after it, is 0.16 % long while the waves before it lie within 0.045 %; the detector offset is 6.7 to 17.2 ps (sf_hot) and the
  hold buffer's phase margin 70.1 to 74.3 degrees (CI run).
- V8, V16: the latch is built and the sequencer releases it from OFF. ``make en_pulse`` relocked
  within 0.2 % on the circuits before the end cells and the two-part LOCK and has not been run on
  these.
- V9: the LOCK count is held at zero while TRIM is high. The order check holds TRIM from the wake
  and sees a whole LOCK after it drops; TRIM raised in the middle of LOCK waits for the sequencer
  bench.
- V10, W8: the end cells are in. ``capture_error_mv`` 0.48 to 0.67 mV and 1.96 mV at ss_cold, listed
  (CI run). The readback error at tt is 0.75 mV and 0.47 to 1.79 mV at the other corners; cells 30
  and 31 no longer stand out, and cell 1 is the worst cell at tt, ff_hot and fs_cold, 0.75 to
  1.79 mV high (``doc/notes/pattern-first-cells.md``).
- W3: with the readout amplifier as the load ``bias_start_ns`` is 411 to 531 ns (CI run), listed;
  a held bias met it on the bench at a standby cost that is not yet taken (``doc/notes/core-bias-start.md``).
- W12: ``preset_dac.sch`` is drawn with vector instances (458 lines), and the core benches write
  with PULSE sources. The chain lock bench still carries a hand-typed PWL table.
- W13: ``vout_margin_mv`` 69.0 (ff_hot) to 95.6 mV (CI run); VOUT sits at VDDA while the macro is down.
- W14: the read loop keeps 63.7 degrees at ss_cold at its lowest, near 0.9 V (CI run), and 64.7
  degrees at the crossing ss_rc_low (crossed); the levels report reads the bus switch at 2.0 kohm
  there (``doc/notes/core-read-loop-bus-switch.md``).
