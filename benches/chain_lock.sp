chain and servo lock from the preset, PWL control through kit buffers
.include spice/chain.sp
.include spice/servo.sp

* supplies
Vchain vchain 0 {vdd}
Vservo vservo 0 {vdd}
Vlogic vlogic 0 {vdd}

* clock and controls through kit buffers
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 15.9n 32n)
Ven en_src 0 PWL(0 0 2.00n 0 2.10n {vdd})
Vpreset preset_src 0 PWL(0 0 26.00n 0 26.10n {vdd} 282.00n {vdd} 282.10n 0)
Vlaunch launch_src 0 PWL(0 0 266.30n 0 266.40n {vdd} 298.30n {vdd} 298.40n 0 330.30n 0 330.40n {vdd} 362.30n {vdd} 362.40n 0 394.30n 0 394.40n {vdd} 426.30n {vdd} 426.40n 0 458.30n 0 458.40n {vdd} 490.30n {vdd} 490.40n 0 522.30n 0 522.40n {vdd} 554.30n {vdd} 554.40n 0 586.30n 0 586.40n {vdd} 618.30n {vdd} 618.40n 0 650.30n 0 650.40n {vdd} 682.30n {vdd} 682.40n 0 714.30n 0 714.40n {vdd} 746.30n {vdd} 746.40n 0 778.30n 0 778.40n {vdd} 810.30n {vdd} 810.40n 0 842.30n 0 842.40n {vdd} 874.30n {vdd} 874.40n 0 906.30n 0 906.40n {vdd} 938.30n {vdd} 938.40n 0 970.30n 0 970.40n {vdd} 1002.30n {vdd} 1002.40n 0 1034.30n 0 1034.40n {vdd} 1066.30n {vdd} 1066.40n 0 1098.30n 0 1098.40n {vdd} 1130.30n {vdd} 1130.40n 0 1162.30n 0 1162.40n {vdd} 1194.30n {vdd} 1194.40n 0 1226.30n 0 1226.40n {vdd} 1258.30n {vdd} 1258.40n 0 1290.30n 0 1290.40n {vdd})
Vref ref_src 0 PWL(0 0 298.30n 0 298.40n {vdd} 330.30n {vdd} 330.40n 0 362.30n 0 362.40n {vdd} 394.30n {vdd} 394.40n 0 426.30n 0 426.40n {vdd} 458.30n {vdd} 458.40n 0 490.30n 0 490.40n {vdd} 522.30n {vdd} 522.40n 0 554.30n 0 554.40n {vdd} 586.30n {vdd} 586.40n 0 618.30n 0 618.40n {vdd} 650.30n {vdd} 650.40n 0 682.30n 0 682.40n {vdd} 714.30n {vdd} 714.40n 0 746.30n 0 746.40n {vdd} 778.30n {vdd} 778.40n 0 810.30n 0 810.40n {vdd} 842.30n {vdd} 842.40n 0 874.30n 0 874.40n {vdd} 906.30n {vdd} 906.40n 0 938.30n 0 938.40n {vdd} 970.30n {vdd} 970.40n 0 1002.30n 0 1002.40n {vdd} 1034.30n {vdd} 1034.40n 0 1066.30n 0 1066.40n {vdd} 1098.30n {vdd} 1098.40n 0 1130.30n 0 1130.40n {vdd} 1162.30n {vdd} 1162.40n 0 1194.30n 0 1194.40n {vdd} 1226.30n {vdd} 1226.40n 0 1258.30n 0 1258.40n {vdd} 1290.30n {vdd} 1290.40n 0 1322.30n 0 1322.40n {vdd})
Vdetrst detrst_src 0 PWL(0 {vdd} 314.00n {vdd} 314.10n 0)
Vwren wren_src 0 PWL(0 0 282.00n 0 282.10n {vdd})
Vp0 p0_src 0 0
Vp1 p1_src 0 0
Vp2 p2_src 0 0
Vp3 p3_src 0 0
Vp4 p4_src 0 {vdd}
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
Xc vchain 0 clk launch ref wren vctl refclk tap32 wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15 wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31 chain
Xs vservo vservo 0 en tap32 refclk detrst preset p0 p1 p2 p3 p4 vctl slow servo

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

