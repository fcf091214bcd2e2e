* wavemem core: hold droop of a high cell among low ones
.include spice/core.sp
.include build/xschem/output_buffer.spice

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

* input switch from a 50 ohm source
Rin vin_src vin 50
Xinn vin gate_on bus 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.45
Xinp vin gate_off bus vdda sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=5.8 as=7.25 pd=44.6 ps=55.75

* input switch gates
Vgate_on gate_on 0 PWL(0n 0 0n 0 0.1n {vdd} 53n {vdd} 53.1n 0)
Vgate_off gate_off 0 PWL(0n {vdd} 0n {vdd} 0.1n 0 53n 0 53.1n {vdd})

* reset and bus switch
Vrst rst 0 PWL(0n {vdd} 74n {vdd} 74.1n 0 154n 0 154.1n {vdd} 170n {vdd} 170.1n 0 250n 0 250.1n {vdd}
+ 266n {vdd} 266.1n 0 346n 0 346.1n {vdd} 362n {vdd} 362.1n 0 442n 0 442.1n {vdd} 458n {vdd}
+ 458.1n 0 538n 0 538.1n {vdd} 554n {vdd} 554.1n 0 634n 0 634.1n {vdd} 650n {vdd} 650.1n 0
+ 730n 0 730.1n {vdd} 746n {vdd} 746.1n 0 826n 0 826.1n {vdd} 842n {vdd} 842.1n 0 922n 0
+ 922.1n {vdd} 938n {vdd} 938.1n 0 1018n 0 1018.1n {vdd} 1034n {vdd} 1034.1n 0 1114n 0
+ 1114.1n {vdd} 1130n {vdd} 1130.1n 0 1210n 0 1210.1n {vdd} 1226n {vdd} 1226.1n 0 1306n 0
+ 1306.1n {vdd} 1322n {vdd} 1322.1n 0 1402n 0 1402.1n {vdd} 1418n {vdd} 1418.1n 0 1498n 0
+ 1498.1n {vdd} 1514n {vdd} 1514.1n 0 1594n 0 1594.1n {vdd} 1610n {vdd} 1610.1n 0 1690n 0
+ 1690.1n {vdd} 1706n {vdd} 1706.1n 0 1786n 0 1786.1n {vdd} 1802n {vdd} 1802.1n 0 1882n 0
+ 1882.1n {vdd} 1898n {vdd} 1898.1n 0 1978n 0 1978.1n {vdd} 1994n {vdd} 1994.1n 0 2074n 0
+ 2074.1n {vdd} 2090n {vdd} 2090.1n 0 2170n 0 2170.1n {vdd} 2186n {vdd} 2186.1n 0 2266n 0
+ 2266.1n {vdd} 2282n {vdd} 2282.1n 0 2362n 0 2362.1n {vdd} 2378n {vdd} 2378.1n 0 2458n 0
+ 2458.1n {vdd} 2474n {vdd} 2474.1n 0 2554n 0 2554.1n {vdd} 2570n {vdd} 2570.1n 0 2650n 0
+ 2650.1n {vdd} 2666n {vdd} 2666.1n 0 2746n 0 2746.1n {vdd} 2762n {vdd} 2762.1n 0 2842n 0
+ 2842.1n {vdd} 2858n {vdd} 2858.1n 0 2938n 0 2938.1n {vdd} 2954n {vdd} 2954.1n 0 3034n 0
+ 3034.1n {vdd} 3050n {vdd} 3050.1n 0 3130n 0 3130.1n {vdd})
Vbusen busen 0 PWL(0n 0 55n 0 55.1n {vdd} 3200n {vdd} 3200.1n 0)

