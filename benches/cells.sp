* wavemem core: cell spread and gain spread, all 32 cells at 0.9, 0.5 and 1.3 V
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

* input: 0.9 V, then 0.5 V, then 1.3 V, one level per write wave
Vin vin_src 0 PWL(0n 0.9 1500n 0.9 1500.1n 0.5 4625n 0.5 4625.1n 1.3)

* input switch from a 50 ohm source
Rin vin_src vin 50
Xinn vin gate_on bus 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=2.9 as=4.35 pd=22.3 ps=33.45
Xinp vin gate_off bus vdda sky130_fd_pr__pfet_01v8 L=0.15 W=80 nf=8 ad=5.8 as=7.25 pd=44.6 ps=55.75

* input switch gates
Vgate_on gate_on 0 PWL(0n 0 0n 0 0.1n {vdd} 41n {vdd} 41.1n 0 3123n 0 3123.1n {vdd} 3166n {vdd} 3166.1n 0 6248n 0
+ 6248.1n {vdd} 6291n {vdd} 6291.1n 0)
Vgate_off gate_off 0 PWL(0n {vdd} 0n {vdd} 0.1n 0 41n 0 41.1n {vdd} 3123n {vdd} 3123.1n 0 3166n 0 3166.1n {vdd}
+ 6248n {vdd} 6248.1n 0 6291n 0 6291.1n {vdd})

