* wavemem core: readout amplifier loop gain in the reset and read configurations
.include spice/core.sp

* supplies and references
Vdd vdda 0 {vdd}
Ibias vdda ibias 10u
Rbias vdda ibias 1meg
Vbias vbias_src 0 dc 0.75 ac 1
Rvbias vbias_src vbias 1k

.param reset=1 level=1.0

* DC-only bias path for the read configuration
* The servo drives VCOM through an inductor, and cell 0 passes that level to the summing
* node through a write switch held in subthreshold (gate at 1.2 V, about 30 Mohm),
* so the output sits at the chosen level while every AC path stays as in a real read.
Bservo vservo 0 V = {reset} > 0.5 ? 0.65 : max(0.45, min(1.05, 0.75 + v(aout) - {level}))
Lservo vservo vcom 1e9
Rcom_dc vcom vservo 1e12

* controls
Vrst rst 0 {reset*vdd}
Vbusen busen 0 {vdd}
Vwr0 wr0 0 {1.2*(1-reset)}
Vrd0 rd0 0 {(1-reset)*vdd}
Voff off 0 0

* input switch, off during readout
Xinn bus off vin_off 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.45
Xinp bus vdda vin_off vdda sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=5.8 as=7.25 pd=44.6 ps=55.75
Vin vin_src 0 0.9
Rin vin_src vin_off 50

* output load, and a current probe for the feedback factor
Cload aout 0 50f
Iprobe 0 aout dc 0 ac 0

xdut vdda 0 vcom vbias bus aout ibias rst busen
+ wr0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ rd0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ core

.control
set num_threads=1
setplot const
let pm_worst = 180

* Loop gain T = A beta from two AC runs, because a single run driven from VBIAS sees the
* input pair couple VBIAS straight onto the summing node near 300 MHz.
* A: AC on VBIAS, A = v(aout) / (v(vbias) - v(sum)).
* beta: VBIAS quiet, AC current into AOUT, beta = v(sum) / v(aout).
foreach lvl 0.0 0.6 1.0 1.2 1.4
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
  echo level $lvl (0.0 is reset)
  print pm ugf
  if pm < pm_worst
    let pm_worst = pm
  end
end

let readout_pm_deg = pm_worst
print readout_pm_deg

* output buffer
.endc
.end
