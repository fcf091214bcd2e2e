* wavemem core: input feedthrough in READ, held cells read with the input moving against the input still
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice

* the copies differ by tenths of a millivolt, below what the default reltol resolves
.options klu reltol=1e-4
.param fast=97.65625meg slow=7.161458meg

Vdd vdda 0 {vdd}

* gate, bus switch, reset and read pulses, as in READ
Vgate_on gate_on 0 PWL(0n 0 0.1n {vdd} 24n {vdd} 24.1n 0)
Vbusen busen 0 PWL(0n 0 26n 0 26.1n {vdd})
Vrst rst 0 PULSE({vdd} 0 47n 0.1n 0.1n 79.9n 96n 8)
.subckt read_pulse out slot=0
Vpulse out 0 PULSE(0 {vdd} {48n + 96n * slot} 0.1n 0.1n 77.9n 1 1)
.ends
Xrd0 rd0 read_pulse slot=0
Xrd1 rd1 read_pulse slot=1
Xrd2 rd2 read_pulse slot=2
Xrd3 rd3 read_pulse slot=3
Xrd4 rd4 read_pulse slot=4
Xrd5 rd5 read_pulse slot=5
Xrd6 rd6 read_pulse slot=6
Xrd7 rd7 read_pulse slot=7

* write pulses from a launch at 5 ns, inverted by kit drivers
.subckt write_pulse out slot=0
Vpulse out 0 PULSE({vdd} 0 {5.9n + 1n * slot} 0.1n 0.1n 2.9n 1 1)
.ends
Xwr_n0 wr_n0 write_pulse slot=0
Xwr_n1 wr_n1 write_pulse slot=1
Xwr_n2 wr_n2 write_pulse slot=2
Xwr_n3 wr_n3 write_pulse slot=3
Xwr_n4 wr_n4 write_pulse slot=4
Xwr_n5 wr_n5 write_pulse slot=5
Xwr_n6 wr_n6 write_pulse slot=6
Xwr_n7 wr_n7 write_pulse slot=7

* input levels written into cells 0 to 7: a ramp from 0.5 to 1.3 V, then 0.9 V
Vlevel level 0 PWL(0n 0.5 9n 0.5 16n 1.3 20n 1.3 22n 0.9)

* copy with the input still
Vin_still vin_src_still level 0
Rin_still vin_src_still vin_still 50
Iamp_still vdda ibias_amp_still 10u
Ramp_still vdda ibias_amp_still 1meg
Ibuf_still vdda ibias_buf_still 10u
Rbuf_still vdda ibias_buf_still 1meg
Vcom_still vcom_src_still 0 0.65
Rcom_still vcom_src_still vcom_still 10
Vbias_still vbias_src_still 0 0.75
Rvbias_still vbias_src_still vbias_still 1k
xwr0_still wr_n0 0 0 vdda vdda wr0_still sky130_fd_sc_hd__inv_2
xwr1_still wr_n1 0 0 vdda vdda wr1_still sky130_fd_sc_hd__inv_2
xwr2_still wr_n2 0 0 vdda vdda wr2_still sky130_fd_sc_hd__inv_2
xwr3_still wr_n3 0 0 vdda vdda wr3_still sky130_fd_sc_hd__inv_2
xwr4_still wr_n4 0 0 vdda vdda wr4_still sky130_fd_sc_hd__inv_2
xwr5_still wr_n5 0 0 vdda vdda wr5_still sky130_fd_sc_hd__inv_2
xwr6_still wr_n6 0 0 vdda vdda wr6_still sky130_fd_sc_hd__inv_2
xwr7_still wr_n7 0 0 vdda vdda wr7_still sky130_fd_sc_hd__inv_2
xgate_still vdda 0 vin_still bus_still gate_on input_gate
xcore_still vdda 0 vcom_still vbias_still bus_still aout_still ibias_amp_still rst busen
+ wr0_still wr1_still wr2_still wr3_still wr4_still wr5_still wr6_still wr7_still 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ core
xbuf_still vdda 0 ibias_buf_still bus_still vout_still vdda output_buffer
Cload_still vout_still 0 1p

* copy with the input moving at 97.66 MHz
Vin_fast vin_src_fast level SIN(0 0.4 {fast} 26n)
Rin_fast vin_src_fast vin_fast 50
Iamp_fast vdda ibias_amp_fast 10u
Ramp_fast vdda ibias_amp_fast 1meg
Ibuf_fast vdda ibias_buf_fast 10u
Rbuf_fast vdda ibias_buf_fast 1meg
Vcom_fast vcom_src_fast 0 0.65
Rcom_fast vcom_src_fast vcom_fast 10
Vbias_fast vbias_src_fast 0 0.75
Rvbias_fast vbias_src_fast vbias_fast 1k
xwr0_fast wr_n0 0 0 vdda vdda wr0_fast sky130_fd_sc_hd__inv_2
xwr1_fast wr_n1 0 0 vdda vdda wr1_fast sky130_fd_sc_hd__inv_2
xwr2_fast wr_n2 0 0 vdda vdda wr2_fast sky130_fd_sc_hd__inv_2
xwr3_fast wr_n3 0 0 vdda vdda wr3_fast sky130_fd_sc_hd__inv_2
xwr4_fast wr_n4 0 0 vdda vdda wr4_fast sky130_fd_sc_hd__inv_2
xwr5_fast wr_n5 0 0 vdda vdda wr5_fast sky130_fd_sc_hd__inv_2
xwr6_fast wr_n6 0 0 vdda vdda wr6_fast sky130_fd_sc_hd__inv_2
xwr7_fast wr_n7 0 0 vdda vdda wr7_fast sky130_fd_sc_hd__inv_2
xgate_fast vdda 0 vin_fast bus_fast gate_on input_gate
xcore_fast vdda 0 vcom_fast vbias_fast bus_fast aout_fast ibias_amp_fast rst busen
+ wr0_fast wr1_fast wr2_fast wr3_fast wr4_fast wr5_fast wr6_fast wr7_fast 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ core
xbuf_fast vdda 0 ibias_buf_fast bus_fast vout_fast vdda output_buffer
Cload_fast vout_fast 0 1p

