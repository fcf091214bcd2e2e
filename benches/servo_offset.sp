servo detector and pump: static offset from matched edges at set skews, and the hold buffer's loop
.include spice/servo.sp

* The detector and pump see a REF edge and a TAP edge every 64 ns, as in LOCK, with TAP
* +0, +20, -20, +100, -100 ps after REF, 4 comparisons each. Both edges come from
* piecewise-linear sources through the same kit buffers. VCTL starts at the code-16 preset.
* offset_ps is the skew at which VCTL does not move per comparison, interpolated; leakage from
* VCTL over the 64 ns between comparisons is in it. Positive means that the loop settles with
* the tap late.

* supplies
Vservo vservo 0 {vdd}
Vlogic vlogic 0 {vdd}

* controls through kit buffers
Ven en_src 0 PWL(0 0 2.00n 0 2.10n {vdd})
Vpreset preset_src 0 PWL(0 0 10.00n 0 10.10n {vdd} 266.00n {vdd} 266.10n 0)
Vdetrst detrst_src 0 PWL(0 {vdd} 290.00n {vdd} 290.10n 0)
Vp0 p0_src 0 0
Vp1 p1_src 0 0
Vp2 p2_src 0 0
Vp3 p3_src 0 0
Vp4 p4_src 0 {vdd}
* edges: 50 ps ramps into kit buffers, 16 ns high
Vref ref_src 0 PWL(0 0 330.000n 0 330.050n {vdd} 346.000n {vdd} 346.050n 0 394.000n 0 394.050n {vdd} 410.000n {vdd} 410.050n 0 458.000n 0 458.050n {vdd} 474.000n {vdd} 474.050n 0 522.000n 0 522.050n {vdd} 538.000n {vdd} 538.050n 0 586.000n 0 586.050n {vdd} 602.000n {vdd} 602.050n 0 650.000n 0 650.050n {vdd} 666.000n {vdd} 666.050n 0 714.000n 0 714.050n {vdd} 730.000n {vdd} 730.050n 0 778.000n 0 778.050n {vdd} 794.000n {vdd} 794.050n 0 842.000n 0 842.050n {vdd} 858.000n {vdd} 858.050n 0 906.000n 0 906.050n {vdd} 922.000n {vdd} 922.050n 0 970.000n 0 970.050n {vdd} 986.000n {vdd} 986.050n 0 1034.000n 0 1034.050n {vdd} 1050.000n {vdd} 1050.050n 0 1098.000n 0 1098.050n {vdd} 1114.000n {vdd} 1114.050n 0 1162.000n 0 1162.050n {vdd} 1178.000n {vdd} 1178.050n 0 1226.000n 0 1226.050n {vdd} 1242.000n {vdd} 1242.050n 0 1290.000n 0 1290.050n {vdd} 1306.000n {vdd} 1306.050n 0 1354.000n 0 1354.050n {vdd} 1370.000n {vdd} 1370.050n 0 1418.000n 0 1418.050n {vdd} 1434.000n {vdd} 1434.050n 0 1482.000n 0 1482.050n {vdd} 1498.000n {vdd} 1498.050n 0 1546.000n 0 1546.050n {vdd} 1562.000n {vdd} 1562.050n 0)
Vtap tap_src 0 PWL(0 0 330.000n 0 330.050n {vdd} 346.000n {vdd} 346.050n 0 394.000n 0 394.050n {vdd} 410.000n {vdd} 410.050n 0 458.000n 0 458.050n {vdd} 474.000n {vdd} 474.050n 0 522.000n 0 522.050n {vdd} 538.000n {vdd} 538.050n 0 586.020n 0 586.070n {vdd} 602.020n {vdd} 602.070n 0 650.020n 0 650.070n {vdd} 666.020n {vdd} 666.070n 0 714.020n 0 714.070n {vdd} 730.020n {vdd} 730.070n 0 778.020n 0 778.070n {vdd} 794.020n {vdd} 794.070n 0 841.980n 0 842.030n {vdd} 857.980n {vdd} 858.030n 0 905.980n 0 906.030n {vdd} 921.980n {vdd} 922.030n 0 969.980n 0 970.030n {vdd} 985.980n {vdd} 986.030n 0 1033.980n 0 1034.030n {vdd} 1049.980n {vdd} 1050.030n 0 1098.100n 0 1098.150n {vdd} 1114.100n {vdd} 1114.150n 0 1162.100n 0 1162.150n {vdd} 1178.100n {vdd} 1178.150n 0 1226.100n 0 1226.150n {vdd} 1242.100n {vdd} 1242.150n 0 1290.100n 0 1290.150n {vdd} 1306.100n {vdd} 1306.150n 0 1353.900n 0 1353.950n {vdd} 1369.900n {vdd} 1369.950n 0 1417.900n 0 1417.950n {vdd} 1433.900n {vdd} 1433.950n 0 1481.900n 0 1481.950n {vdd} 1497.900n {vdd} 1497.950n 0 1545.900n 0 1545.950n {vdd} 1561.900n {vdd} 1561.950n 0)
Xben en_src 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
Xbpreset preset_src 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2
Xbdetrst detrst_src 0 0 vlogic vlogic detrst sky130_fd_sc_hd__buf_2
Xbp0 p0_src 0 0 vlogic vlogic p0 sky130_fd_sc_hd__buf_2
Xbp1 p1_src 0 0 vlogic vlogic p1 sky130_fd_sc_hd__buf_2
Xbp2 p2_src 0 0 vlogic vlogic p2 sky130_fd_sc_hd__buf_2
Xbp3 p3_src 0 0 vlogic vlogic p3 sky130_fd_sc_hd__buf_2
Xbp4 p4_src 0 0 vlogic vlogic p4 sky130_fd_sc_hd__buf_2
Xbref1 ref_src 0 0 vlogic vlogic ref_a sky130_fd_sc_hd__buf_1
Xbref2 ref_a 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_1
Xbtap1 tap_src 0 0 vlogic vlogic tap_a sky130_fd_sc_hd__buf_1
Xbtap2 tap_a 0 0 vlogic vlogic tap sky130_fd_sc_hd__buf_1
* the chain's wire to each detector input
Cwref ref 0 5f
Cwtap tap 0 5f

