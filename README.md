# wavemem

`wavemem` is a 32-cell, 1 GS/s switched-capacitor waveform memory for an ultrasonic pulse-echo
sensor chip, built as a hard macro on the SKY130 PDK. While the macro acquires, a current-starved
delay chain writes every cell once per 32 ns period. When the host asserts STOP the chain
finishes its wave, and the cells hold the last 32 ns of the input. They are then read one at a
time through a charge-transfer amplifier and an output buffer into the host's ADC, while the
input keeps moving. A servo locks the chain to one period of the 31.25 MHz clock, and a 5-bit
code presets the servo at each wake-up. Any low level on EN powers the macro down through a latch
that only the sequencer's OFF state releases, so every wake starts from a fresh preset.

The cell is the one of Haller and Wooley (An Analog Memory Integrated Circuit for Waveform
Acquisition up to 900 MHz, section II). Its write switch opens with both ends at VCOM, so the
pedestal does not depend on the input, and readout places the same capacitor in the amplifier's
feedback, so the gain does not depend on capacitor matching. Two end cells after cell 31 are
written on every wave and never read, so that the last cells of the window open while two cells
that still hold the previous wave turn on, as every other cell does.

The servo locks in two parts. A coarse part launches and compares on alternate edges, which gives
the capture range of 0 to 2 periods, and a fine part launches and compares on every edge, as
ACQUIRE does, so READY rises with the starving bias under the load of the captured wave.

```
            PRESET[4:0]  TRIM                    CLK   EN  STOP  RST_N
                 |        |                       |     |    |     |
          +------v--------v---+   VCTL   +--------v-----v----v-----v----+
IREF ---> | servo: PD, CP,    |--------->| chain: 37 starved stages,    |
  |       | loop cap, 5-bit   |<---------| launch gate, reference gate  |
  |       | string preset     | tap 36,  | and 4 dummy stages, pulse    |
  |       +-------------------+ ref 4    | gates; EN power-down latch   |
  v                                      +--------------+---------------+
 bias ---> core, buffer                         WR[33:0] |
                            +---------------------------v------------------+
VIN --[input_gate]-- bus -->| core: 32 cells and 2 end cells (MIM, write   |
VCOM ---------------------->|       and read switches), readout amp,       |
VBIAS --------------------->|       reset and bus switches                 |
                            +------------------------------+---------------+
                                        ^ RD[31:0], RST     | bus
          sequencer (SystemVerilog: states, read selects)   +--> [output_buffer] --> VOUT (1 pF)
          and read drivers --> READY VALID ADDR[4:0]              servo --> SLOW
```

## Analog pins

The references and the bias current come from outside the macro, at the levels below. VALID
rises 32 ns into a read, before a full-range step has settled at the slow corner (see the
settling row of the results), so its rising edge is not a sampling point.

| Pin | Level | Source or load |
|---|---|---|
| VCOM | 0.65 V | 10 ohm or less, as in every bench, because each write draws the input's change from it |
| VBIAS | 0.75 V | 1 kohm or less, as in every bench, because each read kicks it through the amplifier's input pair |
| IREF | 10 uA into the pin | |
| VIN | 0.5 to 1.3 V | 50 ohm in the benches |
| VOUT | 0.6 to 1.45 V | 1 pF; the host samples it on the falling edge of VALID, 64 ns after the read switch closes |

## Results

