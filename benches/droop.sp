* wavemem core: hold droop of a high cell among low ones
.include spice/core.sp
.include build/xschem/input_gate.spice
.include build/xschem/output_buffer.spice
.options klu

* supplies and references
Vdd vdda 0 {vdd}
Iamp vdda ibias_amp 10u
Ramp vdda ibias_amp 1meg
Ibuf vdda ibias_buf 10u
Rbuf vdda ibias_buf 1meg
Vcom vcom_src 0 0.65
Rcom vcom_src vcom 10
Vbias vbias_src 0 0.75
Rvbias vbias_src vbias 1k

* input: cell 0 at 1.3 V followed by a fall to 0.5 V, cells 1 to 29 at 0.5 V, cells 30 and 31 at 1.3 V
Vin vin_src 0 PWL(0n 1.3 9n 1.3 9.1n {low} 41.5n {low} 41.6n 1.3)
.param low=0.5

* input gate from a 50 ohm source
Rin vin_src vin 50
xgate vdda 0 vin bus gate_on input_gate

* input gate enable
Vgate_on gate_on 0 PWL(0n 0 0.1n {vdd} 53n {vdd} 53.1n 0)

* reset and bus switch
Vrst rst 0 PWL(0n {vdd} 90n {vdd} 90.1n 0 170n 0 170.1n {vdd} 186n {vdd} 186.1n 0 266n 0 266.1n {vdd}
+ 282n {vdd} 282.1n 0 362n 0 362.1n {vdd} 378n {vdd} 378.1n 0 458n 0 458.1n {vdd} 474n {vdd}
+ 474.1n 0 554n 0 554.1n {vdd} 570n {vdd} 570.1n 0 650n 0 650.1n {vdd} 666n {vdd} 666.1n 0
+ 746n 0 746.1n {vdd} 762n {vdd} 762.1n 0 842n 0 842.1n {vdd} 858n {vdd} 858.1n 0 938n 0
+ 938.1n {vdd} 954n {vdd} 954.1n 0 1034n 0 1034.1n {vdd} 1050n {vdd} 1050.1n 0 1130n 0
+ 1130.1n {vdd} 1146n {vdd} 1146.1n 0 1226n 0 1226.1n {vdd} 1242n {vdd} 1242.1n 0 1322n 0
+ 1322.1n {vdd} 1338n {vdd} 1338.1n 0 1418n 0 1418.1n {vdd} 1434n {vdd} 1434.1n 0 1514n 0
+ 1514.1n {vdd} 1530n {vdd} 1530.1n 0 1610n 0 1610.1n {vdd} 1626n {vdd} 1626.1n 0 1706n 0
+ 1706.1n {vdd} 1722n {vdd} 1722.1n 0 1802n 0 1802.1n {vdd} 1818n {vdd} 1818.1n 0 1898n 0
+ 1898.1n {vdd} 1914n {vdd} 1914.1n 0 1994n 0 1994.1n {vdd} 2010n {vdd} 2010.1n 0 2090n 0
+ 2090.1n {vdd} 2106n {vdd} 2106.1n 0 2186n 0 2186.1n {vdd} 2202n {vdd} 2202.1n 0 2282n 0
+ 2282.1n {vdd} 2298n {vdd} 2298.1n 0 2378n 0 2378.1n {vdd} 2394n {vdd} 2394.1n 0 2474n 0
+ 2474.1n {vdd} 2490n {vdd} 2490.1n 0 2570n 0 2570.1n {vdd} 2586n {vdd} 2586.1n 0 2666n 0
+ 2666.1n {vdd} 2682n {vdd} 2682.1n 0 2762n 0 2762.1n {vdd} 2778n {vdd} 2778.1n 0 2858n 0
+ 2858.1n {vdd} 2874n {vdd} 2874.1n 0 2954n 0 2954.1n {vdd} 2970n {vdd} 2970.1n 0 3050n 0
+ 3050.1n {vdd} 3066n {vdd} 3066.1n 0 3146n 0 3146.1n {vdd})
Vbusen busen 0 PWL(0n 0 55n 0 55.1n {vdd} 3300n {vdd} 3300.1n 0)

