# ==============================================================================
# test_pulse.py  Gain, peaking time, tail and undershoot
# ==============================================================================
import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import shaped_pulse, write_pairs
from measure import MeasureError, main_guard, pulse, waveform

T0 = 2e-6


def pwl(points, step=3.7e-9, stop=9e-6):
    """Piecewise-linear waveform on an uneven grid with a sample at every corner, as at a breakpoint."""
    corners_time, corners_value = zip(*points)
    time = np.arange(0, stop, step)
    time = np.unique(np.concatenate((time, time[::7] + step / 3, [t for t in corners_time if t < stop])))
    return time, np.interp(time, corners_time, corners_value)


def corners(*points, baseline=1.3):
    """Corner list relative to t0 (s) and the baseline (V)."""
    inner = [(T0 + t, baseline + v) for t, v in points]
    return [(0, baseline), (T0, baseline)] + inner + [(20e-6, baseline + points[-1][1])]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_shaped_pulse_peak_and_peaking_time():
    tau, order, amplitude = 125e-9, 4, 0.24
    time = np.arange(0, 9e-6, 1e-9)
    result = waveform.analyse(time, shaped_pulse(time, T0, amplitude, tau, order), T0)

    start = brentq(lambda x: x ** order * np.exp(-x) - 0.01 * order ** order * np.exp(-order), 1e-6, order)
    assert result.baseline == pytest.approx(1.3, abs=1e-12)
    assert result.amplitude == pytest.approx(amplitude, rel=1e-4)
    assert result.peak_time == pytest.approx(T0 + order * tau, abs=1e-9)
    assert result.peaking_time == pytest.approx((order - start) * tau, abs=1.5e-9)


@pytest.mark.parametrize("offset", [0.0, 2.5e-9, 5e-9, 7.5e-9])
def test_peak_between_samples_of_10_ns(offset):
    # a 10 ns grid shifted so that the true peak falls anywhere between samples;
    # the lowest sample alone would be up to 5 ns and 0.04% off
    tau, order, amplitude = 125e-9, 4, 0.24
    time = np.concatenate((np.arange(0, T0, 1e-9), np.arange(T0, 9e-6, 10e-9) + offset))
    result = waveform.analyse(time, shaped_pulse(time, T0, amplitude, tau, order), T0)
    assert result.peak_time == pytest.approx(T0 + order * tau, abs=0.2e-9)
    assert result.amplitude == pytest.approx(amplitude, rel=1e-5)


def test_corner_is_its_own_peak():
    # two straight edges meet off the grid: the parabola of a corner would lie
    # 0.2% of the depth below it, so the corner's lowest sample stands
    time = np.arange(0, 9e-6, 10e-9)
    value = np.interp(time, [0, T0, T0 + 503e-9, T0 + 1503e-9, 9e-6], [1.3, 1.3, 1.06, 1.3, 1.3])
    result = waveform.analyse(time, value, T0)
    lowest = int(np.argmin(value))
    assert result.peak_time == time[lowest]
    assert result.amplitude == pytest.approx(1.3 - value[lowest], rel=1e-12)


def test_leading_edge_not_trailing_edge():
    # 500 ns down, 100 ns back: the trailing edge would give 99 ns
    time, value = pwl(corners((500e-9, -0.24), (600e-9, 0.0)))
    result = waveform.analyse(time, value, T0)
    assert result.peaking_time == pytest.approx(495e-9, abs=1e-12)
    assert result.amplitude <= 0.24


def test_fast_leading_edge():
    time, value = pwl(corners((100e-9, -0.24), (600e-9, 0.0)))
    assert waveform.analyse(time, value, T0).peaking_time == pytest.approx(99e-9, abs=1e-12)


def test_tail_and_undershoot():
    points = corners((500e-9, -0.48), (1.5e-6, 0.0024), (5e-6, 0.001), (6e-6, 0.0))
    time, value = pwl(points)
    time = np.union1d(time, [T0 + 500e-9, T0 + 1.5e-6])
    value = np.interp(time, *zip(*points))
    result = waveform.analyse(time, value, T0)
    assert waveform.tail(result, 5e-6) == pytest.approx(0.001 / 0.48, rel=1e-9)
    assert waveform.undershoot(result) == pytest.approx(0.0024 / 0.48, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.0012, 0.0024), (0.0024, 0.0012)])
def test_undershoot_takes_the_largest(first, second):
    points = corners((500e-9, -0.48), (1.5e-6, first), (2.5e-6, 0.0), (3.5e-6, second), (4.5e-6, 0.0))
    time = np.union1d(np.arange(0, 9e-6, 5e-9), [T0 + t for t, _ in points[1:-1]])
    value = np.interp(time, *zip(*points))
    assert waveform.undershoot(waveform.analyse(time, value, T0)) == pytest.approx(0.005, rel=1e-9)


def test_no_undershoot_is_zero():
    time = np.arange(0, 9e-6, 2e-9)
    assert waveform.undershoot(waveform.analyse(time, shaped_pulse(time, T0, 0.48, 125e-9), T0)) == 0.0


def test_tail_sign_is_absolute():
    points_above = corners((500e-9, -0.48), (1.5e-6, 0.0), (5e-6, 0.0024))
    points_below = corners((500e-9, -0.48), (1.5e-6, 0.0), (5e-6, -0.0024))
    for points in (points_above, points_below):
        time = np.union1d(np.arange(0, 9e-6, 5e-9), [T0 + 5e-6])
        value = np.interp(time, *zip(*points))
        assert waveform.tail(waveform.analyse(time, value, T0), 5e-6) == pytest.approx(0.005, rel=1e-9)