All figures are from schematic simulations; no layout is drawn yet. Unless a row says otherwise,
each comes from the whole CI run (`bash .ci/run` with CI=true and an empty HOME) on a clean clone
of commit 3227660, which ended SIGNOFF OPEN with exit code 0 in 32 minutes on 8 cores. Its
generated record is `doc/runs/ci.md`. The later commits change documents, records and the reasons
in `signoff/pending`, not the circuits, the CI benches or the configuration. Worst means the worst
corner or mismatch sample.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Chain-delay error after lock, code 16, tap 4 to tap 36 | 2 % | 0.16 % | ss_cold | met |
| Wake-up from EN, trimmed code, judged after READY | 2 us | 714 ns | sf_hot | met |
| Cell spread after baseline, 8 samples | 1 mV rms | 0.050 mV | tt | met (not yet extracted) |
| Cell gain spread, 8 samples | 0.1 % rms | 0.0059 % | tt | met |
| Readout settling to 0.5 mV of the history-free read | 50 ns | 44.5 ns | ss_cold | met (not yet extracted) |
| Total output noise at 85 C, from 300 kHz | 500 uV | 441.4 uV | ff_hot | met |
| Acquisition power | 4 mW | 1.81 mW | tt | met |
| Cells read back within 10 mV, whole macro | 32 cells | 32 | every corner | met |
| Readback error at tt, offset and gain fitted out | 2 mV | 0.75 mV | tt | met |
| Readout amplifier phase margin, reset and 10 read levels | 60 deg | 63.7 deg | ss_cold | met |
| Output buffer phase margin | 60 deg | 66.8 deg | ff_hot | met |
| Model agreement, SNDR (model) | 1 mV, 54 dB | no figure | | open: the model is not built |
| Sequencer bench, reset test, flow | | no figure | | open: not built |
| Sampling instants, rms from a uniform grid (project row) | 10 ps | 14.5 ps (6.9 at sf_hot) | ff_hot | not met, listed |
| Captured wave's span error (printed) | | 0.16 % | ff_hot | printed |
| Hold droop, each cell against itself (project row) | 1 mV | 0.078 mV | sf_hot | met |
| Input gate delay spread, pin to bus (project row) | 10 ps | 8.09 ps | ss_cold | met |
| Read disturbance by a moving input (project row) | 0.5 mV | 0.18 mV | sf_hot | met |
| Amplifier saturation margin (project row) | 0 mV | 6.0 mV | fs_cold | met |
| Bias start after EN, amplifier tail current (project row) | 100 ns | 531 ns | ss_cold | not met, listed |
| Stored error of a captured ramp, core (project row) | 1 mV | 1.96 mV (0.48 to 0.67 elsewhere) | ss_cold | not met, listed |
| VOUT margin to the rails from EN through WAKE (project row) | 0 mV | 69.0 mV | ff_hot | met |
| Static offset of detector and pump (project row) | 20 ps | 17.2 ps | sf_hot | met |
| Phase margin of the pump's hold buffer (project row) | 60 deg | 70.1 deg | ff_hot | met |
| Ghost of the previous wave (stretch, printed) | 3 mV | 10.2 mV | ss_cold | printed, gates nothing |

The pattern bench captures the wave after a LOCK of 6 coarse and 7 fine cycles. At tt, ss_cold
and sf_hot the instants lie within 10 ps of a uniform grid (7.1, 8.9 and 6.9 ps), and at fs_cold
and ff_hot they do not (12.3 and 14.5 ps). At ff_hot the captured wave's span is 0.16 % long
while the two ACQUIRE waves before it lie within 0.045 %, so it is the last wave, the one with no
wave launched after it, that moves; the cause is not found yet. The readback error is 0.47 (sf_hot) to
1.79 mV (ff_hot) at the other corners, where only the function row (10 mV) holds it. Cells 30
and 31 no longer stand out, but cell 1 is the worst cell at tt, ff_hot and fs_cold, 0.75, 1.79 and
0.93 mV high, which is suspected to be the end cells opening two gate delays after it
(`doc/notes/pattern-first-cells.md`). `doc/pattern_tt.png` shows the capture at tt from the CI run.

`make crossed` ran the shortest bench of every block at the eight crossings of process, supply,
temperature and passives that the locked corners leave out, on these circuits (72 runs,
`doc/runs/crossed.md`). Settling is 34.7 to 46.0 ns there (ss_hot), the readout amplifier keeps
64.7 degrees or more, and the wake-up takes 618 to 747 ns. The misses are bias start at every
crossing (423 to 510 ns) and the capture error at slow transistors and 1.71 V (1.28 mV at 85 C,
1.31 mV at 0 C with low passives), both listed.

The wake-up bench wakes from the searched code and judges the wake against the span of the four
waves after READY. `make servo_step` (`doc/runs/servo_step.txt`) reads the loop gain per
comparison from a set step as 0.31 (ss_cold), 0.41 (sf_hot), 0.45 (fs_cold), 0.51 (tt) and
0.74 (ff_hot, 0.55 from its first two comparisons), so it is not yet centred on 0.55 to 1.05, and the starving bias takes 81 to 87 %
of a VCTL step within one period (90 % in 37 to 50 ns). The input gate's HD2 at 93.75 MHz from 50 ohm is -36.5
(ss_cold) to -53.1 dBc (ff_hot) against the -60 dBc goal, and its delay spread on that sine is
4.9 to 12.4 ps (ss_cold), printed only. These stand in `signoff/pending`.

