* pattern: whole macro writes and reads a ramp twice, from EN with preset code 16
.include spice/wavemem.sp
.options klu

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
Vstop stop_src 0 PWL(0 0 1490n 0 1490.1n {vdd} 1520n {vdd} 1520.1n 0
+ 5778n 0 5778.1n {vdd} 5808n {vdd} 5808.1n 0)
Rstop stop_src stop 50
Vtrim trim 0 0
Vp4 preset4 0 {vdd}
Vp3 preset3 0 0
Vp2 preset2 0 0
Vp1 preset1 0 0
Vp0 preset0 0 0

* input: 0.5 V for three waves, a ramp across the window of the wave launched at 1504 ns,
* back to 0.5 V for the readout, 1.3 V for the waves before the second window at 5792 ns and
* the same ramp in that window
Vin vin_src 0 PWL(0 0.5 1507n 0.5 1541n 1.3 1556n 1.3 1560n 0.5
+ 4640n 0.5 4644n 1.3 5792.5n 1.3 5792.6n 0.5 5795n 0.5 5829n 1.3 5844n 1.3 5848n 0.5)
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
save v(vin) v(vout) v(valid) v(half) v(xdut.xchain.gclk) v(xdut.tap32) i(Vdda) i(Vddd)
+ v(xdut.wr0) v(xdut.wr1) v(xdut.wr2) v(xdut.wr3) v(xdut.wr4) v(xdut.wr5) v(xdut.wr6) v(xdut.wr7)
+ v(xdut.wr8) v(xdut.wr9) v(xdut.wr10) v(xdut.wr11) v(xdut.wr12) v(xdut.wr13) v(xdut.wr14) v(xdut.wr15)
+ v(xdut.wr16) v(xdut.wr17) v(xdut.wr18) v(xdut.wr19) v(xdut.wr20) v(xdut.wr21) v(xdut.wr22) v(xdut.wr23)
+ v(xdut.wr24) v(xdut.wr25) v(xdut.wr26) v(xdut.wr27) v(xdut.wr28) v(xdut.wr29) v(xdut.wr30) v(xdut.wr31)
tran 1n 8920n 0 0.5n

* acquisition power over the last four waves of the first capture
meas tran idda AVG i(Vdda) FROM=1408n TO=1536n
meas tran iddd AVG i(Vddd) FROM=1408n TO=1536n
let acq_power_mw = -(idda + iddd) * v(half)[0] * 2e3
print acq_power_mw

* sampling instants, inputs and reads of both captures
echo > pattern.txt
let capture = 0
while capture < 2
  let start = 1504e-9 + capture * 4288e-9
  let cell = 0
  while cell < 32
    set name = "$&cell"
    set index = "$&capture"

    * Cell i samples about i + 4 ns after the launch, and the wave before wrote it 32 ns earlier.
    let early = start + (cell - 12) * 1e-9
    let late = start + (cell + 20) * 1e-9
    meas tran t_sample WHEN v(xdut.wr$name)=v(half) FALL=1 FROM=$&early TO=$&late
    meas tran v_sample FIND v(vin) AT=$&t_sample
    echo sample $index $name $&t_sample $&v_sample >> pattern.txt
    let fall = capture * 32 + cell + 1
    meas tran t_valid WHEN v(valid)=v(half) FALL=$&fall
    let t_read = t_valid + 1e-9
    meas tran v_read FIND v(vout) AT=$&t_read
    echo read $index $name $&t_read $&v_read >> pattern.txt
    let cell = cell + 1
  end
  let wave = 0
  while wave < 4
    set name = "$&wave"
    let launch = start - (3 - wave) * 32e-9 - 1e-9
    let launch_end = launch + 16e-9
    meas tran t_launch WHEN v(xdut.xchain.gclk)=v(half) RISE=1 FROM=$&launch TO=$&launch_end
    * With a launch on every edge the wave before arrives at tap 32 near this launch, so the
    * arrival of this wave is looked for from half a period on.
    let tap_start = t_launch + 16e-9
    let tap_end = t_launch + 48e-9
    meas tran t_tap WHEN v(xdut.tap32)=v(half) RISE=1 FROM=$&tap_start TO=$&tap_end
    echo delay $index $name $&t_launch $&t_tap >> pattern.txt
    let wave = wave + 1
  end
  let capture = capture + 1
end
.endc
.end
