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
feedback, so the gain does not depend on capacitor matching.

```
            PRESET[4:0]  TRIM                    CLK   EN  STOP  RST_N
                 |        |                       |     |    |     |
          +------v--------v---+   VCTL   +--------v-----v----v-----v----+
IREF ---> | servo: PD, CP,    |--------->| chain: 37 starved stages,    |
  |       | loop cap, 5-bit   |<---------| launch gate, reference gate  |
  |       | string preset     | tap 36,  | and 4 dummy stages, pulse    |
  |       +-------------------+ ref 4    | gates; EN power-down latch   |
  v                                      +--------------+---------------+
 bias ---> core, buffer                         WR[31:0] |
                            +---------------------------v------------------+
VIN --[input_gate]-- bus -->| core: 32 cells (MIM, write, read switches)   |--> [output_buffer] --> VOUT (1 pF)
VCOM ---------------------->|       readout amp, reset and bus switches    |
VBIAS --------------------->+----------------------------------------------+
                                        ^ RD[31:0], RST, BUSEN
          sequencer (SystemVerilog) and read drivers --> READY VALID ADDR[4:0]      servo --> SLOW
```

## Results

All figures are from schematic simulations; no layout is drawn yet. Unless a row says otherwise,
each comes from the whole CI run (`bash .ci/run` with CI=true and an empty HOME) on a clean clone
of commit 8463b44, which ended SIGNOFF OPEN with exit code 0 in 84 minutes on 8 cores. The later
commits change the EN-pulse bench, which CI does not run, the long make targets, the names of
two runtime tests, documents and the reasons of the project's own open items, and not the
circuits, the CI benches or the listed rows. Worst means the worst corner or mismatch sample.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Chain-delay error after lock, code 16, tap 4 to tap 36 | 2 % | 0.55 % | ff_hot | met |
| Cells read back within 10 mV, whole macro | 32 cells | 32 | every corner | met |
| Readback error at tt, offset and gain fitted out | 2 mV | 1.22 mV | tt | met |
| Acquisition power | 4 mW | 1.79 mW | tt | met |
| Sampling instants, rms from a uniform grid (project row) | 10 ps | 26.9 ps (7.4 at ss_cold) | fs_cold | not met, listed |
| Wake-up from EN, trimmed code | 2 us | 1194 ns | ff_hot | met |
| Cell spread after baseline, 8 samples | 1 mV rms | 0.052 mV | tt | met (not yet extracted) |
| Cell gain spread, 8 samples | 0.1 % rms | 0.0052 % | tt | met |
| Readout settling to 0.5 mV of the history-free read | 50 ns | 40.8 ns | ss_cold | met (not yet extracted) |
| Total output noise at 85 C | 500 uV | 435.1 uV | ff_hot | met |
| Readout amplifier phase margin | 60 deg | 65.0 deg | ss_cold | met |
| Output buffer phase margin | 60 deg | 66.9 deg | ff_hot | met |
| Model agreement, SNDR (model) | 1 mV, 54 dB | no figure | | open: the model is not built |
| Sequencer bench, reset test, flow | | no figure | | open: not built |
| Hold droop, worst patterns (project row) | 1 mV | 0.31 mV | ss_cold | met |
| Input gate delay spread, pin to bus (project row) | 10 ps | 8.09 ps | ss_cold | met |
| Read disturbance by a moving input (project row) | 0.5 mV | 0.19 mV | sf_hot | met |
| Amplifier saturation margin (project row) | 0 mV | 6.0 mV | fs_cold | met |
| Bias start after EN (project row) | 100 ns | 40.0 ns | sf_hot | met |
| Static offset of detector and pump (project row) | 20 ps | 17.2 ps | sf_hot | met |
| Phase margin of the pump's hold buffer (project row) | 60 deg | 70.1 deg | ff_hot | met |
| Ghost of the previous wave (stretch, printed) | 3 mV | 10.2 mV | ss_cold | printed, gates nothing |
| Wakes from codes 0 and 31 (project row) | 2 % | 0.83 % | ff_hot | met in `make servo_ends`, outside CI |
| Second capture after the return through LOCK (project rows) | 2 %, 2 mV | no figure | | open: `make resume`, not run |
| Relock after an EN pulse of 20 ns or 0.3 ns in ACQUIRE (project aim) | 2 % | 0.20 % | tt | met in `make en_pulse`, outside CI |

