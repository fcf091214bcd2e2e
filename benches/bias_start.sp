* bias start-up from EN into its real loads, and output compliance
.include build/xschem/bias.spice
.include build/xschem/readout_amp.spice
.include build/xschem/output_buffer.spice

* Gear integration, because the trapezoidal rule leaves a slowly decaying error current
* in the wire load, which the ammeters read as a 1 % creep of the bias.
.options klu method=gear

Vdd vdda 0 {vdd}
Vddbias vddbias 0 {vdd}
Vddref vddref 0 {vdd}
Iref vddref iref 10u
Ven en 0 pwl(0 0 100n 0 100.1n {vdd})
Xbias vddbias 0 iref en ib_amp ib_buf bias

* ammeters
Vsense_amp ib_amp amp_in 0
Vsense_buf ib_buf buf_in 0

* the readout amplifier itself on IB_AMP, as a follower of VBIAS with its compensation load
Vbias vbias_src 0 0.75
Rvbias vbias_src vbias 1k
xamp vdda 0 vbias amp_out amp_out amp_in readout_amp
Camp_load amp_out 0 0.3p
Cwire_amp amp_in 0 50f

* the output buffer itself on IB_BUF
Vin vin 0 0.9
Xbuffer vdda 0 buf_in vin vout en output_buffer
Cload vout 0 1p

* second copy for compliance, outputs forced
Vddforced vddforced 0 {vdd}
Ven_on en_on 0 {vdd}
Iref_dc vddref iref_dc 10u
Xforced vddforced 0 iref_dc en_on forced_amp forced_buf bias
Vforce_amp forced_amp 0 0.6
Vforce_buf forced_buf 0 0.6

.control
set num_threads=1
save ib_amp ib_buf vsense_amp#branch vsense_buf#branch vddbias#branch vforce_amp#branch @m.xamp.xmtail.msky130_fd_pr__nfet_01v8[id]
tran 50p 800n

* off state
meas tran amp_off find vsense_amp#branch at=95n
meas tran buf_off find vsense_buf#branch at=95n
meas tran supply_off find vddbias#branch at=95n
let ib_off_na = max(abs(amp_off), abs(buf_off)) * 1e9
let bias_off_na = abs(supply_off) * 1e9
print ib_off_na
echo "bias_off_na = $&bias_off_na"

* final currents and the time to come within 1 percent of them
* The amplifier is judged by its tail current and the buffer by its bias pin current.
let tail = @m.xamp.xmtail.msky130_fd_pr__nfet_01v8[id]
meas tran amp_final find vsense_amp#branch at=795n
meas tran tail_final find tail at=795n
meas tran buf_final find vsense_buf#branch at=795n
let ib_amp_ua = amp_final * 1e6
let ib_buf_ua = buf_final * 1e6
let tail_ua = tail_final * 1e6
print ib_amp_ua ib_buf_ua tail_ua
let amp_error = abs(tail / tail_final - 1)
let buf_error = abs(vsense_buf#branch / buf_final - 1)
let amp_ready = 1u
let buf_ready = 1u
meas tran amp_ready when amp_error=0.01 cross=last from=100n to=795n
meas tran buf_ready when buf_error=0.01 cross=last from=100n to=795n
let start_amp_ns = (amp_ready - 100.05n) * 1e9
let start_buf_ns = (buf_ready - 100.05n) * 1e9
print start_amp_ns start_buf_ns
let bias_start_ns = max(start_amp_ns, start_buf_ns)
echo "bias_start_ns = $&bias_start_ns"

* compliance: pin voltage swept up to 1.0 V
dc Vforce_amp 0.3 1.0 0.05
let amp_low = vforce_amp#branch[0]
let amp_high = vforce_amp#branch[14]
let ib_at_1v_ua = amp_high * 1e6
let ib_droop_pct = (amp_low - amp_high) / amp_low * 100
print ib_at_1v_ua
echo "ib_droop_pct = $&ib_droop_pct"

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