* write pulses
Vwr0 wr0 0 PWL(0n 0 5.25n 0 5.35n {vdd} 8n {vdd} 8.1n 0)
Vwr1 wr1 0 PWL(0n 0 10.25n 0 10.35n {vdd} 13n {vdd} 13.1n 0)
Vwr2 wr2 0 PWL(0n 0 11.25n 0 11.35n {vdd} 14n {vdd} 14.1n 0)
Vwr3 wr3 0 PWL(0n 0 12.25n 0 12.35n {vdd} 15n {vdd} 15.1n 0)
Vwr4 wr4 0 PWL(0n 0 13.25n 0 13.35n {vdd} 16n {vdd} 16.1n 0)
Vwr5 wr5 0 PWL(0n 0 14.25n 0 14.35n {vdd} 17n {vdd} 17.1n 0)
Vwr6 wr6 0 PWL(0n 0 15.25n 0 15.35n {vdd} 18n {vdd} 18.1n 0)
Vwr7 wr7 0 PWL(0n 0 16.25n 0 16.35n {vdd} 19n {vdd} 19.1n 0)
Vwr8 wr8 0 PWL(0n 0 17.25n 0 17.35n {vdd} 20n {vdd} 20.1n 0)
Vwr9 wr9 0 PWL(0n 0 18.25n 0 18.35n {vdd} 21n {vdd} 21.1n 0)
Vwr10 wr10 0 PWL(0n 0 19.25n 0 19.35n {vdd} 22n {vdd} 22.1n 0)
Vwr11 wr11 0 PWL(0n 0 20.25n 0 20.35n {vdd} 23n {vdd} 23.1n 0)
Vwr12 wr12 0 PWL(0n 0 21.25n 0 21.35n {vdd} 24n {vdd} 24.1n 0)
Vwr13 wr13 0 PWL(0n 0 22.25n 0 22.35n {vdd} 25n {vdd} 25.1n 0)
Vwr14 wr14 0 PWL(0n 0 23.25n 0 23.35n {vdd} 26n {vdd} 26.1n 0)
Vwr15 wr15 0 PWL(0n 0 24.25n 0 24.35n {vdd} 27n {vdd} 27.1n 0)
Vwr16 wr16 0 PWL(0n 0 25.25n 0 25.35n {vdd} 28n {vdd} 28.1n 0)
Vwr17 wr17 0 PWL(0n 0 26.25n 0 26.35n {vdd} 29n {vdd} 29.1n 0)
Vwr18 wr18 0 PWL(0n 0 27.25n 0 27.35n {vdd} 30n {vdd} 30.1n 0)
Vwr19 wr19 0 PWL(0n 0 28.25n 0 28.35n {vdd} 31n {vdd} 31.1n 0)
Vwr20 wr20 0 PWL(0n 0 29.25n 0 29.35n {vdd} 32n {vdd} 32.1n 0)
Vwr21 wr21 0 PWL(0n 0 30.25n 0 30.35n {vdd} 33n {vdd} 33.1n 0)
Vwr22 wr22 0 PWL(0n 0 31.25n 0 31.35n {vdd} 34n {vdd} 34.1n 0)
Vwr23 wr23 0 PWL(0n 0 32.25n 0 32.35n {vdd} 35n {vdd} 35.1n 0)
Vwr24 wr24 0 PWL(0n 0 33.25n 0 33.35n {vdd} 36n {vdd} 36.1n 0)
Vwr25 wr25 0 PWL(0n 0 34.25n 0 34.35n {vdd} 37n {vdd} 37.1n 0)
Vwr26 wr26 0 PWL(0n 0 35.25n 0 35.35n {vdd} 38n {vdd} 38.1n 0)
Vwr27 wr27 0 PWL(0n 0 36.25n 0 36.35n {vdd} 39n {vdd} 39.1n 0)
Vwr28 wr28 0 PWL(0n 0 37.25n 0 37.35n {vdd} 40n {vdd} 40.1n 0)
Vwr29 wr29 0 PWL(0n 0 38.25n 0 38.35n {vdd} 41n {vdd} 41.1n 0)
Vwr30 wr30 0 PWL(0n 0 47.25n 0 47.35n {vdd} 50n {vdd} 50.1n 0)
Vwr31 wr31 0 PWL(0n 0 48.25n 0 48.35n {vdd} 51n {vdd} 51.1n 0)

