* wavemem core: readout amplifier loop gain in the reset and read configurations
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice

* supplies and references
Vdd vdda 0 {vdd}
Ibias vdda ibias 10u
Rbias vdda ibias 1meg
Ibuf vdda ibias_buf 10u
Rbuf vdda ibias_buf 1meg
Vbias vbias_src 0 dc 0.75 ac 1
Rvbias vbias_src vbias 1k

.param reset=1 level=1.0

* DC-only bias path for the read configuration
* The servo drives VCOM through an inductor, and cell 0 passes that level to the summing
* node through a write switch held in subthreshold (gate at 1.2 V, about 30 Mohm),
* so the output sits at the chosen level while every AC path stays as in a real read.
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

* output buffer into 1 pF, and a current probe for the feedback factor
xbuf vdda 0 ibias_buf bus vout vdda output_buffer
Cload vout 0 1p
Iprobe 0 aout dc 0 ac 0

xdut vdda 0 vcom vbias bus aout ibias rst busen
+ wr0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off off off
+ rd0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ core

* output buffer opened at its inverting input: DC through the inductor, AC through the capacitor
Vbuf_in buf_inp 0 1.0
Ibuf_bias vdda buf_ib 10u
xbuf_open vdda 0 buf_ib buf_inp buf_inn buf_out vdda front_buffer_amp
Lbuf_break buf_out buf_inn 1g
Cbuf_break buf_inn buf_drive 1
Vbuf_ac buf_drive 0 dc 0 ac 0
Cbuf_load buf_out 0 1p

.control
set num_threads=1
setplot const
let pm_worst = 180

* Loop gain T = A beta from two AC runs, because a single run driven from VBIAS sees the
* input pair couple VBIAS straight onto the summing node near 300 MHz.
* A: AC on VBIAS, A = v(aout) / (v(vbias) - v(sum)).
* beta: VBIAS quiet, AC current into AOUT, beta = v(sum) / v(aout).
* level 0 stands for the reset configuration; the levels near 0.9 V are where the bus switch
* has the least overdrive on both devices
foreach lvl 0.0 0.6 0.85 0.875 0.9 0.925 0.95 1.0 1.2 1.4 1.45
  if $lvl = 0.0
    alterparam reset=1
  else
    alterparam reset=0
    alterparam level=$lvl
  end
  reset
  alter vbias acmag=1
  alter iprobe acmag=0
  ac dec 40 1e3 1e10
  let amp_gain = v(aout) / (v(vbias) - v(xdut.sum))
  set gain_plot = $curplot
  alter vbias acmag=0
  alter iprobe acmag=1e-6
  ac dec 40 1e3 1e10
  let loop = {$gain_plot}.amp_gain * v(xdut.sum) / v(aout)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  echo output level $lvl
  print pm ugf
  if pm < pm_worst
    set value = "$&pm"
    setplot const
    let pm_worst = $value
  end
end

setplot const
let readout_pm_deg = pm_worst
print readout_pm_deg

* output buffer
* Its loop is measured alone with the readout sources quiet, at the bottom, middle and top
* of the output range.
alter vbias acmag=0
alter iprobe acmag=0
alter vbuf_ac acmag=1
setplot const
let buffer_worst = 180
foreach level 0.6 1.0 1.4 1.45
  alter vbuf_in dc = $level
  ac dec 40 10k 2g
  let buffer_loop = -v(buf_out) / v(buf_inn)
  let buffer_db = db(buffer_loop)
  let buffer_phase = 180 / pi * cph(buffer_loop)
  meas ac buffer_ugf when buffer_db=0
  meas ac buffer_phase_ugf find buffer_phase at=buffer_ugf
  let buffer_pm = 180 + buffer_phase_ugf
  if buffer_pm < buffer_worst
    set value = "$&buffer_pm"
    setplot const
    let buffer_worst = $value
  end
end
setplot const
let buffer_pm_deg = buffer_worst
print buffer_pm_deg

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
