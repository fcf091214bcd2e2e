# Core: memory cells and readout amplifier

The core holds the 32 memory cells, the readout amplifier, the reset switch and the bus switch. It is hand-written SPICE (`spice/core.sp`) on two xschem leaves, `memory_cell` and `readout_amp`. The cell follows Haller and Wooley (An Analog Memory Integrated Circuit for Waveform Acquisition up to 900 MHz, section II).

## Cell

Each cell is a 200 fF MIM capacitor (cap_mim_m3_1, 10 x 10 um) from the bus to node `b`. The metal-3 plate (c1) is on the bus. A write switch (nfet 6/0.15) ties `b` to VCOM while the cell tracks, and a read switch (nfet 3/0.25) joins `b` to the summing node `sum` during its read. A 22 fF MIM capacitor from `b` to VSS reduces the swing of `b` while the cell floats, so that the off switches of a high cell stay off when the bus is low. It adds a fixed term to each cell's pedestal and leaves the gain alone, because `b` starts and ends every cycle at fixed voltages.

The read switch has two fingers with the shared drain on `sum`, which halves its junction on the summing node. It is longer than minimum because a 0.15 um device leaks about five times more at ff_hot.

## Readout

During acquisition RST is high, so the amplifier sits in unity gain with `sum` and AOUT at VBIAS, and BUSEN is low. For readout the sequencer closes the bus switch, so AOUT drives the bus. For each cell the reset opens and the read switch closes, and the cell's capacitor becomes the feedback capacitor. The output then settles to

    VOUT = VBIAS + (VIN - VCOM) + pedestal

where the pedestal is a per-cell constant that one baseline removes. For example, a cell written at 0.5 V reads about 0.63 V at tt and a cell written at 1.3 V reads about 1.43 V.

The reset switch is a transmission gate. After a 1.3 V read AOUT starts the reset near 1.43 V, where an NMOS alone has little gate drive. The complements of RST and BUSEN come from kit inverters inside the core.

The bus switch is open whenever RST is high, so during each reset the amplifier settles only AOUT and the summing node while the bus stays at the previous read. A 1.46 pF MIM capacitor joins AOUT through a transmission gate while RST is high. It keeps the reset loop stable with the light load, and since it holds VBIAS between resets it pulls AOUT most of the way back by charge sharing. The next read then drives the bus from the previous level to the new one.

The bus switch is a transmission gate of nfet 32/0.15 and pfet 96/0.15, driven by kit gates (nor2_2, inv_2). In a read it sits in the feedback path between AOUT and the cell's capacitor, so its resistance is a pole of the read loop. Both devices have the least overdrive near 0.9 V, where the switch reaches 2.0 kohm at ss_cold.

## Readout amplifier

The amplifier is a folded cascode with an NMOS input pair in weak inversion, + input on VBIAS and - input on `sum`. All currents are mirrored from the 10 uA that the bias block sends into IBIAS, which ends in a diode-connected nfet.

| Device | Size (um) | Current | Role |
|---|---|---|---|
| Minp, Minn | 64/0.25, 4 fingers | 50 uA each | input pair |
| Mtail | 240/0.5 | 100 uA | tail, 10 times the IBIAS diode |
| Msource1, Msource2 | 500/0.75 | 100 uA each | fold current sources |
| Mcasp1, Mcasp2 | 256/0.5 | 50 uA each | PMOS cascodes |
| Mcasn1, Mcasn2 | 20/0.5 | 50 uA each | NMOS cascodes |
| Mmirror1, Mmirror2 | 10/1 | 50 uA each | wide-swing mirror |

The bias lines (IBIAS, the PMOS source gate and both cascode gates) are decoupled with MIM capacitors, because each read pulls the tail node and kicks them. A 0.3 pF MIM capacitor on AOUT and the bus load set the dominant pole. The amplifier takes about 0.46 mW at tt with its bias current.

The top of the output stack has only 0.31 V at 1.71 V when AOUT is at 1.4 V, so the gain falls to 57 to 59 dB there at the 1.71 V corners. Elsewhere it stays between 60 and 69 dB, short of the 66 dB first-cut target (Waveform memory macro: architecture, section Blocks) at several points (see Results).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VSS | supply | analog supply and ground |
| VCOM | in | write reference, 0.65 V; 2 pF MIM decoupling inside |
| VBIAS | in | amplifier reference, 0.75 V; 1 pF MIM decoupling inside |
| BUS | inout | top plates of the 32 cells |
| AOUT | out | amplifier output, to the output buffer |
| IBIAS | in | 10 uA into the pin; 0 V powers the amplifier down |
| RST | in | high: reset switch closed, amplifier in unity gain |
| BUSEN | in | high: AOUT drives BUS |
| WR0 to WR31 | in | high: cell tracks the bus |
| RD0 to RD31 | in | high: cell on the summing node |

## Benches

Every bench uses the input gate and the output buffer with 1 pF, VCOM from 10 ohm and VBIAS from 1 kohm. The levels and stability benches hold the output at a chosen level with a DC-only path: a servo drives VCOM through an inductor, and cell 0 passes it to `sum` through its write switch held in subthreshold (about 30 Mohm). The noise bench drives `sum` from the servo through a noiseless resistor and an inductor instead, so its path adds no noise. The stability bench multiplies the amplifier gain from an AC run on VBIAS by the feedback factor from a second run that injects a current into AOUT.

