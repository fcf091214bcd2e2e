chain and servo lock from the preset, PWL control through kit buffers
.include spice/chain.sp
.include spice/servo.sp
.param code=16

* The control pins follow the sequencer: EN, 8 cycles of preset, LOCK with launches on
* alternate edges for 24 cycles (the detector released on the falling edge after the first
* launch, REF_EN one cycle after LAUNCH_EN), then launches on every edge as in ACQUIRE.

* supplies
Vchain vchain 0 {vdd}
Vservo vservo 0 {vdd}
Vlogic vlogic 0 {vdd}

* clock and controls through kit buffers
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 15.9n 32n)
Ven en_src 0 PWL(0 0 2.00n 0 2.10n {vdd})
Vpreset preset_src 0 PWL(0 0 26.00n 0 26.10n {vdd} 282.00n {vdd} 282.10n 0)
Vlaunch launch_src 0 PWL(0 0 266.30n 0 266.40n {vdd} 298.30n {vdd} 298.40n 0 330.30n 0 330.40n {vdd} 362.30n {vdd} 362.40n 0 394.30n 0 394.40n {vdd} 426.30n {vdd} 426.40n 0 458.30n 0 458.40n {vdd} 490.30n {vdd} 490.40n 0 522.30n 0 522.40n {vdd} 554.30n {vdd} 554.40n 0 586.30n 0 586.40n {vdd} 618.30n {vdd} 618.40n 0 650.30n 0 650.40n {vdd} 682.30n {vdd} 682.40n 0 714.30n 0 714.40n {vdd} 746.30n {vdd} 746.40n 0 778.30n 0 778.40n {vdd} 810.30n {vdd} 810.40n 0 842.30n 0 842.40n {vdd} 874.30n {vdd} 874.40n 0 906.30n 0 906.40n {vdd} 938.30n {vdd} 938.40n 0 970.30n 0 970.40n {vdd} 1002.30n {vdd} 1002.40n 0 1034.30n 0 1034.40n {vdd})
Vref ref_src 0 PWL(0 0 298.30n 0 298.40n {vdd} 330.30n {vdd} 330.40n 0 362.30n 0 362.40n {vdd} 394.30n {vdd} 394.40n 0 426.30n 0 426.40n {vdd} 458.30n {vdd} 458.40n 0 490.30n 0 490.40n {vdd} 522.30n {vdd} 522.40n 0 554.30n 0 554.40n {vdd} 586.30n {vdd} 586.40n 0 618.30n 0 618.40n {vdd} 650.30n {vdd} 650.40n 0 682.30n 0 682.40n {vdd} 714.30n {vdd} 714.40n 0 746.30n 0 746.40n {vdd} 778.30n {vdd} 778.40n 0 810.30n 0 810.40n {vdd} 842.30n {vdd} 842.40n 0 874.30n 0 874.40n {vdd} 906.30n {vdd} 906.40n 0 938.30n 0 938.40n {vdd} 970.30n {vdd} 970.40n 0 1002.30n 0 1002.40n {vdd} 1034.30n {vdd} 1034.40n 0 1066.30n 0 1066.40n {vdd})
Vdetrst detrst_src 0 PWL(0 {vdd} 314.00n {vdd} 314.10n 0)
Vwren wren_src 0 PWL(0 0 282.00n 0 282.10n {vdd})
Vp0 p0_src 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vp1 p1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vp2 p2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vp3 p3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vp4 p4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Xbclk clk_src 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
Xben en_src 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
Xbpreset preset_src 0 0 vlogic vlogic preset sky130_fd_sc_hd__buf_2
Xblaunch launch_src 0 0 vlogic vlogic launch sky130_fd_sc_hd__buf_2
Xbref ref_src 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2
Xbdetrst detrst_src 0 0 vlogic vlogic detrst sky130_fd_sc_hd__buf_2
Xbwren wren_src 0 0 vlogic vlogic wren sky130_fd_sc_hd__buf_2
Xbp0 p0_src 0 0 vlogic vlogic p0 sky130_fd_sc_hd__buf_2
Xbp1 p1_src 0 0 vlogic vlogic p1 sky130_fd_sc_hd__buf_2
Xbp2 p2_src 0 0 vlogic vlogic p2 sky130_fd_sc_hd__buf_2
Xbp3 p3_src 0 0 vlogic vlogic p3 sky130_fd_sc_hd__buf_2
Xbp4 p4_src 0 0 vlogic vlogic p4 sky130_fd_sc_hd__buf_2

