* wavemem core: switch on-resistances, amplifier saturation margins and DC gain
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice

* supplies and references
Vdd vdda 0 {vdd}
Ibias vdda ibias 10u
Rbias vdda ibias 1meg
Vdd_buffer vdda_buffer 0 {vdd}
Ibuf vdda_buffer ibias_buf 10u
Rbuf vdda_buffer ibias_buf 1meg
Vbias vbias_src 0 dc 0.75 ac 1
Rvbias vbias_src vbias 1k

.param reset=1 level=1.0

* The switch run holds VCOM at 0.65 V. In the gain runs a DC-only servo sets the output
* level through a weak write switch (gate at 1.2 V, tens of megohm) and the read switch of cell 0.
Bservo vservo 0 V = {reset} > 0.5 ? 0.65 : max(0.45, min(1.05, 0.75 + v(aout) - {level}))
Lservo vservo vcom_l 1e9
Rcom vcom_l vcom 10

* controls
Vrst rst 0 {reset*vdd}
Vbusen busen 0 {vdd}
Vwr0 wr0 0 {reset*vdd + (1-reset)*1.2}
Vrd0 rd0 0 {(1-reset)*vdd}
Vrd1 rd1 0 {reset*vdd}
Voff off 0 0

* input gate, off during readout
Vin vin_src 0 0.9
Rin vin_src vin_off 50
xgate vdda 0 vin_off bus off input_gate

* output buffer into 1 pF
xbuf vdda_buffer 0 ibias_buf bus vout vdda_buffer output_buffer
Cload vout 0 1p

xdut vdda 0 vcom vbias bus aout ibias rst busen
+ wr0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off off off
+ rd0 rd1 off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ core

.control
set num_threads=1

* switches at their operating points
alterparam reset=1
reset
op
let ron_write_ohm = 1 / @m.xdut.xcell0.xmwrite.msky130_fd_pr__nfet_01v8[gds]
let ron_read_ohm = 1 / @m.xdut.xcell1.xmread.msky130_fd_pr__nfet_01v8[gds]
let ron_reset_ohm = 1 / (@m.xdut.xresetn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xresetp.msky130_fd_pr__pfet_01v8[gds])
print ron_write_ohm ron_read_ohm ron_reset_ohm

* core supply current, bias current included, from a transient because a failed
* operating point falls back to one silently
tran 0.1n 20n
meas tran idd avg i(vdd) from=10n to=20n
meas tran supply avg v(vdda) from=10n to=20n
let core_power_uw = -idd * supply * 1e6
print core_power_uw

* amplifier and bus switch over the output range
* The bus switch has the least overdrive on both devices near 0.9 V, so the middle of the
* range is sampled finely.
setplot const
let ron_bus_ohm = 0
let sat_margin_mv = 1e3
let gains = vector(9)
let outs = vector(9)
let k = 0
foreach lvl 0.6 0.85 0.875 0.9 0.925 0.95 1.0 1.4 1.45
  alterparam reset=0
  alterparam level=$lvl
  reset
  op
  let ron_bus = 1 / (@m.xdut.xbusn.msky130_fd_pr__nfet_01v8[gds] + @m.xdut.xbusp.msky130_fd_pr__pfet_01v8[gds])
  print ron_bus
  let level_margin = 1e3
  foreach dev xmbias xmtail xminp xminn xmcasn1 xmcasn2 xmmirror1 xmmirror2 xmbiasp xmdiodenc xmbiaspc
    let margin = 1e3 * (@m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < level_margin
      let level_margin = margin
    end
  end
  foreach dev xmsource1 xmsource2 xmcasp1 xmcasp2 xmdiodep xmbiasn xmdiodepc
    let margin = 1e3 * (abs(@m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin < level_margin
      let level_margin = margin
    end
  end
  let out_level = v(aout)
  set margin_value = "$&level_margin"
  set bus_value = "$&ron_bus"
  set out_value = "$&out_level"
  ac lin 1 10 10
  let gain = db(v(aout) / (v(vbias) - v(xdut.sum)))
  set gain_value = "$&gain"

  * Each op and ac run opens a new plot, so the running results live in const.
  setplot const
  if $margin_value < sat_margin_mv
    let sat_margin_mv = $margin_value
  end
  if $bus_value > ron_bus_ohm
    let ron_bus_ohm = $bus_value
  end
  let outs[k] = $out_value
  let gains[k] = $gain_value
  let k = k + 1
end

* gains[] follows the order of the levels above
setplot const
let amp_gain_db_0p6 = gains[0]
let amp_gain_db_1p0 = gains[6]
let amp_gain_db_1p4 = gains[7]
let amp_gain_db_1p45 = gains[8]
print outs
print amp_gain_db_0p6 amp_gain_db_1p0 amp_gain_db_1p4 amp_gain_db_1p45
print sat_margin_mv ron_bus_ohm

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
