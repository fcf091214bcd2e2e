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
Vcom vcom_src 0 0.65
Rcom vcom_src vcom 10

.param reset=0 level=1.0 lpath=1e9

* DC-only bias path, read configuration with the output held at 1.0 V
* A servo sets the summing node through a noiseless resistor and an inductor, so the path
* makes no noise and is open above a few hertz. In the reset configuration the servo follows
* the summing node, so the path carries no current at all.
Bservo vservo 0 V = {reset} > 0.5 ? v(xdut.sum) : max(0.45, min(1.05, 0.75 + v(aout) - {level}))
Rpath vservo path 1k noisy=0
Lpath path xdut.sum {lpath}

* controls
Vrst rst 0 {reset*vdd}
Vbusen busen 0 {vdd}
Vrd0 rd0 0 {(1-reset)*vdd}
Voff off 0 0

* input gate, off during readout
Vin vin_src 0 0.9
Rin vin_src vin_off 50
xgate vdda 0 vin_off bus off input_gate

* core and output buffer into 1 pF, current probe for the feedback factor
xdut vdda 0 vcom vbias bus aout ibias_amp rst busen
+ off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off off off
+ rd0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ core
xbuf vdda 0 ibias_buf bus vout vdda output_buffer
Cload vout 0 1p
Iprobe 0 aout dc 0 ac 0

* island of cell 1 for the write term: held at VCOM, where its write switch opens, through an
* inductor that is open at 1 MHz, with AC probes into `b` and into the bus
Lisland vcom xdut.xcell1.b 1e9
Iisland 0 xdut.xcell1.b dc 0 ac 0
Ibus 0 bus dc 0 ac 0

* simulation temperature for kT
Btemp celsius 0 V=temper

.control
set num_threads=1

* simulation temperature
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"

* read configuration: amplifier, switches and buffer at VOUT
noise v(vout) vbias dec 20 3e5 1e10 1
let buffer_fets = 0
foreach dev xm1 xm2 xm9 xm10 xm11 xm12 xm14 xm15 xm17 xm20 xm22
  let buffer_fets = buffer_fets + onoise_total.m.xbuf.x1.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xm5 xm6 xm7 xm8 xm13 xm16 xm18 xm19 xm21
  let buffer_fets = buffer_fets + onoise_total.m.xbuf.x1.{$dev}.msky130_fd_pr__pfet_01v8^2
end
foreach dev xm3 xm4
  let buffer_fets = buffer_fets + onoise_total.m.xbuf.x1.{$dev}.msky130_fd_pr__nfet_03v3_nvt^2
end
let buffer_res = onoise_total_r.xbuf.x1.xr1.rbody^2 + onoise_total_r.xbuf.x1.xr1.rhead^2
let buffer_res = buffer_res + onoise_total_r.xbuf.x1.xr2.rbody^2 + onoise_total_r.xbuf.x1.xr2.rhead^2
let amp_fets = 0
foreach dev xmbias xmtail xminp xminn xmcasn1 xmcasn2 xmmirror1 xmmirror2 xmbiasp xmdiodenc xmbiaspc
  let amp_fets = amp_fets + onoise_total.m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xmsource1 xmsource2 xmcasp1 xmcasp2 xmdiodep xmbiasn xmdiodepc
  let amp_fets = amp_fets + onoise_total.m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8^2
end
let read_rest = onoise_total^2 - buffer_fets - buffer_res - amp_fets - onoise_total_rvbias^2
set read_total = "$&onoise_total"
set read_buffer = "$&buffer_fets"
set read_zero = "$&buffer_res"
set read_amp = "$&amp_fets"
set read_vbias = "$&onoise_total_rvbias"
set read_rest = "$&read_rest"

* The bias path's share: the same run with a hundred times the path inductance.
alterparam lpath=1e11
reset
noise v(vout) vbias dec 20 3e5 1e10
set read_open = "$&onoise_total"
alterparam lpath=1e9

