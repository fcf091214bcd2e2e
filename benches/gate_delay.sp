* input gate: bus delay against input level, and leakage into VIN while off
.include build/xschem/input_gate.spice
.include build/xschem/memory_cell.spice

Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Vcom vcom_src 0 0.65
Rcom vcom_src vcom 5
Vsum sum 0 0.75
Voff off 0 0
Vwrite wr 0 {vdd}

* 50 ohm source: level plus a 20 mV step with a 100 ps edge
Vlevel level 0 0.5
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
save vin bus vparked#branch
let delays = vector(5)
let index = 0

foreach lvl 0.5 0.7 0.9 1.1 1.3
  alter vlevel dc = $lvl
  tran 1p 2.5n

  * 50 % points of the actual step on each node
  meas tran vin_before find v(vin) at=0.45n
  meas tran vin_after find v(vin) at=2.45n
  meas tran bus_before find v(bus) at=0.45n
  meas tran bus_after find v(bus) at=2.45n
  let vin_half = (vin_before + vin_after) / 2
  let bus_half = (bus_before + bus_after) / 2
  let t_vin = 10n
  let t_bus = 20n
  meas tran t_vin when v(vin)=$&vin_half rise=1
  meas tran t_bus when v(bus)=$&bus_half rise=1
  let delays[index] = (t_bus - t_vin) * 1e12
  let delay_ps = delays[index]
  echo "delay at $lvl V:" $&delay_ps ps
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

* current into VIN of the off gate, at the end of the last run
meas tran parked_current avg vparked#branch from=2n to=2.5n
let off_leak_na = abs(parked_current) * 1e9
echo "off_leak_na = $&off_leak_na"
.endc
.end
