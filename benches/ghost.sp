* wavemem core: ghost of the previous wave, the same ramp written after a wave at 0.5 V and after one at 1.3 V
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice

* the copies differ by a few millivolts, which the default reltol resolves only coarsely
.options klu reltol=1e-4

Vdd vdda 0 {vdd}

* gate, bus switch, reset and read pulses
Vgate_on gate_on 0 PWL(0n 0 0.1n {vdd} 92n {vdd} 92.1n 0)
Vbusen busen 0 PWL(0n 0 94n 0 94.1n {vdd})
Vrst rst 0 PULSE({vdd} 0 127n 0.1n 0.1n 79.9n 96n 7)
Vrd0 rd0 0 PWL(0n 0 128n 0 128.1n {vdd} 206n {vdd} 206.1n 0)
Vrd15 rd15 0 PWL(0n 0 224n 0 224.1n {vdd} 302n {vdd} 302.1n 0)
Vrd25 rd25 0 PWL(0n 0 320n 0 320.1n {vdd} 398n {vdd} 398.1n 0)
Vrd27 rd27 0 PWL(0n 0 416n 0 416.1n {vdd} 494n {vdd} 494.1n 0)
Vrd28 rd28 0 PWL(0n 0 512n 0 512.1n {vdd} 590n {vdd} 590.1n 0)
Vrd29 rd29 0 PWL(0n 0 608n 0 608.1n {vdd} 686n {vdd} 686.1n 0)
Vrd30 rd30 0 PWL(0n 0 704n 0 704.1n {vdd} 782n {vdd} 782.1n 0)

* write pulses: cell i tracks from i + 1 to i + 4 ns after each launch, inverted by kit drivers
* The end cells turn on 32 ns after cells 0 and 1, as the chain's taps 33 and 34 do, and
* close 0.3 ns after cell 1 of that wave would.
.subckt write_pulse out slot=0 width=2.9n
Vpulse out 0 PULSE({vdd} 0 {5.9n + 1n * slot} 0.1n 0.1n {width} 45n 2)
.ends
Xwr_n0 wr_n0 write_pulse slot=0
Xwr_n1 wr_n1 write_pulse slot=1
Xwr_n2 wr_n2 write_pulse slot=2
Xwr_n3 wr_n3 write_pulse slot=3
Xwr_n4 wr_n4 write_pulse slot=4
Xwr_n5 wr_n5 write_pulse slot=5
Xwr_n6 wr_n6 write_pulse slot=6
Xwr_n7 wr_n7 write_pulse slot=7
Xwr_n8 wr_n8 write_pulse slot=8
Xwr_n9 wr_n9 write_pulse slot=9
Xwr_n10 wr_n10 write_pulse slot=10
Xwr_n11 wr_n11 write_pulse slot=11
Xwr_n12 wr_n12 write_pulse slot=12
Xwr_n13 wr_n13 write_pulse slot=13
Xwr_n14 wr_n14 write_pulse slot=14
Xwr_n15 wr_n15 write_pulse slot=15
Xwr_n16 wr_n16 write_pulse slot=16
Xwr_n17 wr_n17 write_pulse slot=17
Xwr_n18 wr_n18 write_pulse slot=18
Xwr_n19 wr_n19 write_pulse slot=19
Xwr_n20 wr_n20 write_pulse slot=20
Xwr_n21 wr_n21 write_pulse slot=21
Xwr_n22 wr_n22 write_pulse slot=22
Xwr_n23 wr_n23 write_pulse slot=23
Xwr_n24 wr_n24 write_pulse slot=24
Xwr_n25 wr_n25 write_pulse slot=25
Xwr_n26 wr_n26 write_pulse slot=26
Xwr_n27 wr_n27 write_pulse slot=27
Xwr_n28 wr_n28 write_pulse slot=28
Xwr_n29 wr_n29 write_pulse slot=29
Xwr_n30 wr_n30 write_pulse slot=30
Xwr_n31 wr_n31 write_pulse slot=31
Xwr_n32 wr_n32 write_pulse slot=32 width=4.2n
Xwr_n33 wr_n33 write_pulse slot=33 width=3.2n