* read pulses
Vrd0 rd0 0 PWL(0n 0 91n 0 91.1n {vdd} 169n {vdd} 169.1n 0)
Vrd1 rd1 0 PWL(0n 0 379n 0 379.1n {vdd} 457n {vdd} 457.1n 0)
Vrd2 rd2 0 PWL(0n 0 475n 0 475.1n {vdd} 553n {vdd} 553.1n 0)
Vrd3 rd3 0 PWL(0n 0 571n 0 571.1n {vdd} 649n {vdd} 649.1n 0)
Vrd4 rd4 0 PWL(0n 0 667n 0 667.1n {vdd} 745n {vdd} 745.1n 0)
Vrd5 rd5 0 PWL(0n 0 763n 0 763.1n {vdd} 841n {vdd} 841.1n 0)
Vrd6 rd6 0 PWL(0n 0 859n 0 859.1n {vdd} 937n {vdd} 937.1n 0)
Vrd7 rd7 0 PWL(0n 0 955n 0 955.1n {vdd} 1033n {vdd} 1033.1n 0)
Vrd8 rd8 0 PWL(0n 0 1051n 0 1051.1n {vdd} 1129n {vdd} 1129.1n 0)
Vrd9 rd9 0 PWL(0n 0 1147n 0 1147.1n {vdd} 1225n {vdd} 1225.1n 0)
Vrd10 rd10 0 PWL(0n 0 1243n 0 1243.1n {vdd} 1321n {vdd} 1321.1n 0)
Vrd11 rd11 0 PWL(0n 0 1339n 0 1339.1n {vdd} 1417n {vdd} 1417.1n 0)
Vrd12 rd12 0 PWL(0n 0 1435n 0 1435.1n {vdd} 1513n {vdd} 1513.1n 0)
Vrd13 rd13 0 PWL(0n 0 1531n 0 1531.1n {vdd} 1609n {vdd} 1609.1n 0)
Vrd14 rd14 0 PWL(0n 0 1627n 0 1627.1n {vdd} 1705n {vdd} 1705.1n 0)
Vrd15 rd15 0 PWL(0n 0 1723n 0 1723.1n {vdd} 1801n {vdd} 1801.1n 0)
Vrd16 rd16 0 PWL(0n 0 1819n 0 1819.1n {vdd} 1897n {vdd} 1897.1n 0)
Vrd17 rd17 0 PWL(0n 0 1915n 0 1915.1n {vdd} 1993n {vdd} 1993.1n 0)
Vrd18 rd18 0 PWL(0n 0 2011n 0 2011.1n {vdd} 2089n {vdd} 2089.1n 0)
Vrd19 rd19 0 PWL(0n 0 2107n 0 2107.1n {vdd} 2185n {vdd} 2185.1n 0)
Vrd20 rd20 0 PWL(0n 0 2203n 0 2203.1n {vdd} 2281n {vdd} 2281.1n 0)
Vrd21 rd21 0 PWL(0n 0 2299n 0 2299.1n {vdd} 2377n {vdd} 2377.1n 0)
Vrd22 rd22 0 PWL(0n 0 2395n 0 2395.1n {vdd} 2473n {vdd} 2473.1n 0)
Vrd23 rd23 0 PWL(0n 0 2491n 0 2491.1n {vdd} 2569n {vdd} 2569.1n 0)
Vrd24 rd24 0 PWL(0n 0 2587n 0 2587.1n {vdd} 2665n {vdd} 2665.1n 0)
Vrd25 rd25 0 PWL(0n 0 2683n 0 2683.1n {vdd} 2761n {vdd} 2761.1n 0)
Vrd26 rd26 0 PWL(0n 0 2779n 0 2779.1n {vdd} 2857n {vdd} 2857.1n 0)
Vrd27 rd27 0 PWL(0n 0 2875n 0 2875.1n {vdd} 2953n {vdd} 2953.1n 0)
Vrd28 rd28 0 PWL(0n 0 2971n 0 2971.1n {vdd} 3049n {vdd} 3049.1n 0)
Vrd29 rd29 0 PWL(0n 0 187n 0 187.1n {vdd} 265n {vdd} 265.1n 0)
Vrd30 rd30 0 PWL(0n 0 283n 0 283.1n {vdd} 361n {vdd} 361.1n 0)
Vrd31 rd31 0 PWL(0n 0 3067n 0 3067.1n {vdd} 3145n {vdd} 3145.1n 0)

* core and output buffer into 1 pF
xdut vdda 0 vcom vbias bus aout ibias_amp rst busen
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 wr8 wr9 wr10 wr11 wr12 wr13 wr14 wr15
+ wr16 wr17 wr18 wr19 wr20 wr21 wr22 wr23 wr24 wr25 wr26 wr27 wr28 wr29 wr30 wr31
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ rd16 rd17 rd18 rd19 rd20 rd21 rd22 rd23 rd24 rd25 rd26 rd27 rd28 rd29 rd30 rd31
+ core
xbuf vdda 0 ibias_buf aout vout output_buffer
Cload vout 0 1p

.control
set num_threads=1
save v(vout)
tran 1n 3146n

* Cell 30 and cell 31 were written together. Both reads follow a low read, because a read
* depends by about 1 mV on the level of the read before it. Cell 31 waits 29 reads longer.
meas tran v_ref find v(vout) at=347n
meas tran v_wait find v(vout) at=3131n
meas tran v_step find v(vout) at=155n
let wait_mv = 1e3 * (v_ref - v_wait)
set wait_mv = "$&wait_mv"
set v_step = "$&v_step"

* Cell 0 sees 32 ns of low bus after its sample and is read first. Its reference is the same
* cell in a short second run where the input stays at 1.3 V.
alterparam low=1.3
reset
tran 100p 160n
meas tran v_hold find v(vout) at=155n
let droop_step_mv = 1e3 * (v_hold - $v_step)
let droop_wait_mv = $wait_mv

let droop_mv = abs(droop_step_mv)
if abs(droop_wait_mv) > droop_mv
  let droop_mv = abs(droop_wait_mv)
end
print droop_step_mv droop_wait_mv droop_mv

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