* reset and bus switch
Vrst rst 0 PWL(0n {vdd} 62n {vdd} 62.1n 0 142n 0 142.1n {vdd} 158n {vdd} 158.1n 0 238n 0 238.1n {vdd}
+ 254n {vdd} 254.1n 0 334n 0 334.1n {vdd} 350n {vdd} 350.1n 0 430n 0 430.1n {vdd} 446n {vdd}
+ 446.1n 0 526n 0 526.1n {vdd} 542n {vdd} 542.1n 0 622n 0 622.1n {vdd} 638n {vdd} 638.1n 0
+ 718n 0 718.1n {vdd} 734n {vdd} 734.1n 0 814n 0 814.1n {vdd} 830n {vdd} 830.1n 0 910n 0
+ 910.1n {vdd} 926n {vdd} 926.1n 0 1006n 0 1006.1n {vdd} 1022n {vdd} 1022.1n 0 1102n 0
+ 1102.1n {vdd} 1118n {vdd} 1118.1n 0 1198n 0 1198.1n {vdd} 1214n {vdd} 1214.1n 0 1294n 0
+ 1294.1n {vdd} 1310n {vdd} 1310.1n 0 1390n 0 1390.1n {vdd} 1406n {vdd} 1406.1n 0 1486n 0
+ 1486.1n {vdd} 1502n {vdd} 1502.1n 0 1582n 0 1582.1n {vdd} 1598n {vdd} 1598.1n 0 1678n 0
+ 1678.1n {vdd} 1694n {vdd} 1694.1n 0 1774n 0 1774.1n {vdd} 1790n {vdd} 1790.1n 0 1870n 0
+ 1870.1n {vdd} 1886n {vdd} 1886.1n 0 1966n 0 1966.1n {vdd} 1982n {vdd} 1982.1n 0 2062n 0
+ 2062.1n {vdd} 2078n {vdd} 2078.1n 0 2158n 0 2158.1n {vdd} 2174n {vdd} 2174.1n 0 2254n 0
+ 2254.1n {vdd} 2270n {vdd} 2270.1n 0 2350n 0 2350.1n {vdd} 2366n {vdd} 2366.1n 0 2446n 0
+ 2446.1n {vdd} 2462n {vdd} 2462.1n 0 2542n 0 2542.1n {vdd} 2558n {vdd} 2558.1n 0 2638n 0
+ 2638.1n {vdd} 2654n {vdd} 2654.1n 0 2734n 0 2734.1n {vdd} 2750n {vdd} 2750.1n 0 2830n 0
+ 2830.1n {vdd} 2846n {vdd} 2846.1n 0 2926n 0 2926.1n {vdd} 2942n {vdd} 2942.1n 0 3022n 0
+ 3022.1n {vdd} 3038n {vdd} 3038.1n 0 3118n 0 3118.1n {vdd} 3187n {vdd} 3187.1n 0 3267n 0
+ 3267.1n {vdd} 3283n {vdd} 3283.1n 0 3363n 0 3363.1n {vdd} 3379n {vdd} 3379.1n 0 3459n 0
+ 3459.1n {vdd} 3475n {vdd} 3475.1n 0 3555n 0 3555.1n {vdd} 3571n {vdd} 3571.1n 0 3651n 0
+ 3651.1n {vdd} 3667n {vdd} 3667.1n 0 3747n 0 3747.1n {vdd} 3763n {vdd} 3763.1n 0 3843n 0
+ 3843.1n {vdd} 3859n {vdd} 3859.1n 0 3939n 0 3939.1n {vdd} 3955n {vdd} 3955.1n 0 4035n 0
+ 4035.1n {vdd} 4051n {vdd} 4051.1n 0 4131n 0 4131.1n {vdd} 4147n {vdd} 4147.1n 0 4227n 0
+ 4227.1n {vdd} 4243n {vdd} 4243.1n 0 4323n 0 4323.1n {vdd} 4339n {vdd} 4339.1n 0 4419n 0
+ 4419.1n {vdd} 4435n {vdd} 4435.1n 0 4515n 0 4515.1n {vdd} 4531n {vdd} 4531.1n 0 4611n 0
+ 4611.1n {vdd} 4627n {vdd} 4627.1n 0 4707n 0 4707.1n {vdd} 4723n {vdd} 4723.1n 0 4803n 0
+ 4803.1n {vdd} 4819n {vdd} 4819.1n 0 4899n 0 4899.1n {vdd} 4915n {vdd} 4915.1n 0 4995n 0
+ 4995.1n {vdd} 5011n {vdd} 5011.1n 0 5091n 0 5091.1n {vdd} 5107n {vdd} 5107.1n 0 5187n 0
+ 5187.1n {vdd} 5203n {vdd} 5203.1n 0 5283n 0 5283.1n {vdd} 5299n {vdd} 5299.1n 0 5379n 0
+ 5379.1n {vdd} 5395n {vdd} 5395.1n 0 5475n 0 5475.1n {vdd} 5491n {vdd} 5491.1n 0 5571n 0
+ 5571.1n {vdd} 5587n {vdd} 5587.1n 0 5667n 0 5667.1n {vdd} 5683n {vdd} 5683.1n 0 5763n 0
+ 5763.1n {vdd} 5779n {vdd} 5779.1n 0 5859n 0 5859.1n {vdd} 5875n {vdd} 5875.1n 0 5955n 0
+ 5955.1n {vdd} 5971n {vdd} 5971.1n 0 6051n 0 6051.1n {vdd} 6067n {vdd} 6067.1n 0 6147n 0
+ 6147.1n {vdd} 6163n {vdd} 6163.1n 0 6243n 0 6243.1n {vdd} 6312n {vdd} 6312.1n 0 6392n 0
+ 6392.1n {vdd} 6408n {vdd} 6408.1n 0 6488n 0 6488.1n {vdd} 6504n {vdd} 6504.1n 0 6584n 0
+ 6584.1n {vdd} 6600n {vdd} 6600.1n 0 6680n 0 6680.1n {vdd} 6696n {vdd} 6696.1n 0 6776n 0
+ 6776.1n {vdd} 6792n {vdd} 6792.1n 0 6872n 0 6872.1n {vdd} 6888n {vdd} 6888.1n 0 6968n 0
+ 6968.1n {vdd} 6984n {vdd} 6984.1n 0 7064n 0 7064.1n {vdd} 7080n {vdd} 7080.1n 0 7160n 0
+ 7160.1n {vdd} 7176n {vdd} 7176.1n 0 7256n 0 7256.1n {vdd} 7272n {vdd} 7272.1n 0 7352n 0
+ 7352.1n {vdd} 7368n {vdd} 7368.1n 0 7448n 0 7448.1n {vdd} 7464n {vdd} 7464.1n 0 7544n 0
+ 7544.1n {vdd} 7560n {vdd} 7560.1n 0 7640n 0 7640.1n {vdd} 7656n {vdd} 7656.1n 0 7736n 0
+ 7736.1n {vdd} 7752n {vdd} 7752.1n 0 7832n 0 7832.1n {vdd} 7848n {vdd} 7848.1n 0 7928n 0
+ 7928.1n {vdd} 7944n {vdd} 7944.1n 0 8024n 0 8024.1n {vdd} 8040n {vdd} 8040.1n 0 8120n 0
+ 8120.1n {vdd} 8136n {vdd} 8136.1n 0 8216n 0 8216.1n {vdd} 8232n {vdd} 8232.1n 0 8312n 0
+ 8312.1n {vdd} 8328n {vdd} 8328.1n 0 8408n 0 8408.1n {vdd} 8424n {vdd} 8424.1n 0 8504n 0
+ 8504.1n {vdd} 8520n {vdd} 8520.1n 0 8600n 0 8600.1n {vdd} 8616n {vdd} 8616.1n 0 8696n 0
+ 8696.1n {vdd} 8712n {vdd} 8712.1n 0 8792n 0 8792.1n {vdd} 8808n {vdd} 8808.1n 0 8888n 0
+ 8888.1n {vdd} 8904n {vdd} 8904.1n 0 8984n 0 8984.1n {vdd} 9000n {vdd} 9000.1n 0 9080n 0
+ 9080.1n {vdd} 9096n {vdd} 9096.1n 0 9176n 0 9176.1n {vdd} 9192n {vdd} 9192.1n 0 9272n 0
+ 9272.1n {vdd} 9288n {vdd} 9288.1n 0 9368n 0 9368.1n {vdd})
Vbusen busen 0 PWL(0n 0 43n 0 43.1n {vdd} 3120n {vdd} 3120.1n 0 3168n 0 3168.1n {vdd} 6245n {vdd} 6245.1n 0
+ 6293n 0 6293.1n {vdd} 9370n {vdd} 9370.1n 0)

