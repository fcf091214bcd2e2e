* wavemem core: readout output noise from .noise of the read and reset configurations plus kT/C
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice

* supplies and references
Vdd vdda 0 {vdd}
Iamp vdda ibias_amp 10u
Ramp vdda ibias_amp 1meg
Ibuf vdda ibias_buf 10u
Rbuf vdda ibias_buf 1meg
Vbias vbias_src 0 dc 0.75 ac 1
Rvbias vbias_src vbias 1k

.param reset=0 level=1.0

* DC-only bias path for the read configuration, output held at 1.0 V
* The servo drives VCOM through an inductor, and cell 0 passes that level to the summing
* node through its write switch held in subthreshold (gate at 1.2 V, about 30 Mohm).
* Noise is integrated from 1 MHz, far above that path's corner, so its own noise stays out.
* Below 1 MHz the reset before every read removes the amplifier's slow noise.
Bservo vservo 0 V = {reset} > 0.5 ? 0.65 : max(0.45, min(1.05, 0.75 + v(aout) - {level}))
Lservo vservo vcom 1e9

* controls
Vrst rst 0 {reset*vdd}
Vbusen busen 0 {vdd}
Vwr0 wr0 0 {1.2*(1-reset)}
Vrd0 rd0 0 {(1-reset)*vdd}
Voff off 0 0

* input gate, off during readout
Vin vin_src 0 0.9
Rin vin_src vin_off 50
xgate vdda 0 vin_off bus off input_gate

* core and output buffer into 1 pF, current probe for the feedback factor
xdut vdda 0 vcom vbias bus aout ibias_amp rst busen
+ wr0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ rd0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ core
xbuf vdda 0 ibias_buf aout vout output_buffer
Cload vout 0 1p
Iprobe 0 aout dc 0 ac 0

* simulation temperature for kT
Btemp celsius 0 V=temper

.control
set num_threads=1
setplot const
let cell_cap = 200e-15
let kelvin = 0
let sum_ratio = 0
let noise_write_uv = 0
let noise_read_uv = 0
let noise_reset_uv = 0
let total_uv = 0

* write kT/C, frozen on node b when the write switch opens
op
let kelvin = v(celsius) + 273.15
let noise_write_uv = 1e6 * sqrt(boltz * kelvin / cell_cap)

* read configuration: amplifier, switches and buffer at VOUT
noise v(vout) vbias dec 20 1e6 1e10
let noise_read_uv = 1e6 * onoise_total

* summing-node capacitance from the read-loop feedback factor at 1 MHz
alter vbias acmag=0
alter iprobe acmag=1e-6
ac lin 1 1e6 1e6
let sum_ratio = real(v(aout) / v(xdut.sum)) - 1

* In the reset configuration the summing-node noise freezes when the reset opens, and that
* charge reaches the output scaled by the ratio of summing-node to cell capacitance.
alterparam reset=1
reset
alter vbias acmag=1
alter iprobe acmag=0
noise v(xdut.sum) vbias dec 20 1e6 1e10
let noise_reset_uv = 1e6 * onoise_total * sum_ratio

let total_uv = sqrt(noise_write_uv^2 + noise_read_uv^2 + noise_reset_uv^2)
setplot const
print kelvin sum_ratio
print noise_write_uv noise_read_uv noise_reset_uv total_uv
.endc
.end
