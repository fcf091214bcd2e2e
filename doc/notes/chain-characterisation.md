# Chain characterisation

## Stage

Each `delay_stage` is two current-starved inverters followed by a two-inverter tap buffer. The starving NMOS (0.6/2) takes its gate from VCTL. The starving PMOS (4/2) takes its gate from `vp`, which a replica of one starving NMOS sets through a diode of the starving PMOS size, so both edges of the wave follow VCTL and the rising and falling waves travel at nearly the same speed. The switching devices are 1/0.15 and 2/0.15.

The tap buffer gives two outputs. `tapb` comes from a fast first inverter and `tap` from a second inverter with a weak 0.42/0.45 pull-up. The pulse gate of cell i is a NAND3 of tap i+1, tapb i+4 and WR_EN, followed by an inv_2 driver, so WRi rises with tap i+1 and falls with tap i+4. Because the turn-off input comes from `tapb`, cell i opens 0.2 to 0.3 ns before cell i+3 closes.

We lock the rising edge only. On a falling wave tap i+1 falls before tapb i+4 rises, so the NAND never sees both inputs high and no pulse is made.

## Method

The chain was simulated as a transistor netlist (`spice/chain.sp` with its leaf netlist and kit cells) in a characterisation deck that is not kept in the repository, with VCTL from an ideal staircase source, 0.95 to 1.30 V in 50 mV steps. Each step lasts 130 ns and the clock gate lets one 16 ns pulse into the chain 65 ns after the step. The delay is taken from `gclk` crossing VDD/2 to TAP32 crossing VDD/2, separately for the rising and falling edges, with 10 fF on every WR output. The locked VCTL is the linear interpolation where the rising-edge delay equals 32 ns, and the sensitivity is the slope of the step that brackets it.

These runs were made before the `vp` replica was split into four copies, so `vp` may not have settled fully within 65 ns of each step. The first wave of the lock testbench at tt, with the final bias, took 26.0 ns at code 16, where the table gives about 27 ns.

## Results

Rising-edge delay from `gclk` to tap 32, in ns:

| VCTL (V) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| 0.95 | 52.9 | 56.2 | 60.6 | 43.0 | 60.7 |
| 1.00 | 43.3 | 45.6 | 51.3 | 36.5 | 48.7 |
| 1.05 | 34.9 | 37.3 | 42.1 | 31.0 | 38.4 |
| 1.10 | 28.5 | 31.4 | 34.6 | 26.9 | 30.8 |
| 1.15 | 24.0 | 27.1 | 29.0 | 23.7 | 25.6 |
| 1.20 | 20.8 | 24.0 | 24.6 | 21.4 | 22.2 |
| 1.25 | 18.6 | 21.9 | 21.4 | 19.6 | 19.8 |
| 1.30 | 16.9 | 20.1 | 19.0 | 18.3 | 18.0 |

The falling-edge delay is within 2 ns of the rising one in the locking range at every corner.

Lock point and sensitivity:

| Corner | VDD (V) | Locked VCTL (V) | VCTL / VDDA | d(delay)/d(VCTL) at lock (ns/V) |
|---|---|---|---|---|
| tt | 1.80 | 1.073 | 0.596 | -129 |
| ss_cold | 1.71 | 1.095 | 0.640 | -117 |
| ff_hot | 1.89 | 1.123 | 0.594 | -112 |
| sf_hot | 1.71 | 1.041 | 0.609 | -112 |
| fs_cold | 1.71 | 1.092 | 0.639 | -153 |

In absolute terms the locks spread over 82 mV. As a fraction of the supply they spread over only 0.594 to 0.640 of VDDA, because a chain on a lower supply swings less and needs less current. The preset string is a divider of VDDA for that reason.

## Preset string

The string spans 0.582 to 0.654 of VDDA (1.048 to 1.177 V at 1.80 V), which is just wider than the lock range above, in 31 steps of 2.3 mV per volt of supply. Code 16 sits at 0.619 of VDDA. From the table that gives these delays at code 16: 27.2 ns at tt and ff_hot, 30.2 ns at sf_hot, 36.3 ns at ss_cold and 37.1 ns at fs_cold, all inside 0.7 to 1.3 periods.

The detector is released half a cycle after the first launched edge, so the first comparison pairs the right edges only for delays between 0.5 and 2 periods. The ends of the string stay inside that window at every corner. Code 0 at fs_cold gives about 50 ns and code 31 at tt and ff_hot about 22 ns.

The string is powered only while EN and PRESET_EN are both high. It draws 142 uA at tt during the 256 ns preset and nothing afterwards. The source resistance seen from VCTL through the tree and the tie switch was taken from a small-signal step of the DC output at tt:

| Code | Output at 1.80 V (V) | Source resistance (kohm) |
|---|---|---|
| 0 | 1.048 | 8.0 |
| 16 | 1.115 | 6.3 |
| 31 | 1.177 | 5.4 |

The tree works at 1.05 to 1.18 V, where the NMOS of each transmission gate is almost off and the PMOS carries the current, so the PMOS devices are 24/0.15.

## Charge pump

The pump current is two thirds of the current in a replica of one starving NMOS (gate at VCTL), about 5.8 uA at the tt lock. The loop gain per comparison is the pump current times the sensitivity divided by the 2 pF loop capacitor. With one third of the replica current (2.9 uA) the lock testbench measured 0.12 at tt, at the bottom of the 0.1 to 0.5 window and slow for a wake from the ends of the string, so the ratio was doubled.

## Lock

The lock testbench (`benches/chain_lock.sp`) runs the chain and the servo from code 16 with the control pins from piecewise-linear sources through kit buffers: 256 ns of preset, 32 cycles of launches on alternate edges with the detector released half a cycle after the first launch, then a launch on every edge. The lock error is the mean delay of the last four waves against 32 ns. The loop gain is one minus the mean ratio of successive delay errors over the first three comparisons, each error taken against the final delay.

| Corner | First wave at code 16 (ns) | Final delay (ns) | Lock error (%) | Loop gain per comparison | Chain power while acquiring (mW) |
|---|---|---|---|---|---|
| tt | 25.9 | 32.06 | 0.19 | 0.21 | 0.216 |
| fs_cold | 34.0 | 32.09 | 0.27 | 0.27 | 0.184 |

At the final lock WRi falls (i + 4) ns after `gclk` rises, within 0.1 ns at tt. Cell 0 samples at 4.07 ns and cell 31 at 34.94 ns.

The same testbench with the preset code changed to the ends of the string, at tt:

| Code | First wave (ns) | Final delay (ns) | Lock error (%) |
|---|---|---|---|
| 0 | 33.1 | 32.11 | 0.33 |
| 31 | 21.6 | 32.06 | 0.17 |

The `servo_ends` testbench (sequencer in co-simulation, codes 0 and 31 in one deck) did not finish within the 30 minute run limit at tt on a shared machine, so it has no figure yet.
