"""Run time of every simulation run of a sign-off, from its run folder, as a Markdown table.

Each run folder holds the command file that signoff writes when the run starts (run.log.cmd or
command.log.cmd), and the run ends with the last file that it writes. Every run is one
single-threaded ngspice process, so the time from start to end is its CPU time when it has a core
of its own, and an upper bound of it when other processes share the machine.
"""

import sys
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


class RunTimesError(Exception):
    pass


def run_minutes(folder):
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).exists()]
    if not starts:
        raise RunTimesError(f"{folder} holds no command file")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return (end - start) / 60


def bench_minutes(spec):
    """Minutes of each run, per bench, under a sign-off's spec folder."""
    table = {}
    for bench in sorted(Path(spec).iterdir()):
        if not bench.is_dir():
            continue
        runs = [run for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise RunTimesError(f"{bench} holds no run")
        table[bench.name] = [run_minutes(run) for run in runs]
    if not table:
        raise RunTimesError(f"{spec} holds no bench")
    return table


def markdown(table):
    lines = ["| Bench | Runs | Minutes per run | Minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for name, minutes in table.items():
        total += sum(minutes)
        spread = f"{min(minutes):.1f}" if len(minutes) == 1 else f"{min(minutes):.1f} to {max(minutes):.1f}"
        lines.append(f"| {name} | {len(minutes)} | {spread} | {sum(minutes):.1f} |")
    lines.append(f"| all | {sum(len(m) for m in table.values())} | | {total:.1f} |")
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
