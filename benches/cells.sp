* wavemem core: cell spread and gain spread, all 32 cells at 0.9, 0.5 and 1.3 V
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

* input: 0.9 V, then 0.5 V, then 1.3 V, one level per readout
Vin vin_src 0 PWL(0n 0.9 1500n 0.9 1500.1n 0.5 4700n 0.5 4700.1n 1.3)

* input gate from a 50 ohm source
Rin vin_src vin 50
xgate vdda 0 vin bus gate_on input_gate

* input gate enable
Vgate_on gate_on 0 PWL(0n 0 0.1n {vdd} 74n {vdd} 74.1n 0 3196n 0 3196.1n {vdd} 3274n {vdd} 3274.1n 0 6396n 0
+ 6396.1n {vdd} 6474n {vdd} 6474.1n 0)

* reset and bus switch
Vrst rst 0 PWL(0n {vdd} 111n {vdd} 111.1n 0 191n 0 191.1n {vdd} 207n {vdd} 207.1n 0 287n 0 287.1n {vdd}
+ 303n {vdd} 303.1n 0 383n 0 383.1n {vdd} 399n {vdd} 399.1n 0 479n 0 479.1n {vdd} 495n {vdd}
+ 495.1n 0 575n 0 575.1n {vdd} 591n {vdd} 591.1n 0 671n 0 671.1n {vdd} 687n {vdd} 687.1n 0
+ 767n 0 767.1n {vdd} 783n {vdd} 783.1n 0 863n 0 863.1n {vdd} 879n {vdd} 879.1n 0 959n 0
+ 959.1n {vdd} 975n {vdd} 975.1n 0 1055n 0 1055.1n {vdd} 1071n {vdd} 1071.1n 0 1151n 0
+ 1151.1n {vdd} 1167n {vdd} 1167.1n 0 1247n 0 1247.1n {vdd} 1263n {vdd} 1263.1n 0 1343n 0
+ 1343.1n {vdd} 1359n {vdd} 1359.1n 0 1439n 0 1439.1n {vdd} 1455n {vdd} 1455.1n 0 1535n 0
+ 1535.1n {vdd} 1551n {vdd} 1551.1n 0 1631n 0 1631.1n {vdd} 1647n {vdd} 1647.1n 0 1727n 0
+ 1727.1n {vdd} 1743n {vdd} 1743.1n 0 1823n 0 1823.1n {vdd} 1839n {vdd} 1839.1n 0 1919n 0
+ 1919.1n {vdd} 1935n {vdd} 1935.1n 0 2015n 0 2015.1n {vdd} 2031n {vdd} 2031.1n 0 2111n 0
+ 2111.1n {vdd} 2127n {vdd} 2127.1n 0 2207n 0 2207.1n {vdd} 2223n {vdd} 2223.1n 0 2303n 0
+ 2303.1n {vdd} 2319n {vdd} 2319.1n 0 2399n 0 2399.1n {vdd} 2415n {vdd} 2415.1n 0 2495n 0
+ 2495.1n {vdd} 2511n {vdd} 2511.1n 0 2591n 0 2591.1n {vdd} 2607n {vdd} 2607.1n 0 2687n 0
+ 2687.1n {vdd} 2703n {vdd} 2703.1n 0 2783n 0 2783.1n {vdd} 2799n {vdd} 2799.1n 0 2879n 0
+ 2879.1n {vdd} 2895n {vdd} 2895.1n 0 2975n 0 2975.1n {vdd} 2991n {vdd} 2991.1n 0 3071n 0
+ 3071.1n {vdd} 3087n {vdd} 3087.1n 0 3167n 0 3167.1n {vdd} 3311n {vdd} 3311.1n 0 3391n 0
+ 3391.1n {vdd} 3407n {vdd} 3407.1n 0 3487n 0 3487.1n {vdd} 3503n {vdd} 3503.1n 0 3583n 0
+ 3583.1n {vdd} 3599n {vdd} 3599.1n 0 3679n 0 3679.1n {vdd} 3695n {vdd} 3695.1n 0 3775n 0
+ 3775.1n {vdd} 3791n {vdd} 3791.1n 0 3871n 0 3871.1n {vdd} 3887n {vdd} 3887.1n 0 3967n 0
+ 3967.1n {vdd} 3983n {vdd} 3983.1n 0 4063n 0 4063.1n {vdd} 4079n {vdd} 4079.1n 0 4159n 0
+ 4159.1n {vdd} 4175n {vdd} 4175.1n 0 4255n 0 4255.1n {vdd} 4271n {vdd} 4271.1n 0 4351n 0
+ 4351.1n {vdd} 4367n {vdd} 4367.1n 0 4447n 0 4447.1n {vdd} 4463n {vdd} 4463.1n 0 4543n 0
+ 4543.1n {vdd} 4559n {vdd} 4559.1n 0 4639n 0 4639.1n {vdd} 4655n {vdd} 4655.1n 0 4735n 0
+ 4735.1n {vdd} 4751n {vdd} 4751.1n 0 4831n 0 4831.1n {vdd} 4847n {vdd} 4847.1n 0 4927n 0
+ 4927.1n {vdd} 4943n {vdd} 4943.1n 0 5023n 0 5023.1n {vdd} 5039n {vdd} 5039.1n 0 5119n 0
+ 5119.1n {vdd} 5135n {vdd} 5135.1n 0 5215n 0 5215.1n {vdd} 5231n {vdd} 5231.1n 0 5311n 0
+ 5311.1n {vdd} 5327n {vdd} 5327.1n 0 5407n 0 5407.1n {vdd} 5423n {vdd} 5423.1n 0 5503n 0
+ 5503.1n {vdd} 5519n {vdd} 5519.1n 0 5599n 0 5599.1n {vdd} 5615n {vdd} 5615.1n 0 5695n 0
+ 5695.1n {vdd} 5711n {vdd} 5711.1n 0 5791n 0 5791.1n {vdd} 5807n {vdd} 5807.1n 0 5887n 0
+ 5887.1n {vdd} 5903n {vdd} 5903.1n 0 5983n 0 5983.1n {vdd} 5999n {vdd} 5999.1n 0 6079n 0
+ 6079.1n {vdd} 6095n {vdd} 6095.1n 0 6175n 0 6175.1n {vdd} 6191n {vdd} 6191.1n 0 6271n 0
+ 6271.1n {vdd} 6287n {vdd} 6287.1n 0 6367n 0 6367.1n {vdd} 6511n {vdd} 6511.1n 0 6591n 0
+ 6591.1n {vdd} 6607n {vdd} 6607.1n 0 6687n 0 6687.1n {vdd} 6703n {vdd} 6703.1n 0 6783n 0
+ 6783.1n {vdd} 6799n {vdd} 6799.1n 0 6879n 0 6879.1n {vdd} 6895n {vdd} 6895.1n 0 6975n 0
+ 6975.1n {vdd} 6991n {vdd} 6991.1n 0 7071n 0 7071.1n {vdd} 7087n {vdd} 7087.1n 0 7167n 0
+ 7167.1n {vdd} 7183n {vdd} 7183.1n 0 7263n 0 7263.1n {vdd} 7279n {vdd} 7279.1n 0 7359n 0
+ 7359.1n {vdd} 7375n {vdd} 7375.1n 0 7455n 0 7455.1n {vdd} 7471n {vdd} 7471.1n 0 7551n 0
+ 7551.1n {vdd} 7567n {vdd} 7567.1n 0 7647n 0 7647.1n {vdd} 7663n {vdd} 7663.1n 0 7743n 0
+ 7743.1n {vdd} 7759n {vdd} 7759.1n 0 7839n 0 7839.1n {vdd} 7855n {vdd} 7855.1n 0 7935n 0
+ 7935.1n {vdd} 7951n {vdd} 7951.1n 0 8031n 0 8031.1n {vdd} 8047n {vdd} 8047.1n 0 8127n 0
+ 8127.1n {vdd} 8143n {vdd} 8143.1n 0 8223n 0 8223.1n {vdd} 8239n {vdd} 8239.1n 0 8319n 0
+ 8319.1n {vdd} 8335n {vdd} 8335.1n 0 8415n 0 8415.1n {vdd} 8431n {vdd} 8431.1n 0 8511n 0
+ 8511.1n {vdd} 8527n {vdd} 8527.1n 0 8607n 0 8607.1n {vdd} 8623n {vdd} 8623.1n 0 8703n 0
+ 8703.1n {vdd} 8719n {vdd} 8719.1n 0 8799n 0 8799.1n {vdd} 8815n {vdd} 8815.1n 0 8895n 0
+ 8895.1n {vdd} 8911n {vdd} 8911.1n 0 8991n 0 8991.1n {vdd} 9007n {vdd} 9007.1n 0 9087n 0
+ 9087.1n {vdd} 9103n {vdd} 9103.1n 0 9183n 0 9183.1n {vdd} 9199n {vdd} 9199.1n 0 9279n 0
+ 9279.1n {vdd} 9295n {vdd} 9295.1n 0 9375n 0 9375.1n {vdd} 9391n {vdd} 9391.1n 0 9471n 0
+ 9471.1n {vdd} 9487n {vdd} 9487.1n 0 9567n 0 9567.1n {vdd})
Vbusen busen 0 PWL(0n 0 76n 0 76.1n {vdd} 3169n {vdd} 3169.1n 0 3276n 0 3276.1n {vdd} 6369n {vdd} 6369.1n 0
+ 6476n 0 6476.1n {vdd} 9569n {vdd} 9569.1n 0)

