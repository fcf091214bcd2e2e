* output buffer loop gain and step settling, unity gain into 1 pF
.include build/xschem/front_buffer_amp.spice

Vdd vdda 0 {vdd}
Ibias vdda ib 10u

* loop broken at INN: DC through the inductor, AC through the capacitor
Vin inp 0 1.0
Xopen vdda 0 ib inp inn out vdda front_buffer_amp
Lbreak out inn 1g
Cbreak inn drive 1
Vac drive 0 dc 0 ac 1
Cload out 0 1p

* closed-loop copy for the step, 50 ohm source with 100 ps edges
Vddstep vddstep 0 {vdd}
Ibiasstep vddstep ibstep 10u
Vstep src 0 pwl(0 0.6 10n 0.6 10.1n 1.4 70n 1.4 70.1n 0.6)
Rsource src stepin 50
Xstep vddstep 0 ibstep stepin stepout stepout vddstep front_buffer_amp
Cstep stepout 0 1p

.control
set num_threads=1
save out inn stepout vddstep vddstep#branch
let pm_worst = 999

* phase margin at the bottom, middle and top of the range
foreach level 0.6 1.0 1.4 1.45
  alter vin dc = $level
  ac dec 40 10k 2g
  let loopgain = -v(out)/v(inn)
  let gain_db = db(loopgain)
  let phase = 180/pi*cph(loopgain)
  let phase_at_unity = -180
  meas ac phase_at_unity find phase when gain_db=0
  let margin = 180 + phase_at_unity
  echo "pm at $level V:" $&margin
  if margin < pm_worst
    let pm_worst = margin
  end
end
echo "buffer_pm_deg = $&pm_worst"

* step up and down, 0.8 V each, settled within 0.5 mV
* The loop-break elements are made ordinary before the transient, because a 1 GH inductor
* and a 1 F capacitor leave the transient matrix too ill-conditioned to start at some corners.
alter lbreak = 1n
alter cbreak = 1f
tran 10p 130n
meas tran high find v(stepout) at=69n
meas tran low find v(stepout) at=129n
let error_up = abs(v(stepout) - high)
let error_down = abs(v(stepout) - low)
let settled_up = 200n
let settled_down = 200n
meas tran settled_up when error_up=0.5m cross=last from=10n to=69n
meas tran settled_down when error_down=0.5m cross=last from=70n to=129n
let settle_up_ns = (settled_up - 10.05n) * 1e9
let settle_down_ns = (settled_down - 70.05n) * 1e9
print settle_up_ns settle_down_ns
let settle_worst = settle_up_ns
if settle_down_ns > settle_up_ns
  let settle_worst = settle_down_ns
end
echo "buffer_settle_ns = $&settle_worst"

* quiescent power of the closed-loop copy and its bias current
meas tran supply avg vddstep#branch from=2n to=9n
meas tran supply_voltage find v(vddstep) at=5n
let power_mw = -supply * supply_voltage * 1e3
echo "buffer_power_mw = $&power_mw"

* CPU time of the run, for the cost table
shell python3 $PWD/wavemem/cputime.py
.endc
.end
