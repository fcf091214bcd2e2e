# wavemem

`wavemem` is a 32-cell, 1 GS/s switched-capacitor waveform memory for an ultrasonic pulse-echo
sensor chip, built as a hard macro on the SKY130 PDK. While the macro acquires, a current-starved
delay chain writes every cell once per 32 ns period. When the host asserts STOP the chain
finishes its wave, and the cells hold the last 32 ns of the input. They are then read one at a
time through a charge-transfer amplifier and an output buffer into the host's ADC. A servo locks
the chain delay to one period of the 31.25 MHz clock, and a 5-bit code presets the servo at each
wake-up.

The cell is the one of Haller and Wooley (An Analog Memory Integrated Circuit for Waveform
Acquisition up to 900 MHz, section II). Its write switch opens with both ends at VCOM, so the
pedestal does not depend on the input, and readout places the same capacitor in the amplifier's
feedback, so the gain does not depend on capacitor matching.

```
            PRESET[4:0]  TRIM                    CLK   EN  STOP  RST_N
                 |        |                       |     |    |     |
          +------v--------v---+   VCTL   +--------v-----v----v-----v----+
IREF ---> | servo: PD, CP,    |--------->| chain: 36 starved stages,    |
  |       | loop cap, 5-bit   |<---------| clock and reference gates,   |
  |       | string preset     |  tap 32  | write-pulse gates            |
  |       +-------------------+          +--------------+---------------+
  v                                             WR[31:0] |
 bias ---> core, buffer                                  v
                            +----------------------------------------------+
VIN --[input_gate]-- bus -->| core: 32 cells (MIM, write, read switches)   |--> [output_buffer] --> VOUT (1 pF)
VCOM ---------------------->|       readout amp, reset and bus switches    |
VBIAS --------------------->+----------------------------------------------+
                                        ^ RD[31:0], RST, BUSEN
          sequencer (SystemVerilog) and read drivers --> READY VALID ADDR[4:0]      servo --> SLOW
```

## Results

All figures are from schematic simulations (no layout is drawn yet) of one CI run (commit 7c1b819) of
`signoff run signoff/wavemem.toml` on a clean clone, at the five corners of the limits (tt,
ss_cold, ff_hot, sf_hot, fs_cold). Worst means the worst corner or sample. Rows not met stand in
`signoff/pending` with their reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Readback error at tt, offset and gain fitted out (first, second capture) | 2 mV | 2.89, 3.66 mV | tt | not met |
| Cells read back within 10 mV, both captures | 32 cells | 32 | every corner | met |
| Chain-delay error after lock, preset code 16 | 2 % | +1.7 % | ss_cold, first wave of ACQUIRE | met, see below |
| Acquisition power | 4 mW | 1.33 mW | tt | met |
| Change of a cell between two captures (ghost, printed) | | 1.2 to 6.2 mV | ss_cold worst | printed |
| Wake-up from EN, trimmed code | 2 us | no figure | | open: the bench is too slow for CI (`make long`) |
| Cell spread after baseline, 8 samples | 1 mV rms | 0.253 mV | tt, sample 3 | met (schematic, not yet extracted) |
| Cell gain spread, 8 samples | 0.1 % rms | 0.033 % | tt, sample 3 | met |
| Readout settling to 0.5 mV | 50 ns | 38.8 ns | ss_cold | met (schematic, not yet extracted) |
| Total output noise at 85 C | 500 uV | 541 uV | ff_hot | not met |
| Readout amplifier phase margin | 60 deg | 65.2 deg | ss_cold | met |
| Output buffer phase margin | 60 deg | 74.4 deg | ff_hot | met |
| Hold droop, worst patterns (project row) | 1 mV | 0.39 mV | ff_hot | met |
| Input gate delay spread (project row) | 10 ps | 7.6 ps | ss_cold | met |
| Amplifier saturation margin (project row) | 0 mV | 6.0 mV | fs_cold | met |
| Model agreement, SNDR (model) | 1 mV, 54 dB | no figure | | open: the model is not built |
| Sequencer bench, reset test, flow | | no figure | | open: not built |

The `levels` report of the same run gives these on-resistances and amplifier gains:

| Corner | Write switch | Read switch | Reset switch | Bus switch | Gain at 0.6 / 1.0 / 1.4 V |
|---|---|---|---|---|---|
| tt | 270 ohm | 1.66 kohm | 316 ohm | 497 ohm | 63.4 / 66.8 / 64.3 dB |
| ss_cold | 451 ohm | 3.80 kohm | 790 ohm | 1.49 kohm | 64.6 / 65.7 / 58.7 dB |
| ff_hot | 235 ohm | 1.13 kohm | 204 ohm | 145 ohm | 60.1 / 68.1 / 68.5 dB |
| sf_hot | 344 ohm | 2.23 kohm | 408 ohm | 416 ohm | 61.1 / 68.4 / 58.4 dB |
| fs_cold | 423 ohm | 4.47 kohm | 793 ohm | 397 ohm | 63.7 / 64.0 / 57.0 dB |

The amplifier's gain falls below the planned 66 dB at the ends of the output range. The
readback error of the pattern capture at tt includes that, and it is the first thing to raise
with gain boosting when the core is reworked.

The lock error of the pattern bench was misread in that run (each wave was paired with the
arrival of the wave before it), so its figure above is the launch-to-tap-32 delay of the first
wave of ACQUIRE, which that run measured correctly, 32.14 to 32.54 ns over the corners. The deck
has been corrected since and has not been run through CI again.

Each bench is a single-thread ngspice run. Wall times of the same CI run, with eight runs sharing
the 8-core machine:

| Bench | Time per run | Runs |
|---|---|---|
| pattern | about 90 min | 5 corners |
| cells | 3 to 4 min | 8 samples at tt |
| droop | 1.3 min | 5 corners |
| gate_delay | 20 s | 5 corners |
| settling | 17 s | ss_cold |
| stability | 11 s | 5 corners |
| levels, noise | 5 s | 5 corners each |
| wakeup, servo_ends | over 30 and 55 min | moved to `make long` |

The whole run took 93 minutes, so CI stays inside its limit on 8 cores but not on 2.

## Commands

The main job captures the pattern with the whole macro at the typical corner and draws the
input against the read-back cells into `doc/pattern_tt.png`:

    make pattern

![Input against read-back cells](doc/pattern_tt.png)

The picture above was drawn from the tt pattern run of the CI run of the results table
(schematic). It shows the input at each cell's sampling instant against the read values, and
the error of each cell after the fitted offset and gain.

The tests, as CI runs them on a fresh clone (build from source, sign-off of every configuration,
the project's own tests, the list of open items):

    bash .ci/run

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
| `xschem/` | leaf cells (memory cell, readout amplifier, delay stage, detector, pump, preset DAC, input gate, output buffer, bias) |
| `spice/` | hand-written levels above the leaves: core, chain, servo, read drivers, sequencer wrapper and the top `wavemem` |
| `rtl/` | the sequencer in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one per sign-off bench |
| `wavemem/` | measurement and tester code in Python (pattern figures, cell spread, trim search, wake-up) |
| `tests/` | tests of that code |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, notes on design failures, plots |