.control
set num_threads=1
save v(xc.gclk) v(tap32) v(vchain) i(Vchain) v(wr0) v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7) v(wr8) v(wr9) v(wr10) v(wr11) v(wr12) v(wr13) v(wr14) v(wr15) v(wr16) v(wr17) v(wr18) v(wr19) v(wr20) v(wr21) v(wr22) v(wr23) v(wr24) v(wr25) v(wr26) v(wr27) v(wr28) v(wr29) v(wr30) v(wr31)
tran 0.2n 1618n

* wave delays
meas tran d9 trig v(xc.gclk) val=0.9 rise=1 td=296n targ v(tap32) val=0.9 rise=1 td=314n
meas tran d11 trig v(xc.gclk) val=0.9 rise=1 td=360n targ v(tap32) val=0.9 rise=1 td=378n
meas tran d13 trig v(xc.gclk) val=0.9 rise=1 td=424n targ v(tap32) val=0.9 rise=1 td=442n
meas tran d15 trig v(xc.gclk) val=0.9 rise=1 td=488n targ v(tap32) val=0.9 rise=1 td=506n
meas tran d17 trig v(xc.gclk) val=0.9 rise=1 td=552n targ v(tap32) val=0.9 rise=1 td=570n
meas tran d19 trig v(xc.gclk) val=0.9 rise=1 td=616n targ v(tap32) val=0.9 rise=1 td=634n
meas tran d21 trig v(xc.gclk) val=0.9 rise=1 td=680n targ v(tap32) val=0.9 rise=1 td=698n
meas tran d23 trig v(xc.gclk) val=0.9 rise=1 td=744n targ v(tap32) val=0.9 rise=1 td=762n
meas tran d25 trig v(xc.gclk) val=0.9 rise=1 td=808n targ v(tap32) val=0.9 rise=1 td=826n
meas tran d27 trig v(xc.gclk) val=0.9 rise=1 td=872n targ v(tap32) val=0.9 rise=1 td=890n
meas tran d29 trig v(xc.gclk) val=0.9 rise=1 td=936n targ v(tap32) val=0.9 rise=1 td=954n
meas tran d31 trig v(xc.gclk) val=0.9 rise=1 td=1000n targ v(tap32) val=0.9 rise=1 td=1018n
meas tran d33 trig v(xc.gclk) val=0.9 rise=1 td=1064n targ v(tap32) val=0.9 rise=1 td=1082n
meas tran d35 trig v(xc.gclk) val=0.9 rise=1 td=1128n targ v(tap32) val=0.9 rise=1 td=1146n
meas tran d37 trig v(xc.gclk) val=0.9 rise=1 td=1192n targ v(tap32) val=0.9 rise=1 td=1210n
meas tran d39 trig v(xc.gclk) val=0.9 rise=1 td=1256n targ v(tap32) val=0.9 rise=1 td=1274n
meas tran d46 trig v(xc.gclk) val=0.9 rise=1 td=1480n targ v(tap32) val=0.9 rise=1 td=1498n
meas tran d47 trig v(xc.gclk) val=0.9 rise=1 td=1512n targ v(tap32) val=0.9 rise=1 td=1530n
meas tran d48 trig v(xc.gclk) val=0.9 rise=1 td=1544n targ v(tap32) val=0.9 rise=1 td=1562n
meas tran d49 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(tap32) val=0.9 rise=1 td=1594n

* lock error over the last four waves
let delay_ns = (d46 + d47 + d48 + d49) / 4 * 1e9
let lock_error_pct = abs(delay_ns - 32) / 32 * 100
print delay_ns lock_error_pct

