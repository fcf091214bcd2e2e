import os

from wavemem import cputime


def test_own_process_reads_name_parent_and_time():
    name, parent, seconds = cputime.process(os.getpid())
    assert name.startswith("python")
    assert parent == os.getppid()
    assert seconds > 0


def test_no_ngspice_above_fails(capsys):
    assert cputime.main() == 1
    assert "no ngspice process" in capsys.readouterr().err


def test_line_is_what_the_cost_table_reads():
    assert cputime.line(83.456) == "CPU time of the run: 83.46 s"