* write pulses
Vwr0 wr0 0 PWL(0n 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0)
Vwr1 wr1 0 PWL(0n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0)
Vwr2 wr2 0 PWL(0n 0 11n 0 11.1n {vdd} 14n {vdd} 14.1n 0)
Vwr3 wr3 0 PWL(0n 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0)
Vwr4 wr4 0 PWL(0n 0 13n 0 13.1n {vdd} 16n {vdd} 16.1n 0)
Vwr5 wr5 0 PWL(0n 0 14n 0 14.1n {vdd} 17n {vdd} 17.1n 0)
Vwr6 wr6 0 PWL(0n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0)
Vwr7 wr7 0 PWL(0n 0 16n 0 16.1n {vdd} 19n {vdd} 19.1n 0)
Vwr8 wr8 0 PWL(0n 0 17n 0 17.1n {vdd} 20n {vdd} 20.1n 0)
Vwr9 wr9 0 PWL(0n 0 18n 0 18.1n {vdd} 21n {vdd} 21.1n 0)
Vwr10 wr10 0 PWL(0n 0 19n 0 19.1n {vdd} 22n {vdd} 22.1n 0)
Vwr11 wr11 0 PWL(0n 0 20n 0 20.1n {vdd} 23n {vdd} 23.1n 0)
Vwr12 wr12 0 PWL(0n 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0)
Vwr13 wr13 0 PWL(0n 0 22n 0 22.1n {vdd} 25n {vdd} 25.1n 0)
Vwr14 wr14 0 PWL(0n 0 23n 0 23.1n {vdd} 26n {vdd} 26.1n 0)
Vwr15 wr15 0 PWL(0n 0 24n 0 24.1n {vdd} 27n {vdd} 27.1n 0)
Vwr16 wr16 0 PWL(0n 0 25n 0 25.1n {vdd} 28n {vdd} 28.1n 0)
Vwr17 wr17 0 PWL(0n 0 26n 0 26.1n {vdd} 29n {vdd} 29.1n 0)
Vwr18 wr18 0 PWL(0n 0 27n 0 27.1n {vdd} 30n {vdd} 30.1n 0)
Vwr19 wr19 0 PWL(0n 0 28n 0 28.1n {vdd} 31n {vdd} 31.1n 0)
Vwr20 wr20 0 PWL(0n 0 29n 0 29.1n {vdd} 32n {vdd} 32.1n 0)
Vwr21 wr21 0 PWL(0n 0 30n 0 30.1n {vdd} 33n {vdd} 33.1n 0)
Vwr22 wr22 0 PWL(0n 0 31n 0 31.1n {vdd} 34n {vdd} 34.1n 0)
Vwr23 wr23 0 PWL(0n 0 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0)
Vwr24 wr24 0 PWL(0n 0 33n 0 33.1n {vdd} 36n {vdd} 36.1n 0)
Vwr25 wr25 0 PWL(0n 0 34n 0 34.1n {vdd} 37n {vdd} 37.1n 0)
Vwr26 wr26 0 PWL(0n 0 35n 0 35.1n {vdd} 38n {vdd} 38.1n 0)
Vwr27 wr27 0 PWL(0n 0 36n 0 36.1n {vdd} 39n {vdd} 39.1n 0)
Vwr28 wr28 0 PWL(0n 0 37n 0 37.1n {vdd} 40n {vdd} 40.1n 0)
Vwr29 wr29 0 PWL(0n 0 38n 0 38.1n {vdd} 41n {vdd} 41.1n 0)
Vwr30 wr30 0 PWL(0n 0 47n 0 47.1n {vdd} 50n {vdd} 50.1n 0)
Vwr31 wr31 0 PWL(0n 0 48n 0 48.1n {vdd} 51n {vdd} 51.1n 0)

