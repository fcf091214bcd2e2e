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

RESULTS_TABLE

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
