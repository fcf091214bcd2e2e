* wavemem core: readout settling against the history-free read of the same cell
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

* First read of the run: 0 reads cell 0 (0.5 V), cell 1 (1.3 V) and cell 2 (0.5 V) in turn.
* 1 and 2 hold the reset through the reads before cell 1 or cell 2, so that cell is read
* after a long reset with the same write and the same hold time.
.param first=0
.param skip0={first > 0.5 ? 1 : 0} skip1={first > 1.5 ? 1 : 0}

* input: every cell at 0.9 V, then cell 0 at 0.5 V, cell 1 at 1.3 V and cell 2 at 0.5 V
Vin vin_src 0 PWL(0n 0.9 44.9n 0.9 45n 0.5 54.9n 0.5 55n 1.3 64.9n 1.3 65n 0.5)

* input gate from a 50 ohm source
Rin vin_src vin 50
xgate vdda 0 vin bus gate_on input_gate

* input gate enable
Vgate_on gate_on 0 PWL(0n 0 0.1n {vdd} 76n {vdd} 76.1n 0)

* reset and bus switch
* Reads are 96 ns apart: reset for 16 ns from a rising edge, read switch 1 ns after it opens.
Vrst rst 0 PWL(0n {vdd} 113n {vdd} 113.1n {vdd*skip0} 193n {vdd*skip0} 193.1n {vdd}
+ 209n {vdd} 209.1n {vdd*skip1} 289n {vdd*skip1} 289.1n {vdd} 305n {vdd} 305.1n 0 385n 0 385.1n {vdd})
Vbusen busen 0 PWL(0n 0 78n 0 78.1n {vdd} 435n {vdd} 435.1n 0)

* write pulses
* Every cell once at 0.9 V, then cells 0, 1 and 2 again, one at a time. The end cells turn on
* with cells 0 and 1 of the wave that would follow and close 0.3 ns after its cell 1.
.subckt write_pulse out slot=0
Vpulse out 0 PULSE(0 {vdd} {5.25n + 1n * slot} 0.1n 0.1n 2.65n 1 1)
.ends
Vwr0 wr0 0 PULSE(0 {vdd} 5.25n 0.1n 0.1n 2.65n 44.75n 2)
Vwr1 wr1 0 PULSE(0 {vdd} 6.25n 0.1n 0.1n 2.65n 53.75n 2)
Vwr2 wr2 0 PULSE(0 {vdd} 7.25n 0.1n 0.1n 2.65n 62.75n 2)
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
Vwr32 wr32 0 PULSE(0 {vdd} 37.25n 0.1n 0.1n 3.9n 1 1)
Vwr33 wr33 0 PULSE(0 {vdd} 38.25n 0.1n 0.1n 2.9n 1 1)

* read pulses
Vrd0 rd0 0 PWL(0n 0 114n 0 114.1n {vdd*(1-skip0)} 192n {vdd*(1-skip0)} 192.1n 0)
Vrd1 rd1 0 PWL(0n 0 210n 0 210.1n {vdd*(1-skip1)} 288n {vdd*(1-skip1)} 288.1n 0)
Vrd2 rd2 0 PWL(0n 0 306n 0 306.1n {vdd} 384n {vdd} 384.1n 0)
Vrd3 rd3 0 0
Vrd4 rd4 0 0
Vrd5 rd5 0 0
Vrd6 rd6 0 0
Vrd7 rd7 0 0
Vrd8 rd8 0 0
Vrd9 rd9 0 0
Vrd10 rd10 0 0
Vrd11 rd11 0 0
Vrd12 rd12 0 0
Vrd13 rd13 0 0
Vrd14 rd14 0 0
Vrd15 rd15 0 0
Vrd16 rd16 0 0
Vrd17 rd17 0 0
Vrd18 rd18 0 0
Vrd19 rd19 0 0
Vrd20 rd20 0 0
Vrd21 rd21 0 0
Vrd22 rd22 0 0
Vrd23 rd23 0 0
Vrd24 rd24 0 0
Vrd25 rd25 0 0
Vrd26 rd26 0 0
Vrd27 rd27 0 0
Vrd28 rd28 0 0
Vrd29 rd29 0 0
Vrd30 rd30 0 0
Vrd31 rd31 0 0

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

* history-free values: cell 2 and cell 1 after a long reset, where the ADC samples them
* (1 ns after VALID falls, 65 ns after the reset opens)
alterparam first=2
reset
tran 50p 371n
meas tran v_free_down find v(vout) at=370n
set free_down = "$&v_free_down"

alterparam first=1
reset
tran 50p 275n
meas tran v_free_up find v(vout) at=274n
set free_up = "$&v_free_up"

* Reads in turn. settle is the time from the read switch closing (RD at half swing) to
* the last instant before the sample that VOUT lies more than 0.5 mV from the history-free value.
alterparam first=0
reset
tran 50p 371n
let t_close_up = 210.05e-9
let t_close_down = 306.05e-9
let window_up = (time gt t_close_up) * (time lt 274e-9)
let window_down = (time gt t_close_down) * (time lt 370e-9)
let outside_up = window_up * (abs(v(vout) - $free_up) gt 0.5e-3)
let outside_down = window_down * (abs(v(vout) - $free_down) gt 0.5e-3)
let settle_up_ns = 1e9 * (vecmax(time * outside_up) - t_close_up)
let settle_down_ns = 1e9 * (vecmax(time * outside_down) - t_close_down)
meas tran v_read_up find v(vout) at=274n
meas tran v_read_down find v(vout) at=370n
let history_up_mv = 1e3 * (v_read_up - $free_up)
let history_down_mv = 1e3 * (v_read_down - $free_down)
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
print history_up_mv history_down_mv
print settle_up_ns settle_down_ns settle_ns

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
