* wavemem core: cell spread and gain spread, all 32 cells at 0.9, 0.5 and 1.3 V
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice
.options klu

* supplies and references
Vdd vdda 0 {vdd}
Iamp vdda ibias_amp 10u
Ramp vdda ibias_amp 1meg
Ibuf vdda ibias_buf 10u
Rbuf vdda ibias_buf 1meg
Vcom vcom_src 0 0.65
Rcom vcom_src vcom 10
Vbias vbias_src 0 0.75
Rvbias vbias_src vbias 1k

* input: 0.9 V, then 0.5 V, then 1.3 V, one level per readout
Vin vin_src 0 PWL(0n 0.9 1500n 0.9 1500.1n 0.5 4700n 0.5 4700.1n 1.3)

* input gate from a 50 ohm source
Rin vin_src vin 50
xgate vdda 0 vin bus gate_on input_gate

* input gate enable, bus switch and reset, one frame of three waves and 32 reads every 3264 ns
Vgate_on gate_on 0 PULSE(0 {vdd} 0 0.1n 0.1n 105.9n 3264n 3)
Vbusen busen 0 PULSE(0 {vdd} 108n 0.1n 0.1n 3093n 3264n 3)
Vrst rst reset_second PULSE({vdd} 0 143n 0.1n 0.1n 79.9n 96n 32)
Vrst_second reset_second reset_third PULSE(0 {-vdd} 3407n 0.1n 0.1n 79.9n 96n 32)
Vrst_third reset_third 0 PULSE(0 {-vdd} 6671n 0.1n 0.1n 79.9n 96n 32)

* write pulses
* Three waves 32 ns apart in each frame, and the last one is read. The end cells turn on with
* cells 0 and 1 of the next wave and close 0.3 ns after its cell 1. They still hold the previous
* frame's level when the first wave starts, so only the waves after it are free of that ghost.
.subckt write_pulse out slot=0 width=2.65n
Vfirst out second PULSE(0 {vdd} {5.25n + 1n * slot} 0.1n 0.1n {width} 32n 3)
Vsecond second third PULSE(0 {vdd} {3269.25n + 1n * slot} 0.1n 0.1n {width} 32n 3)
Vthird third 0 PULSE(0 {vdd} {6533.25n + 1n * slot} 0.1n 0.1n {width} 32n 3)
.ends
Xwr0 wr0 write_pulse slot=0
Xwr1 wr1 write_pulse slot=1
Xwr2 wr2 write_pulse slot=2
Xwr3 wr3 write_pulse slot=3
Xwr4 wr4 write_pulse slot=4
Xwr5 wr5 write_pulse slot=5
Xwr6 wr6 write_pulse slot=6
Xwr7 wr7 write_pulse slot=7
Xwr8 wr8 write_pulse slot=8
Xwr9 wr9 write_pulse slot=9
Xwr10 wr10 write_pulse slot=10
Xwr11 wr11 write_pulse slot=11
Xwr12 wr12 write_pulse slot=12
Xwr13 wr13 write_pulse slot=13
Xwr14 wr14 write_pulse slot=14
Xwr15 wr15 write_pulse slot=15
Xwr16 wr16 write_pulse slot=16
Xwr17 wr17 write_pulse slot=17
Xwr18 wr18 write_pulse slot=18
Xwr19 wr19 write_pulse slot=19
Xwr20 wr20 write_pulse slot=20
Xwr21 wr21 write_pulse slot=21
Xwr22 wr22 write_pulse slot=22
Xwr23 wr23 write_pulse slot=23
Xwr24 wr24 write_pulse slot=24
Xwr25 wr25 write_pulse slot=25
Xwr26 wr26 write_pulse slot=26
Xwr27 wr27 write_pulse slot=27
Xwr28 wr28 write_pulse slot=28
Xwr29 wr29 write_pulse slot=29
Xwr30 wr30 write_pulse slot=30
Xwr31 wr31 write_pulse slot=31
Xwr32 wr32 write_pulse slot=32 width=3.9n
Xwr33 wr33 write_pulse slot=33 width=2.9n

* read pulses, 96 ns apart
.subckt read_pulse out slot=0
Vpulse out 0 PULSE(0 {vdd} {144n + 96n * slot} 0.1n 0.1n 77.9n 3264n 3)
.ends
Xrd0 rd0 read_pulse slot=0
Xrd1 rd1 read_pulse slot=1
Xrd2 rd2 read_pulse slot=2
Xrd3 rd3 read_pulse slot=3
Xrd4 rd4 read_pulse slot=4
Xrd5 rd5 read_pulse slot=5
Xrd6 rd6 read_pulse slot=6
Xrd7 rd7 read_pulse slot=7
Xrd8 rd8 read_pulse slot=8
Xrd9 rd9 read_pulse slot=9
Xrd10 rd10 read_pulse slot=10
Xrd11 rd11 read_pulse slot=11
Xrd12 rd12 read_pulse slot=12
Xrd13 rd13 read_pulse slot=13
Xrd14 rd14 read_pulse slot=14
Xrd15 rd15 read_pulse slot=15
Xrd16 rd16 read_pulse slot=16
Xrd17 rd17 read_pulse slot=17
Xrd18 rd18 read_pulse slot=18
Xrd19 rd19 read_pulse slot=19
Xrd20 rd20 read_pulse slot=20
Xrd21 rd21 read_pulse slot=21
Xrd22 rd22 read_pulse slot=22
Xrd23 rd23 read_pulse slot=23
Xrd24 rd24 read_pulse slot=24
Xrd25 rd25 read_pulse slot=25
Xrd26 rd26 read_pulse slot=26
Xrd27 rd27 read_pulse slot=27
Xrd28 rd28 read_pulse slot=28
Xrd29 rd29 read_pulse slot=29
Xrd30 rd30 read_pulse slot=30
Xrd31 rd31 read_pulse slot=31

* core and output buffer into 1 pF
xdut vdda 0 vcom vbias bus aout ibias_amp rst busen
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 wr32 wr33
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31
+ core
xbuf vdda 0 ibias_buf bus vout vdda output_buffer
Cload vout 0 1p

.control
set num_threads=1
save v(vout)
tran 1n 9727n
set sim_plot = $curplot

* read values, one row per read: cell, level and output 64 ns after the read switch closes
setplot new
set result_plot = $curplot
let read_index = vector(96)
let cell = vector(96)
let level = vector(96)
let vout_read = vector(96)
setplot $sim_plot

let level_of_frame = vector(3)
let level_of_frame[0] = 0.9
let level_of_frame[1] = 0.5
let level_of_frame[2] = 1.3
let k = 0
while k < 96
  let frame = floor(k / 32)
  let slot = k - 32 * frame
  let t_sample = 208e-9 + frame * 3264e-9 + slot * 96e-9
  meas tran v_read find v(vout) at=$&t_sample
  let {$result_plot}.cell[k] = slot
  let {$result_plot}.level[k] = level_of_frame[frame]
  let {$result_plot}.vout_read[k] = v_read
  let k = k + 1
end

setplot $result_plot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cells.txt cell level vout_read

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