* blocks
Xchain vchain 0 clk launch ref wren vctl refclk tap wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 wr32 wr33 chain
Xservo vservo vservo 0 en tap refclk detrst preset p0 p1 p2 p3 p4 vctl slow servo

* write switch gate and wire per cell
Cwr0 wr0 0 10f
Cwr1 wr1 0 10f
Cwr2 wr2 0 10f
Cwr3 wr3 0 10f
Cwr4 wr4 0 10f
Cwr5 wr5 0 10f
Cwr6 wr6 0 10f
Cwr7 wr7 0 10f
Cwr8 wr8 0 10f
Cwr9 wr9 0 10f
Cwr10 wr10 0 10f
Cwr11 wr11 0 10f
Cwr12 wr12 0 10f
Cwr13 wr13 0 10f
Cwr14 wr14 0 10f
Cwr15 wr15 0 10f
Cwr16 wr16 0 10f
Cwr17 wr17 0 10f
Cwr18 wr18 0 10f
Cwr19 wr19 0 10f
Cwr20 wr20 0 10f
Cwr21 wr21 0 10f
Cwr22 wr22 0 10f
Cwr23 wr23 0 10f
Cwr24 wr24 0 10f
Cwr25 wr25 0 10f
Cwr26 wr26 0 10f
Cwr27 wr27 0 10f
Cwr28 wr28 0 10f
Cwr29 wr29 0 10f
Cwr30 wr30 0 10f
Cwr31 wr31 0 10f
Cwr32 wr32 0 10f
Cwr33 wr33 0 10f

.control
set num_threads=1
* gear with a 50 ps step limit keeps the sampling instants within about 2 ps of a run at
* reltol 1e-4 and trtol 1 (doc/notes/chain-instants.md)
option method=gear
save v(vctl) v(xchain.gclk) v(xchain.tap4) v(xchain.tap36) v(vchain) i(Vchain) v(wr0) v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7) v(wr8) v(wr9) v(wr10) v(wr11) v(wr12) v(wr13) v(wr14) v(wr15) v(wr16) v(wr17) v(wr18) v(wr19) v(wr20) v(wr21) v(wr22) v(wr23) v(wr24) v(wr25) v(wr26) v(wr27) v(wr28) v(wr29) v(wr30) v(wr31)
tran 0.1n 1298n 0 0.05n

* span of tap 4 to tap 36 of each wave (one period when locked)
meas tran t4_9 when v(xchain.tap4)=0.9 rise=1 from=299.0n to=307.0n
meas tran t36_9 when v(xchain.tap36)=0.9 rise=1 from=314.0n to=346.0n
let span_9 = (t36_9 - t4_9) * 1e9
meas tran t4_11 when v(xchain.tap4)=0.9 rise=1 from=363.0n to=371.0n
meas tran t36_11 when v(xchain.tap36)=0.9 rise=1 from=378.0n to=410.0n
let span_11 = (t36_11 - t4_11) * 1e9
meas tran t4_13 when v(xchain.tap4)=0.9 rise=1 from=427.0n to=435.0n
meas tran t36_13 when v(xchain.tap36)=0.9 rise=1 from=442.0n to=474.0n
let span_13 = (t36_13 - t4_13) * 1e9
meas tran t4_15 when v(xchain.tap4)=0.9 rise=1 from=491.0n to=499.0n
meas tran t36_15 when v(xchain.tap36)=0.9 rise=1 from=506.0n to=538.0n
let span_15 = (t36_15 - t4_15) * 1e9
meas tran t4_17 when v(xchain.tap4)=0.9 rise=1 from=555.0n to=563.0n
meas tran t36_17 when v(xchain.tap36)=0.9 rise=1 from=570.0n to=602.0n
let span_17 = (t36_17 - t4_17) * 1e9
meas tran t4_36 when v(xchain.tap4)=0.9 rise=1 from=1163.0n to=1171.0n
meas tran t36_36 when v(xchain.tap36)=0.9 rise=1 from=1178.0n to=1210.0n
let span_36 = (t36_36 - t4_36) * 1e9
meas tran t4_37 when v(xchain.tap4)=0.9 rise=1 from=1195.0n to=1203.0n
meas tran t36_37 when v(xchain.tap36)=0.9 rise=1 from=1210.0n to=1242.0n
let span_37 = (t36_37 - t4_37) * 1e9
meas tran t4_38 when v(xchain.tap4)=0.9 rise=1 from=1227.0n to=1235.0n
meas tran t36_38 when v(xchain.tap36)=0.9 rise=1 from=1242.0n to=1274.0n
let span_38 = (t36_38 - t4_38) * 1e9
meas tran t4_39 when v(xchain.tap4)=0.9 rise=1 from=1259.0n to=1267.0n
meas tran t36_39 when v(xchain.tap36)=0.9 rise=1 from=1274.0n to=1306.0n
let span_39 = (t36_39 - t4_39) * 1e9

