"""CPU and wall time of every simulation run of a sign-off, from its run folders, as a Markdown table.

Every deck ends by printing its ngspice process's CPU time (wavemem/cputime.py), and the wake-up
driver writes the same line before it quits, so each run's log holds its CPU time. The wall time runs from
the command file that signoff writes when the run starts (run.log.cmd or command.log.cmd) to the
last file that the run writes; it bounds the CPU time from above, and exceeds it when other
processes share the cores. A run whose log holds no CPU time (a crash or a time-out) is
counted by its wall time and marked, so that the CPU sum is never understated.
"""

import re
import sys
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")
LOGS = ("run.log", "wakeup.log")
CPU = re.compile(r"^CPU time of the run: ([0-9.]+) s\s*$", re.M)


class RunTimesError(Exception):
    pass


def wall_minutes(folder):
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).exists()]
    if not starts:
        raise RunTimesError(f"{folder} holds no command file")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return (end - start) / 60


def cpu_minutes(folder):
    """The last CPU time that the run's ngspice log printed, or None."""
    found = []
    for name in LOGS:
        path = Path(folder) / name
        if path.exists():
            found += CPU.findall(path.read_text(errors="replace"))
    return float(found[-1]) / 60 if found else None


def bench_minutes(spec):
    """(CPU minutes or None, wall minutes) of each run, per bench, under a sign-off's spec folder."""
    table = {}
    for bench in sorted(Path(spec).iterdir()):
        if not bench.is_dir():
            continue
        runs = [run for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise RunTimesError(f"{bench} holds no run")
        table[bench.name] = [(cpu_minutes(run), wall_minutes(run)) for run in runs]
    if not table:
        raise RunTimesError(f"{spec} holds no bench")
    return table


def markdown(table):
    lines = ["| Bench | Runs | CPU minutes per run | CPU minutes in all | Wall minutes in all |",
             "|---|---|---|---|---|"]
    cpu_total = wall_total = 0.0
    missing_total = 0
    for name, runs in table.items():
        counted = [wall if cpu is None else cpu for cpu, wall in runs]
        missing = sum(cpu is None for cpu, _ in runs)
        missing_total += missing
        cpu_total += sum(counted)
        wall_total += sum(wall for _, wall in runs)
        spread = f"{min(counted):.1f}" if len(counted) == 1 else f"{min(counted):.1f} to {max(counted):.1f}"
        mark = f" ({missing} by wall time)" if missing else ""
        lines.append(f"| {name} | {len(runs)} | {spread}{mark} | {sum(counted):.1f} | {sum(w for _, w in runs):.1f} |")
    mark = f" ({missing_total} by wall time)" if missing_total else ""
    lines.append(f"| all | {sum(len(runs) for runs in table.values())} | | {cpu_total:.1f}{mark} | {wall_total:.1f} |")
    return "\n".join(lines)


def main(argv):
    try:
        print(markdown(bench_minutes(argv[0])))
    except (RunTimesError, OSError, IndexError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