* write pulses
Vwr0 wr0 0 PWL(0n 0 5.25n 0 5.35n {vdd} 8n {vdd} 8.1n 0 37.25n 0 37.35n {vdd} 40n {vdd} 40.1n 0
+ 3205.25n 0 3205.35n {vdd} 3208n {vdd} 3208.1n 0 3237.25n 0 3237.35n {vdd} 3240n {vdd}
+ 3240.1n 0 6405.25n 0 6405.35n {vdd} 6408n {vdd} 6408.1n 0 6437.25n 0 6437.35n {vdd}
+ 6440n {vdd} 6440.1n 0)
Vwr1 wr1 0 PWL(0n 0 6.25n 0 6.35n {vdd} 9n {vdd} 9.1n 0 38.25n 0 38.35n {vdd} 41n {vdd} 41.1n 0
+ 3206.25n 0 3206.35n {vdd} 3209n {vdd} 3209.1n 0 3238.25n 0 3238.35n {vdd} 3241n {vdd}
+ 3241.1n 0 6406.25n 0 6406.35n {vdd} 6409n {vdd} 6409.1n 0 6438.25n 0 6438.35n {vdd}
+ 6441n {vdd} 6441.1n 0)
Vwr2 wr2 0 PWL(0n 0 7.25n 0 7.35n {vdd} 10n {vdd} 10.1n 0 39.25n 0 39.35n {vdd} 42n {vdd} 42.1n 0
+ 3207.25n 0 3207.35n {vdd} 3210n {vdd} 3210.1n 0 3239.25n 0 3239.35n {vdd} 3242n {vdd}
+ 3242.1n 0 6407.25n 0 6407.35n {vdd} 6410n {vdd} 6410.1n 0 6439.25n 0 6439.35n {vdd}
+ 6442n {vdd} 6442.1n 0)
Vwr3 wr3 0 PWL(0n 0 8.25n 0 8.35n {vdd} 11n {vdd} 11.1n 0 40.25n 0 40.35n {vdd} 43n {vdd} 43.1n 0
+ 3208.25n 0 3208.35n {vdd} 3211n {vdd} 3211.1n 0 3240.25n 0 3240.35n {vdd} 3243n {vdd}
+ 3243.1n 0 6408.25n 0 6408.35n {vdd} 6411n {vdd} 6411.1n 0 6440.25n 0 6440.35n {vdd}
+ 6443n {vdd} 6443.1n 0)
Vwr4 wr4 0 PWL(0n 0 9.25n 0 9.35n {vdd} 12n {vdd} 12.1n 0 41.25n 0 41.35n {vdd} 44n {vdd} 44.1n 0
+ 3209.25n 0 3209.35n {vdd} 3212n {vdd} 3212.1n 0 3241.25n 0 3241.35n {vdd} 3244n {vdd}
+ 3244.1n 0 6409.25n 0 6409.35n {vdd} 6412n {vdd} 6412.1n 0 6441.25n 0 6441.35n {vdd}
+ 6444n {vdd} 6444.1n 0)
Vwr5 wr5 0 PWL(0n 0 10.25n 0 10.35n {vdd} 13n {vdd} 13.1n 0 42.25n 0 42.35n {vdd} 45n {vdd} 45.1n 0
+ 3210.25n 0 3210.35n {vdd} 3213n {vdd} 3213.1n 0 3242.25n 0 3242.35n {vdd} 3245n {vdd}
+ 3245.1n 0 6410.25n 0 6410.35n {vdd} 6413n {vdd} 6413.1n 0 6442.25n 0 6442.35n {vdd}
+ 6445n {vdd} 6445.1n 0)
Vwr6 wr6 0 PWL(0n 0 11.25n 0 11.35n {vdd} 14n {vdd} 14.1n 0 43.25n 0 43.35n {vdd} 46n {vdd} 46.1n 0
+ 3211.25n 0 3211.35n {vdd} 3214n {vdd} 3214.1n 0 3243.25n 0 3243.35n {vdd} 3246n {vdd}
+ 3246.1n 0 6411.25n 0 6411.35n {vdd} 6414n {vdd} 6414.1n 0 6443.25n 0 6443.35n {vdd}
+ 6446n {vdd} 6446.1n 0)
Vwr7 wr7 0 PWL(0n 0 12.25n 0 12.35n {vdd} 15n {vdd} 15.1n 0 44.25n 0 44.35n {vdd} 47n {vdd} 47.1n 0
+ 3212.25n 0 3212.35n {vdd} 3215n {vdd} 3215.1n 0 3244.25n 0 3244.35n {vdd} 3247n {vdd}
+ 3247.1n 0 6412.25n 0 6412.35n {vdd} 6415n {vdd} 6415.1n 0 6444.25n 0 6444.35n {vdd}
+ 6447n {vdd} 6447.1n 0)
Vwr8 wr8 0 PWL(0n 0 13.25n 0 13.35n {vdd} 16n {vdd} 16.1n 0 45.25n 0 45.35n {vdd} 48n {vdd} 48.1n 0
+ 3213.25n 0 3213.35n {vdd} 3216n {vdd} 3216.1n 0 3245.25n 0 3245.35n {vdd} 3248n {vdd}
+ 3248.1n 0 6413.25n 0 6413.35n {vdd} 6416n {vdd} 6416.1n 0 6445.25n 0 6445.35n {vdd}
+ 6448n {vdd} 6448.1n 0)
Vwr9 wr9 0 PWL(0n 0 14.25n 0 14.35n {vdd} 17n {vdd} 17.1n 0 46.25n 0 46.35n {vdd} 49n {vdd} 49.1n 0
+ 3214.25n 0 3214.35n {vdd} 3217n {vdd} 3217.1n 0 3246.25n 0 3246.35n {vdd} 3249n {vdd}
+ 3249.1n 0 6414.25n 0 6414.35n {vdd} 6417n {vdd} 6417.1n 0 6446.25n 0 6446.35n {vdd}
+ 6449n {vdd} 6449.1n 0)
Vwr10 wr10 0 PWL(0n 0 15.25n 0 15.35n {vdd} 18n {vdd} 18.1n 0 47.25n 0 47.35n {vdd} 50n {vdd} 50.1n 0
+ 3215.25n 0 3215.35n {vdd} 3218n {vdd} 3218.1n 0 3247.25n 0 3247.35n {vdd} 3250n {vdd}
+ 3250.1n 0 6415.25n 0 6415.35n {vdd} 6418n {vdd} 6418.1n 0 6447.25n 0 6447.35n {vdd}
+ 6450n {vdd} 6450.1n 0)
Vwr11 wr11 0 PWL(0n 0 16.25n 0 16.35n {vdd} 19n {vdd} 19.1n 0 48.25n 0 48.35n {vdd} 51n {vdd} 51.1n 0
+ 3216.25n 0 3216.35n {vdd} 3219n {vdd} 3219.1n 0 3248.25n 0 3248.35n {vdd} 3251n {vdd}
+ 3251.1n 0 6416.25n 0 6416.35n {vdd} 6419n {vdd} 6419.1n 0 6448.25n 0 6448.35n {vdd}
+ 6451n {vdd} 6451.1n 0)
Vwr12 wr12 0 PWL(0n 0 17.25n 0 17.35n {vdd} 20n {vdd} 20.1n 0 49.25n 0 49.35n {vdd} 52n {vdd} 52.1n 0
+ 3217.25n 0 3217.35n {vdd} 3220n {vdd} 3220.1n 0 3249.25n 0 3249.35n {vdd} 3252n {vdd}
+ 3252.1n 0 6417.25n 0 6417.35n {vdd} 6420n {vdd} 6420.1n 0 6449.25n 0 6449.35n {vdd}
+ 6452n {vdd} 6452.1n 0)
Vwr13 wr13 0 PWL(0n 0 18.25n 0 18.35n {vdd} 21n {vdd} 21.1n 0 50.25n 0 50.35n {vdd} 53n {vdd} 53.1n 0
+ 3218.25n 0 3218.35n {vdd} 3221n {vdd} 3221.1n 0 3250.25n 0 3250.35n {vdd} 3253n {vdd}
+ 3253.1n 0 6418.25n 0 6418.35n {vdd} 6421n {vdd} 6421.1n 0 6450.25n 0 6450.35n {vdd}
+ 6453n {vdd} 6453.1n 0)
Vwr14 wr14 0 PWL(0n 0 19.25n 0 19.35n {vdd} 22n {vdd} 22.1n 0 51.25n 0 51.35n {vdd} 54n {vdd} 54.1n 0
+ 3219.25n 0 3219.35n {vdd} 3222n {vdd} 3222.1n 0 3251.25n 0 3251.35n {vdd} 3254n {vdd}
+ 3254.1n 0 6419.25n 0 6419.35n {vdd} 6422n {vdd} 6422.1n 0 6451.25n 0 6451.35n {vdd}
+ 6454n {vdd} 6454.1n 0)
Vwr15 wr15 0 PWL(0n 0 20.25n 0 20.35n {vdd} 23n {vdd} 23.1n 0 52.25n 0 52.35n {vdd} 55n {vdd} 55.1n 0
+ 3220.25n 0 3220.35n {vdd} 3223n {vdd} 3223.1n 0 3252.25n 0 3252.35n {vdd} 3255n {vdd}
+ 3255.1n 0 6420.25n 0 6420.35n {vdd} 6423n {vdd} 6423.1n 0 6452.25n 0 6452.35n {vdd}
+ 6455n {vdd} 6455.1n 0)
Vwr16 wr16 0 PWL(0n 0 21.25n 0 21.35n {vdd} 24n {vdd} 24.1n 0 53.25n 0 53.35n {vdd} 56n {vdd} 56.1n 0
+ 3221.25n 0 3221.35n {vdd} 3224n {vdd} 3224.1n 0 3253.25n 0 3253.35n {vdd} 3256n {vdd}
+ 3256.1n 0 6421.25n 0 6421.35n {vdd} 6424n {vdd} 6424.1n 0 6453.25n 0 6453.35n {vdd}
+ 6456n {vdd} 6456.1n 0)
Vwr17 wr17 0 PWL(0n 0 22.25n 0 22.35n {vdd} 25n {vdd} 25.1n 0 54.25n 0 54.35n {vdd} 57n {vdd} 57.1n 0
+ 3222.25n 0 3222.35n {vdd} 3225n {vdd} 3225.1n 0 3254.25n 0 3254.35n {vdd} 3257n {vdd}
+ 3257.1n 0 6422.25n 0 6422.35n {vdd} 6425n {vdd} 6425.1n 0 6454.25n 0 6454.35n {vdd}
+ 6457n {vdd} 6457.1n 0)
Vwr18 wr18 0 PWL(0n 0 23.25n 0 23.35n {vdd} 26n {vdd} 26.1n 0 55.25n 0 55.35n {vdd} 58n {vdd} 58.1n 0
+ 3223.25n 0 3223.35n {vdd} 3226n {vdd} 3226.1n 0 3255.25n 0 3255.35n {vdd} 3258n {vdd}
+ 3258.1n 0 6423.25n 0 6423.35n {vdd} 6426n {vdd} 6426.1n 0 6455.25n 0 6455.35n {vdd}
+ 6458n {vdd} 6458.1n 0)
Vwr19 wr19 0 PWL(0n 0 24.25n 0 24.35n {vdd} 27n {vdd} 27.1n 0 56.25n 0 56.35n {vdd} 59n {vdd} 59.1n 0
+ 3224.25n 0 3224.35n {vdd} 3227n {vdd} 3227.1n 0 3256.25n 0 3256.35n {vdd} 3259n {vdd}
+ 3259.1n 0 6424.25n 0 6424.35n {vdd} 6427n {vdd} 6427.1n 0 6456.25n 0 6456.35n {vdd}
+ 6459n {vdd} 6459.1n 0)
Vwr20 wr20 0 PWL(0n 0 25.25n 0 25.35n {vdd} 28n {vdd} 28.1n 0 57.25n 0 57.35n {vdd} 60n {vdd} 60.1n 0
+ 3225.25n 0 3225.35n {vdd} 3228n {vdd} 3228.1n 0 3257.25n 0 3257.35n {vdd} 3260n {vdd}
+ 3260.1n 0 6425.25n 0 6425.35n {vdd} 6428n {vdd} 6428.1n 0 6457.25n 0 6457.35n {vdd}
+ 6460n {vdd} 6460.1n 0)
Vwr21 wr21 0 PWL(0n 0 26.25n 0 26.35n {vdd} 29n {vdd} 29.1n 0 58.25n 0 58.35n {vdd} 61n {vdd} 61.1n 0
+ 3226.25n 0 3226.35n {vdd} 3229n {vdd} 3229.1n 0 3258.25n 0 3258.35n {vdd} 3261n {vdd}
+ 3261.1n 0 6426.25n 0 6426.35n {vdd} 6429n {vdd} 6429.1n 0 6458.25n 0 6458.35n {vdd}
+ 6461n {vdd} 6461.1n 0)
Vwr22 wr22 0 PWL(0n 0 27.25n 0 27.35n {vdd} 30n {vdd} 30.1n 0 59.25n 0 59.35n {vdd} 62n {vdd} 62.1n 0
+ 3227.25n 0 3227.35n {vdd} 3230n {vdd} 3230.1n 0 3259.25n 0 3259.35n {vdd} 3262n {vdd}
+ 3262.1n 0 6427.25n 0 6427.35n {vdd} 6430n {vdd} 6430.1n 0 6459.25n 0 6459.35n {vdd}
+ 6462n {vdd} 6462.1n 0)
Vwr23 wr23 0 PWL(0n 0 28.25n 0 28.35n {vdd} 31n {vdd} 31.1n 0 60.25n 0 60.35n {vdd} 63n {vdd} 63.1n 0
+ 3228.25n 0 3228.35n {vdd} 3231n {vdd} 3231.1n 0 3260.25n 0 3260.35n {vdd} 3263n {vdd}
+ 3263.1n 0 6428.25n 0 6428.35n {vdd} 6431n {vdd} 6431.1n 0 6460.25n 0 6460.35n {vdd}
+ 6463n {vdd} 6463.1n 0)
Vwr24 wr24 0 PWL(0n 0 29.25n 0 29.35n {vdd} 32n {vdd} 32.1n 0 61.25n 0 61.35n {vdd} 64n {vdd} 64.1n 0
+ 3229.25n 0 3229.35n {vdd} 3232n {vdd} 3232.1n 0 3261.25n 0 3261.35n {vdd} 3264n {vdd}
+ 3264.1n 0 6429.25n 0 6429.35n {vdd} 6432n {vdd} 6432.1n 0 6461.25n 0 6461.35n {vdd}
+ 6464n {vdd} 6464.1n 0)
Vwr25 wr25 0 PWL(0n 0 30.25n 0 30.35n {vdd} 33n {vdd} 33.1n 0 62.25n 0 62.35n {vdd} 65n {vdd} 65.1n 0
+ 3230.25n 0 3230.35n {vdd} 3233n {vdd} 3233.1n 0 3262.25n 0 3262.35n {vdd} 3265n {vdd}
+ 3265.1n 0 6430.25n 0 6430.35n {vdd} 6433n {vdd} 6433.1n 0 6462.25n 0 6462.35n {vdd}
+ 6465n {vdd} 6465.1n 0)
Vwr26 wr26 0 PWL(0n 0 31.25n 0 31.35n {vdd} 34n {vdd} 34.1n 0 63.25n 0 63.35n {vdd} 66n {vdd} 66.1n 0
+ 3231.25n 0 3231.35n {vdd} 3234n {vdd} 3234.1n 0 3263.25n 0 3263.35n {vdd} 3266n {vdd}
+ 3266.1n 0 6431.25n 0 6431.35n {vdd} 6434n {vdd} 6434.1n 0 6463.25n 0 6463.35n {vdd}
+ 6466n {vdd} 6466.1n 0)
Vwr27 wr27 0 PWL(0n 0 32.25n 0 32.35n {vdd} 35n {vdd} 35.1n 0 64.25n 0 64.35n {vdd} 67n {vdd} 67.1n 0
+ 3232.25n 0 3232.35n {vdd} 3235n {vdd} 3235.1n 0 3264.25n 0 3264.35n {vdd} 3267n {vdd}
+ 3267.1n 0 6432.25n 0 6432.35n {vdd} 6435n {vdd} 6435.1n 0 6464.25n 0 6464.35n {vdd}
+ 6467n {vdd} 6467.1n 0)
Vwr28 wr28 0 PWL(0n 0 33.25n 0 33.35n {vdd} 36n {vdd} 36.1n 0 65.25n 0 65.35n {vdd} 68n {vdd} 68.1n 0
+ 3233.25n 0 3233.35n {vdd} 3236n {vdd} 3236.1n 0 3265.25n 0 3265.35n {vdd} 3268n {vdd}
+ 3268.1n 0 6433.25n 0 6433.35n {vdd} 6436n {vdd} 6436.1n 0 6465.25n 0 6465.35n {vdd}
+ 6468n {vdd} 6468.1n 0)
Vwr29 wr29 0 PWL(0n 0 34.25n 0 34.35n {vdd} 37n {vdd} 37.1n 0 66.25n 0 66.35n {vdd} 69n {vdd} 69.1n 0
+ 3234.25n 0 3234.35n {vdd} 3237n {vdd} 3237.1n 0 3266.25n 0 3266.35n {vdd} 3269n {vdd}
+ 3269.1n 0 6434.25n 0 6434.35n {vdd} 6437n {vdd} 6437.1n 0 6466.25n 0 6466.35n {vdd}
+ 6469n {vdd} 6469.1n 0)
Vwr30 wr30 0 PWL(0n 0 35.25n 0 35.35n {vdd} 38n {vdd} 38.1n 0 67.25n 0 67.35n {vdd} 70n {vdd} 70.1n 0
+ 3235.25n 0 3235.35n {vdd} 3238n {vdd} 3238.1n 0 3267.25n 0 3267.35n {vdd} 3270n {vdd}
+ 3270.1n 0 6435.25n 0 6435.35n {vdd} 6438n {vdd} 6438.1n 0 6467.25n 0 6467.35n {vdd}
+ 6470n {vdd} 6470.1n 0)
Vwr31 wr31 0 PWL(0n 0 36.25n 0 36.35n {vdd} 39n {vdd} 39.1n 0 68.25n 0 68.35n {vdd} 71n {vdd} 71.1n 0
+ 3236.25n 0 3236.35n {vdd} 3239n {vdd} 3239.1n 0 3268.25n 0 3268.35n {vdd} 3271n {vdd}
+ 3271.1n 0 6436.25n 0 6436.35n {vdd} 6439n {vdd} 6439.1n 0 6468.25n 0 6468.35n {vdd}
+ 6471n {vdd} 6471.1n 0)

