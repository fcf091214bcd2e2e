servo wake and lock from preset codes 0 and 31, with the sequencer
.include spice/chain.sp
.include spice/servo.sp
.include spice/sequencer.sp

.param code=0

* supplies
Vchain vchain 0 {vdd}
Vservo vservo 0 {vdd}
Vlogic vlogic 0 {vdd}

* clock, reset and pins through kit buffers
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 15.9n 32n)
Vrst rst_src 0 PWL(0 0 4n 0 4.1n {vdd})
Ven en_src 0 PWL(0 0 5n 0 5.1n {vdd})
Vlow low_src 0 0
Vp0 p0_src 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vp1 p1_src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vp2 p2_src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vp3 p3_src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vp4 p4_src 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Xbclk clk_src 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
Xbrst rst_src 0 0 vlogic vlogic rst sky130_fd_sc_hd__buf_2
Xben en_src 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
Xblow low_src 0 0 vlogic vlogic low sky130_fd_sc_hd__buf_2
Xbp0 p0_src 0 0 vlogic vlogic p0 sky130_fd_sc_hd__buf_2
Xbp1 p1_src 0 0 vlogic vlogic p1 sky130_fd_sc_hd__buf_2
Xbp2 p2_src 0 0 vlogic vlogic p2 sky130_fd_sc_hd__buf_2
Xbp3 p3_src 0 0 vlogic vlogic p3 sky130_fd_sc_hd__buf_2
Xbp4 p4_src 0 0 vlogic vlogic p4 sky130_fd_sc_hd__buf_2

* blocks
Xq vlogic 0 clk rst en low low launch ref wren detrst preset inen amprst busen ready valid a4 a3 a2 a1 a0 sequencer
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
save v(xc.gclk) v(tap32) v(ready)
tran 1n 1646n 0 0.5n
meas tran t_ready when v(ready)=0.9 rise=1
let t_launch = t_ready + 125n
let t_arrive = t_ready + 142n
meas tran d4 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let t_launch = t_ready + 157n
let t_arrive = t_ready + 174n
meas tran d5 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let t_launch = t_ready + 189n
let t_arrive = t_ready + 206n
meas tran d6 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let t_launch = t_ready + 221n
let t_arrive = t_ready + 238n
meas tran d7 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let error0 = abs((d4 + d5 + d6 + d7) / 4 * 1e9 - 32) / 32 * 100
print error0
set first = "$&error0"

alterparam code=31
reset
tran 1n 1646n 0 0.5n
meas tran t_ready when v(ready)=0.9 rise=1
let t_launch = t_ready + 125n
let t_arrive = t_ready + 142n
meas tran d4 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let t_launch = t_ready + 157n
let t_arrive = t_ready + 174n
meas tran d5 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let t_launch = t_ready + 189n
let t_arrive = t_ready + 206n
meas tran d6 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let t_launch = t_ready + 221n
let t_arrive = t_ready + 238n
meas tran d7 trig v(xc.gclk) val=0.9 rise=1 td=$&t_launch targ v(tap32) val=0.9 rise=1 td=$&t_arrive
let error31 = abs((d4 + d5 + d6 + d7) / 4 * 1e9 - 32) / 32 * 100
print error31

let worst_lock_error_pct = $first
if error31 > worst_lock_error_pct
  let worst_lock_error_pct = error31
end
print worst_lock_error_pct
.endc
.end