* convergence while locking
let ratio11 = (d11 * 1e9 - delay_ns) / (d9 * 1e9 - delay_ns)
let ratio13 = (d13 * 1e9 - delay_ns) / (d11 * 1e9 - delay_ns)
let ratio15 = (d15 * 1e9 - delay_ns) / (d13 * 1e9 - delay_ns)
let ratio17 = (d17 * 1e9 - delay_ns) / (d15 * 1e9 - delay_ns)
let ratio19 = (d19 * 1e9 - delay_ns) / (d17 * 1e9 - delay_ns)
let ratio21 = (d21 * 1e9 - delay_ns) / (d19 * 1e9 - delay_ns)
let loop_gain = 1 - (ratio11 + ratio13 + ratio15) / 3
print d9 d11 d13 d15 d17 d19 d21 d23
print ratio11 ratio13 ratio15 ratio17 ratio19 ratio21 loop_gain

* sampling instants of the last wave, from gclk rising to WRi falling
meas tran wr_fall_0 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr0) val=0.9 fall=1 td=1580n
meas tran wr_fall_1 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr1) val=0.9 fall=1 td=1581n
meas tran wr_fall_2 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr2) val=0.9 fall=1 td=1582n
meas tran wr_fall_3 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr3) val=0.9 fall=1 td=1583n
meas tran wr_fall_4 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr4) val=0.9 fall=1 td=1584n
meas tran wr_fall_5 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr5) val=0.9 fall=1 td=1585n
meas tran wr_fall_6 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr6) val=0.9 fall=1 td=1586n
meas tran wr_fall_7 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr7) val=0.9 fall=1 td=1587n
meas tran wr_fall_8 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr8) val=0.9 fall=1 td=1588n
meas tran wr_fall_9 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr9) val=0.9 fall=1 td=1589n
meas tran wr_fall_10 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr10) val=0.9 fall=1 td=1590n
meas tran wr_fall_11 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr11) val=0.9 fall=1 td=1591n
meas tran wr_fall_12 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr12) val=0.9 fall=1 td=1592n
meas tran wr_fall_13 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr13) val=0.9 fall=1 td=1593n
meas tran wr_fall_14 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr14) val=0.9 fall=1 td=1594n
meas tran wr_fall_15 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr15) val=0.9 fall=1 td=1595n
meas tran wr_fall_16 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr16) val=0.9 fall=1 td=1596n
meas tran wr_fall_17 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr17) val=0.9 fall=1 td=1597n
meas tran wr_fall_18 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr18) val=0.9 fall=1 td=1598n
meas tran wr_fall_19 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr19) val=0.9 fall=1 td=1599n
meas tran wr_fall_20 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr20) val=0.9 fall=1 td=1600n
meas tran wr_fall_21 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr21) val=0.9 fall=1 td=1601n
meas tran wr_fall_22 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr22) val=0.9 fall=1 td=1602n
meas tran wr_fall_23 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr23) val=0.9 fall=1 td=1603n
meas tran wr_fall_24 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr24) val=0.9 fall=1 td=1604n
meas tran wr_fall_25 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr25) val=0.9 fall=1 td=1605n
meas tran wr_fall_26 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr26) val=0.9 fall=1 td=1606n
meas tran wr_fall_27 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr27) val=0.9 fall=1 td=1607n
meas tran wr_fall_28 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr28) val=0.9 fall=1 td=1608n
meas tran wr_fall_29 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr29) val=0.9 fall=1 td=1609n
meas tran wr_fall_30 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr30) val=0.9 fall=1 td=1610n
meas tran wr_fall_31 trig v(xc.gclk) val=0.9 rise=1 td=1576n targ v(wr31) val=0.9 fall=1 td=1611n

* chain power while acquiring
let chain_draw = -i(Vchain) * v(vchain)
meas tran chain_power avg chain_draw from=1354n to=1610n
let chain_power_mw = chain_power * 1e3
print chain_power_mw
.endc
.end
