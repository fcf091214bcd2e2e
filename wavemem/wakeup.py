"""Wake-up bench: the tester's code search in TRIM mode, then a wake with that code."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from wavemem import trim

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 32.0
SETTLED_PCT = 0.5
LOCKED_PCT = 2.0
ENABLE_NS = 10.0
TRIM_NS = 640.0
WAKE_NS = 2400.0


class WakeupError(Exception):
    pass


def crossings(times, values, level):
    """Times at which the waveform rises through the level, linearly interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.size < 2 or times.size != values.size or not np.all(np.isfinite(values)):
        raise WakeupError("the waveform is empty, uneven or not finite")
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def wave_delays(launches, arrivals):
    """Launch time and launch-to-tap-32 delay of each wave, the k-th arrival paired with the k-th launch.

    Waves leave the chain in the order they entered it, and only a launched wave makes tap 32 rise.
    """
    count = min(len(launches), len(arrivals))
    if count < 4:
        raise WakeupError(f"only {count} waves reached tap 32")
    if len(arrivals) > len(launches):
        raise WakeupError("tap 32 rose more often than the chain was launched")
    launches = np.asarray(launches[:count])
    delays = np.asarray(arrivals[:count]) - launches
    if np.any(delays <= 0):
        raise WakeupError("a tap-32 edge came before its launch")
    return launches, delays


def settle_time(launches, delays, start, tail=4):
    """Time from start to the launch after which every delay stays within SETTLED_PCT of the final delay."""
    final = float(np.mean(delays[-tail:]))
    if np.ptp(delays[-tail:]) > final * SETTLED_PCT / 500:
        raise WakeupError("the delay still moves at the end of the run")
    outside = np.nonzero(np.abs(delays - final) > final * SETTLED_PCT / 100)[0]
    if outside.size and outside[-1] >= len(delays) - tail:
        raise WakeupError("the delay has not settled by the end of the run")
    first = outside[-1] + 1 if outside.size else 0
    return launches[first] - start, final


def loop_gain(delays, period=PERIOD_NS * 1e-9, floor_pct=0.3, count=6):
    """Median fraction of the delay error that one comparison removes, over the first comparisons."""
    errors = np.asarray(delays) - period
    ratios = [1 - errors[k + 1] / errors[k] for k in range(min(count, len(errors) - 1))
              if abs(errors[k]) > period * floor_pct / 100]
    if not ratios:
        raise WakeupError("the first delay errors are too small to show the loop gain")
    return float(np.median(ratios))


def read_waveform(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise WakeupError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] < 6:
        raise WakeupError(f"{path} does not hold time, launch, tap-32 and SLOW columns")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def deck(folder, code, trim_mode, stop_ns, vdd, temperature):
    """One ngspice deck of the sequencer, chain, servo and bias, at the preset code."""
    sequencer = (ROOT / "spice" / "sequencer.sp").read_text().replace("$ROOT/build/rtl/sequencer.vvp", "./sequencer.vvp")
    bits = " ".join("{vdd}" if code >> bit & 1 else "0" for bit in range(5))
    wires = " ".join(f"wr{index}" for index in range(32))
    loads = "\n".join(f"Cwr{index} wr{index} 0 10f" for index in range(32))
    return f"""* wake-up bench, code {code}
.include {os.environ['SIGNOFF_HEADER']}
.param vdd={vdd}
.temp {temperature}
.include {os.environ['SIGNOFF_NETLIST']}
{sequencer}

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref vdda iref 10u
Vclk clk_src 0 PULSE(0 {{vdd}} 0 100p 100p 15.9n 32n)
Rclk clk_src clk_pin 50
xclk clk_pin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
Vrst rst_n 0 PWL(0 0 5n 0 5.1n {{vdd}})
Ven en_src 0 PWL(0 0 {ENABLE_NS}n 0 {ENABLE_NS + 0.1}n {{vdd}})
Ren en_src en 50
xen en 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
Vtrim trim 0 {"{vdd}" if trim_mode else 0}
Vp0 p0 0 {bits.split()[0]}
Vp1 p1 0 {bits.split()[1]}
Vp2 p2 0 {bits.split()[2]}
Vp3 p3 0 {bits.split()[3]}
Vp4 p4 0 {bits.split()[4]}

xsequencer vddd 0 clk rst_n en 0 trim launch_en ref_en wr_en det_rst preset_en
+ in_en amp_rst bus_en ready valid a4 a3 a2 a1 a0 sequencer
xbias vdda 0 iref enable ib_amp ib_buf bias
XMamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain vddd 0 clk launch_en ref_en wr_en vctl ref tap32 {wires} chain
{loads}
xservo vdda vddd 0 enable tap32 ref det_rst preset_en p0 p1 p2 p3 p4 vctl slow servo
Cslow slow 0 5f

.control
save v(xchain.gclk) v(tap32) v(slow)
tran 1n {stop_ns}n 0 0.2n
wrdata waveform.txt v(xchain.gclk) v(tap32) v(slow)
.endc
.end
"""


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*error", done.stdout + done.stderr, re.I):
        raise WakeupError(f"ngspice failed on {path}; see {name}.log")
    waveform = folder / "waveform.txt"
    target = folder / f"{name}.txt"
    waveform.replace(target)
    return read_waveform(target)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    model = folder / "sequencer.vvp"
    if not model.exists():
        model.symlink_to(ROOT / "build" / "rtl" / "sequencer.vvp")

    # code search at 1.80 V and 27 C, as on the tester
    def slow_of_code(code):
        time, _, _, slow = simulate(folder, f"trim{code}", deck(folder, code, True, TRIM_NS, 1.8, 27))
        return bool(slow[-1] > 0.9)

    try:
        code = trim.search(slow_of_code)
        time, launch, tap, _ = simulate(folder, "wake", deck(folder, code, False, WAKE_NS, vdd, temperature))
        launches, delays = wave_delays(crossings(time, launch, vdd / 2), crossings(time, tap, vdd / 2))
        settle, final = settle_time(launches, delays, ENABLE_NS * 1e-9)
        gain = loop_gain(delays)
    except (WakeupError, trim.TrimError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    final_error = (final / 1e-9 - PERIOD_NS) / PERIOD_NS * 100
    print(f"trim_code = {code}")
    print(f"close_error_pct = {(delays[0] / 1e-9 - PERIOD_NS) / PERIOD_NS * 100:.4g}")
    print(f"loop_gain = {gain:.4g}")
    print(f"final_error_pct = {final_error:.4g}")
    if abs(final_error) <= LOCKED_PCT:
        print(f"wakeup_ns = {settle / 1e-9:.5g}")
    else:
        print(f"wakeup: final delay {final / 1e-9:.3f} ns is not within {LOCKED_PCT}% of one period", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
