"""Print the CPU time of the ngspice process that runs this, for the cost table.

Each deck calls it last, through `shell python3 $PWD/wavemem/cputime.py`, since signoff starts
ngspice in the run folder with the project's root as PWD, and the line lands in the run's log.
"""

import os
import sys
from pathlib import Path


def process(pid):
    """Name, parent and CPU seconds (user and system, every thread) of a process, from /proc."""
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    ticks = os.sysconf("SC_CLK_TCK")
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / ticks


def line(seconds):
    return f"CPU time of the run: {seconds:.2f} s"


def main():
    pid = os.getppid()
    while pid > 1:
        name, parent, seconds = process(pid)
        if name.startswith("ngspice"):
            print(line(seconds))
            return 0
        pid = parent
    print("cputime: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
