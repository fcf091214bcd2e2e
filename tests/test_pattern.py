import numpy as np
import pytest

from wavemem import pattern


def ramp_table(path, read_error=None, second_error=None, spans=(32.0, 32.0, 32.0), captures=1,
               instants=None):
    lines = []
    for capture in range(captures):
        for cell in range(32):
            time = 1.5e-6 + cell * 1e-9 + (instants or {}).get(cell, 0.0)
            vin = 0.5 + 0.8 * cell / 31
            vout = 0.1 + 0.998 * vin
            extra = read_error if capture == 0 else second_error
            if extra and cell in extra:
                vout += extra[cell]
            lines.append(f"sample {capture} {cell} {time:.9e} {vin:.9f}")
            lines.append(f"read {capture} {cell} {time + 2e-6:.9e} {vout:.9f}")
        for wave, span in enumerate(spans):
            lines.append(f"span {capture} {wave} 1.0e-06 {span * 1e-9:.9e}")
    path.write_text("\n" + "\n".join(lines) + "\n")
    return path


def run(path, captures=1):
    return pattern.figures(*pattern.arrange(pattern.read_table(path), captures))


def test_clean_ramp_reads_back_exactly(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt"))
    assert max(result["readback_error_mv"]) < 1e-3
    assert result["cells_correct"] == [32]
    assert result["instant_rms_ps"][0] < 1e-3


def test_one_cell_off_by_3_mv(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt", read_error={7: 3e-3}))
    assert 2.6 < result["readback_error_mv"][0] < 3.05
    assert result["cells_correct"][0] == 32


def test_cell_beyond_10_mv_is_not_correct_in_its_own_capture(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt", read_error={20: -20e-3}, captures=2), captures=2)
    assert result["cells_correct"] == [31, 32]
    assert 18 < result["readback_error_mv"][0] < 20.1
    assert result["readback_error_mv"][1] < 1e-3


def test_lock_error_is_the_worst_span_in_both_orders(tmp_path):
    slow = run(ramp_table(tmp_path / "slow.txt", spans=(32.1, 32.64, 31.9)))
    assert slow["lock_error_pct"][0] == pytest.approx(2.0, abs=1e-6)
    assert slow["lock_signed_pct"][0] == pytest.approx(2.0, abs=1e-6)
    reverse = run(ramp_table(tmp_path / "reverse.txt", spans=(31.9, 32.64, 32.1)))
    assert reverse["lock_error_pct"][0] == pytest.approx(2.0, abs=1e-6)
    fast = run(ramp_table(tmp_path / "fast.txt", spans=(31.36, 32.2, 32.0)))
    assert fast["lock_error_pct"][0] == pytest.approx(2.0, abs=1e-6)
    assert fast["lock_signed_pct"][0] == pytest.approx(-2.0, abs=1e-6)


def test_captured_span_is_wave_0_whatever_the_others(tmp_path):
    short = run(ramp_table(tmp_path / "short.txt", spans=(31.936, 32.32, 32.0)))
    assert short["captured_span_error_pct"][0] == pytest.approx(0.2, abs=1e-6)
    assert short["captured_span_signed_pct"][0] == pytest.approx(-0.2, abs=1e-6)
    assert short["lock_error_pct"][0] == pytest.approx(1.0, abs=1e-6)
    long = run(ramp_table(tmp_path / "long.txt", spans=(32.32, 31.936, 32.0)))
    assert long["captured_span_error_pct"][0] == pytest.approx(1.0, abs=1e-6)
    assert long["captured_span_signed_pct"][0] == pytest.approx(1.0, abs=1e-6)


def test_main_prints_the_captured_span_as_a_magnitude(tmp_path, monkeypatch, capsys):
    ramp_table(tmp_path / "pattern.txt", spans=(31.84, 32.0, 32.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["captured_span_error_pct"]) == pytest.approx(0.5, abs=1e-4)
    assert float(printed["captured_span_signed_pct"]) == pytest.approx(-0.5, abs=1e-4)


def test_instant_spread_of_one_late_cell(tmp_path):
    # one instant 32 ps late among 32: rms about the mean is 32 ps * sqrt(31) / 32
    result = run(ramp_table(tmp_path / "pattern.txt", instants={9: 32e-12}))
    assert result["instant_rms_ps"][0] == pytest.approx(32 * np.sqrt(31) / 32, rel=1e-3)


def test_instant_spread_ignores_a_common_offset_but_not_a_wrong_spacing():
    grid = np.arange(32) * 1e-9
    assert pattern.instant_rms_ps(grid + 0.3e-9) == pytest.approx(0, abs=1e-6)
    # instants spaced by 1.01 ns: a linear error of 10 ps per cell, rms 10 ps * sqrt((32^2 - 1) / 12)
    assert pattern.instant_rms_ps(grid * 1.01) == pytest.approx(10 * np.sqrt((32**2 - 1) / 12), rel=1e-6)


def test_fit_removes_offset_and_gain():
    inputs = np.linspace(0.5, 1.3, 32)
    assert np.max(np.abs(pattern.fit_errors(inputs, 0.2 + 0.9 * inputs))) < 1e-12


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_prints_both_captures(tmp_path, monkeypatch, capsys):
    ramp_table(tmp_path / "pattern.txt", read_error={3: 4e-3}, captures=2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main(["2"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert 3.5 < float(printed["readback_error_mv"]) < 4.1
    assert float(printed["readback_error_mv_2"]) < 1e-3


def test_garbled_line_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    path.write_text(path.read_text() + "read 0 5 1e-6 nonsense\n")
    with pytest.raises(pattern.PatternError):
        pattern.read_table(path)


def test_missing_reads_fail(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    kept = [line for line in path.read_text().split("\n") if not line.startswith("read 0 31 ")]
    path.write_text("\n".join(kept))
    with pytest.raises(pattern.PatternError):
        pattern.arrange(pattern.read_table(path))


def test_missing_second_capture_fails(tmp_path):
    with pytest.raises(pattern.PatternError):
        run(ramp_table(tmp_path / "pattern.txt"), captures=2)


def test_repeated_row_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    path.write_text(path.read_text() + "span 0 2 1.0e-06 3.2e-08\n")
    with pytest.raises(pattern.PatternError, match="twice"):
        pattern.arrange(pattern.read_table(path))


def test_repeated_value_of_a_failed_measure_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    lines = path.read_text().split("\n")
    fifth = next(line for line in lines if line.startswith("read 0 5 ")).split()
    lines = [(" ".join(["read", "0", "6", fifth[3], fifth[4]]) if line.startswith("read 0 6 ") else line)
             for line in lines]
    path.write_text("\n".join(lines))
    with pytest.raises(pattern.PatternError, match="repeats"):
        pattern.arrange(pattern.read_table(path))


def test_value_that_is_not_finite_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    text = path.read_text().split("\n")
    text = [("read 0 4 1e-6 nan" if line.startswith("read 0 4 ") else line) for line in text]
    path.write_text("\n".join(text))
    with pytest.raises(pattern.PatternError):
        pattern.read_table(path)


def test_failed_span_measure_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt", spans=(32.0, -1e-9, 32.0))
    with pytest.raises(pattern.PatternError, match="span measure failed"):
        pattern.arrange(pattern.read_table(path))