* ramp across the second window, cell 0 sampled at 54 ns and cell 31 at 85 ns
Vramp ramp 0 PWL(0n 0 54n 0 85n 0.8)

* copy whose previous wave is at 0.5 V
Vprevious_low previous_low ramp PWL(0n 0.5 41n 0.5 43n 0.5)
Rin_low previous_low vin_low 50
Iamp_low vdda ibias_amp_low 10u
Ramp_low vdda ibias_amp_low 1meg
Ibuf_low vdda ibias_buf_low 10u
Rbuf_low vdda ibias_buf_low 1meg
Vcom_low vcom_src_low 0 0.65
Rcom_low vcom_src_low vcom_low 10
Vbias_low vbias_src_low 0 0.75
Rvbias_low vbias_src_low vbias_low 1k
xwr0_low wr_n0 0 0 vdda vdda wr0_low sky130_fd_sc_hd__inv_2
xwr1_low wr_n1 0 0 vdda vdda wr1_low sky130_fd_sc_hd__inv_2
xwr2_low wr_n2 0 0 vdda vdda wr2_low sky130_fd_sc_hd__inv_2
xwr3_low wr_n3 0 0 vdda vdda wr3_low sky130_fd_sc_hd__inv_2
xwr4_low wr_n4 0 0 vdda vdda wr4_low sky130_fd_sc_hd__inv_2
xwr5_low wr_n5 0 0 vdda vdda wr5_low sky130_fd_sc_hd__inv_2
xwr6_low wr_n6 0 0 vdda vdda wr6_low sky130_fd_sc_hd__inv_2
xwr7_low wr_n7 0 0 vdda vdda wr7_low sky130_fd_sc_hd__inv_2
xwr8_low wr_n8 0 0 vdda vdda wr8_low sky130_fd_sc_hd__inv_2
xwr9_low wr_n9 0 0 vdda vdda wr9_low sky130_fd_sc_hd__inv_2
xwr10_low wr_n10 0 0 vdda vdda wr10_low sky130_fd_sc_hd__inv_2
xwr11_low wr_n11 0 0 vdda vdda wr11_low sky130_fd_sc_hd__inv_2
xwr12_low wr_n12 0 0 vdda vdda wr12_low sky130_fd_sc_hd__inv_2
xwr13_low wr_n13 0 0 vdda vdda wr13_low sky130_fd_sc_hd__inv_2
xwr14_low wr_n14 0 0 vdda vdda wr14_low sky130_fd_sc_hd__inv_2
xwr15_low wr_n15 0 0 vdda vdda wr15_low sky130_fd_sc_hd__inv_2
xwr16_low wr_n16 0 0 vdda vdda wr16_low sky130_fd_sc_hd__inv_2
xwr17_low wr_n17 0 0 vdda vdda wr17_low sky130_fd_sc_hd__inv_2
xwr18_low wr_n18 0 0 vdda vdda wr18_low sky130_fd_sc_hd__inv_2
xwr19_low wr_n19 0 0 vdda vdda wr19_low sky130_fd_sc_hd__inv_2
xwr20_low wr_n20 0 0 vdda vdda wr20_low sky130_fd_sc_hd__inv_2
xwr21_low wr_n21 0 0 vdda vdda wr21_low sky130_fd_sc_hd__inv_2
xwr22_low wr_n22 0 0 vdda vdda wr22_low sky130_fd_sc_hd__inv_2
xwr23_low wr_n23 0 0 vdda vdda wr23_low sky130_fd_sc_hd__inv_2
xwr24_low wr_n24 0 0 vdda vdda wr24_low sky130_fd_sc_hd__inv_2
xwr25_low wr_n25 0 0 vdda vdda wr25_low sky130_fd_sc_hd__inv_2
xwr26_low wr_n26 0 0 vdda vdda wr26_low sky130_fd_sc_hd__inv_2
xwr27_low wr_n27 0 0 vdda vdda wr27_low sky130_fd_sc_hd__inv_2
xwr28_low wr_n28 0 0 vdda vdda wr28_low sky130_fd_sc_hd__inv_2
xwr29_low wr_n29 0 0 vdda vdda wr29_low sky130_fd_sc_hd__inv_2
xwr30_low wr_n30 0 0 vdda vdda wr30_low sky130_fd_sc_hd__inv_2
xwr31_low wr_n31 0 0 vdda vdda wr31_low sky130_fd_sc_hd__inv_2
xwr32_low wr_n32 0 0 vdda vdda wr32_low sky130_fd_sc_hd__inv_2
xwr33_low wr_n33 0 0 vdda vdda wr33_low sky130_fd_sc_hd__inv_2
xgate_low vdda 0 vin_low bus_low gate_on input_gate
xcore_low vdda 0 vcom_low vbias_low bus_low aout_low ibias_amp_low rst busen
+ wr0_low wr1_low wr2_low wr3_low wr4_low wr5_low wr6_low wr7_low wr8_low wr9_low wr10_low wr11_low wr12_low wr13_low wr14_low wr15_low
+ wr16_low wr17_low wr18_low wr19_low wr20_low wr21_low wr22_low wr23_low wr24_low wr25_low wr26_low wr27_low wr28_low wr29_low wr30_low wr31_low wr32_low wr33_low
+ rd0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd15
+ 0 0 0 0 0 0 0 0 0 rd25 0 rd27 rd28 rd29 rd30 0
+ core
xbuf_low vdda 0 ibias_buf_low bus_low vout_low vdda output_buffer
Cload_low vout_low 0 1p