* lock error over the last four waves
let span_ns = (span_36 + span_37 + span_38 + span_39) / 4
let lock_error_pct = abs(span_ns - 32) / 32 * 100
print span_ns lock_error_pct

* preset: VCTL over the last cycle of the 8-cycle preset from a loop capacitor at 0 V, and the
* error of the first LOCK wave, launched at the preset
meas tran vctl_preset_a find v(vctl) at=250n
meas tran vctl_preset_b find v(vctl) at=281n
let preset_settle_mv = (vctl_preset_b - vctl_preset_a) * 1e3
let preset_error_pct = (span_9 - 32) / 32 * 100
print vctl_preset_b preset_settle_mv preset_error_pct

* loop gain per comparison: one minus the ratio of successive span errors over the first
* three comparisons of LOCK, each error taken against the final span
let ratio1 = (span_11 - span_ns) / (span_9 - span_ns)
let ratio2 = (span_13 - span_ns) / (span_11 - span_ns)
let ratio3 = (span_15 - span_ns) / (span_13 - span_ns)
let loop_gain = 1 - (ratio1 + ratio2 + ratio3) / 3
print span_9 span_11 span_13 span_15 span_17 ratio1 ratio2 ratio3 loop_gain

* sampling instants of the last three whole waves: WRi falling, from the wave's own gated
* launch; instant 32 is cell 0 of the next wave, one period later
meas tran g_36 when v(xchain.gclk)=0.9 rise=1 from=1161.0n to=1164.0n
meas tran w0_36 when v(wr0)=0.9 fall=1 from=1163.5n to=1168.5n
meas tran w1_36 when v(wr1)=0.9 fall=1 from=1164.5n to=1169.5n
meas tran w2_36 when v(wr2)=0.9 fall=1 from=1165.5n to=1170.5n
meas tran w3_36 when v(wr3)=0.9 fall=1 from=1166.5n to=1171.5n
meas tran w4_36 when v(wr4)=0.9 fall=1 from=1167.5n to=1172.5n
meas tran w5_36 when v(wr5)=0.9 fall=1 from=1168.5n to=1173.5n
meas tran w6_36 when v(wr6)=0.9 fall=1 from=1169.5n to=1174.5n
meas tran w7_36 when v(wr7)=0.9 fall=1 from=1170.5n to=1175.5n
meas tran w8_36 when v(wr8)=0.9 fall=1 from=1171.5n to=1176.5n
meas tran w9_36 when v(wr9)=0.9 fall=1 from=1172.5n to=1177.5n
meas tran w10_36 when v(wr10)=0.9 fall=1 from=1173.5n to=1178.5n
meas tran w11_36 when v(wr11)=0.9 fall=1 from=1174.5n to=1179.5n
meas tran w12_36 when v(wr12)=0.9 fall=1 from=1175.5n to=1180.5n
meas tran w13_36 when v(wr13)=0.9 fall=1 from=1176.5n to=1181.5n
meas tran w14_36 when v(wr14)=0.9 fall=1 from=1177.5n to=1182.5n
meas tran w15_36 when v(wr15)=0.9 fall=1 from=1178.5n to=1183.5n
meas tran w16_36 when v(wr16)=0.9 fall=1 from=1179.5n to=1184.5n
meas tran w17_36 when v(wr17)=0.9 fall=1 from=1180.5n to=1185.5n
meas tran w18_36 when v(wr18)=0.9 fall=1 from=1181.5n to=1186.5n
meas tran w19_36 when v(wr19)=0.9 fall=1 from=1182.5n to=1187.5n
meas tran w20_36 when v(wr20)=0.9 fall=1 from=1183.5n to=1188.5n
meas tran w21_36 when v(wr21)=0.9 fall=1 from=1184.5n to=1189.5n
meas tran w22_36 when v(wr22)=0.9 fall=1 from=1185.5n to=1190.5n
meas tran w23_36 when v(wr23)=0.9 fall=1 from=1186.5n to=1191.5n
meas tran w24_36 when v(wr24)=0.9 fall=1 from=1187.5n to=1192.5n
meas tran w25_36 when v(wr25)=0.9 fall=1 from=1188.5n to=1193.5n
meas tran w26_36 when v(wr26)=0.9 fall=1 from=1189.5n to=1194.5n
meas tran w27_36 when v(wr27)=0.9 fall=1 from=1190.5n to=1195.5n
meas tran w28_36 when v(wr28)=0.9 fall=1 from=1191.5n to=1196.5n
meas tran w29_36 when v(wr29)=0.9 fall=1 from=1192.5n to=1197.5n
meas tran w30_36 when v(wr30)=0.9 fall=1 from=1193.5n to=1198.5n
meas tran w31_36 when v(wr31)=0.9 fall=1 from=1194.5n to=1199.5n
meas tran w32_36 when v(wr0)=0.9 fall=1 from=1195.5n to=1200.5n
meas tran g_37 when v(xchain.gclk)=0.9 rise=1 from=1193.0n to=1196.0n
meas tran w0_37 when v(wr0)=0.9 fall=1 from=1195.5n to=1200.5n
meas tran w1_37 when v(wr1)=0.9 fall=1 from=1196.5n to=1201.5n
meas tran w2_37 when v(wr2)=0.9 fall=1 from=1197.5n to=1202.5n
meas tran w3_37 when v(wr3)=0.9 fall=1 from=1198.5n to=1203.5n
meas tran w4_37 when v(wr4)=0.9 fall=1 from=1199.5n to=1204.5n
meas tran w5_37 when v(wr5)=0.9 fall=1 from=1200.5n to=1205.5n
meas tran w6_37 when v(wr6)=0.9 fall=1 from=1201.5n to=1206.5n
meas tran w7_37 when v(wr7)=0.9 fall=1 from=1202.5n to=1207.5n
meas tran w8_37 when v(wr8)=0.9 fall=1 from=1203.5n to=1208.5n
meas tran w9_37 when v(wr9)=0.9 fall=1 from=1204.5n to=1209.5n
meas tran w10_37 when v(wr10)=0.9 fall=1 from=1205.5n to=1210.5n
meas tran w11_37 when v(wr11)=0.9 fall=1 from=1206.5n to=1211.5n
meas tran w12_37 when v(wr12)=0.9 fall=1 from=1207.5n to=1212.5n
meas tran w13_37 when v(wr13)=0.9 fall=1 from=1208.5n to=1213.5n
meas tran w14_37 when v(wr14)=0.9 fall=1 from=1209.5n to=1214.5n
meas tran w15_37 when v(wr15)=0.9 fall=1 from=1210.5n to=1215.5n
meas tran w16_37 when v(wr16)=0.9 fall=1 from=1211.5n to=1216.5n
meas tran w17_37 when v(wr17)=0.9 fall=1 from=1212.5n to=1217.5n
meas tran w18_37 when v(wr18)=0.9 fall=1 from=1213.5n to=1218.5n
meas tran w19_37 when v(wr19)=0.9 fall=1 from=1214.5n to=1219.5n
meas tran w20_37 when v(wr20)=0.9 fall=1 from=1215.5n to=1220.5n
meas tran w21_37 when v(wr21)=0.9 fall=1 from=1216.5n to=1221.5n
meas tran w22_37 when v(wr22)=0.9 fall=1 from=1217.5n to=1222.5n
meas tran w23_37 when v(wr23)=0.9 fall=1 from=1218.5n to=1223.5n
meas tran w24_37 when v(wr24)=0.9 fall=1 from=1219.5n to=1224.5n
meas tran w25_37 when v(wr25)=0.9 fall=1 from=1220.5n to=1225.5n
meas tran w26_37 when v(wr26)=0.9 fall=1 from=1221.5n to=1226.5n
meas tran w27_37 when v(wr27)=0.9 fall=1 from=1222.5n to=1227.5n
meas tran w28_37 when v(wr28)=0.9 fall=1 from=1223.5n to=1228.5n
meas tran w29_37 when v(wr29)=0.9 fall=1 from=1224.5n to=1229.5n
meas tran w30_37 when v(wr30)=0.9 fall=1 from=1225.5n to=1230.5n
meas tran w31_37 when v(wr31)=0.9 fall=1 from=1226.5n to=1231.5n
meas tran w32_37 when v(wr0)=0.9 fall=1 from=1227.5n to=1232.5n
meas tran g_38 when v(xchain.gclk)=0.9 rise=1 from=1225.0n to=1228.0n
meas tran w0_38 when v(wr0)=0.9 fall=1 from=1227.5n to=1232.5n
meas tran w1_38 when v(wr1)=0.9 fall=1 from=1228.5n to=1233.5n
meas tran w2_38 when v(wr2)=0.9 fall=1 from=1229.5n to=1234.5n
meas tran w3_38 when v(wr3)=0.9 fall=1 from=1230.5n to=1235.5n
meas tran w4_38 when v(wr4)=0.9 fall=1 from=1231.5n to=1236.5n
meas tran w5_38 when v(wr5)=0.9 fall=1 from=1232.5n to=1237.5n
meas tran w6_38 when v(wr6)=0.9 fall=1 from=1233.5n to=1238.5n
meas tran w7_38 when v(wr7)=0.9 fall=1 from=1234.5n to=1239.5n
meas tran w8_38 when v(wr8)=0.9 fall=1 from=1235.5n to=1240.5n
meas tran w9_38 when v(wr9)=0.9 fall=1 from=1236.5n to=1241.5n
meas tran w10_38 when v(wr10)=0.9 fall=1 from=1237.5n to=1242.5n
meas tran w11_38 when v(wr11)=0.9 fall=1 from=1238.5n to=1243.5n
meas tran w12_38 when v(wr12)=0.9 fall=1 from=1239.5n to=1244.5n
meas tran w13_38 when v(wr13)=0.9 fall=1 from=1240.5n to=1245.5n
meas tran w14_38 when v(wr14)=0.9 fall=1 from=1241.5n to=1246.5n
meas tran w15_38 when v(wr15)=0.9 fall=1 from=1242.5n to=1247.5n
meas tran w16_38 when v(wr16)=0.9 fall=1 from=1243.5n to=1248.5n
meas tran w17_38 when v(wr17)=0.9 fall=1 from=1244.5n to=1249.5n
meas tran w18_38 when v(wr18)=0.9 fall=1 from=1245.5n to=1250.5n
meas tran w19_38 when v(wr19)=0.9 fall=1 from=1246.5n to=1251.5n
meas tran w20_38 when v(wr20)=0.9 fall=1 from=1247.5n to=1252.5n
meas tran w21_38 when v(wr21)=0.9 fall=1 from=1248.5n to=1253.5n
meas tran w22_38 when v(wr22)=0.9 fall=1 from=1249.5n to=1254.5n
meas tran w23_38 when v(wr23)=0.9 fall=1 from=1250.5n to=1255.5n
meas tran w24_38 when v(wr24)=0.9 fall=1 from=1251.5n to=1256.5n
meas tran w25_38 when v(wr25)=0.9 fall=1 from=1252.5n to=1257.5n
meas tran w26_38 when v(wr26)=0.9 fall=1 from=1253.5n to=1258.5n
meas tran w27_38 when v(wr27)=0.9 fall=1 from=1254.5n to=1259.5n
meas tran w28_38 when v(wr28)=0.9 fall=1 from=1255.5n to=1260.5n
meas tran w29_38 when v(wr29)=0.9 fall=1 from=1256.5n to=1261.5n
meas tran w30_38 when v(wr30)=0.9 fall=1 from=1257.5n to=1262.5n
meas tran w31_38 when v(wr31)=0.9 fall=1 from=1258.5n to=1263.5n
meas tran w32_38 when v(wr0)=0.9 fall=1 from=1259.5n to=1264.5n
* each instant against a grid of T/32 = 1 ns steps, averaged over the three waves
let x0 = ((w0_36 - g_36) + (w0_37 - g_37) + (w0_38 - g_38)) / 3 * 1e12 - 0
let x1 = ((w1_36 - g_36) + (w1_37 - g_37) + (w1_38 - g_38)) / 3 * 1e12 - 1000
let x2 = ((w2_36 - g_36) + (w2_37 - g_37) + (w2_38 - g_38)) / 3 * 1e12 - 2000
let x3 = ((w3_36 - g_36) + (w3_37 - g_37) + (w3_38 - g_38)) / 3 * 1e12 - 3000
let x4 = ((w4_36 - g_36) + (w4_37 - g_37) + (w4_38 - g_38)) / 3 * 1e12 - 4000
let x5 = ((w5_36 - g_36) + (w5_37 - g_37) + (w5_38 - g_38)) / 3 * 1e12 - 5000
let x6 = ((w6_36 - g_36) + (w6_37 - g_37) + (w6_38 - g_38)) / 3 * 1e12 - 6000
let x7 = ((w7_36 - g_36) + (w7_37 - g_37) + (w7_38 - g_38)) / 3 * 1e12 - 7000
let x8 = ((w8_36 - g_36) + (w8_37 - g_37) + (w8_38 - g_38)) / 3 * 1e12 - 8000
let x9 = ((w9_36 - g_36) + (w9_37 - g_37) + (w9_38 - g_38)) / 3 * 1e12 - 9000
let x10 = ((w10_36 - g_36) + (w10_37 - g_37) + (w10_38 - g_38)) / 3 * 1e12 - 10000
let x11 = ((w11_36 - g_36) + (w11_37 - g_37) + (w11_38 - g_38)) / 3 * 1e12 - 11000
let x12 = ((w12_36 - g_36) + (w12_37 - g_37) + (w12_38 - g_38)) / 3 * 1e12 - 12000
let x13 = ((w13_36 - g_36) + (w13_37 - g_37) + (w13_38 - g_38)) / 3 * 1e12 - 13000
let x14 = ((w14_36 - g_36) + (w14_37 - g_37) + (w14_38 - g_38)) / 3 * 1e12 - 14000
let x15 = ((w15_36 - g_36) + (w15_37 - g_37) + (w15_38 - g_38)) / 3 * 1e12 - 15000
let x16 = ((w16_36 - g_36) + (w16_37 - g_37) + (w16_38 - g_38)) / 3 * 1e12 - 16000
let x17 = ((w17_36 - g_36) + (w17_37 - g_37) + (w17_38 - g_38)) / 3 * 1e12 - 17000
let x18 = ((w18_36 - g_36) + (w18_37 - g_37) + (w18_38 - g_38)) / 3 * 1e12 - 18000
let x19 = ((w19_36 - g_36) + (w19_37 - g_37) + (w19_38 - g_38)) / 3 * 1e12 - 19000
let x20 = ((w20_36 - g_36) + (w20_37 - g_37) + (w20_38 - g_38)) / 3 * 1e12 - 20000
let x21 = ((w21_36 - g_36) + (w21_37 - g_37) + (w21_38 - g_38)) / 3 * 1e12 - 21000
let x22 = ((w22_36 - g_36) + (w22_37 - g_37) + (w22_38 - g_38)) / 3 * 1e12 - 22000
let x23 = ((w23_36 - g_36) + (w23_37 - g_37) + (w23_38 - g_38)) / 3 * 1e12 - 23000
let x24 = ((w24_36 - g_36) + (w24_37 - g_37) + (w24_38 - g_38)) / 3 * 1e12 - 24000
let x25 = ((w25_36 - g_36) + (w25_37 - g_37) + (w25_38 - g_38)) / 3 * 1e12 - 25000
let x26 = ((w26_36 - g_36) + (w26_37 - g_37) + (w26_38 - g_38)) / 3 * 1e12 - 26000
let x27 = ((w27_36 - g_36) + (w27_37 - g_37) + (w27_38 - g_38)) / 3 * 1e12 - 27000
let x28 = ((w28_36 - g_36) + (w28_37 - g_37) + (w28_38 - g_38)) / 3 * 1e12 - 28000
let x29 = ((w29_36 - g_36) + (w29_37 - g_37) + (w29_38 - g_38)) / 3 * 1e12 - 29000
let x30 = ((w30_36 - g_36) + (w30_37 - g_37) + (w30_38 - g_38)) / 3 * 1e12 - 30000
let x31 = ((w31_36 - g_36) + (w31_37 - g_37) + (w31_38 - g_38)) / 3 * 1e12 - 31000
let x32 = ((w32_36 - g_36) + (w32_37 - g_37) + (w32_38 - g_38)) / 3 * 1e12 - 32000
let xmean = (x0 + x1 + x2 + x3 + x4 + x5 + x6 + x7 + x8 + x9 + x10 + x11 + x12 + x13 + x14 + x15 + x16 + x17 + x18 + x19 + x20 + x21 + x22 + x23 + x24 + x25 + x26 + x27 + x28 + x29 + x30 + x31 + x32) / 33
let instant_rms_ps = sqrt(((x0 - xmean)^2 + (x1 - xmean)^2 + (x2 - xmean)^2 + (x3 - xmean)^2 + (x4 - xmean)^2 + (x5 - xmean)^2 + (x6 - xmean)^2 + (x7 - xmean)^2 + (x8 - xmean)^2 + (x9 - xmean)^2 + (x10 - xmean)^2 + (x11 - xmean)^2 + (x12 - xmean)^2 + (x13 - xmean)^2 + (x14 - xmean)^2 + (x15 - xmean)^2 + (x16 - xmean)^2 + (x17 - xmean)^2 + (x18 - xmean)^2 + (x19 - xmean)^2 + (x20 - xmean)^2 + (x21 - xmean)^2 + (x22 - xmean)^2 + (x23 - xmean)^2 + (x24 - xmean)^2 + (x25 - xmean)^2 + (x26 - xmean)^2 + (x27 - xmean)^2 + (x28 - xmean)^2 + (x29 - xmean)^2 + (x30 - xmean)^2 + (x31 - xmean)^2 + (x32 - xmean)^2) / 33)
let wrap_step_ps = x32 - x31 + 1000
let mean_step_ps = (x31 - x0) / 31 + 1000
print instant_rms_ps wrap_step_ps mean_step_ps
print x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 x16 x17 x18 x19 x20 x21 x22 x23 x24 x25 x26 x27 x28 x29 x30 x31 x32

