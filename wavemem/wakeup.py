"""Wake-up bench: the tester's code search in TRIM at 1.80 V and 27 C, then a wake at the corner.

Chain, servo and bias are simulated with the sequencer's control waveforms from piecewise-linear
sources through kit buffers, in one ngspice session that this script drives through a pipe, as a
tester would drive the part: it sets the code pins, lets one comparison run and reads SLOW.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from wavemem import cputime, trim

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 32.0
FIRST_EDGE_NS = 16.0
OUTPUT_DELAY_NS = 0.25
ENABLE_NS = 10.0
WAKE_EDGE = 2
SETTLED_PCT = 0.5
LOCKED_PCT = 2.0
LAST_EDGE = 68
IN_BAND_WAVES = 4
TRIM_VDD = 1.8
TRIM_TEMP = 27
SEARCH_RELTOL = 1e-3
WAKE_RELTOL = 1e-4


class WakeupError(Exception):
    pass


def sequencer_cycles(path=ROOT / "rtl" / "sequencer.sv"):
    """WAKE cycles and the coarse and fine LOCK cycles, read from the sequencer's own source."""
    text = Path(path).read_text()
    counts = []
    for name in ("WAKE_CYCLES", "COARSE_CYCLES", "FINE_CYCLES"):
        found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if len(found) != 1:
            raise WakeupError(f"{path} does not define {name} exactly once")
        counts.append(int(found[0]))
    return tuple(counts)


def ready_edge(wake_cycles, coarse_cycles, fine_cycles):
    """The rising edge on which READY rises."""
    return WAKE_EDGE + wake_cycles + coarse_cycles + fine_cycles


