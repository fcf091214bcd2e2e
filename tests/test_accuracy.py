import pytest

from wavemem import accuracy


def write_run(folder, deck, post):
    folder.mkdir()
    (folder / "run.log").write_text(deck)
    (folder / "post.log").write_text(post)
    return folder


FIGURES = "readback_error_mv = {r}\ncells_correct = 32\nlock_error_pct = {l}\ninstant_rms_ps = 12\n"


def test_figures_within_a_tenth_of_the_limit(tmp_path):
    bench = accuracy.printed(write_run(tmp_path / "b", "acq_power_mw = 1.60\n", FIGURES.format(r=1.5, l=0.30)))
    reference = accuracy.printed(write_run(tmp_path / "r", "acq_power_mw = 1.62\n", FIGURES.format(r=1.6, l=0.55)))
    rows = {row[0]: row for row in accuracy.compare(bench, reference)}
    assert rows["readback_error_mv"][-1]
    assert rows["lock_error_pct"][-1] is False
    assert rows["lock_error_pct"][4] == pytest.approx(-0.25)
    assert rows["acq_power_mw"][-1]


def test_a_difference_counts_in_both_directions(tmp_path):
    low = accuracy.printed(write_run(tmp_path / "a", "acq_power_mw = 1.0\n", FIGURES.format(r=1.0, l=0.1)))
    high = accuracy.printed(write_run(tmp_path / "b", "acq_power_mw = 1.5\n", FIGURES.format(r=1.0, l=0.1)))
    for first, second in ((low, high), (high, low)):
        rows = {row[0]: row for row in accuracy.compare(first, second)}
        assert rows["acq_power_mw"][-1] is False


def test_missing_figure_fails(tmp_path):
    bench = accuracy.printed(write_run(tmp_path / "b", "", FIGURES.format(r=1.0, l=0.1)))
    reference = accuracy.printed(write_run(tmp_path / "r", "acq_power_mw = 1.0\n", FIGURES.format(r=1.0, l=0.1)))
    with pytest.raises(accuracy.AccuracyError):
        accuracy.compare(bench, reference)


def test_missing_log_fails(tmp_path):
    assert accuracy.main(["compare", str(tmp_path / "x"), str(tmp_path / "y"), str(tmp_path / "r.md")]) == 1


def test_candidates_are_tabled_and_a_bad_one_is_refused(tmp_path):
    bench = write_run(tmp_path / "b", "acq_power_mw = 1.60\n", FIGURES.format(r=1.5, l=0.30))
    reference = write_run(tmp_path / "r", "acq_power_mw = 1.60\n", FIGURES.format(r=1.5, l=0.30))
    other = write_run(tmp_path / "o", "acq_power_mw = 1.60\n", FIGURES.format(r=2.0, l=0.30))
    report = tmp_path / "r.md"
    assert accuracy.main(["compare", str(bench), str(reference), str(report), f"loose={other}"]) == 0
    assert "| loose | +0.5 no | +0 yes |" in report.read_text()
    assert accuracy.main(["compare", str(bench), str(reference), str(report), str(other)]) == 1
