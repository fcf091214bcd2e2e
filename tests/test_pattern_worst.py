import numpy as np
import pytest

from wavemem import pattern


def table(path, errors=None, spans=(32.0, 32.0, 32.0)):
    lines = []
    for cell in range(32):
        vin = 0.5 + 0.8 * cell / 31
        vout = 0.1 + 0.998 * vin + (errors or {}).get(cell, 0.0)
        lines.append(f"sample 0 {cell} {1.5e-6 + cell * 1e-9:.9e} {vin:.9f}")
        lines.append(f"read 0 {cell} {3.5e-6 + cell * 1e-9:.9e} {vout:.9f}")
    lines += [f"span 0 {wave} 1.0e-06 {span * 1e-9:.9e}" for wave, span in enumerate(spans)]
    path.write_text("\n".join(lines) + "\n")
    return pattern.figures(*pattern.arrange(pattern.read_table(path)))


def group(first, size):
    # +e -e -e +e on four evenly spaced inputs is orthogonal to offset and gain, so the fit
    # leaves exactly these residuals
    return {first: size, first + 1: -size, first + 2: -size, first + 3: size}


@pytest.mark.parametrize("size_mv, correct", [(9.5, 32), (10.5, 28)])
def test_cells_correct_holds_at_10_mv(tmp_path, size_mv, correct):
    # 9.5 mV counts as correct and 10.5 mV does not, so a threshold of 5 or 19 mV fails here
    result = table(tmp_path / "pattern.txt", group(12, size_mv * 1e-3))
    assert result["readback_error_mv"][0] == pytest.approx(size_mv, rel=1e-4)
    assert result["cells_correct"] == [correct]


@pytest.mark.parametrize("first", [0, 14, 28])
def test_readback_error_is_the_worst_cell_wherever_it_is(tmp_path, first):
    other = 20 if first < 14 else 4
    errors = group(first, 6e-3) | group(other, -2e-3)
    result = table(tmp_path / "pattern.txt", errors)
    assert result["readback_error_mv"][0] == pytest.approx(6.0, rel=1e-4)


@pytest.mark.parametrize("worst", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_error_is_the_worst_wave_wherever_it_is(tmp_path, worst, sign):
    others = iter([-0.16 * sign, 0.08 * sign])
    spans = [32.0 + (0.32 * sign if wave == worst else next(others)) for wave in range(3)]
    result = table(tmp_path / "pattern.txt", spans=spans)
    assert result["lock_error_pct"][0] == pytest.approx(1.0, abs=1e-6)
    assert result["lock_signed_pct"][0] == pytest.approx(1.0 * sign, abs=1e-6)
