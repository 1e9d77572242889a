# ==============================================================================
# test_linearity.py  Peak nonlinearity over eight charges
# ==============================================================================
import numpy as np
import pytest

from conftest import shaped_pulse, write_pairs
from measure import MeasureError, linearity, main_guard

CHARGES = np.array(linearity.CHARGES_FC, float)
GAIN = 6e-3


def residuals_by_hand(peaks):
    """Least-squares residuals and the fitted 80 fC peak from the normal equations."""
    design = np.column_stack((np.ones_like(CHARGES), CHARGES))
    coefficients = np.linalg.solve(design.T @ design, design.T @ peaks)
    return peaks - design @ coefficients, coefficients[0] + coefficients[1] * 80


def test_straight_line_with_offset():
    fraction, _ = linearity.inl(CHARGES, 0.003 + GAIN * CHARGES)
    assert fraction < 1e-12


def test_one_bend():
    # 1% compression at full scale
    peaks = GAIN * CHARGES
    peaks[-1] *= 0.99
    residuals, full_scale = residuals_by_hand(peaks)
    fraction, worst = linearity.inl(CHARGES, peaks)
    assert worst == 80
    assert fraction == pytest.approx(abs(residuals[-1]) / full_scale, rel=1e-9)
    assert 0.004 < fraction < 0.01


@pytest.mark.parametrize("low, high, expected", [(2e-3, -1e-3, 2), (-1e-3, 2e-3, 60)])
def test_worst_of_two_bends(low, high, expected):
    peaks = GAIN * CHARGES
    peaks[0] += low
    peaks[6] += high
    residuals, full_scale = residuals_by_hand(peaks)
    fraction, worst = linearity.inl(CHARGES, peaks)
    assert worst == expected
    assert fraction == pytest.approx(np.max(np.abs(residuals)) / full_scale, rel=1e-9)


def test_falling_peaks_fail():
    with pytest.raises(MeasureError, match="does not grow"):
        linearity.inl(CHARGES, 0.5 - GAIN * CHARGES)


# ------------------------------------------------------------------------------
# Whole measurement from the run folder
# ------------------------------------------------------------------------------


def write_run(folder, names=None, compression=0.0):
    time = np.arange(0, 5e-6, 2e-9)
    for charge in linearity.CHARGES_FC:
        amplitude = GAIN * charge * (1 - compression * (charge / 80) ** 2)
        name = (names or {}).get(charge, f"lin_{charge:02d}.dat")
        write_pairs(folder / name, time, shaped_pulse(time, 2e-6, amplitude, 125e-9))


def test_figure(tmp_path):
    write_run(tmp_path, compression=0.02)
    peaks = GAIN * CHARGES * (1 - 0.02 * (CHARGES / 80) ** 2)
    residuals, full_scale = residuals_by_hand(peaks)
    figures = dict(linearity.measure(["--dir", str(tmp_path)]))
    assert list(figures) == ["inl_pct"]
    assert figures["inl_pct"] == pytest.approx(np.max(np.abs(residuals)) / full_scale * 100, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "extra", "twice", "garbled"])
def test_broken_run_prints_nothing(tmp_path, capsys, damage):
    write_run(tmp_path)
    if damage == "missing":
        (tmp_path / "lin_30.dat").unlink()
    elif damage == "extra":
        (tmp_path / "lin_90.dat").write_text((tmp_path / "lin_80.dat").read_text())
    elif damage == "twice":
        (tmp_path / "lin_5.dat").write_text((tmp_path / "lin_05.dat").read_text())
    else:
        text = (tmp_path / "lin_20.dat").read_text().split("\n")
        text[1500] = text[1500][:20]
        (tmp_path / "lin_20.dat").write_text("\n".join(text))
    assert main_guard("measure.linearity", linearity.measure, ["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