* read pulses
Vrd0 rd0 0 PWL(0n 0 267n 0 267.1n {vdd} 345n {vdd} 345.1n 0)
Vrd1 rd1 0 PWL(0n 0 363n 0 363.1n {vdd} 441n {vdd} 441.1n 0)
Vrd2 rd2 0 PWL(0n 0 459n 0 459.1n {vdd} 537n {vdd} 537.1n 0)
Vrd3 rd3 0 PWL(0n 0 555n 0 555.1n {vdd} 633n {vdd} 633.1n 0)
Vrd4 rd4 0 PWL(0n 0 651n 0 651.1n {vdd} 729n {vdd} 729.1n 0)
Vrd5 rd5 0 PWL(0n 0 747n 0 747.1n {vdd} 825n {vdd} 825.1n 0)
Vrd6 rd6 0 PWL(0n 0 843n 0 843.1n {vdd} 921n {vdd} 921.1n 0)
Vrd7 rd7 0 PWL(0n 0 939n 0 939.1n {vdd} 1017n {vdd} 1017.1n 0)
Vrd8 rd8 0 PWL(0n 0 1035n 0 1035.1n {vdd} 1113n {vdd} 1113.1n 0)
Vrd9 rd9 0 PWL(0n 0 1131n 0 1131.1n {vdd} 1209n {vdd} 1209.1n 0)
Vrd10 rd10 0 PWL(0n 0 1227n 0 1227.1n {vdd} 1305n {vdd} 1305.1n 0)
Vrd11 rd11 0 PWL(0n 0 1323n 0 1323.1n {vdd} 1401n {vdd} 1401.1n 0)
Vrd12 rd12 0 PWL(0n 0 1419n 0 1419.1n {vdd} 1497n {vdd} 1497.1n 0)
Vrd13 rd13 0 PWL(0n 0 1515n 0 1515.1n {vdd} 1593n {vdd} 1593.1n 0)
Vrd14 rd14 0 PWL(0n 0 1611n 0 1611.1n {vdd} 1689n {vdd} 1689.1n 0)
Vrd15 rd15 0 PWL(0n 0 1707n 0 1707.1n {vdd} 1785n {vdd} 1785.1n 0)
Vrd16 rd16 0 PWL(0n 0 1803n 0 1803.1n {vdd} 1881n {vdd} 1881.1n 0)
Vrd17 rd17 0 PWL(0n 0 1899n 0 1899.1n {vdd} 1977n {vdd} 1977.1n 0)
Vrd18 rd18 0 PWL(0n 0 1995n 0 1995.1n {vdd} 2073n {vdd} 2073.1n 0)
Vrd19 rd19 0 PWL(0n 0 2091n 0 2091.1n {vdd} 2169n {vdd} 2169.1n 0)
Vrd20 rd20 0 PWL(0n 0 2187n 0 2187.1n {vdd} 2265n {vdd} 2265.1n 0)
Vrd21 rd21 0 PWL(0n 0 2283n 0 2283.1n {vdd} 2361n {vdd} 2361.1n 0)
Vrd22 rd22 0 PWL(0n 0 2379n 0 2379.1n {vdd} 2457n {vdd} 2457.1n 0)
Vrd23 rd23 0 PWL(0n 0 2475n 0 2475.1n {vdd} 2553n {vdd} 2553.1n 0)
Vrd24 rd24 0 PWL(0n 0 2571n 0 2571.1n {vdd} 2649n {vdd} 2649.1n 0)
Vrd25 rd25 0 PWL(0n 0 2667n 0 2667.1n {vdd} 2745n {vdd} 2745.1n 0)
Vrd26 rd26 0 PWL(0n 0 2763n 0 2763.1n {vdd} 2841n {vdd} 2841.1n 0)
Vrd27 rd27 0 PWL(0n 0 2859n 0 2859.1n {vdd} 2937n {vdd} 2937.1n 0)
Vrd28 rd28 0 PWL(0n 0 2955n 0 2955.1n {vdd} 3033n {vdd} 3033.1n 0)
Vrd29 rd29 0 PWL(0n 0 75n 0 75.1n {vdd} 153n {vdd} 153.1n 0)
Vrd30 rd30 0 PWL(0n 0 171n 0 171.1n {vdd} 249n {vdd} 249.1n 0)
Vrd31 rd31 0 PWL(0n 0 3051n 0 3051.1n {vdd} 3129n {vdd} 3129.1n 0)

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
tran 100p 3130n

* Cell 30 is the reference of the wait, read after one low cell because the first read of a
* readout sits 2.5 mV low. Cell 31 waits through the 29 low reads that follow.
meas tran v_ref find v(vout) at=235n
meas tran v_wait find v(vout) at=3115n
meas tran v_step find v(vout) at=331n
let wait_mv = 1e3 * (v_ref - v_wait)
set wait_mv = "$&wait_mv"
set v_step = "$&v_step"

* Cell 0 sees 32 ns of low bus after its sample. Its reference is the same cell in a short
* second run where the input stays at 1.3 V.
alterparam low=1.3
reset
tran 100p 336n
meas tran v_hold find v(vout) at=331n
let droop_step_mv = 1e3 * (v_hold - $v_step)
let droop_wait_mv = $wait_mv

let droop_mv = abs(droop_step_mv)
if abs(droop_wait_mv) > droop_mv
  let droop_mv = abs(droop_wait_mv)
end
print droop_step_mv droop_wait_mv droop_mv
.endc
.end
