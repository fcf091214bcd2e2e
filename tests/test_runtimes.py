import os

import pytest

from wavemem import runtimes


def make_run(folder, start, end, command="run.log.cmd", cpu_seconds=None, log="run.log"):
    folder.mkdir(parents=True)
    first = folder / command
    last = folder / log
    first.write_text("ngspice")
    text = "done\n"
    if cpu_seconds is not None:
        text += f"CPU time of the run: {cpu_seconds} s\n"
    last.write_text(text)
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_cpu_and_wall_minutes_per_run_and_sum(tmp_path):
    make_run(tmp_path / "pattern" / "tt", 1000, 1000 + 25 * 60, cpu_seconds=20 * 60)
    make_run(tmp_path / "pattern" / "ss_cold", 1000, 1000 + 29 * 60, cpu_seconds=26 * 60)
    make_run(tmp_path / "wakeup" / "tt", 500, 500 + 6 * 60, "command.log.cmd", 4.5 * 60, "wakeup.log")
    table = runtimes.bench_minutes(tmp_path)
    assert [value for run in table["pattern"] for value in run] == pytest.approx([26.0, 29.0, 20.0, 25.0])
    assert list(table["wakeup"][0]) == pytest.approx([4.5, 6.0])
    text = runtimes.markdown(table)
    assert "| pattern | 2 | 20.0 to 26.0 | 46.0 | 54.0 |" in text
    assert "| all | 3 | | 50.5 | 60.0 |" in text


def test_last_cpu_time_counts(tmp_path):
    make_run(tmp_path / "gate_delay" / "tt", 0, 120)
    log = tmp_path / "gate_delay" / "tt" / "run.log"
    log.write_text("CPU time of the run: 30 s\nCPU time of the run: 90 s\n")
    os.utime(log, (120, 120))
    assert list(runtimes.bench_minutes(tmp_path)["gate_delay"][0]) == pytest.approx([1.5, 2.0])


def test_run_without_cpu_time_counts_its_wall_time(tmp_path):
    make_run(tmp_path / "wakeup" / "tt", 0, 600, "command.log.cmd", 120, "wakeup.log")
    make_run(tmp_path / "wakeup" / "ss_cold", 0, 1800, "command.log.cmd")
    text = runtimes.markdown(runtimes.bench_minutes(tmp_path))
    assert "| wakeup | 2 | 2.0 to 30.0 (1 by wall time) | 32.0 | 40.0 |" in text
    assert "| all | 2 | | 32.0 (1 by wall time) | 40.0 |" in text


def test_end_is_the_last_file_written(tmp_path):
    make_run(tmp_path / "cells" / "tt", 100, 160)
    later = tmp_path / "cells" / "tt" / "post.log"
    later.write_text("figures")
    os.utime(later, (400, 400))
    cpu, wall = runtimes.bench_minutes(tmp_path)["cells"][0]
    assert cpu is None
    assert wall == pytest.approx(5.0)


def test_run_without_command_file_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log").write_text("x")
    with pytest.raises(runtimes.RunTimesError):
        runtimes.bench_minutes(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("order", [(1, 3, 2), (3, 2, 1), (2, 1, 3)])
def test_per_run_range_holds_wherever_the_longest_run_is(tmp_path, order):
    for corner, minutes in zip(("ff_hot", "ss_cold", "tt"), order):
        make_run(tmp_path / "ghost" / corner, 0, (minutes + 0.5) * 60, cpu_seconds=minutes * 60)
    text = runtimes.markdown(runtimes.bench_minutes(tmp_path))
    assert "| ghost | 3 | 1.0 to 3.0 | 6.0 | 7.5 |" in text