* A read is not a correlated double sample of the amplifier, so its noise from about the inverse
* of the capture-to-read time (3 us) up to 1 MHz reaches VOUT. This is that part.
reset
noise v(vout) vbias dec 20 3e5 1e6
set read_low = "$&onoise_total"

* island capacitance and cell capacitance at the operating point, from the admittance into `b`
* and from the share of a bus step that `b` follows
reset
alter vbias acmag=0
alter iisland acmag=1
ac lin 1 1e6 1e6
let island = imag(1 / v(xdut.xcell1.b)) / (2 * pi * 1e6)
set island = "$&island"
alter iisland acmag=0
alter ibus acmag=1
ac lin 1 1e6 1e6
let cell = $island * real(v(xdut.xcell1.b) / v(bus))
set cell = "$&cell"
alter ibus acmag=0
alter vbias acmag=1

* summing-node capacitance from the read-loop feedback factor at 1 MHz
reset
alter vbias acmag=0
alter iprobe acmag=1e-6
ac lin 1 1e6 1e6
let ratio = real(v(aout) / v(xdut.sum)) - 1
set ratio = "$&ratio"

* In the reset configuration the summing-node noise freezes when the reset opens, and that
* charge reaches the output scaled by the ratio of summing-node to cell capacitance.
alterparam reset=1
reset
alter vbias acmag=1
alter iprobe acmag=0
noise v(xdut.sum) vbias dec 20 3e5 1e10 1
let amp_fets = 0
foreach dev xmbias xmtail xminp xminn xmcasn1 xmcasn2 xmmirror1 xmmirror2 xmbiasp xmdiodenc xmbiaspc
  let amp_fets = amp_fets + onoise_total.m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xmsource1 xmsource2 xmcasp1 xmcasp2 xmdiodep xmbiasn xmdiodepc
  let amp_fets = amp_fets + onoise_total.m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8^2
end
let switch = onoise_total.m.xdut.xresetn.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xresetp.msky130_fd_pr__pfet_01v8^2
set reset_total = "$&onoise_total"
set reset_amp = "$&amp_fets"
set reset_switch = "$&switch"

* terms in uV rms at VOUT
setplot const
let kelvin = $kelvin
let sum_ratio = $ratio

* write term: kT times the island's capacitance is frozen as charge when the write switch opens,
* and the read returns that charge through the cell capacitor
let island_ff = 1e15 * $island
let cell_ff = 1e15 * $cell
let noise_write_uv = 1e6 * sqrt(boltz * kelvin * $island) / $cell
let noise_read_low_uv = 1e6 * $read_low
let noise_read_uv = 1e6 * $read_total
let noise_read_buffer_uv = 1e6 * sqrt($read_buffer)
let noise_read_zero_uv = 1e6 * sqrt($read_zero)
let noise_read_amp_uv = 1e6 * sqrt($read_amp)
let noise_read_vbias_uv = 1e6 * $read_vbias
let noise_read_rest_uv = 1e6 * sqrt(abs($read_rest))
let noise_path_uv = 1e6 * sqrt(abs($read_total^2 - $read_open^2))
let noise_reset_uv = 1e6 * $reset_total * sum_ratio
let noise_reset_amp_uv = 1e6 * sqrt($reset_amp) * sum_ratio
let noise_reset_switch_uv = 1e6 * sqrt($reset_switch) * sum_ratio
let total_uv = sqrt(noise_write_uv^2 + noise_read_uv^2 + noise_reset_uv^2)
print kelvin sum_ratio island_ff cell_ff noise_read_low_uv
print noise_read_buffer_uv noise_read_zero_uv noise_read_amp_uv noise_read_vbias_uv noise_read_rest_uv noise_path_uv
print noise_reset_amp_uv noise_reset_switch_uv
print noise_write_uv noise_read_uv noise_reset_uv total_uv

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
