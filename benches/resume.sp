* resume: after the first readout the whole macro returns through LOCK, captures the ramp again and reads it back
.include spice/wavemem.sp
* reltol 1e-4 keeps the readback error and the sampling instants within a tenth of their limits
* of a trapezoidal, trtol 1 reference (doc/runs/accuracy.md); reltol 1e-3 does not
.options klu method=gear reltol=1e-4

* supplies and references
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}
Vcom vcom_src 0 0.65
Rcom vcom_src vcom 10
Vbias vbias_src 0 0.75
Rbias vbias_src vbias 100
Iref vdda iref 10u

* clock and controls
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 15.9n 32n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 10n 0 10.1n {vdd})
Ren en_src en 50
Vstop stop_src 0 PWL(0 0 848n 0 848.1n {vdd} 880n {vdd} 880.1n 0
+ 4496n 0 4496.1n {vdd} 4528n {vdd} 4528.1n 0)
Rstop stop_src stop 50
Vtrim trim 0 0
Vp4 preset4 0 {vdd}
Vp3 preset3 0 0
Vp2 preset2 0 0
Vp1 preset1 0 0
Vp0 preset0 0 0

* input
* The first capture is the pattern bench's. The readout returns to LOCK on the edge at 4000 ns,
* and the second window is launched on the third ACQUIRE edge after it, at 4512 ns. After the
* first readout the input sits at 1.3 V, so that window follows waves of another level. A 25 MHz
* sine moves the input through both readouts, 77 whole periods each.
Vramp ramp 0 PWL(0 0.5 862n 0.5 904n 1.3 912n 1.3 927n 0.9 4012n 0.9 4022n 1.3 4510n 1.3 4552n 0.5
+ 4560n 0.5 4575n 0.9)
Bsine vin_src ramp V = 0.4 * sin(6.283185307e6 * 25 * (time - 932e-9)) * (time > 932e-9) * (time < 4012e-9)
+ + 0.4 * sin(6.283185307e6 * 25 * (time - 4580e-9)) * (time > 4580e-9) * (time < 7660e-9)
Rin vin_src vin 50

* the macro and its loads
xdut vdda vddd 0 vin vcom vbias iref vout clk rst_n en stop trim
+ preset4 preset3 preset2 preset1 preset0 ready valid addr4 addr3 addr2 addr1 addr0 slow wavemem
Cout vout 0 1p
Cready ready 0 5f
Cvalid valid 0 5f
Caddr4 addr4 0 5f
Caddr3 addr3 0 5f
Caddr2 addr2 0 5f
Caddr1 addr1 0 5f
Caddr0 addr0 0 5f
Cslow slow 0 5f

.control
save v(vin) v(vout) v(valid) v(half) v(xdut.xchain.gclk) v(xdut.xchain.tap4) v(xdut.xchain.tap36) i(Vdda) i(Vddd)
+ v(xdut.wr0) v(xdut.wr1) v(xdut.wr2) v(xdut.wr3) v(xdut.wr4) v(xdut.wr5) v(xdut.wr6) v(xdut.wr7)
+ v(xdut.wr8) v(xdut.wr9) v(xdut.wr10) v(xdut.wr11) v(xdut.wr12) v(xdut.wr13) v(xdut.wr14) v(xdut.wr15)
+ v(xdut.wr16) v(xdut.wr17) v(xdut.wr18) v(xdut.wr19) v(xdut.wr20) v(xdut.wr21) v(xdut.wr22) v(xdut.wr23)
+ v(xdut.wr24) v(xdut.wr25) v(xdut.wr26) v(xdut.wr27) v(xdut.wr28) v(xdut.wr29) v(xdut.wr30) v(xdut.wr31)
set xtrtol=7
tran 1n 7640n 0 2n

* A TRIG or TARG level must be a number, not a vector.
let half_level = v(half)[0]

* last launch of the second capture, lock span and acquisition power of its three ACQUIRE waves
* ACQUIRE launches on three edges only, since STOP is taken on its third edge. Wave 0 is the
* captured one.
meas tran t_launch WHEN v(xdut.xchain.gclk)=v(half) RISE=LAST
let first_wave = t_launch - 64e-9
meas tran idda AVG i(Vdda) FROM=$&first_wave TO=$&t_launch
meas tran iddd AVG i(Vddd) FROM=$&first_wave TO=$&t_launch
let acq_power_mw = -(idda + iddd) * v(half)[0] * 2e3
print acq_power_mw
echo > pattern.txt
let wave = 0
while wave < 3
  set name = "$&wave"
  let launch = t_launch - wave * 32e-9
  let arrival = launch + 20e-9
  meas tran span$name TRIG v(xdut.xchain.tap4) VAL=$&half_level RISE=1 TD=$&launch TARG v(xdut.xchain.tap36) VAL=$&half_level RISE=1 TD=$&arrival
  let span_value = -1
  let span_value = span$name
  echo span 0 $name $&launch $&span_value >> pattern.txt
  let wave = wave + 1
end

* sampling instants, input at each instant and the reads
* echo prints six digits, so each instant is written from the last launch to keep it to 10 fs.
* Each cell keeps the value of its last write pulse, and VALID falls once per cell in address order.
meas tran t_held WHEN v(xdut.wr31)=v(half) FALL=LAST
let cell = 0
while cell < 32
  set name = "$&cell"
  meas tran t_sample$name WHEN v(xdut.wr$name)=v(half) FALL=LAST
  meas tran v_sample$name FIND v(vin) WHEN v(xdut.wr$name)=v(half) FALL=LAST
  let time_value = t_sample$name - t_launch
  let input_value = v_sample$name
  echo sample 0 $name $&time_value $&input_value >> pattern.txt
  let fall = cell + 1
  meas tran t_valid$name WHEN v(valid)=v(half) FALL=$&fall FROM=$&t_held
  let t_read = t_valid$name + 1e-9
  meas tran v_read$name FIND v(vout) AT=$&t_read
  let read_value = v_read$name
  echo read 0 $name $&t_read $&read_value >> pattern.txt
  let cell = cell + 1
end

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
