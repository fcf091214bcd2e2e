* wavemem core: stored error of a captured ramp, written by three waves on an exact 1 ns grid
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice

* The residuals are fractions of a millivolt, below what the default reltol resolves.
.options klu reltol=1e-4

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

* input: two waves at 0.5 V, then a 25 mV/ns ramp from 1 ns before cell 0 of the third wave
* opens, 0.525 V at cell 0 and 1.3 V at cell 31. The previous wave's cells all hold 0.5 V, so
* the charge they draw grows linearly along the ramp.
Vin vin_src 0 PWL(0 0.5 71.6n 0.5 105.6n 1.35)
Rin vin_src vin 50
xgate vdda 0 vin bus gate_on input_gate
Vgate_on gate_on 0 PULSE(0 {vdd} 0 0.1n 0.1n 111.9n 1 1)

* write pulses
* Launches at 5, 37 and 69 ns. Cell i tracks from i + 1 to i + 3.6 ns after its launch, so
* cell i + 2 turns on 0.6 ns before cell i opens, as in the chain. The end cells turn on with
* cells 0 and 1 of the next wave and open 0.3 ns after its cell 1.
.subckt write_driver vdd_driver out slot=0 width=2.6n
Vpulse in 0 PULSE({vdd} 0 {5.9n + 1n * slot} 0.1n 0.1n {width} 32n 3)
xinv in 0 0 vdd_driver vdd_driver out sky130_fd_sc_hd__inv_2
.ends
Xwr0 vdda wr0 write_driver slot=0
Xwr1 vdda wr1 write_driver slot=1
Xwr2 vdda wr2 write_driver slot=2
Xwr3 vdda wr3 write_driver slot=3
Xwr4 vdda wr4 write_driver slot=4
Xwr5 vdda wr5 write_driver slot=5
Xwr6 vdda wr6 write_driver slot=6
Xwr7 vdda wr7 write_driver slot=7
Xwr8 vdda wr8 write_driver slot=8
Xwr9 vdda wr9 write_driver slot=9
Xwr10 vdda wr10 write_driver slot=10
Xwr11 vdda wr11 write_driver slot=11
Xwr12 vdda wr12 write_driver slot=12
Xwr13 vdda wr13 write_driver slot=13
Xwr14 vdda wr14 write_driver slot=14
Xwr15 vdda wr15 write_driver slot=15
Xwr16 vdda wr16 write_driver slot=16
Xwr17 vdda wr17 write_driver slot=17
Xwr18 vdda wr18 write_driver slot=18
Xwr19 vdda wr19 write_driver slot=19
Xwr20 vdda wr20 write_driver slot=20
Xwr21 vdda wr21 write_driver slot=21
Xwr22 vdda wr22 write_driver slot=22
Xwr23 vdda wr23 write_driver slot=23
Xwr24 vdda wr24 write_driver slot=24
Xwr25 vdda wr25 write_driver slot=25
Xwr26 vdda wr26 write_driver slot=26
Xwr27 vdda wr27 write_driver slot=27
Xwr28 vdda wr28 write_driver slot=28
Xwr29 vdda wr29 write_driver slot=29
Xwr30 vdda wr30 write_driver slot=30
Xwr31 vdda wr31 write_driver slot=31
Xwr32 vdda wr32 write_driver slot=32 width=3.8n
Xwr33 vdda wr33 write_driver slot=33 width=2.8n

* bus switch, reset and reads of cells 0 to 31, 96 ns apart
Vbusen busen 0 PULSE(0 {vdd} 114n 0.1n 0.1n 3200n 1 1)
Vrst rst 0 PULSE({vdd} 0 150n 0.1n 0.1n 79.9n 96n 32)
.subckt read_pulse out slot=0
Vpulse out 0 PULSE(0 {vdd} {151n + 96n * slot} 0.1n 0.1n 77.9n 1 1)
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
save v(vout) v(xdut.xcell0.b) v(xdut.xcell1.b) v(xdut.xcell2.b) v(xdut.xcell3.b)
+ v(xdut.xcell4.b) v(xdut.xcell5.b) v(xdut.xcell6.b) v(xdut.xcell7.b) v(xdut.xcell8.b)
+ v(xdut.xcell9.b) v(xdut.xcell10.b) v(xdut.xcell11.b) v(xdut.xcell12.b) v(xdut.xcell13.b)
+ v(xdut.xcell14.b) v(xdut.xcell15.b) v(xdut.xcell16.b) v(xdut.xcell17.b) v(xdut.xcell18.b)
+ v(xdut.xcell19.b) v(xdut.xcell20.b) v(xdut.xcell21.b) v(xdut.xcell22.b) v(xdut.xcell23.b)
+ v(xdut.xcell24.b) v(xdut.xcell25.b) v(xdut.xcell26.b) v(xdut.xcell27.b) v(xdut.xcell28.b)
+ v(xdut.xcell29.b) v(xdut.xcell30.b) v(xdut.xcell31.b)
* A 0.5 ns longest step: reltol 1e-5 with a 0.1 ns step moved the figure by 0.04 mV at ss_cold.
tran 50p 3216n 0 0.5n

* Stored values, bus minus b, at 110 ns, after the end cells of the last wave have opened and
* before the input gate turns off. The bus level is common to all cells and the fit removes it.
let stored = vector(32)
let k = 0
while k < 32
  set name = "$&k"
  let value = 1e3
  meas tran value find v(xdut.xcell{$name}.b) at=110n
  let stored[k] = -value
  let k = k + 1
end

* reads 64 ns after each read switch closes
let reads = vector(32)
let k = 0
while k < 32
  let t_sample = 215e-9 + k * 96e-9
  let read = 1e3
  meas tran read find v(vout) at=$&t_sample
  let reads[k] = read
  let k = k + 1
end

* Offset and gain fits against the cell index, since the ramp is linear in time and the
* instants lie on an exact grid. Stored residuals are scaled by the ratio of the two slopes to
* bring them to the output's scale.
let cell = vector(32)
let cell_mean = mean(cell)
let spread = mean((cell - cell_mean)^2)
let stored_slope = mean((cell - cell_mean) * (stored - mean(stored))) / spread
let read_slope = mean((cell - cell_mean) * (reads - mean(reads))) / spread
let stored_mv = 1e3 * (stored - mean(stored) - stored_slope * (cell - cell_mean)) * read_slope / stored_slope
let reads_mv = 1e3 * (reads - mean(reads) - read_slope * (cell - cell_mean))
print stored_mv reads_mv

* a measure that failed leaves its placeholder of 1 kV, and the figures are then not printed
if vecmax(abs(stored)) < 100
  if vecmax(reads) < 100
    let capture_gain = read_slope / 0.025
    let read_error_mv = vecmax(abs(reads_mv))
    let capture_error_mv = vecmax(abs(stored_mv))
    echo "capture_gain = $&capture_gain"
    echo "read_error_mv = $&read_error_mv"
    echo "capture_error_mv = $&capture_error_mv"
  end
end

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