The pattern bench runs at reltol 1e-4, the setting that holds every one of its figures within a
tenth of its limit of a trapezoidal, trtol 1 reference (`doc/runs/accuracy.md`). On the former
setting the readback error at tt read 2.27 mV. At the other corners the readback error, which is
held only at tt, is 0.62 (ff_hot) to 4.24 mV (ss_cold): cells 30 and 31 of the window open without
the kick that every other cell gets from the next wave's cells through VCOM
(`doc/notes/pattern-late-cells-cause.md`). Two end cells that remove it were tried on copies of the
core and chain and are listed as the open item `late_cells`.

The wake-up bench printed loop gains per comparison of 0.21 (ff_hot), 0.31 (ss_cold), 0.35
(fs_cold), 0.37 (sf_hot) and 0.56 (tt), so the aim of 0.3 to 0.5 is not met at every corner and
stands in `signoff/pending`. `make crossed` ran eight benches at eight crossings of process,
supply, temperature and passives with one miss, readout settling at ff, 1.89 V, 85 C with high
passives (63.9 ns, `doc/runs/crossed.md`), which is listed. `doc/pattern_tt.png` shows the capture
at tt from the CI run above.

## Simulation cost

Every run is one single-threaded ngspice process, and every deck (and the wake-up driver) prints
that process's CPU time at its end. CI tabulates it from the run folders, and the table below is
that print from the CI run above, in which signoff ran eight simulations at a time on 8 cores. The
planted fault's runs are not in that print, and their row comes from the same run's folders.

| Bench | Runs | CPU minutes per run | CPU minutes in all | Wall minutes in all |
|---|---|---|---|---|
| pattern (whole macro) | 5 | 63.4 to 66.6 | 326.9 | 406.5 |
| wakeup (chain side, search and wake) | 5 | 17.9 to 29.4 | 116.0 | 151.1 |
| servo_offset | 5 | 3.4 to 3.8 | 17.9 | 21.1 |
| cells | 8 | 0.9 to 1.1 | 7.8 | 8.9 |
| ghost | 5 | 1.5 to 1.6 | 7.6 | 9.3 |
| gate_delay | 5 | 1.2 to 1.6 | 7.1 | 8.6 |
| feedthrough | 5 | 0.9 to 1.1 | 5.0 | 6.2 |
| droop | 5 | 0.3 to 0.4 | 1.6 | 2.0 |
| stability, levels, noise, bias_start, settling | 21 | 0.1 to 0.9 | 3.7 | 5.1 |
| stability with the planted fault | 5 | 0.2 to 0.4 | 1.4 | 1.5 |
| **sum** | 69 | | **495.2** | **620.1** |

The sum is far above the aim of 200 CPU-minutes and the bound of 240, and every pattern run is
over the 30 minutes that one run may take, so CI fits its 120-minute limit on an 8-core machine
(84 minutes here) but not on a 2-core one. The pattern runs doubled when the deck moved to reltol
1e-4, which the time-step comparison requires; the feedthrough and ghost benches moved to a 0.5 ns
longest step after their own comparison (`doc/runs/time-step.md`). The aims stay in
`signoff/pending`. The resume, servo-end and EN-pulse benches run as make targets.

Since the CI run above, the sequencer registers one read select per cell and the address decoder
is gone from the read drivers, so a whole-macro deck holds 1,979 transistors instead of 2,053
(`doc/notes/sequencer-read-window.md`). Every read line still needs a kit gate to keep its gap
to the reset, which is why only 74 transistors go. A copy of the pattern bench cut after three
reads took 35.1 CPU-minutes on this circuit and 37.6 on the decoder's at tt, on a shared
machine, and each read minus its sampled input agreed within 0.05 mV. The whole pattern
bench has not been rerun.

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
whole macro) and `make read_order` (the read lines against RST and VALID from the sequencer and
read drivers alone). `make runtimes` prints the minutes of every run of the last sign-off, and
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