* copy whose previous wave is at 1.3 V
Vprevious_high previous_high ramp PWL(0n 1.3 41n 1.3 43n 0.5)
Rin_high previous_high vin_high 50
Iamp_high vdda ibias_amp_high 10u
Ramp_high vdda ibias_amp_high 1meg
Ibuf_high vdda ibias_buf_high 10u
Rbuf_high vdda ibias_buf_high 1meg
Vcom_high vcom_src_high 0 0.65
Rcom_high vcom_src_high vcom_high 10
Vbias_high vbias_src_high 0 0.75
Rvbias_high vbias_src_high vbias_high 1k
xwr0_high wr_n0 0 0 vdda vdda wr0_high sky130_fd_sc_hd__inv_2
xwr1_high wr_n1 0 0 vdda vdda wr1_high sky130_fd_sc_hd__inv_2
xwr2_high wr_n2 0 0 vdda vdda wr2_high sky130_fd_sc_hd__inv_2
xwr3_high wr_n3 0 0 vdda vdda wr3_high sky130_fd_sc_hd__inv_2
xwr4_high wr_n4 0 0 vdda vdda wr4_high sky130_fd_sc_hd__inv_2
xwr5_high wr_n5 0 0 vdda vdda wr5_high sky130_fd_sc_hd__inv_2
xwr6_high wr_n6 0 0 vdda vdda wr6_high sky130_fd_sc_hd__inv_2
xwr7_high wr_n7 0 0 vdda vdda wr7_high sky130_fd_sc_hd__inv_2
xwr8_high wr_n8 0 0 vdda vdda wr8_high sky130_fd_sc_hd__inv_2
xwr9_high wr_n9 0 0 vdda vdda wr9_high sky130_fd_sc_hd__inv_2
xwr10_high wr_n10 0 0 vdda vdda wr10_high sky130_fd_sc_hd__inv_2
xwr11_high wr_n11 0 0 vdda vdda wr11_high sky130_fd_sc_hd__inv_2
xwr12_high wr_n12 0 0 vdda vdda wr12_high sky130_fd_sc_hd__inv_2
xwr13_high wr_n13 0 0 vdda vdda wr13_high sky130_fd_sc_hd__inv_2
xwr14_high wr_n14 0 0 vdda vdda wr14_high sky130_fd_sc_hd__inv_2
xwr15_high wr_n15 0 0 vdda vdda wr15_high sky130_fd_sc_hd__inv_2
xwr16_high wr_n16 0 0 vdda vdda wr16_high sky130_fd_sc_hd__inv_2
xwr17_high wr_n17 0 0 vdda vdda wr17_high sky130_fd_sc_hd__inv_2
xwr18_high wr_n18 0 0 vdda vdda wr18_high sky130_fd_sc_hd__inv_2
xwr19_high wr_n19 0 0 vdda vdda wr19_high sky130_fd_sc_hd__inv_2
xwr20_high wr_n20 0 0 vdda vdda wr20_high sky130_fd_sc_hd__inv_2
xwr21_high wr_n21 0 0 vdda vdda wr21_high sky130_fd_sc_hd__inv_2
xwr22_high wr_n22 0 0 vdda vdda wr22_high sky130_fd_sc_hd__inv_2
xwr23_high wr_n23 0 0 vdda vdda wr23_high sky130_fd_sc_hd__inv_2
xwr24_high wr_n24 0 0 vdda vdda wr24_high sky130_fd_sc_hd__inv_2
xwr25_high wr_n25 0 0 vdda vdda wr25_high sky130_fd_sc_hd__inv_2
xwr26_high wr_n26 0 0 vdda vdda wr26_high sky130_fd_sc_hd__inv_2
xwr27_high wr_n27 0 0 vdda vdda wr27_high sky130_fd_sc_hd__inv_2
xwr28_high wr_n28 0 0 vdda vdda wr28_high sky130_fd_sc_hd__inv_2
xwr29_high wr_n29 0 0 vdda vdda wr29_high sky130_fd_sc_hd__inv_2
xwr30_high wr_n30 0 0 vdda vdda wr30_high sky130_fd_sc_hd__inv_2
xwr31_high wr_n31 0 0 vdda vdda wr31_high sky130_fd_sc_hd__inv_2
xwr32_high wr_n32 0 0 vdda vdda wr32_high sky130_fd_sc_hd__inv_2
xwr33_high wr_n33 0 0 vdda vdda wr33_high sky130_fd_sc_hd__inv_2
xgate_high vdda 0 vin_high bus_high gate_on input_gate
xcore_high vdda 0 vcom_high vbias_high bus_high aout_high ibias_amp_high rst busen
+ wr0_high wr1_high wr2_high wr3_high wr4_high wr5_high wr6_high wr7_high wr8_high wr9_high wr10_high wr11_high wr12_high wr13_high wr14_high wr15_high
+ wr16_high wr17_high wr18_high wr19_high wr20_high wr21_high wr22_high wr23_high wr24_high wr25_high wr26_high wr27_high wr28_high wr29_high wr30_high wr31_high wr32_high wr33_high
+ rd0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rd15
+ 0 0 0 0 0 0 0 0 0 rd25 0 rd27 rd28 rd29 rd30 0
+ core
xbuf_high vdda 0 ibias_buf_high bus_high vout_high vdda output_buffer
Cload_high vout_high 0 1p

.control
set num_threads=1
save vout_low vout_high
* a 0.5 ns longest step reads the same figure as 50 ps steps (doc/runs/time-step.md)
tran 50p 769n 0 0.5n

* change of each read, 64 ns after its read switch closes
let moved = v(vout_high) - v(vout_low)
let ghosts_mv = vector(7)
let k = 0
while k < 7
  let t_sample = 192e-9 + k * 96e-9
  let change = 1e3
  meas tran change find moved at=$&t_sample
  let ghosts_mv[k] = change * 1e3
  let k = k + 1
end
print ghosts_mv

* a measure that failed leaves its placeholder of 1 kV, and the figure is then not printed
let worst = vecmax(abs(ghosts_mv))
if worst < 1e5
  let ghost_mv = worst
  echo "ghost_mv = $&ghost_mv"
end

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