| Bench | Figures | Notes |
|---|---|---|
| levels | ron_write_ohm, ron_read_ohm, ron_reset_ohm, ron_bus_ohm, amp_gain_db_0p6, amp_gain_db_1p0, amp_gain_db_1p4, amp_gain_db_1p45, sat_margin_mv, core_power_uw | bus switch at its worst of 0.6, 0.85 to 0.95 in steps of 25 mV, 1.0, 1.4 and 1.45 V, saturation margin over the same levels |
| stability | readout_pm_deg | worst of reset and read at 0.6, 0.85 to 0.95 in steps of 25 mV, 1.0, 1.2, 1.4 and 1.45 V |
| settling | settle_ns, history_up_mv, history_down_mv | 1.3 V cell after a 0.5 V cell and the reverse, from RD at half supply until VOUT stays within 0.5 mV of the same cell read after a long reset, up to the ADC sample 65 ns after the reset opens |
| noise | noise_write_uv, noise_read_uv, noise_reset_uv, total_uv, the shares of buffer transistors, nulling resistor, amplifier, VBIAS source, reset switch and bias path | integrated from 300 kHz to 10 GHz, the part below 1 MHz printed |
| droop | droop_step_mv, droop_wait_mv, droop_mv | see below |
| cells | spread_mv, gain_spread_pct | two write waves per level, then 32 reads sampled 64 ns after each read switch closes |

The noise bench is an estimate from .noise. The read term is the integrated .noise at VOUT in the read configuration at 1.0 V. The reset term is the integrated noise on `sum` in the reset configuration, which freezes there when the reset opens. It reaches the output scaled by the summing-node to cell capacitance ratio, taken from the read loop's feedback factor at 1 MHz. That ratio includes the capacitance of `b`, so the reset term is slightly high. The write term is kT/C on 200 fF.

The droop bench measures two patterns. For the wait, cell 30 and cell 31 are written at 1.3 V together, cell 30 is read second and cell 31 last, 30 reads later, 28 of them at 0.5 V. For the falling input, cell 0 is written at 1.3 V and then holds 32 ns of a 0.5 V bus. Its reference is the same cell in a short second run where the input stays at 1.3 V. The first read of a readout is a low cell, because the first read differs from the others by about 2 mV at 1.3 V (see Open problems).

## Results

Schematic block runs (`signoff sim`, one bench at one corner) of the benches above on the core
with the 32/96 bus switch. Noise is at 85 C in every corner. The cells figures are the range of 8
mismatch samples at tt.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold | Limit |
|---|---|---|---|---|---|---|
| settle_ns | 39.2 | 44.5 | | | | 50 at ss_cold |
| history_down_mv (0.5 V cell after 1.3 V) | 0.25 | 0.05 | | | | |
| readout_pm_deg | 69.5 | 63.7 | 67.7 | 69.6 | 71.2 | 60 |
| total_uv | 409 | 389 | 441 | 406 | 421 | 500 |
| noise_read_uv | 302 | 293 | 320 | 300 | 308 | |
| noise_reset_uv | 220 | 202 | 247 | 217 | 233 | |
| noise_write_uv | 166 | 156 | 177 | 166 | 166 | |
| noise_read_buffer_uv | 197 | 195 | 203 | 196 | 196 | |
| noise_read_zero_uv | 88 | 91 | 84 | 86 | 87 | |
| noise_read_amp_uv | 201 | 186 | 222 | 198 | 207 | |
| noise_path_uv | 0 | 0 | 0 | 0 | 0 | |
| droop_mv | 0.021 | 0.005 | 0.041 | 0.078 | 0.012 | 1 |
| amp_gain_db_0p6 | 63.3 | 64.5 | 60.0 | 61.0 | 63.7 | |
| amp_gain_db_1p0 | 66.9 | 65.7 | 68.1 | 68.5 | 64.1 | |
| amp_gain_db_1p4 | 64.5 | 58.7 | 68.3 | 58.5 | 57.1 | |
| amp_gain_db_1p45 | 62.7 | 52.4 | 67.4 | 46.5 | 51.0 | |
| sat_margin_mv | 40 | 18 | 57 | 21 | 6 | 0 |
| ron_write_ohm | 270 | 451 | 235 | 344 | 423 | |
| ron_read_ohm | 1656 | 3799 | 1130 | 2230 | 4467 | |
| ron_reset_ohm | 316 | 790 | 204 | 408 | 793 | |
| ron_bus_ohm | 269 | 1996 | 73 | 246 | 625 | |
| core_power_uw | 464 | 420 | 517 | 447 | 421 | |
| spread_mv | 0.040 to 0.050 | | | | | 1 |
| gain_spread_pct | 0.0047 to 0.0059 | | | | | 0.1 |

The read loop's margin is lowest near 0.9 V at ss_cold, where the bus switch is weakest
(`doc/notes/core-read-loop-bus-switch.md`).

## Open problems

The first read of a readout used to differ from the reads that follow by up to 1.3 mV at 1.3 V in the worst mismatch samples, because every later read started with the bias lines and fold nodes still recovering from the read and reset before it. Since the bus switch now opens during every reset, every read starts the same way, and cell 0 (read first) lies 0.13 to 0.30 mV below the mean step at 1.3 V over the 8 samples. The cause of that remainder is not known yet.

The amplifier gain is below 66 dB at 0.6 V and 1.4 V at several corners and falls to 46 to 52 dB at 1.45 V at the 1.71 V corners, where the PMOS cascodes run out of headroom. The tail has only 6 mV of saturation margin at fs_cold.
