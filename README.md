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

All figures are from schematic simulations; no layout is drawn yet. The whole sign-off run of
this configuration was started on a clean clone of commit c414bb4 and stopped before its end,
because other simulations on the machine pushed the five whole-macro pattern runs past their
60-minute limit. The pattern runs were then started again alone, and they were still running
after 60 CPU-minutes each when the session ended, so the pattern rows have no figure yet and
the rows that may fail are listed in `signoff/pending` on the evidence given there. The Source
column names the run of each figure:

- *CI run*: that interrupted `bash .ci/run` on a clean clone of c414bb4 (noise, stability, the
  wake-up at tt);
- *pattern run*: `signoff sim signoff/wavemem.toml pattern` at each corner on a clean clone of
  1852cd9, which has the same circuits as c414bb4 (unfinished);
- *block run*: `signoff sim` of one bench at one corner on the same circuits (the readout,
  input-gate and servo benches);
- *crossed*: `make crossed`, recorded in `doc/runs/crossed.md`.

Worst means the worst corner or sample. Rows not met, and rows without a figure, stand in
`signoff/pending` with their reason.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Chain-delay error after lock, code 16, tap 4 to tap 36 | 2 % | no figure | | pattern run, unfinished | open: listed; the wake-up bench ends 67% fast at ff_hot |
| Cells read back within 10 mV, whole macro | 32 cells | no figure | | pattern run, unfinished | expected met, not yet seen |
| Readback error at tt, offset and gain fitted out | 2 mV | no figure | | pattern run, unfinished | open: listed (first cut 2.89 mV) |
| Acquisition power | 4 mW | no figure | | pattern run, unfinished | expected met (first cut 1.33 mW, about 0.14 mW added since) |
| Sampling instants, rms from a uniform grid (project row) | 10 ps | no figure | | pattern run, unfinished | open: listed |
| Wake-up from EN, trimmed code | 2 us | 1419 ns, none at ff_hot | ss_cold | CI run (tt), block runs | not met: at ff_hot the searched code is 0 and the loop ends 67% fast |
| Cell spread after baseline, 8 samples | 1 mV rms | 0.100 mV | tt | block run | met (schematic, not yet extracted) |
| Cell gain spread, 8 samples | 0.1 % rms | 0.011 % | tt | block run | met |
| Readout settling to 0.5 mV of the history-free read | 50 ns | 39.3 ns | ss_cold | block run | met (schematic, not yet extracted) |
| Total output noise at 85 C | 500 uV | 435.1 uV | ff_hot | CI run | met |
| Readout amplifier phase margin | 60 deg | 65.0 deg | ss_cold | CI run | met |
| Output buffer phase margin | 60 deg | 66.9 deg | ff_hot | CI run | met |
| Model agreement, SNDR (model) | 1 mV, 54 dB | no figure | | | open: the model is not built |
| Sequencer bench, reset test, flow | | no figure | | | open: not built |
| Hold droop, worst patterns (project row) | 1 mV | 0.28 mV | ss_cold | block run | met |
| Input gate delay spread, pin to bus (project row) | 10 ps | 7.41 ps | ss_cold | block run | met |
| Read disturbance by a moving input (project row) | 0.5 mV | 0.38 mV | sf_hot | block run | met |
| Amplifier saturation margin (project row) | 0 mV | 6.0 mV | fs_cold | block run | met |
| Bias start after EN (project row) | 100 ns | 40.0 ns | sf_hot | block run | met |
| Static offset of detector and pump (project row) | 20 ps | no figure on the submitted servo | | | open: `make servo_offset`, not run |
| Phase margin of the pump's hold buffer (project row) | 60 deg | no figure on the submitted servo | | | open: `make servo_offset`, not run |
| Ghost of the previous wave (stretch, printed) | 3 mV | 9.2 mV | ss_cold | block run | printed, gates nothing |
| Wakes from codes 0 and 31 (project row) | 2 % | no figure | | | open: `make servo_ends`, not run |
| Second capture after the return through LOCK (project rows) | 2 %, 2 mV | no figure | | | open: `make resume`, not run |

## Simulation cost

Each bench is a single-thread ngspice run. The CPU times below were measured in this session's
runs of each bench on the submitted circuits, several of them while other simulations shared
the machine, and not in one whole CI run, which did not finish (see above). The decks for
cells, droop, settling, feedthrough and ghost have used KLU since their times were taken, which
cut a 200 ns piece of a chain-side deck by 43%, so their figures are upper bounds.

| Bench | Runs in CI | CPU time per run | CPU time in CI |
|---|---|---|---|
| pattern (whole macro) | 5 corners | over 60 min (unfinished) | over 300 min |
| wakeup (chain side, search and wake) | 5 corners | 22 to 27 min | about 120 min |
| cells | 8 samples at tt | 3.4 to 4.8 min | 38 min |
| feedthrough | 5 corners | 4.0 to 4.7 min | 22 min |
| ghost | 5 corners | 3.6 to 4.1 min | 19 min |
| gate_delay | 5 corners | 1.4 to 1.5 min | 7 min |
| droop | 5 corners | 1.2 to 1.4 min | 7 min |
| settling | ss_cold | 0.6 min | 0.6 min |
| stability, levels, noise, bias_start | 5 corners each | 5 to 16 s | 3 min |
| planted fault (stability again) | 5 corners | 12 to 16 s | 1.2 min |
| **sum** | | | over 550 min |

The sum is above the aim of 200 CPU-minutes and the bound of 240, so CI fits its 120-minute
limit on an 8-core machine but not on a 2-core one. The whole-macro pattern runs are most of it:
each evaluates about 2,000 kit transistors at every Newton iteration and needs about eight
iterations per time point while the sequencer runs in d_cosim (`doc/notes/`). The aim stays in
`signoff/pending`. The resume, servo-end and servo-offset benches run as make targets for now.

## Commands

The main job captures the pattern with the whole macro at the typical corner and draws the
input against the read-back cells into `doc/pattern_tt.png`:

    make pattern

The picture `doc/pattern_tt.png` is from the first cut's tt run (two captures, schematic) and
has not been redrawn for the present circuits.

The tests, as CI runs them on a fresh clone (build from source, sign-off of every configuration,
the project's own tests, the list of open items):

    bash .ci/run

Longer sweeps are make targets whose results are recorded in `doc/runs/`, failures too:
`make resume` (the return through LOCK and a second capture on the whole macro at tt),
`make accuracy` (time-step settings of the whole-macro decks against a tight reference),
`make crossed` (each block's shortest bench at the crossed corners) and `make en_pulse` (EN
pulses of 20 ns and 0.3 ns during ACQUIRE on the whole macro).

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