def rise(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


def fall(edge):
    return rise(edge) + PERIOD_NS / 2


def pwl(levels, initial="0"):
    """PWL text for a control that takes each (time in ns, level) after the sequencer's output delay."""
    points = [f"0 {{{initial}}}"]
    previous = initial
    for time, level in levels:
        start = time + OUTPUT_DELAY_NS
        points.append(f"{start:.2f}n {{{previous}}}")
        points.append(f"{start + 0.1:.2f}n {{{level}}}")
        previous = level
    return "PWL(" + " ".join(points) + ")"


def control_waveforms(wake_cycles, coarse_cycles, fine_cycles):
    """Sequencer outputs from EN high at ENABLE_NS, as the RTL drives them.

    WAKE is entered on the third rising edge after EN. The levels are written with the
    parameter trim: in TRIM the preset stays on and the launches alternate for ever, and
    otherwise the launches run on every edge from the fine part of LOCK on.
    """
    lock_edge = WAKE_EDGE + wake_cycles
    fine_edge = lock_edge + coarse_cycles
    launch = []
    reference = []
    for edge in range(lock_edge, LAST_EDGE):
        alternate = (edge - lock_edge) % 2 == 0
        level = "vdd" if alternate else ("0" if edge < fine_edge else "vdd*(1-trim)")
        launch.append((rise(edge), level))
        reference.append((rise(edge + 1), level))
    return {
        "preset_en": [(fall(WAKE_EDGE), "vdd"), (fall(lock_edge), "vdd*trim")],
        "launch_en": launch,
        "ref_en": reference,
        "det_rst": [(fall(lock_edge + 1), "0")],
        "wr_en": [(fall(lock_edge), "vdd")],
    }


def probe_edges(wake_cycles, probes):
    """Falling edges at which SLOW is read in TRIM: each probe lets one wave settle VCTL, then compares."""
    first = WAKE_EDGE + wake_cycles + 2
    return [first + 4 * probe for probe in range(probes)]


def deck(wake_cycles, coarse_cycles, fine_cycles, code):
    bits = "\n".join(
        f"Vp{bit} p{bit}_src 0 {{vdd * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))}}\n"
        f"xbp{bit} p{bit}_src 0 0 vddd vddd p{bit} sky130_fd_sc_hd__buf_2"
        for bit in range(5)
    )
    controls = "\n".join(
        f"V{name} {name}_src 0 {pwl(levels, 'vdd' if name == 'det_rst' else '0')}\n"
        f"xb{name} {name}_src 0 0 vddd vddd {name} sky130_fd_sc_hd__buf_2"
        for name, levels in control_waveforms(wake_cycles, coarse_cycles, fine_cycles).items()
    )
    wires = " ".join(f"wr{index}" for index in range(34))
    loads = "\n".join(f"Cwr{index} wr{index} 0 20f" for index in range(34))
    return f"""* wake-up bench: chain, servo and bias with the sequencer's waveforms
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param trim=1
.param code={code}
.options klu method=gear

* supplies and pins
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref vdda iref 10u
Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n 100p 100p 15.9n 32n)
Rclk clk_src clk_pin 50
xclk clk_pin 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
Ven en_src 0 PWL(0 0 {ENABLE_NS}n 0 {ENABLE_NS + 0.1}n {{vdd}})
xen en_src 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2

* preset code
{bits}

* sequencer outputs
{controls}

* blocks and their loads
* Each WR line carries a write-switch gate and its wire, about 20 fF.
xbias vdda 0 iref enable ib_amp ib_buf bias
XMamp ib_amp ib_amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain vddd 0 clk launch_en ref_en wr_en vctl ref tap36 {wires} chain
{loads}
xservo vdda vddd 0 enable tap36 ref det_rst preset_en p0 p1 p2 p3 p4 vctl slow servo
Cslow slow 0 5f

.control
set num_threads=1
save v(xchain.gclk) v(xchain.tap4) v(xchain.tap36) v(slow)
.endc
.end
"""


class Session:
    """One interactive ngspice run, fed through its pipe."""

    def __init__(self, folder, text, name="wakeup"):
        self.folder = Path(folder)
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.marks = 0
        self.command("set num_threads=1")

    def command(self, *lines):
        """Send the lines and return what ngspice printed for them; any error line fails."""
        self.marks += 1
        mark = f"@@done {self.marks}"
        self.process.stdin.write("\n".join(lines) + f"\necho {mark}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise WakeupError(f"ngspice ended in the middle of the session; see {self.log.name}")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        if re.search(r"(?m)^\s*(Error|error)\b|[Ee]rror:", text):
            raise WakeupError(f"ngspice reported an error; see {self.log.name}: {text.strip()[-300:]}")
        return text

    def value(self, expression):
        text = self.command(f"print {expression}")
        found = re.findall(r"=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            raise WakeupError(f"no single value printed for {expression}")
        return float(found[0])

    def run_until(self, time_ns, first=False, reltol=None):
        """Run to time_ns; a first run starts a new transient at reltol, which resume keeps."""
        start = [f"option reltol={reltol}", f"tran 0.1n {rise(LAST_EDGE)}n 0 1n"] if first else ["resume"]
        self.command("delete all", f"stop when time > {time_ns}n", *start)
        now = self.value("time[length(time)-1]") / 1e-9
        if now < time_ns - 1e-3:
            raise WakeupError(f"the transient stopped at {now:.3f} ns, before {time_ns} ns")

    def waveform(self):
        self.command("wrdata waveform.txt v(xchain.gclk) v(xchain.tap4) v(xchain.tap36) v(slow)")
        return read_waveform(self.folder / "waveform.txt")

    def close(self):
        try:
            if self.process.poll() is None:
                self.log.write(cputime.line(cputime.process(self.process.pid)[2]) + "\n")
        except (OSError, ValueError, IndexError):
            pass
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait()
        self.log.close()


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


def wave_delays(starts, arrivals):
    """Start time and start-to-arrival delay of each wave, the k-th arrival paired with the k-th start.

    Waves leave the chain in the order they entered it, and only a launched wave makes a tap rise.
    """
    count = min(len(starts), len(arrivals))
    if count < 4:
        raise WakeupError(f"only {count} waves reached the last tap")
    if len(arrivals) > len(starts):
        raise WakeupError("the last tap rose more often than the first")
    starts = np.asarray(starts[:count])
    delays = np.asarray(arrivals[:count]) - starts
    if np.any(delays <= 0):
        raise WakeupError("a wave arrived before it started")
    return starts, delays


def settle_time(launches, delays, start, tail=4):
    """Time from start to the wave after which every delay stays within SETTLED_PCT of the final delay."""
    final = float(np.mean(delays[-tail:]))
    if np.ptp(delays[-tail:]) > final * SETTLED_PCT / 200:
        raise WakeupError("the delay still moves at the end of the run")
    outside = np.nonzero(np.abs(delays - final) > final * SETTLED_PCT / 100)[0]
    if outside.size and outside[-1] >= len(delays) - tail:
        raise WakeupError("the delay has not settled by the end of the run")
    first = outside[-1] + 1 if outside.size else 0
    return launches[first] - start, final


def loop_gain(delays, period=PERIOD_NS * 1e-9, floor_pct=0.3, count=6, tail=4):
    """Median fraction of the delay error that one comparison removes, over the first comparisons.

    Errors are taken against the final delay (the mean of the last tail waves), so that the
    loop's static offset does not read as a gain near zero after a close trim.
    """
    delays = np.asarray(delays, float)
    errors = delays - np.mean(delays[-tail:])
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
    if data.ndim != 2 or data.shape[1] < 8:
        raise WakeupError(f"{path} does not hold time, launch, tap-4, tap-36 and SLOW columns")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def spans(session, vdd, start_ns):
    """Tap-4 to tap-36 span of every wave launched from start_ns on.

    Edges before the first launch are left out, because the chain's outputs settle while the
    preset brings VCTL up and can make a tap rise with no wave behind it.
    """
    time, _, first, last, _ = session.waveform()
    first_edges = crossings(time, first, vdd / 2)
    last_edges = crossings(time, last, vdd / 2)
    start = start_ns * 1e-9
    return wave_delays(first_edges[first_edges > start], last_edges[last_edges > start])


def search_code(session, wake_cycles):
    """The tester's search in TRIM at 1.80 V and 27 C, one comparison per probe."""
    session.command(f"alterparam vdd={TRIM_VDD}", "alterparam trim=1", "reset", f"option temp={TRIM_TEMP}")
    reads = iter(probe_edges(wake_cycles, 8))
    started = []

    def slow_of_code(code):
        set_code(session, code, TRIM_VDD)
        session.run_until(fall(next(reads)), first=not started, reltol=SEARCH_RELTOL)
        started.append(code)
        return session.value("v(slow)[length(v(slow))-1]") > TRIM_VDD / 2

    return trim.search(slow_of_code)


def set_code(session, code, vdd):
    for bit in range(5):
        session.command(f"alter vp{bit} dc={vdd if code >> bit & 1 else 0}")


def in_band(delays, tail=IN_BAND_WAVES):
    """Whether the last tail delays have stopped moving, by the test that settle_time applies."""
    last = np.asarray(delays[-tail:], float)
    return len(last) == tail and np.ptp(last) <= last.mean() * SETTLED_PCT / 200


def after_ready(starts, delays, ready_edge_index):
    """Waves launched after the edge on which READY rises, in the regime that acquires."""
    chosen = np.asarray(starts) > (rise(ready_edge_index) + PERIOD_NS / 2) * 1e-9
    return np.asarray(starts)[chosen], np.asarray(delays)[chosen]


def wake(session, code, vdd, temperature, wake_cycles, ready_edge_index):
    """Wake from a discharged loop capacitor with the code until IN_BAND_WAVES waves after READY
    hold their band, or until LAST_EDGE.

    Returns the wave start times and spans and the last edge run.
    """
    session.command(f"alterparam vdd={vdd}", "alterparam trim=0", f"alterparam code={code}", "reset",
                    f"option temp={temperature}")
    set_code(session, code, vdd)
    launch = rise(WAKE_EDGE + wake_cycles + 1)
    # the k-th wave after READY leaves on edge ready + k and reaches tap 36 before the next fall
    edge = ready_edge_index + IN_BAND_WAVES + 1
    session.run_until(fall(edge), first=True, reltol=WAKE_RELTOL)
    while True:
        starts, delays = spans(session, vdd, launch)
        if in_band(after_ready(starts, delays, ready_edge_index)[1]) or edge + 1 >= LAST_EDGE:
            return starts, delays, edge
        edge += 1
        session.run_until(fall(edge))


def error_pct(span):
    return (span / 1e-9 - PERIOD_NS) / PERIOD_NS * 100


def wakeup_figures(session, vdd, temperature, cycles):
    code = search_code(session, cycles[0])
    ready = ready_edge(*cycles)
    starts, delays, edge = wake(session, code, vdd, temperature, cycles[0], ready)
    print(f"trim_code = {code}")
    print(f"close_error_pct = {error_pct(delays[0]):.4g}")
    try:
        print(f"loop_gain = {loop_gain(delays):.4g}")
    except WakeupError as error:
        print(f"wakeup: no loop gain, {error}", file=sys.stderr)
    print(f"simulated_ns = {fall(edge):.5g}")
    _, acquiring = after_ready(starts, delays, ready)
    if not in_band(acquiring):
        print(f"wakeup: the waves after READY did not hold their {SETTLED_PCT}% band by {fall(edge):.0f} ns",
              file=sys.stderr)
        return
    # the final delay is that of the acquiring waves after READY
    settle, final = settle_time(starts, delays, ENABLE_NS * 1e-9, tail=IN_BAND_WAVES)
    print(f"final_error_pct = {error_pct(final):.4g}")
    print(f"ready_ns = {rise(ready) + OUTPUT_DELAY_NS - ENABLE_NS:.5g}")
    if abs(error_pct(final)) <= LOCKED_PCT:
        print(f"wakeup_ns = {settle / 1e-9:.5g}")
    else:
        print(f"wakeup: final span {final / 1e-9:.3f} ns is not within {LOCKED_PCT}% of one period", file=sys.stderr)


def ends_figures(session, vdd, temperature, cycles):
    """Lock error of the first four waves after READY, woken from the end codes of the string."""
    ready = ready_edge(*cycles)
    worst = []
    for code in (0, 31):
        starts, delays, _ = wake(session, code, vdd, temperature, cycles[0], ready)
        after = after_ready(starts, delays, ready)[1][:4]
        if len(after) < 4:
            raise WakeupError(f"only {len(after)} waves after READY from code {code}")
        errors = [error_pct(span) for span in after]
        print(f"lock_error_code{code}_signed_pct = {max(errors, key=abs):.4g}")
        worst.append(max(abs(error) for error in errors))
    print(f"worst_lock_error_pct = {max(worst):.4g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    try:
        cycles = sequencer_cycles()
        session = Session(folder, deck(*cycles, 16))
    except (WakeupError, OSError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1

    try:
        if argv == ["ends"]:
            ends_figures(session, vdd, temperature, cycles)
        else:
            wakeup_figures(session, vdd, temperature, cycles)
    except (WakeupError, trim.TrimError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
