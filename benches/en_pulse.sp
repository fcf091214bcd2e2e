* en_pulse: a low pulse on EN during ACQUIRE must take the whole macro through WAKE to a new lock
.include spice/wavemem.sp
* Only lock figures are read here, and reltol 1e-3 holds the lock error within a tenth of its
* limit of the tight reference (doc/runs/accuracy.md), at half the cost of reltol 1e-4.
.options klu method=gear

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
* EN drops between two clock edges, 70 ns after READY, for the corner's pulse width.
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 15.9n 32n)
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})
Rrst rst_src rst_n 50
Ven en_src 0 PWL(0 0 10n 0 10.1n {vdd} 838n {vdd} 838.05n 0 {838.05n + pulse} 0 {838.1n + pulse} {vdd})
Ren en_src en 50
Vstop stop 0 0
Vtrim trim 0 0
Vp4 preset4 0 {vdd}
Vp3 preset3 0 0
Vp2 preset2 0 0
Vp1 preset1 0 0
Vp0 preset0 0 0
Vin vin_src 0 SIN(0.9 0.4 23e6)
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
save v(ready) v(half) v(xdut.preset_en) v(xdut.enable) v(xdut.xchain.tap4) v(xdut.xchain.tap36) v(xdut.xchain.gclk)
set xtrtol=7
tran 1n 1900n 0 2n

* A TRIG or TARG level must be a number, not a vector.
let half_level = v(half)[0]

* the pulse must take READY low, pass through WAKE and raise READY again
meas tran t_down WHEN v(ready)=v(half) FALL=1 FROM=838n
meas tran t_wake WHEN v(xdut.preset_en)=v(half) RISE=1 FROM=838n
meas tran t_ready WHEN v(ready)=v(half) RISE=1 FROM=838n
let relock_ns = (t_ready - 838e-9) * 1e9
print relock_ns

* lock span of the first four waves launched after READY
* Each span starts at a launch edge of the gated clock, since ACQUIRE launches on every edge and a
* guessed start can pair one wave's tap 4 with the previous wave's tap 36.
let k = 0
while k < 4
  set name = "$&k"
  let edge = k + 1
  meas tran launch$name WHEN v(xdut.xchain.gclk)=v(half) RISE=$&edge FROM=$&t_ready
  let launch = 1
  let launch = launch$name
  let arrival = launch + 20e-9
  meas tran span$name TRIG v(xdut.xchain.tap4) VAL=$&half_level RISE=1 TD=$&launch TARG v(xdut.xchain.tap36) VAL=$&half_level RISE=1 TD=$&arrival
  let k = k + 1
end
let error0 = abs(span0 / 32e-9 - 1) * 100
let error1 = abs(span1 / 32e-9 - 1) * 100
let error2 = abs(span2 / 32e-9 - 1) * 100
let error3 = abs(span3 / 32e-9 - 1) * 100
let errors = vector(4)
let errors[0] = error0
let errors[1] = error1
let errors[2] = error2
let errors[3] = error3
let relock_error_pct = vecmax(errors)
print relock_error_pct

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