* write pulses
Vwr0 wr0 0 PWL(0n 0 5n 0 5.1n {vdd} 8n {vdd} 8.1n 0 3130n 0 3130.1n {vdd} 3133n {vdd} 3133.1n 0 6255n 0
+ 6255.1n {vdd} 6258n {vdd} 6258.1n 0)
Vwr1 wr1 0 PWL(0n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0 3131n 0 3131.1n {vdd} 3134n {vdd} 3134.1n 0 6256n 0
+ 6256.1n {vdd} 6259n {vdd} 6259.1n 0)
Vwr2 wr2 0 PWL(0n 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0 3132n 0 3132.1n {vdd} 3135n {vdd} 3135.1n 0 6257n 0
+ 6257.1n {vdd} 6260n {vdd} 6260.1n 0)
Vwr3 wr3 0 PWL(0n 0 8n 0 8.1n {vdd} 11n {vdd} 11.1n 0 3133n 0 3133.1n {vdd} 3136n {vdd} 3136.1n 0 6258n 0
+ 6258.1n {vdd} 6261n {vdd} 6261.1n 0)
Vwr4 wr4 0 PWL(0n 0 9n 0 9.1n {vdd} 12n {vdd} 12.1n 0 3134n 0 3134.1n {vdd} 3137n {vdd} 3137.1n 0 6259n 0
+ 6259.1n {vdd} 6262n {vdd} 6262.1n 0)
Vwr5 wr5 0 PWL(0n 0 10n 0 10.1n {vdd} 13n {vdd} 13.1n 0 3135n 0 3135.1n {vdd} 3138n {vdd} 3138.1n 0
+ 6260n 0 6260.1n {vdd} 6263n {vdd} 6263.1n 0)
Vwr6 wr6 0 PWL(0n 0 11n 0 11.1n {vdd} 14n {vdd} 14.1n 0 3136n 0 3136.1n {vdd} 3139n {vdd} 3139.1n 0
+ 6261n 0 6261.1n {vdd} 6264n {vdd} 6264.1n 0)
Vwr7 wr7 0 PWL(0n 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0 3137n 0 3137.1n {vdd} 3140n {vdd} 3140.1n 0
+ 6262n 0 6262.1n {vdd} 6265n {vdd} 6265.1n 0)
Vwr8 wr8 0 PWL(0n 0 13n 0 13.1n {vdd} 16n {vdd} 16.1n 0 3138n 0 3138.1n {vdd} 3141n {vdd} 3141.1n 0
+ 6263n 0 6263.1n {vdd} 6266n {vdd} 6266.1n 0)
Vwr9 wr9 0 PWL(0n 0 14n 0 14.1n {vdd} 17n {vdd} 17.1n 0 3139n 0 3139.1n {vdd} 3142n {vdd} 3142.1n 0
+ 6264n 0 6264.1n {vdd} 6267n {vdd} 6267.1n 0)
Vwr10 wr10 0 PWL(0n 0 15n 0 15.1n {vdd} 18n {vdd} 18.1n 0 3140n 0 3140.1n {vdd} 3143n {vdd} 3143.1n 0
+ 6265n 0 6265.1n {vdd} 6268n {vdd} 6268.1n 0)
Vwr11 wr11 0 PWL(0n 0 16n 0 16.1n {vdd} 19n {vdd} 19.1n 0 3141n 0 3141.1n {vdd} 3144n {vdd} 3144.1n 0
+ 6266n 0 6266.1n {vdd} 6269n {vdd} 6269.1n 0)
Vwr12 wr12 0 PWL(0n 0 17n 0 17.1n {vdd} 20n {vdd} 20.1n 0 3142n 0 3142.1n {vdd} 3145n {vdd} 3145.1n 0
+ 6267n 0 6267.1n {vdd} 6270n {vdd} 6270.1n 0)
Vwr13 wr13 0 PWL(0n 0 18n 0 18.1n {vdd} 21n {vdd} 21.1n 0 3143n 0 3143.1n {vdd} 3146n {vdd} 3146.1n 0
+ 6268n 0 6268.1n {vdd} 6271n {vdd} 6271.1n 0)
Vwr14 wr14 0 PWL(0n 0 19n 0 19.1n {vdd} 22n {vdd} 22.1n 0 3144n 0 3144.1n {vdd} 3147n {vdd} 3147.1n 0
+ 6269n 0 6269.1n {vdd} 6272n {vdd} 6272.1n 0)
Vwr15 wr15 0 PWL(0n 0 20n 0 20.1n {vdd} 23n {vdd} 23.1n 0 3145n 0 3145.1n {vdd} 3148n {vdd} 3148.1n 0
+ 6270n 0 6270.1n {vdd} 6273n {vdd} 6273.1n 0)
Vwr16 wr16 0 PWL(0n 0 21n 0 21.1n {vdd} 24n {vdd} 24.1n 0 3146n 0 3146.1n {vdd} 3149n {vdd} 3149.1n 0
+ 6271n 0 6271.1n {vdd} 6274n {vdd} 6274.1n 0)
Vwr17 wr17 0 PWL(0n 0 22n 0 22.1n {vdd} 25n {vdd} 25.1n 0 3147n 0 3147.1n {vdd} 3150n {vdd} 3150.1n 0
+ 6272n 0 6272.1n {vdd} 6275n {vdd} 6275.1n 0)
Vwr18 wr18 0 PWL(0n 0 23n 0 23.1n {vdd} 26n {vdd} 26.1n 0 3148n 0 3148.1n {vdd} 3151n {vdd} 3151.1n 0
+ 6273n 0 6273.1n {vdd} 6276n {vdd} 6276.1n 0)
Vwr19 wr19 0 PWL(0n 0 24n 0 24.1n {vdd} 27n {vdd} 27.1n 0 3149n 0 3149.1n {vdd} 3152n {vdd} 3152.1n 0
+ 6274n 0 6274.1n {vdd} 6277n {vdd} 6277.1n 0)
Vwr20 wr20 0 PWL(0n 0 25n 0 25.1n {vdd} 28n {vdd} 28.1n 0 3150n 0 3150.1n {vdd} 3153n {vdd} 3153.1n 0
+ 6275n 0 6275.1n {vdd} 6278n {vdd} 6278.1n 0)
Vwr21 wr21 0 PWL(0n 0 26n 0 26.1n {vdd} 29n {vdd} 29.1n 0 3151n 0 3151.1n {vdd} 3154n {vdd} 3154.1n 0
+ 6276n 0 6276.1n {vdd} 6279n {vdd} 6279.1n 0)
Vwr22 wr22 0 PWL(0n 0 27n 0 27.1n {vdd} 30n {vdd} 30.1n 0 3152n 0 3152.1n {vdd} 3155n {vdd} 3155.1n 0
+ 6277n 0 6277.1n {vdd} 6280n {vdd} 6280.1n 0)
Vwr23 wr23 0 PWL(0n 0 28n 0 28.1n {vdd} 31n {vdd} 31.1n 0 3153n 0 3153.1n {vdd} 3156n {vdd} 3156.1n 0
+ 6278n 0 6278.1n {vdd} 6281n {vdd} 6281.1n 0)
Vwr24 wr24 0 PWL(0n 0 29n 0 29.1n {vdd} 32n {vdd} 32.1n 0 3154n 0 3154.1n {vdd} 3157n {vdd} 3157.1n 0
+ 6279n 0 6279.1n {vdd} 6282n {vdd} 6282.1n 0)
Vwr25 wr25 0 PWL(0n 0 30n 0 30.1n {vdd} 33n {vdd} 33.1n 0 3155n 0 3155.1n {vdd} 3158n {vdd} 3158.1n 0
+ 6280n 0 6280.1n {vdd} 6283n {vdd} 6283.1n 0)
Vwr26 wr26 0 PWL(0n 0 31n 0 31.1n {vdd} 34n {vdd} 34.1n 0 3156n 0 3156.1n {vdd} 3159n {vdd} 3159.1n 0
+ 6281n 0 6281.1n {vdd} 6284n {vdd} 6284.1n 0)
Vwr27 wr27 0 PWL(0n 0 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0 3157n 0 3157.1n {vdd} 3160n {vdd} 3160.1n 0
+ 6282n 0 6282.1n {vdd} 6285n {vdd} 6285.1n 0)
Vwr28 wr28 0 PWL(0n 0 33n 0 33.1n {vdd} 36n {vdd} 36.1n 0 3158n 0 3158.1n {vdd} 3161n {vdd} 3161.1n 0
+ 6283n 0 6283.1n {vdd} 6286n {vdd} 6286.1n 0)
Vwr29 wr29 0 PWL(0n 0 34n 0 34.1n {vdd} 37n {vdd} 37.1n 0 3159n 0 3159.1n {vdd} 3162n {vdd} 3162.1n 0
+ 6284n 0 6284.1n {vdd} 6287n {vdd} 6287.1n 0)
Vwr30 wr30 0 PWL(0n 0 35n 0 35.1n {vdd} 38n {vdd} 38.1n 0 3160n 0 3160.1n {vdd} 3163n {vdd} 3163.1n 0
+ 6285n 0 6285.1n {vdd} 6288n {vdd} 6288.1n 0)
Vwr31 wr31 0 PWL(0n 0 36n 0 36.1n {vdd} 39n {vdd} 39.1n 0 3161n 0 3161.1n {vdd} 3164n {vdd} 3164.1n 0
+ 6286n 0 6286.1n {vdd} 6289n {vdd} 6289.1n 0)

