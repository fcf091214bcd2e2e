* input gate: bus delay against input level, distortion of the VIN pin, and leakage into VIN while off
.include build/xschem/input_gate.spice
.include build/xschem/memory_cell.spice

.options klu

Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vcom vcom_src 0 0.65
Rcom vcom_src vcom 5
Vsum sum 0 0.75
Voff off 0 0
Vwrite wr 0 {vdd}

* 50 ohm source: level plus a 20 mV step with a 100 ps edge, or a full-scale sine
Vlevel level 0 SIN(0.5 0 93.75meg)
Vstep src level pwl(0 0 0.5n 0 0.6n 20m)
Rsource src vin 50
Xgate vdda 0 vin bus en input_gate

* acquiring bus: three cells tracking, 29 floating
Xtrack0 bus vcom sum wr off 0 memory_cell
Xtrack1 bus vcom sum wr off 0 memory_cell
Xtrack2 bus vcom sum wr off 0 memory_cell
Xfloat0 bus vcom sum off off 0 memory_cell
Xfloat1 bus vcom sum off off 0 memory_cell
Xfloat2 bus vcom sum off off 0 memory_cell
Xfloat3 bus vcom sum off off 0 memory_cell
Xfloat4 bus vcom sum off off 0 memory_cell
Xfloat5 bus vcom sum off off 0 memory_cell
Xfloat6 bus vcom sum off off 0 memory_cell
Xfloat7 bus vcom sum off off 0 memory_cell
Xfloat8 bus vcom sum off off 0 memory_cell
Xfloat9 bus vcom sum off off 0 memory_cell
Xfloat10 bus vcom sum off off 0 memory_cell
Xfloat11 bus vcom sum off off 0 memory_cell
Xfloat12 bus vcom sum off off 0 memory_cell
Xfloat13 bus vcom sum off off 0 memory_cell
Xfloat14 bus vcom sum off off 0 memory_cell
Xfloat15 bus vcom sum off off 0 memory_cell
Xfloat16 bus vcom sum off off 0 memory_cell
Xfloat17 bus vcom sum off off 0 memory_cell
Xfloat18 bus vcom sum off off 0 memory_cell
Xfloat19 bus vcom sum off off 0 memory_cell
Xfloat20 bus vcom sum off off 0 memory_cell
Xfloat21 bus vcom sum off off 0 memory_cell
Xfloat22 bus vcom sum off off 0 memory_cell
Xfloat23 bus vcom sum off off 0 memory_cell
Xfloat24 bus vcom sum off off 0 memory_cell
Xfloat25 bus vcom sum off off 0 memory_cell
Xfloat26 bus vcom sum off off 0 memory_cell
Xfloat27 bus vcom sum off off 0 memory_cell
Xfloat28 bus vcom sum off off 0 memory_cell
Cwire bus 0 100f
* wire load bus

* off state: VIN parked at 0.5 V, the bus held at 1.4 V by the readout side
Venoff enoff 0 0
Vparked parked 0 0.5
Rparked parked vinoff 50
Vreadout readout 0 1.4
Rreadout readout busoff 50
Xoff vdda 0 vinoff busoff enoff input_gate

.control
set num_threads=1
save src vin bus vparked#branch
let delays = vector(5)
let source_delays = vector(5)
let index = 0

foreach lvl 0.5 0.7 0.9 1.1 1.3
  alter @vlevel[sin] = [ $lvl 0 93.75meg ]
  tran 1p 2.5n

  * 50 % points of the actual step on each node
  meas tran src_before find v(src) at=0.45n
  meas tran src_after find v(src) at=2.45n
  meas tran vin_before find v(vin) at=0.45n
  meas tran vin_after find v(vin) at=2.45n
  meas tran bus_before find v(bus) at=0.45n
  meas tran bus_after find v(bus) at=2.45n
  let src_half = (src_before + src_after) / 2
  let vin_half = (vin_before + vin_after) / 2
  let bus_half = (bus_before + bus_after) / 2
  let t_src = 5n
  let t_vin = 10n
  let t_bus = 20n
  meas tran t_src when v(src)=$&src_half rise=1
  meas tran t_vin when v(vin)=$&vin_half rise=1
  meas tran t_bus when v(bus)=$&bus_half rise=1
  let delays[index] = (t_bus - t_vin) * 1e12
  let source_delays[index] = (t_bus - t_src) * 1e12
  let delay_ps = delays[index]
  let source_delay_ps = source_delays[index]
  echo "delay at $lvl V:" $&delay_ps ps, from the source $&source_delay_ps ps
  let index = index + 1