* read pulses
Vrd0 rd0 0 PWL(0n 0 112n 0 112.1n {vdd} 190n {vdd} 190.1n 0 3312n 0 3312.1n {vdd} 3390n {vdd} 3390.1n 0
+ 6512n 0 6512.1n {vdd} 6590n {vdd} 6590.1n 0)
Vrd1 rd1 0 PWL(0n 0 208n 0 208.1n {vdd} 286n {vdd} 286.1n 0 3408n 0 3408.1n {vdd} 3486n {vdd} 3486.1n 0
+ 6608n 0 6608.1n {vdd} 6686n {vdd} 6686.1n 0)
Vrd2 rd2 0 PWL(0n 0 304n 0 304.1n {vdd} 382n {vdd} 382.1n 0 3504n 0 3504.1n {vdd} 3582n {vdd} 3582.1n 0
+ 6704n 0 6704.1n {vdd} 6782n {vdd} 6782.1n 0)
Vrd3 rd3 0 PWL(0n 0 400n 0 400.1n {vdd} 478n {vdd} 478.1n 0 3600n 0 3600.1n {vdd} 3678n {vdd} 3678.1n 0
+ 6800n 0 6800.1n {vdd} 6878n {vdd} 6878.1n 0)
Vrd4 rd4 0 PWL(0n 0 496n 0 496.1n {vdd} 574n {vdd} 574.1n 0 3696n 0 3696.1n {vdd} 3774n {vdd} 3774.1n 0
+ 6896n 0 6896.1n {vdd} 6974n {vdd} 6974.1n 0)
Vrd5 rd5 0 PWL(0n 0 592n 0 592.1n {vdd} 670n {vdd} 670.1n 0 3792n 0 3792.1n {vdd} 3870n {vdd} 3870.1n 0
+ 6992n 0 6992.1n {vdd} 7070n {vdd} 7070.1n 0)
Vrd6 rd6 0 PWL(0n 0 688n 0 688.1n {vdd} 766n {vdd} 766.1n 0 3888n 0 3888.1n {vdd} 3966n {vdd} 3966.1n 0
+ 7088n 0 7088.1n {vdd} 7166n {vdd} 7166.1n 0)
Vrd7 rd7 0 PWL(0n 0 784n 0 784.1n {vdd} 862n {vdd} 862.1n 0 3984n 0 3984.1n {vdd} 4062n {vdd} 4062.1n 0
+ 7184n 0 7184.1n {vdd} 7262n {vdd} 7262.1n 0)
Vrd8 rd8 0 PWL(0n 0 880n 0 880.1n {vdd} 958n {vdd} 958.1n 0 4080n 0 4080.1n {vdd} 4158n {vdd} 4158.1n 0
+ 7280n 0 7280.1n {vdd} 7358n {vdd} 7358.1n 0)
Vrd9 rd9 0 PWL(0n 0 976n 0 976.1n {vdd} 1054n {vdd} 1054.1n 0 4176n 0 4176.1n {vdd} 4254n {vdd} 4254.1n 0
+ 7376n 0 7376.1n {vdd} 7454n {vdd} 7454.1n 0)
Vrd10 rd10 0 PWL(0n 0 1072n 0 1072.1n {vdd} 1150n {vdd} 1150.1n 0 4272n 0 4272.1n {vdd} 4350n {vdd}
+ 4350.1n 0 7472n 0 7472.1n {vdd} 7550n {vdd} 7550.1n 0)
Vrd11 rd11 0 PWL(0n 0 1168n 0 1168.1n {vdd} 1246n {vdd} 1246.1n 0 4368n 0 4368.1n {vdd} 4446n {vdd}
+ 4446.1n 0 7568n 0 7568.1n {vdd} 7646n {vdd} 7646.1n 0)
Vrd12 rd12 0 PWL(0n 0 1264n 0 1264.1n {vdd} 1342n {vdd} 1342.1n 0 4464n 0 4464.1n {vdd} 4542n {vdd}
+ 4542.1n 0 7664n 0 7664.1n {vdd} 7742n {vdd} 7742.1n 0)
Vrd13 rd13 0 PWL(0n 0 1360n 0 1360.1n {vdd} 1438n {vdd} 1438.1n 0 4560n 0 4560.1n {vdd} 4638n {vdd}
+ 4638.1n 0 7760n 0 7760.1n {vdd} 7838n {vdd} 7838.1n 0)
Vrd14 rd14 0 PWL(0n 0 1456n 0 1456.1n {vdd} 1534n {vdd} 1534.1n 0 4656n 0 4656.1n {vdd} 4734n {vdd}
+ 4734.1n 0 7856n 0 7856.1n {vdd} 7934n {vdd} 7934.1n 0)
Vrd15 rd15 0 PWL(0n 0 1552n 0 1552.1n {vdd} 1630n {vdd} 1630.1n 0 4752n 0 4752.1n {vdd} 4830n {vdd}
+ 4830.1n 0 7952n 0 7952.1n {vdd} 8030n {vdd} 8030.1n 0)
Vrd16 rd16 0 PWL(0n 0 1648n 0 1648.1n {vdd} 1726n {vdd} 1726.1n 0 4848n 0 4848.1n {vdd} 4926n {vdd}
+ 4926.1n 0 8048n 0 8048.1n {vdd} 8126n {vdd} 8126.1n 0)
Vrd17 rd17 0 PWL(0n 0 1744n 0 1744.1n {vdd} 1822n {vdd} 1822.1n 0 4944n 0 4944.1n {vdd} 5022n {vdd}
+ 5022.1n 0 8144n 0 8144.1n {vdd} 8222n {vdd} 8222.1n 0)
Vrd18 rd18 0 PWL(0n 0 1840n 0 1840.1n {vdd} 1918n {vdd} 1918.1n 0 5040n 0 5040.1n {vdd} 5118n {vdd}
+ 5118.1n 0 8240n 0 8240.1n {vdd} 8318n {vdd} 8318.1n 0)
Vrd19 rd19 0 PWL(0n 0 1936n 0 1936.1n {vdd} 2014n {vdd} 2014.1n 0 5136n 0 5136.1n {vdd} 5214n {vdd}
+ 5214.1n 0 8336n 0 8336.1n {vdd} 8414n {vdd} 8414.1n 0)
Vrd20 rd20 0 PWL(0n 0 2032n 0 2032.1n {vdd} 2110n {vdd} 2110.1n 0 5232n 0 5232.1n {vdd} 5310n {vdd}
+ 5310.1n 0 8432n 0 8432.1n {vdd} 8510n {vdd} 8510.1n 0)
Vrd21 rd21 0 PWL(0n 0 2128n 0 2128.1n {vdd} 2206n {vdd} 2206.1n 0 5328n 0 5328.1n {vdd} 5406n {vdd}
+ 5406.1n 0 8528n 0 8528.1n {vdd} 8606n {vdd} 8606.1n 0)
Vrd22 rd22 0 PWL(0n 0 2224n 0 2224.1n {vdd} 2302n {vdd} 2302.1n 0 5424n 0 5424.1n {vdd} 5502n {vdd}
+ 5502.1n 0 8624n 0 8624.1n {vdd} 8702n {vdd} 8702.1n 0)
Vrd23 rd23 0 PWL(0n 0 2320n 0 2320.1n {vdd} 2398n {vdd} 2398.1n 0 5520n 0 5520.1n {vdd} 5598n {vdd}
+ 5598.1n 0 8720n 0 8720.1n {vdd} 8798n {vdd} 8798.1n 0)
Vrd24 rd24 0 PWL(0n 0 2416n 0 2416.1n {vdd} 2494n {vdd} 2494.1n 0 5616n 0 5616.1n {vdd} 5694n {vdd}
+ 5694.1n 0 8816n 0 8816.1n {vdd} 8894n {vdd} 8894.1n 0)
Vrd25 rd25 0 PWL(0n 0 2512n 0 2512.1n {vdd} 2590n {vdd} 2590.1n 0 5712n 0 5712.1n {vdd} 5790n {vdd}
+ 5790.1n 0 8912n 0 8912.1n {vdd} 8990n {vdd} 8990.1n 0)
Vrd26 rd26 0 PWL(0n 0 2608n 0 2608.1n {vdd} 2686n {vdd} 2686.1n 0 5808n 0 5808.1n {vdd} 5886n {vdd}
+ 5886.1n 0 9008n 0 9008.1n {vdd} 9086n {vdd} 9086.1n 0)
Vrd27 rd27 0 PWL(0n 0 2704n 0 2704.1n {vdd} 2782n {vdd} 2782.1n 0 5904n 0 5904.1n {vdd} 5982n {vdd}
+ 5982.1n 0 9104n 0 9104.1n {vdd} 9182n {vdd} 9182.1n 0)
Vrd28 rd28 0 PWL(0n 0 2800n 0 2800.1n {vdd} 2878n {vdd} 2878.1n 0 6000n 0 6000.1n {vdd} 6078n {vdd}
+ 6078.1n 0 9200n 0 9200.1n {vdd} 9278n {vdd} 9278.1n 0)
Vrd29 rd29 0 PWL(0n 0 2896n 0 2896.1n {vdd} 2974n {vdd} 2974.1n 0 6096n 0 6096.1n {vdd} 6174n {vdd}
+ 6174.1n 0 9296n 0 9296.1n {vdd} 9374n {vdd} 9374.1n 0)
Vrd30 rd30 0 PWL(0n 0 2992n 0 2992.1n {vdd} 3070n {vdd} 3070.1n 0 6192n 0 6192.1n {vdd} 6270n {vdd}
+ 6270.1n 0 9392n 0 9392.1n {vdd} 9470n {vdd} 9470.1n 0)
Vrd31 rd31 0 PWL(0n 0 3088n 0 3088.1n {vdd} 3166n {vdd} 3166.1n 0 6288n 0 6288.1n {vdd} 6366n {vdd}
+ 6366.1n 0 9488n 0 9488.1n {vdd} 9566n {vdd} 9566.1n 0)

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
tran 1n 9567n
set sim_plot = $curplot

* read values, one row per read: cell, level and output 64 ns after the read switch closes
setplot new
set result_plot = $curplot
let read_index = vector(96)
let cell = vector(96)
let level = vector(96)
let vout_read = vector(96)
setplot $sim_plot

let level_of_frame = vector(3)
let level_of_frame[0] = 0.9
let level_of_frame[1] = 0.5
let level_of_frame[2] = 1.3
let k = 0
while k < 96
  let frame = floor(k / 32)
  let slot = k - 32 * frame
  let t_sample = 176e-9 + frame * 3200e-9 + slot * 96e-9
  meas tran v_read find v(vout) at=$&t_sample
  let {$result_plot}.cell[k] = slot
  let {$result_plot}.level[k] = level_of_frame[frame]
  let {$result_plot}.vout_read[k] = v_read
  let k = k + 1
end

setplot $result_plot
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cells.txt cell level vout_read

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