* copy with the input moving at 7.16 MHz
Vin_slow vin_src_slow level SIN(0 0.4 {slow} 26n)
Rin_slow vin_src_slow vin_slow 50
Iamp_slow vdda ibias_amp_slow 10u
Ramp_slow vdda ibias_amp_slow 1meg
Ibuf_slow vdda ibias_buf_slow 10u
Rbuf_slow vdda ibias_buf_slow 1meg
Vcom_slow vcom_src_slow 0 0.65
Rcom_slow vcom_src_slow vcom_slow 10
Vbias_slow vbias_src_slow 0 0.75
Rvbias_slow vbias_src_slow vbias_slow 1k
xwr0_slow wr_n0 0 0 vdda vdda wr0_slow sky130_fd_sc_hd__inv_2
xwr1_slow wr_n1 0 0 vdda vdda wr1_slow sky130_fd_sc_hd__inv_2
xwr2_slow wr_n2 0 0 vdda vdda wr2_slow sky130_fd_sc_hd__inv_2
xwr3_slow wr_n3 0 0 vdda vdda wr3_slow sky130_fd_sc_hd__inv_2
xwr4_slow wr_n4 0 0 vdda vdda wr4_slow sky130_fd_sc_hd__inv_2
xwr5_slow wr_n5 0 0 vdda vdda wr5_slow sky130_fd_sc_hd__inv_2
xwr6_slow wr_n6 0 0 vdda vdda wr6_slow sky130_fd_sc_hd__inv_2
xwr7_slow wr_n7 0 0 vdda vdda wr7_slow sky130_fd_sc_hd__inv_2
xgate_slow vdda 0 vin_slow bus_slow gate_on input_gate
xcore_slow vdda 0 vcom_slow vbias_slow bus_slow aout_slow ibias_amp_slow rst busen
+ wr0_slow wr1_slow wr2_slow wr3_slow wr4_slow wr5_slow wr6_slow wr7_slow 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ core
xbuf_slow vdda 0 ibias_buf_slow bus_slow vout_slow vdda output_buffer
Cload_slow vout_slow 0 1p

.control
set num_threads=1
save vout_still vout_fast vout_slow
* a 0.5 ns longest step reads the same figure as 50 ps steps (doc/runs/time-step.md)
tran 50p 786n 0 0.5n

* reads of the moving copies against the still copy, 64 ns after each read switch closes
let moved_fast = v(vout_fast) - v(vout_still)
let moved_slow = v(vout_slow) - v(vout_still)
let reads_mv = vector(16)
let windows_mv = vector(32)
let k = 0
while k < 8
  let t_sample = 112e-9 + k * 96e-9
  let t_start = t_sample - 10.24e-9
  let read_fast = 1e3
  let read_slow = 1e3
  let fast_high = 1e3
  let fast_low = 1e3
  let slow_high = 1e3
  let slow_low = 1e3
  meas tran read_fast find moved_fast at=$&t_sample
  meas tran read_slow find moved_slow at=$&t_sample
  meas tran fast_high max moved_fast from=$&t_start to=$&t_sample
  meas tran fast_low min moved_fast from=$&t_start to=$&t_sample
  meas tran slow_high max moved_slow from=$&t_start to=$&t_sample
  meas tran slow_low min moved_slow from=$&t_start to=$&t_sample
  let reads_mv[2 * k] = abs(read_fast) * 1e3
  let reads_mv[2 * k + 1] = abs(read_slow) * 1e3
  let windows_mv[4 * k] = abs(fast_high) * 1e3
  let windows_mv[4 * k + 1] = abs(fast_low) * 1e3
  let windows_mv[4 * k + 2] = abs(slow_high) * 1e3
  let windows_mv[4 * k + 3] = abs(slow_low) * 1e3
  let k = k + 1
end
print reads_mv windows_mv

* A read holds the coupling frozen when the reset opens plus the ripple at the sample, and their
* phases depend on the input frequency. The worst read over frequencies near the test tone is
* therefore the largest difference over one input period before the sample, not the one at it.
* A measure that failed leaves its placeholder of 1 kV, and the figures are then not printed.
let feedthrough_read_mv = vecmax(reads_mv)
let worst = vecmax(windows_mv)
if worst < 1e5
  if feedthrough_read_mv < 1e5
    let feedthrough_mv = worst
    echo "feedthrough_read_mv = $&feedthrough_read_mv"
    echo "feedthrough_mv = $&feedthrough_mv"
  end
end

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