end

let delay_0p5_ps = delays[0]
let delay_0p7_ps = delays[1]
let delay_0p9_ps = delays[2]
let delay_1p1_ps = delays[3]
let delay_1p3_ps = delays[4]
print delay_0p5_ps delay_0p7_ps delay_0p9_ps delay_1p1_ps delay_1p3_ps
let delay_spread_ps = vecmax(delays) - vecmin(delays)
echo "delay_spread_ps = $&delay_spread_ps"
let source_delay_spread_ps = vecmax(source_delays) - vecmin(source_delays)
echo "source_delay_spread_ps = $&source_delay_spread_ps"

* current into VIN of the off gate, at the end of the last run
meas tran parked_current avg vparked#branch from=2n to=2.5n
let off_leak_na = abs(parked_current) * 1e9
echo "off_leak_na = $&off_leak_na"

* full-scale 93.75 MHz sine: four periods to settle, four analysed on an even grid of 8192 points
alter @vstep[pwl] = [ 0 0 0.5n 0 0.6n 0 ]
alter @vlevel[sin] = [ 0.9 0.4 93.75meg ]
* harmonics near -60 dBc need a tighter reltol than the steps
option reltol=1e-4
tran 5.2083333p 85.333333n 42.666667n 5.2083333p

* delay on the sine: bus against pin and against the source, at five levels on both edges, each
* taken at the first crossing after the source crosses
let sine_delays = vector(10)
let sine_source_delays = vector(10)
let index = 0
foreach lvl 0.6 0.75 0.9 1.05 1.2
  foreach edge rise fall
    let t_src = 1
    let t_vin = 1
    let t_bus = 1
    meas tran t_src when v(src)=$lvl $edge=1 td=64n
    meas tran t_vin when v(vin)=$lvl $edge=1 td=$&t_src
    meas tran t_bus when v(bus)=$lvl $edge=1 td=$&t_src
    let sine_delays[index] = (t_bus - t_vin) * 1e12
    let sine_source_delays[index] = (t_bus - t_src) * 1e12
    let index = index + 1
  end
end
print sine_delays sine_source_delays
* A failed crossing leaves its placeholder of 1 s, and the figures are then not printed.
if vecmax(abs(sine_source_delays)) < 1e3
  let sine_delay_spread_ps = vecmax(sine_delays) - vecmin(sine_delays)
  let sine_source_delay_spread_ps = vecmax(sine_source_delays) - vecmin(sine_source_delays)
  echo "sine_delay_spread_ps = $&sine_delay_spread_ps"
  echo "sine_source_delay_spread_ps = $&sine_source_delay_spread_ps"
end

linearize vin
let samples = 8192
let pin = vin[0,samples - 1]
let phase = 2 * pi * 93.75e6 * time[0,samples - 1]
let first = sqrt(mean(pin * cos(phase))^2 + mean(pin * sin(phase))^2)
let second = sqrt(mean(pin * cos(2 * phase))^2 + mean(pin * sin(2 * phase))^2)
let third = sqrt(mean(pin * cos(3 * phase))^2 + mean(pin * sin(3 * phase))^2)
let pin_amplitude_v = 2 * first
echo "pin_amplitude_v = $&pin_amplitude_v"
let hd2_dbc = 20 * log10(second / first)
let hd3_dbc = 20 * log10(third / first)
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