* edges in flight: the same instants of the last LOCK wave, launched alone (launches on
* alternate edges), against those of the ACQUIRE waves; the difference after removing its mean
* and its slope (which the servo takes out by relocking) is what other edges in flight move
meas tran g_31 when v(xchain.gclk)=0.9 rise=1 from=1001.0n to=1004.0n
meas tran w0_31 when v(wr0)=0.9 fall=1 from=1003.5n to=1008.5n
meas tran w1_31 when v(wr1)=0.9 fall=1 from=1004.5n to=1009.5n
meas tran w2_31 when v(wr2)=0.9 fall=1 from=1005.5n to=1010.5n
meas tran w3_31 when v(wr3)=0.9 fall=1 from=1006.5n to=1011.5n
meas tran w4_31 when v(wr4)=0.9 fall=1 from=1007.5n to=1012.5n
meas tran w5_31 when v(wr5)=0.9 fall=1 from=1008.5n to=1013.5n
meas tran w6_31 when v(wr6)=0.9 fall=1 from=1009.5n to=1014.5n
meas tran w7_31 when v(wr7)=0.9 fall=1 from=1010.5n to=1015.5n
meas tran w8_31 when v(wr8)=0.9 fall=1 from=1011.5n to=1016.5n
meas tran w9_31 when v(wr9)=0.9 fall=1 from=1012.5n to=1017.5n
meas tran w10_31 when v(wr10)=0.9 fall=1 from=1013.5n to=1018.5n
meas tran w11_31 when v(wr11)=0.9 fall=1 from=1014.5n to=1019.5n
meas tran w12_31 when v(wr12)=0.9 fall=1 from=1015.5n to=1020.5n
meas tran w13_31 when v(wr13)=0.9 fall=1 from=1016.5n to=1021.5n
meas tran w14_31 when v(wr14)=0.9 fall=1 from=1017.5n to=1022.5n
meas tran w15_31 when v(wr15)=0.9 fall=1 from=1018.5n to=1023.5n
meas tran w16_31 when v(wr16)=0.9 fall=1 from=1019.5n to=1024.5n
meas tran w17_31 when v(wr17)=0.9 fall=1 from=1020.5n to=1025.5n
meas tran w18_31 when v(wr18)=0.9 fall=1 from=1021.5n to=1026.5n
meas tran w19_31 when v(wr19)=0.9 fall=1 from=1022.5n to=1027.5n
meas tran w20_31 when v(wr20)=0.9 fall=1 from=1023.5n to=1028.5n
meas tran w21_31 when v(wr21)=0.9 fall=1 from=1024.5n to=1029.5n
meas tran w22_31 when v(wr22)=0.9 fall=1 from=1025.5n to=1030.5n
meas tran w23_31 when v(wr23)=0.9 fall=1 from=1026.5n to=1031.5n
meas tran w24_31 when v(wr24)=0.9 fall=1 from=1027.5n to=1032.5n
meas tran w25_31 when v(wr25)=0.9 fall=1 from=1028.5n to=1033.5n
meas tran w26_31 when v(wr26)=0.9 fall=1 from=1029.5n to=1034.5n
meas tran w27_31 when v(wr27)=0.9 fall=1 from=1030.5n to=1035.5n
meas tran w28_31 when v(wr28)=0.9 fall=1 from=1031.5n to=1036.5n
meas tran w29_31 when v(wr29)=0.9 fall=1 from=1032.5n to=1037.5n
meas tran w30_31 when v(wr30)=0.9 fall=1 from=1033.5n to=1038.5n
meas tran w31_31 when v(wr31)=0.9 fall=1 from=1034.5n to=1039.5n
let dfl = vector(32)
let dfl[0] = x0 - ((w0_31 - g_31) * 1e12 - 0)
let dfl[1] = x1 - ((w1_31 - g_31) * 1e12 - 1000)
let dfl[2] = x2 - ((w2_31 - g_31) * 1e12 - 2000)
let dfl[3] = x3 - ((w3_31 - g_31) * 1e12 - 3000)
let dfl[4] = x4 - ((w4_31 - g_31) * 1e12 - 4000)
let dfl[5] = x5 - ((w5_31 - g_31) * 1e12 - 5000)
let dfl[6] = x6 - ((w6_31 - g_31) * 1e12 - 6000)
let dfl[7] = x7 - ((w7_31 - g_31) * 1e12 - 7000)
let dfl[8] = x8 - ((w8_31 - g_31) * 1e12 - 8000)
let dfl[9] = x9 - ((w9_31 - g_31) * 1e12 - 9000)
let dfl[10] = x10 - ((w10_31 - g_31) * 1e12 - 10000)
let dfl[11] = x11 - ((w11_31 - g_31) * 1e12 - 11000)
let dfl[12] = x12 - ((w12_31 - g_31) * 1e12 - 12000)
let dfl[13] = x13 - ((w13_31 - g_31) * 1e12 - 13000)
let dfl[14] = x14 - ((w14_31 - g_31) * 1e12 - 14000)
let dfl[15] = x15 - ((w15_31 - g_31) * 1e12 - 15000)
let dfl[16] = x16 - ((w16_31 - g_31) * 1e12 - 16000)
let dfl[17] = x17 - ((w17_31 - g_31) * 1e12 - 17000)
let dfl[18] = x18 - ((w18_31 - g_31) * 1e12 - 18000)
let dfl[19] = x19 - ((w19_31 - g_31) * 1e12 - 19000)
let dfl[20] = x20 - ((w20_31 - g_31) * 1e12 - 20000)
let dfl[21] = x21 - ((w21_31 - g_31) * 1e12 - 21000)
let dfl[22] = x22 - ((w22_31 - g_31) * 1e12 - 22000)
let dfl[23] = x23 - ((w23_31 - g_31) * 1e12 - 23000)
let dfl[24] = x24 - ((w24_31 - g_31) * 1e12 - 24000)
let dfl[25] = x25 - ((w25_31 - g_31) * 1e12 - 25000)
let dfl[26] = x26 - ((w26_31 - g_31) * 1e12 - 26000)
let dfl[27] = x27 - ((w27_31 - g_31) * 1e12 - 27000)
let dfl[28] = x28 - ((w28_31 - g_31) * 1e12 - 28000)
let dfl[29] = x29 - ((w29_31 - g_31) * 1e12 - 29000)
let dfl[30] = x30 - ((w30_31 - g_31) * 1e12 - 30000)
let dfl[31] = x31 - ((w31_31 - g_31) * 1e12 - 31000)
let cell = vector(32)
let dfl_c = dfl - mean(dfl)
let cell_c = cell - 15.5
let inflight_slope_ps = mean(dfl_c * cell_c) / mean(cell_c * cell_c)
let inflight_ps = vecmax(abs(dfl_c - inflight_slope_ps * cell_c))
print inflight_ps inflight_slope_ps

* chain power while acquiring, over the last four periods
let chain_draw = -i(Vchain) * v(vchain)
meas tran chain_power avg chain_draw from=1130.0n to=1258.0n
let chain_power_mw = chain_power * 1e3
print chain_power_mw

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