## Simulation cost

Every run is one single-threaded ngspice process, and every deck (and each command bench's
driver) prints that process's CPU time at its end. The table is the record of the CI run above
(`doc/runs/ci.md`), in which signoff ran eight simulations at a time on 8 cores.

| Bench | Runs | CPU minutes per run | CPU minutes in all |
|---|---|---|---|
| pattern (whole macro) | 5 | 28.0 to 29.6 | 143.2 |
| wakeup (chain side, search and wake) | 5 | 14.1 to 16.9 | 78.9 |
| servo_offset | 5 | 1.0 to 1.2 | 5.5 |
| cells | 8 | 0.5 to 0.6 | 4.2 |
| ghost | 5 | 0.6 to 0.9 | 3.7 |
| gate_delay | 5 | 0.6 to 0.8 | 3.3 |
| capture | 5 | 0.6 to 0.8 | 3.4 |
| feedthrough | 5 | 0.4 to 0.5 | 2.3 |
| droop | 5 | 0.3 | 1.4 |
| stability, levels, noise, bias_start, settling | 21 | 0.1 to 0.5 | 3.2 |
| stability with the planted fault | 5 | 0.2 | 1.1 |
| **sum** | 74 | | **250.4** |

The sum (of the unrounded times) is below the plan of 300 CPU-minutes but above the aim of 240.
The most costly pattern run took 29.6 minutes, within the 30 that one run may take, but the same
decks on the same machine took 30.3 to 31.6 minutes a pattern run and 264.4 in all in the CI run
of 4f955e3. The CPU minutes also depend on the machine: decks that differ from
these only in the bus switch and in the output levels of the stability and levels benches took
408.2 CPU-minutes in the CI run of 3e7f3bb, with pattern runs of 43.5 to 46.2. On a
2-core machine of this speed 250.4 CPU-minutes take at least 125 minutes of wall time, over the 120
that CI may take. The read selects that the sequencer registers keep 74 transistors out of every
whole-macro deck. Tolerances chosen per phase of a run, against a reference at reltol 1e-5, are the
next lever and are not built yet. The aims stay in `signoff/pending`. The resume, servo-end,
servo-step and EN-pulse benches run as make targets.

## Commands

The main job captures the pattern with the whole macro at the typical corner and draws the
input against the read-back cells into `doc/pattern_tt.png`:

    make pattern

The tests, as CI runs them on a fresh clone (build from source, sign-off of every configuration,
the project's own tests, the list of open items):

    bash .ci/run

Longer sweeps are make targets whose results are recorded in `doc/runs/`, failures too:
`make resume` (the return through LOCK and a second capture on the whole macro at tt),
`make accuracy` (time-step settings of the whole-macro decks against a tight reference),
`make crossed` (each block's shortest bench at the crossed corners), `make servo_ends` (wakes
from the end codes), `make en_pulse` (EN pulses of 20 ns and 0.3 ns during ACQUIRE on the
whole macro), `make servo_step` (the starving bias's settling and the loop gain from a set step
on the chain side) and `make read_order` (the read lines against RST and VALID from the sequencer
and read drivers alone). `make runtimes` prints the minutes of every run of the last sign-off, and
`make check` writes the CI record `doc/runs/ci.md` (the commit, every configuration's table and
values, and the minutes of every run, the planted fault's included).

## Tools

The project needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, xschem, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`,
the sign-off command installed on the machine. `signoff run signoff/wavemem.toml` judges every
row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with
its reason, and that list is printed at the end of every CI run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (memory cell, readout amplifier, delay stage, detector, pump and its buffer, preset DAC, input gate, output buffer, bias) |
| `spice/` | hand-written levels above the leaves: core, chain, servo, read drivers, sequencer wrapper and the top `wavemem` |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per sign-off bench |
| `wavemem/` | measurement and tester code in Python (pattern figures, cell spread, trim search, wake-up, sweep reports) |
| `tests/` | tests of that code, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `sweeps/` | configurations of the make targets that run outside CI |
| `doc/` | design review, notes on design failures, recorded sweeps, plots |