* read pulses
Vrd0 rd0 0 PWL(0n 0 63n 0 63.1n {vdd} 141n {vdd} 141.1n 0 3188n 0 3188.1n {vdd} 3266n {vdd} 3266.1n 0
+ 6313n 0 6313.1n {vdd} 6391n {vdd} 6391.1n 0)
Vrd1 rd1 0 PWL(0n 0 159n 0 159.1n {vdd} 237n {vdd} 237.1n 0 3284n 0 3284.1n {vdd} 3362n {vdd} 3362.1n 0
+ 6409n 0 6409.1n {vdd} 6487n {vdd} 6487.1n 0)
Vrd2 rd2 0 PWL(0n 0 255n 0 255.1n {vdd} 333n {vdd} 333.1n 0 3380n 0 3380.1n {vdd} 3458n {vdd} 3458.1n 0
+ 6505n 0 6505.1n {vdd} 6583n {vdd} 6583.1n 0)
Vrd3 rd3 0 PWL(0n 0 351n 0 351.1n {vdd} 429n {vdd} 429.1n 0 3476n 0 3476.1n {vdd} 3554n {vdd} 3554.1n 0
+ 6601n 0 6601.1n {vdd} 6679n {vdd} 6679.1n 0)
Vrd4 rd4 0 PWL(0n 0 447n 0 447.1n {vdd} 525n {vdd} 525.1n 0 3572n 0 3572.1n {vdd} 3650n {vdd} 3650.1n 0
+ 6697n 0 6697.1n {vdd} 6775n {vdd} 6775.1n 0)
Vrd5 rd5 0 PWL(0n 0 543n 0 543.1n {vdd} 621n {vdd} 621.1n 0 3668n 0 3668.1n {vdd} 3746n {vdd} 3746.1n 0
+ 6793n 0 6793.1n {vdd} 6871n {vdd} 6871.1n 0)
Vrd6 rd6 0 PWL(0n 0 639n 0 639.1n {vdd} 717n {vdd} 717.1n 0 3764n 0 3764.1n {vdd} 3842n {vdd} 3842.1n 0
+ 6889n 0 6889.1n {vdd} 6967n {vdd} 6967.1n 0)
Vrd7 rd7 0 PWL(0n 0 735n 0 735.1n {vdd} 813n {vdd} 813.1n 0 3860n 0 3860.1n {vdd} 3938n {vdd} 3938.1n 0
+ 6985n 0 6985.1n {vdd} 7063n {vdd} 7063.1n 0)
Vrd8 rd8 0 PWL(0n 0 831n 0 831.1n {vdd} 909n {vdd} 909.1n 0 3956n 0 3956.1n {vdd} 4034n {vdd} 4034.1n 0
+ 7081n 0 7081.1n {vdd} 7159n {vdd} 7159.1n 0)
Vrd9 rd9 0 PWL(0n 0 927n 0 927.1n {vdd} 1005n {vdd} 1005.1n 0 4052n 0 4052.1n {vdd} 4130n {vdd} 4130.1n 0
+ 7177n 0 7177.1n {vdd} 7255n {vdd} 7255.1n 0)
Vrd10 rd10 0 PWL(0n 0 1023n 0 1023.1n {vdd} 1101n {vdd} 1101.1n 0 4148n 0 4148.1n {vdd} 4226n {vdd}
+ 4226.1n 0 7273n 0 7273.1n {vdd} 7351n {vdd} 7351.1n 0)
Vrd11 rd11 0 PWL(0n 0 1119n 0 1119.1n {vdd} 1197n {vdd} 1197.1n 0 4244n 0 4244.1n {vdd} 4322n {vdd}
+ 4322.1n 0 7369n 0 7369.1n {vdd} 7447n {vdd} 7447.1n 0)
Vrd12 rd12 0 PWL(0n 0 1215n 0 1215.1n {vdd} 1293n {vdd} 1293.1n 0 4340n 0 4340.1n {vdd} 4418n {vdd}
+ 4418.1n 0 7465n 0 7465.1n {vdd} 7543n {vdd} 7543.1n 0)
Vrd13 rd13 0 PWL(0n 0 1311n 0 1311.1n {vdd} 1389n {vdd} 1389.1n 0 4436n 0 4436.1n {vdd} 4514n {vdd}
+ 4514.1n 0 7561n 0 7561.1n {vdd} 7639n {vdd} 7639.1n 0)
Vrd14 rd14 0 PWL(0n 0 1407n 0 1407.1n {vdd} 1485n {vdd} 1485.1n 0 4532n 0 4532.1n {vdd} 4610n {vdd}
+ 4610.1n 0 7657n 0 7657.1n {vdd} 7735n {vdd} 7735.1n 0)
Vrd15 rd15 0 PWL(0n 0 1503n 0 1503.1n {vdd} 1581n {vdd} 1581.1n 0 4628n 0 4628.1n {vdd} 4706n {vdd}
+ 4706.1n 0 7753n 0 7753.1n {vdd} 7831n {vdd} 7831.1n 0)
Vrd16 rd16 0 PWL(0n 0 1599n 0 1599.1n {vdd} 1677n {vdd} 1677.1n 0 4724n 0 4724.1n {vdd} 4802n {vdd}
+ 4802.1n 0 7849n 0 7849.1n {vdd} 7927n {vdd} 7927.1n 0)
Vrd17 rd17 0 PWL(0n 0 1695n 0 1695.1n {vdd} 1773n {vdd} 1773.1n 0 4820n 0 4820.1n {vdd} 4898n {vdd}
+ 4898.1n 0 7945n 0 7945.1n {vdd} 8023n {vdd} 8023.1n 0)
Vrd18 rd18 0 PWL(0n 0 1791n 0 1791.1n {vdd} 1869n {vdd} 1869.1n 0 4916n 0 4916.1n {vdd} 4994n {vdd}
+ 4994.1n 0 8041n 0 8041.1n {vdd} 8119n {vdd} 8119.1n 0)
Vrd19 rd19 0 PWL(0n 0 1887n 0 1887.1n {vdd} 1965n {vdd} 1965.1n 0 5012n 0 5012.1n {vdd} 5090n {vdd}
+ 5090.1n 0 8137n 0 8137.1n {vdd} 8215n {vdd} 8215.1n 0)
Vrd20 rd20 0 PWL(0n 0 1983n 0 1983.1n {vdd} 2061n {vdd} 2061.1n 0 5108n 0 5108.1n {vdd} 5186n {vdd}
+ 5186.1n 0 8233n 0 8233.1n {vdd} 8311n {vdd} 8311.1n 0)
Vrd21 rd21 0 PWL(0n 0 2079n 0 2079.1n {vdd} 2157n {vdd} 2157.1n 0 5204n 0 5204.1n {vdd} 5282n {vdd}
+ 5282.1n 0 8329n 0 8329.1n {vdd} 8407n {vdd} 8407.1n 0)
Vrd22 rd22 0 PWL(0n 0 2175n 0 2175.1n {vdd} 2253n {vdd} 2253.1n 0 5300n 0 5300.1n {vdd} 5378n {vdd}
+ 5378.1n 0 8425n 0 8425.1n {vdd} 8503n {vdd} 8503.1n 0)
Vrd23 rd23 0 PWL(0n 0 2271n 0 2271.1n {vdd} 2349n {vdd} 2349.1n 0 5396n 0 5396.1n {vdd} 5474n {vdd}
+ 5474.1n 0 8521n 0 8521.1n {vdd} 8599n {vdd} 8599.1n 0)
Vrd24 rd24 0 PWL(0n 0 2367n 0 2367.1n {vdd} 2445n {vdd} 2445.1n 0 5492n 0 5492.1n {vdd} 5570n {vdd}
+ 5570.1n 0 8617n 0 8617.1n {vdd} 8695n {vdd} 8695.1n 0)
Vrd25 rd25 0 PWL(0n 0 2463n 0 2463.1n {vdd} 2541n {vdd} 2541.1n 0 5588n 0 5588.1n {vdd} 5666n {vdd}
+ 5666.1n 0 8713n 0 8713.1n {vdd} 8791n {vdd} 8791.1n 0)
Vrd26 rd26 0 PWL(0n 0 2559n 0 2559.1n {vdd} 2637n {vdd} 2637.1n 0 5684n 0 5684.1n {vdd} 5762n {vdd}
+ 5762.1n 0 8809n 0 8809.1n {vdd} 8887n {vdd} 8887.1n 0)
Vrd27 rd27 0 PWL(0n 0 2655n 0 2655.1n {vdd} 2733n {vdd} 2733.1n 0 5780n 0 5780.1n {vdd} 5858n {vdd}
+ 5858.1n 0 8905n 0 8905.1n {vdd} 8983n {vdd} 8983.1n 0)
Vrd28 rd28 0 PWL(0n 0 2751n 0 2751.1n {vdd} 2829n {vdd} 2829.1n 0 5876n 0 5876.1n {vdd} 5954n {vdd}
+ 5954.1n 0 9001n 0 9001.1n {vdd} 9079n {vdd} 9079.1n 0)
Vrd29 rd29 0 PWL(0n 0 2847n 0 2847.1n {vdd} 2925n {vdd} 2925.1n 0 5972n 0 5972.1n {vdd} 6050n {vdd}
+ 6050.1n 0 9097n 0 9097.1n {vdd} 9175n {vdd} 9175.1n 0)
Vrd30 rd30 0 PWL(0n 0 2943n 0 2943.1n {vdd} 3021n {vdd} 3021.1n 0 6068n 0 6068.1n {vdd} 6146n {vdd}
+ 6146.1n 0 9193n 0 9193.1n {vdd} 9271n {vdd} 9271.1n 0)
Vrd31 rd31 0 PWL(0n 0 3039n 0 3039.1n {vdd} 3117n {vdd} 3117.1n 0 6164n 0 6164.1n {vdd} 6242n {vdd}
+ 6242.1n 0 9289n 0 9289.1n {vdd} 9367n {vdd} 9367.1n 0)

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
tran 100p 9368n
set sim_plot = $curplot

* read values, one row per read: cell, level and output 64 ns after the read switch closes
setplot new
set result_plot = $curplot
let read_index = vector(96)
let cell = vector(96)
let level = vector(96)
let vout_read = vector(96)
setplot $sim_plot

let k = 0
while k < 96
  let frame = floor(k / 32)
  let slot = k - 32 * frame
  let t_sample = 127e-9 + frame * 3125e-9 + slot * 96e-9
  meas tran v_read find v(vout) at=$&t_sample
  set v_read = "$&v_read"
  set slot = "$&slot"
  set frame = "$&frame"
  set k_now = "$&k"
  setplot $result_plot
  let cell[$k_now] = $slot
  let level[$k_now] = (($frame eq 0) * 0.9) + (($frame eq 1) * 0.5) + (($frame eq 2) * 1.3)
  let vout_read[$k_now] = $v_read
  setplot $sim_plot
  let k = k + 1
end

setplot $result_plot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cells.txt cell level vout_read
.endc
.end