Xs vservo vservo 0 en tap ref detrst preset p0 p1 p2 p3 p4 vctl slow servo

* hold buffer alone for its loop gain: the same buffer and pump, pump idle, VCTL at the code-16
* level, the loop opened at the inverting input by 1 GH and driven through 1 F
Vlg_ctl lg_ctl 0 {0.613 * vdd}
Vlg_hi lg_hi 0 {vdd}
Xlg_pump lg_hi 0 lg_hi 0 lg_ctl lg_out vservo 0 charge_pump
Xlg_buf lg_ctl lg_in lg_out lg_ctl vservo 0 pump_buffer
Llg lg_out lg_in 1G
Clg lg_in lg_ac 1
Vlg_ac lg_ac 0 DC 0 AC 1

.control
set num_threads=1
* VCTL moves by microvolts per comparison: the default tolerances let its charge err by more
* than the offset, so the run is made with gear and reltol 1e-5 (1e-6 gives the same offset)
option method=gear reltol=1e-5

* loop gain of the hold buffer
ac dec 20 1k 10G
let lg = -v(lg_out) / v(lg_in)
let lg_db = db(lg)
let lg_deg = 180 / pi * cph(lg)
meas ac buffer_ugf_hz when lg_db=0
meas ac lg_ph_deg find lg_deg when lg_db=0
meas ac buffer_dc_gain_db find lg_db at=1k
let pump_buffer_pm_deg = 180 + lg_ph_deg
print pump_buffer_pm_deg buffer_ugf_hz buffer_dc_gain_db

save v(vctl) v(xs.hold)
tran 0.1n 1620n 0 0.5n

meas tran va_p0 find v(vctl) at=310.0n
meas tran vb_p0 find v(vctl) at=566.0n
let dv_p0 = (vb_p0 - va_p0) / 4
meas tran va_p20 find v(vctl) at=566.0n
meas tran vb_p20 find v(vctl) at=822.0n
let dv_p20 = (vb_p20 - va_p20) / 4
meas tran va_m20 find v(vctl) at=822.0n
meas tran vb_m20 find v(vctl) at=1078.0n
let dv_m20 = (vb_m20 - va_m20) / 4
meas tran va_p100 find v(vctl) at=1078.0n
meas tran vb_p100 find v(vctl) at=1334.0n
let dv_p100 = (vb_p100 - va_p100) / 4
meas tran va_m100 find v(vctl) at=1334.0n
meas tran vb_m100 find v(vctl) at=1590.0n
let dv_m100 = (vb_m100 - va_m100) / 4
meas tran hold_offset find v(xs.hold) at=310.0n
meas tran vctl_start find v(vctl) at=310.0n
let hold_offset_mv = (hold_offset - vctl_start) * 1e3
* VCTL step per comparison against skew, in skew order
let skew_ps = vector(5)
let dv_uv = vector(5)
let skew_ps[0] = -100
let skew_ps[1] = -20
let skew_ps[2] = 0
let skew_ps[3] = 20
let skew_ps[4] = 100
let dv_uv[0] = dv_m100 * 1e6
let dv_uv[1] = dv_m20 * 1e6
let dv_uv[2] = dv_p0 * 1e6
let dv_uv[3] = dv_p20 * 1e6
let dv_uv[4] = dv_p100 * 1e6
print dv_m100 dv_m20 dv_p0 dv_p20 dv_p100
* the offset: the zero of dv, interpolated between the two skews around it, or extrapolated
* from the nearer end pair when there is none
let k = 0
let found = 0
while k < 4
  if found = 0
    if dv_uv[k] * dv_uv[k + 1] <= 0
      let found = 1
      let ilo = k
    end
  end
  let k = k + 1
end
if found = 0
  if dv_uv[0] > 0
    let ilo = 0
  else
    let ilo = 3
  end
end
let s0 = skew_ps[ilo]
let s1 = skew_ps[ilo + 1]
let d0 = dv_uv[ilo]
let d1 = dv_uv[ilo + 1]
let offset_ps = s0 - d0 * (s1 - s0) / (d1 - d0)
let offset_magnitude_ps = abs(offset_ps)
* VCTL slope against skew from the +-100 ps points, and the pump current it implies in 2 pF
let slope_uv_per_ps = (dv_p100 - dv_m100) * 1e6 / 200
let pump_ua = slope_uv_per_ps * 2
print offset_ps offset_magnitude_ps slope_uv_per_ps pump_ua hold_offset_mv vctl_start

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
