* wavemem core: hold droop of a high cell among low ones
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

* input: cell 0 at 1.3 V followed by a fall to 0.5 V, cells 1 to 29 at 0.5 V, cells 30 and 31 at 1.3 V
Vin vin_src 0 PWL(0n 1.3 9n 1.3 9.1n {low} 41.5n {low} 41.6n 1.3)
.param low=0.5 early=0

* input gate from a 50 ohm source
Rin vin_src vin 50
xgate vdda 0 vin bus gate_on input_gate

* input gate enable
Vgate_on gate_on 0 PWL(0n 0 0.1n {vdd} 53n {vdd} 53.1n 0)

* reset and bus switch, 32 reads 96 ns apart
Vrst rst 0 PULSE({vdd} 0 90n 0.1n 0.1n 79.9n 96n 32)
Vbusen busen 0 PULSE(0 {vdd} 55n 0.1n 0.1n 3244.9n 1 1)

* write pulses
* Cell 0 alone, cells 1 to 29 on a 1 ns grid, then cells 30 and 31 together. No full wave
* follows, so the end cells stay off.
.subckt write_pulse out start=0
Vpulse out 0 PULSE(0 {vdd} {start} 0.1n 0.1n 2.65n 1 1)
.ends
Xwr0 wr0 write_pulse start=5.25n
Xwr1 wr1 write_pulse start=10.25n
Xwr2 wr2 write_pulse start=11.25n
Xwr3 wr3 write_pulse start=12.25n
Xwr4 wr4 write_pulse start=13.25n
Xwr5 wr5 write_pulse start=14.25n
Xwr6 wr6 write_pulse start=15.25n
Xwr7 wr7 write_pulse start=16.25n
Xwr8 wr8 write_pulse start=17.25n
Xwr9 wr9 write_pulse start=18.25n
Xwr10 wr10 write_pulse start=19.25n
Xwr11 wr11 write_pulse start=20.25n
Xwr12 wr12 write_pulse start=21.25n
Xwr13 wr13 write_pulse start=22.25n
Xwr14 wr14 write_pulse start=23.25n
Xwr15 wr15 write_pulse start=24.25n
Xwr16 wr16 write_pulse start=25.25n
Xwr17 wr17 write_pulse start=26.25n
Xwr18 wr18 write_pulse start=27.25n
Xwr19 wr19 write_pulse start=28.25n
Xwr20 wr20 write_pulse start=29.25n
Xwr21 wr21 write_pulse start=30.25n
Xwr22 wr22 write_pulse start=31.25n
Xwr23 wr23 write_pulse start=32.25n
Xwr24 wr24 write_pulse start=33.25n
Xwr25 wr25 write_pulse start=34.25n
Xwr26 wr26 write_pulse start=35.25n
Xwr27 wr27 write_pulse start=36.25n
Xwr28 wr28 write_pulse start=37.25n
Xwr29 wr29 write_pulse start=38.25n
Xwr30 wr30 write_pulse start=47.25n
Xwr31 wr31 write_pulse start=48.25n

* read pulses: cell 0, then 29 and 30, then 1 to 28, then 31 (early swaps 30 and 31)
.subckt read_pulse out start=0
Vpulse out 0 PULSE(0 {vdd} {start} 0.1n 0.1n 77.9n 1 1)
.ends
Xrd0 rd0 read_pulse start=91n
Xrd29 rd29 read_pulse start=187n
Xrd30 rd30 read_pulse start={early > 0.5 ? 3067n : 283n}
Xrd1 rd1 read_pulse start=379n
Xrd2 rd2 read_pulse start=475n
Xrd3 rd3 read_pulse start=571n
Xrd4 rd4 read_pulse start=667n
Xrd5 rd5 read_pulse start=763n
Xrd6 rd6 read_pulse start=859n
Xrd7 rd7 read_pulse start=955n
Xrd8 rd8 read_pulse start=1051n
Xrd9 rd9 read_pulse start=1147n
Xrd10 rd10 read_pulse start=1243n
Xrd11 rd11 read_pulse start=1339n
Xrd12 rd12 read_pulse start=1435n
Xrd13 rd13 read_pulse start=1531n
Xrd14 rd14 read_pulse start=1627n
Xrd15 rd15 read_pulse start=1723n
Xrd16 rd16 read_pulse start=1819n
Xrd17 rd17 read_pulse start=1915n
Xrd18 rd18 read_pulse start=2011n
Xrd19 rd19 read_pulse start=2107n
Xrd20 rd20 read_pulse start=2203n
Xrd21 rd21 read_pulse start=2299n
Xrd22 rd22 read_pulse start=2395n
Xrd23 rd23 read_pulse start=2491n
Xrd24 rd24 read_pulse start=2587n
Xrd25 rd25 read_pulse start=2683n
Xrd26 rd26 read_pulse start=2779n
Xrd27 rd27 read_pulse start=2875n
Xrd28 rd28 read_pulse start=2971n
Xrd31 rd31 read_pulse start={early > 0.5 ? 283n : 3067n}

* core and output buffer into 1 pF
xdut vdda 0 vcom vbias bus aout ibias_amp rst busen
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 0 0
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31
+ core
xbuf vdda 0 ibias_buf bus vout vdda output_buffer
Cload vout 0 1p

.control
set num_threads=1
save v(vout)

* Each cell is compared with itself, written the same way, read right after a low read. Cells
* 30 and 31 are written together, and one run reads 30 early and 31 late, the other the reverse.
* All three runs use the same steps, so that their differences are not numerical.
tran 1n 3146n 0 1n
meas tran v30_early find v(vout) at=347n
meas tran v31_late find v(vout) at=3131n
meas tran v_step find v(vout) at=155n
set v30_early = "$&v30_early"
set v31_late = "$&v31_late"
set v_step = "$&v_step"

alterparam early=1
reset
tran 1n 3146n 0 1n
meas tran v31_early find v(vout) at=347n
meas tran v30_late find v(vout) at=3131n
let wait30_mv = 1e3 * ($v30_early - v30_late)
let wait31_mv = 1e3 * (v31_early - $v31_late)
set wait30_mv = "$&wait30_mv"
set wait31_mv = "$&wait31_mv"

* Cell 0 sees 32 ns of low bus after its sample and is read first. Its reference is the same
* cell in a third run where the input stays at 1.3 V, so the bus before that read is at the
* same 1.3 V in both.
alterparam early=0
alterparam low=1.3
reset
tran 1n 160n 0 1n
meas tran v_hold find v(vout) at=155n
let droop_step_mv = 1e3 * (v_hold - $v_step)
let droop_wait_mv = $wait30_mv
if abs($wait31_mv) > abs(droop_wait_mv)
  let droop_wait_mv = $wait31_mv
end
let droop_mv = abs(droop_step_mv)
if abs(droop_wait_mv) > droop_mv
  let droop_mv = abs(droop_wait_mv)
end
print droop_step_mv droop_wait_mv droop_mv
echo "wait30_mv = $wait30_mv"
echo "wait31_mv = $wait31_mv"

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
