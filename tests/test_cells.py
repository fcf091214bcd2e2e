import os
import subprocess
import sys

import pytest

from wavemem import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_reads(path, value):
    """value(cell, level) gives the read; rows in the bench's column order."""
    with open(path, "w") as handle:
        handle.write(" read_index  cell  level  vout_read\n")
        row = 0
        for level in (0.9, 0.5, 1.3):
            for cell in range(32):
                handle.write(f" {row} {cell} {level} {value(cell, level):.9e}\n")
                row += 1


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "wavemem.cells"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def split_gain(cell, level):
    # half the cells at gain 1.001 and half at 0.999, with pedestals that the baseline removes
    gain = 1.001 if cell % 2 else 0.999
    pedestal = 0.02 * (cell % 5)
    return 0.75 + pedestal + gain * (level - 0.65)


def test_known_answer(tmp_path):
    write_reads(tmp_path / "cells.txt", split_gain)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # gain 0.1 % rms, spread 1 mV/V times 0.4 V at either end
    assert found["gain_spread_pct"] == pytest.approx(0.1, rel=1e-3)
    assert found["spread_mv"] == pytest.approx(0.4, rel=1e-3)


def test_inverted_gain_fails(tmp_path):
    write_reads(tmp_path / "cells.txt", lambda cell, level: 2.0 - split_gain(cell, level))
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("worse", [0.5, 1.3])
def test_spread_takes_worse_level(worse):
    def value(cell, level):
        step = 2e-3 if level == worse else 1e-3
        return 1.0 + level + (step if cell % 2 else -step)

    reads = {(cell, level): value(cell, level) for cell in range(32) for level in (0.9, 0.5, 1.3)}
    assert cells.spread_mv(reads) == pytest.approx(1.0, rel=1e-6)


def test_missing_file(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "spread_mv" not in result.stdout


def test_garbled_file(tmp_path):
    (tmp_path / "cells.txt").write_text(" read_index  cell  level  vout_read\n 0 0 0.9 nan\n 1 1 0.9 x\n")
    assert run(tmp_path).returncode != 0


def test_missing_cell(tmp_path):
    write_reads(tmp_path / "cells.txt", split_gain)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    (tmp_path / "cells.txt").write_text("\n".join(lines[:-1]) + "\n")
    assert run(tmp_path).returncode != 0
