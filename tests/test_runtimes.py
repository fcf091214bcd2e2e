import os

import pytest

from wavemem import runtimes


def make_run(folder, start, end, command="run.log.cmd"):
    folder.mkdir(parents=True)
    first = folder / command
    last = folder / "run.log"
    first.write_text("ngspice")
    last.write_text("done")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_minutes_per_run_and_sum(tmp_path):
    make_run(tmp_path / "pattern" / "tt", 1000, 1000 + 25 * 60)
    make_run(tmp_path / "pattern" / "ss_cold", 1000, 1000 + 29 * 60)
    make_run(tmp_path / "wakeup" / "tt", 500, 500 + 6 * 60, "command.log.cmd")
    table = runtimes.bench_minutes(tmp_path)
    assert table["pattern"] == pytest.approx([29.0, 25.0])
    assert table["wakeup"] == pytest.approx([6.0])
    text = runtimes.markdown(table)
    assert "| pattern | 2 | 25.0 to 29.0 | 54.0 |" in text
    assert "| all | 3 | | 60.0 |" in text


def test_end_is_the_last_file_written(tmp_path):
    make_run(tmp_path / "cells" / "tt", 100, 160)
    later = tmp_path / "cells" / "tt" / "post.log"
    later.write_text("figures")
    os.utime(later, (400, 400))
    assert runtimes.bench_minutes(tmp_path)["cells"] == pytest.approx([5.0])


def test_run_without_command_file_fails(tmp_path):
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "run.log").write_text("x")
    with pytest.raises(runtimes.RunTimesError):
        runtimes.bench_minutes(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "absent")]) == 1