# ------------------------------------------------------------------------------
# Waveforms that must be refused
# ------------------------------------------------------------------------------


def test_positive_pulse_fails():
    time = np.arange(0, 9e-6, 2e-9)
    with pytest.raises(MeasureError, match="negative-going"):
        waveform.analyse(time, shaped_pulse(time, T0, -0.24, 125e-9), T0)


def test_positive_pulse_with_undershoot_fails():
    time, value = pwl(corners((500e-9, 0.24), (1.5e-6, -0.0024), (3e-6, 0.0)))
    with pytest.raises(MeasureError, match="negative-going"):
        waveform.analyse(time, value, T0)


def test_drifting_baseline_fails():
    time = np.arange(0, 9e-6, 2e-9)
    value = shaped_pulse(time, T0, 0.24, 125e-9) + 2e-3 * time / 1e-6
    with pytest.raises(MeasureError, match="not settled"):
        waveform.analyse(time, value, T0)


def test_drift_under_the_limit_passes():
    time = np.arange(0, 9e-6, 2e-9)
    value = shaped_pulse(time, T0, 0.24, 125e-9) + 0.4e-3 * time / 1e-6
    assert waveform.analyse(time, value, T0).drift == pytest.approx(0.2e-3, rel=1e-6)


def test_record_starting_late_fails():
    time = np.arange(1.8e-6, 9e-6, 2e-9)
    with pytest.raises(MeasureError, match="baseline window"):
        waveform.analyse(time, shaped_pulse(time, T0, 0.24, 125e-9), T0)


def test_record_ending_at_the_peak_fails():
    time = np.arange(0, 2.45e-6, 2e-9)
    with pytest.raises(MeasureError, match="ends before"):
        waveform.analyse(time, shaped_pulse(time, T0, 0.24, 125e-9), T0)


def test_no_leading_crossing_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="no crossing"):
        waveform.leading_crossing(time, np.array([0.5, 0.4, 0.3, 0.9]), 1.0, 2)


def test_tail_beyond_the_record_fails():
    time = np.arange(0, 6e-6, 2e-9)
    result = waveform.analyse(time, shaped_pulse(time, T0, 0.24, 125e-9), T0)
    with pytest.raises(MeasureError, match="does not reach"):
        waveform.tail(result, 5e-6)


# ------------------------------------------------------------------------------
# Whole measurement from the run folder
# ------------------------------------------------------------------------------


def write_run(folder, stop=13e-6, sign=1):
    time = np.arange(0, stop, 2e-9)
    write_pairs(folder / "pulse40.dat", time, shaped_pulse(time, T0, sign * 0.24, 125e-9))
    write_pairs(folder / "pulse80.dat", time, shaped_pulse(time, T0, sign * 0.48, 125e-9))


def test_figures(tmp_path):
    write_run(tmp_path)
    figures = dict(pulse.measure(["--dir", str(tmp_path)]))
    assert list(figures) == ["gain_mv_fc", "peaking_ns", "tail_pct", "tail_10us_pct", "undershoot_pct"]
    assert figures["gain_mv_fc"] == pytest.approx(6.0, rel=1e-4)
    start = brentq(lambda x: x ** 4 * np.exp(-x) - 0.01 * 4 ** 4 * np.exp(-4), 1e-6, 4)
    assert figures["peaking_ns"] == pytest.approx((4 - start) * 125, abs=1.5)
    assert figures["tail_pct"] < 1e-6
    assert figures["tail_10us_pct"] < 1e-6
    assert figures["undershoot_pct"] == 0.0


def test_tails_at_5_us_and_10_us(tmp_path):
    # a slow tail of 2.4 mV at 5 us and 1.2 mV at 10 us after an 80 fC peak of 0.48 V
    for charge, peak in ((40, 0.24), (80, 0.48)):
        points = corners((500e-9, -peak), (1.5e-6, -0.0048 * peak / 0.48), (5e-6, -0.0024 * peak / 0.48),
                         (10e-6, -0.0012 * peak / 0.48), (11e-6, 0.0))
        time = np.unique(np.round(np.union1d(np.arange(0, 13e-6, 5e-9), [t for t, _ in points[1:-1]]), 12))
        write_pairs(tmp_path / f"pulse{charge}.dat", time, np.interp(time, *zip(*points)))
    figures = dict(pulse.measure(["--dir", str(tmp_path)]))
    assert figures["tail_pct"] == pytest.approx(0.5, rel=1e-9)
    assert figures["tail_10us_pct"] == pytest.approx(0.25, rel=1e-9)


def test_run_folder_from_environment(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main_guard("measure.pulse", pulse.measure, []) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("gain_mv_fc = 6")


@pytest.mark.parametrize("damage", ["missing", "short", "positive", "no folder"])
def test_broken_run_prints_nothing(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    write_run(tmp_path, stop=11e-6 if damage == "short" else 13e-6, sign=-1 if damage == "positive" else 1)
    if damage == "missing":
        (tmp_path / "pulse80.dat").unlink()
    argv = [] if damage == "no folder" else ["--dir", str(tmp_path)]
    assert main_guard("measure.pulse", pulse.measure, argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("measure.pulse: ")
