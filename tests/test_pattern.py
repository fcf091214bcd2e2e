import numpy as np
import pytest

from wavemem import pattern


def ramp_table(path, read_error=None, second_error=None, delays=(32.0, 32.0, 32.0, 32.0)):
    lines = []
    for capture in range(2):
        for cell in range(32):
            time = 1.5e-6 + cell * 1e-9
            vin = 0.5 + 0.8 * cell / 31
            vout = 0.1 + 0.998 * vin
            extra = read_error if capture == 0 else second_error
            if extra and cell in extra:
                vout += extra[cell]
            lines.append(f"sample {capture} {cell} {time:.6e} {vin:.9f}")
            lines.append(f"read {capture} {cell} {time + 2e-6:.6e} {vout:.9f}")
        for wave, delay in enumerate(delays):
            lines.append(f"delay {capture} {wave} 1.0e-06 {1e-6 + delay * 1e-9:.9e}")
    path.write_text("\n" + "\n".join(lines) + "\n")
    return path


def run(path):
    return pattern.figures(*pattern.arrange(pattern.read_table(path)))


def test_clean_ramp_reads_back_exactly(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt"))
    assert max(result["readback_error_mv"]) < 1e-3
    assert result["cells_correct"] == [32, 32]
    assert result["ghost_mv"][0] < 1e-3


def test_one_cell_off_by_3_mv(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt", read_error={7: 3e-3}, second_error={7: 3e-3}))
    assert 2.6 < result["readback_error_mv"][0] < 3.05
    assert result["cells_correct"][0] == 32
    assert result["ghost_mv"][0] < 1e-3


def test_cell_beyond_10_mv_is_not_correct(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt", read_error={20: -20e-3}))
    assert result["cells_correct"] == [31, 32]
    assert 18 < result["readback_error_mv"][0] < 20.1


def test_ghost_is_the_change_between_captures(tmp_path):
    result = run(ramp_table(tmp_path / "pattern.txt", read_error={3: 1e-3}, second_error={3: -0.5e-3}))
    assert result["ghost_mv"][0] == pytest.approx(1.5, abs=0.01)


def test_lock_error_sign_and_worst_in_both_orders(tmp_path):
    slow = run(ramp_table(tmp_path / "slow.txt", delays=(32.1, 32.64, 31.9, 32.0)))
    assert slow["lock_error_pct"][0] == pytest.approx(2.0, abs=1e-6)
    reverse = run(ramp_table(tmp_path / "reverse.txt", delays=(32.0, 31.9, 32.64, 32.1)))
    assert reverse["lock_error_pct"][0] == pytest.approx(2.0, abs=1e-6)
    fast = run(ramp_table(tmp_path / "fast.txt", delays=(31.36, 32.2, 32.0, 32.0)))
    assert fast["lock_error_pct"][0] == pytest.approx(-2.0, abs=1e-6)


def test_fit_removes_offset_and_gain():
    inputs = np.linspace(0.5, 1.3, 32)
    assert np.max(np.abs(pattern.fit_errors(inputs, 0.2 + 0.9 * inputs))) < 1e-12


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pattern.main() == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    path.write_text(path.read_text() + "read 0 5 1e-6 nonsense\n")
    with pytest.raises(pattern.PatternError):
        pattern.read_table(path)


def test_missing_reads_fail(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    kept = [line for line in path.read_text().split("\n") if not line.startswith("read 1 31 ")]
    path.write_text("\n".join(kept))
    with pytest.raises(pattern.PatternError):
        pattern.arrange(pattern.read_table(path))


def test_value_that_is_not_finite_fails(tmp_path):
    path = ramp_table(tmp_path / "pattern.txt")
    text = path.read_text().split("\n")
    text = [("read 0 4 1e-6 nan" if line.startswith("read 0 4 ") else line) for line in text]
    path.write_text("\n".join(text))
    with pytest.raises(pattern.PatternError):
        pattern.read_table(path)
