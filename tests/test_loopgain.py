# ==============================================================================
# test_loopgain.py  Phase margin from double-injection data
# ==============================================================================
import cmath
import math
import pathlib

import numpy as np
import pytest

from conftest import run_deck
from measure import MeasureError, loopgain

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "stab_known_loop.sp"


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(dc_gain, first, second):
    """Bisection on |T| = 1, then the phase there."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(two_pole(np.array([low]), dc_gain, first, second)[0]))


# ------------------------------------------------------------------------------
# Combination of the two runs
# ------------------------------------------------------------------------------
def test_combination_returns_a_known_loop():
    frequency = np.logspace(1, 9, 321)
    loop = two_pole(frequency, 1e3, 1e4, 1e7)
    # With Tv = Ti = 2T + 1 the combination gives T back exactly.
    tv = 2 * loop + 1
    current = -1 / (tv + 1)
    drive, load = -tv, np.ones_like(tv)
    assert np.allclose(loopgain.loop_gain(drive, load, current), loop, rtol=1e-9)


def test_zero_probe_reading_fails():
    with pytest.raises(MeasureError):
        loopgain.loop_gain(np.ones(3), np.array([1, 0, 1]), np.ones(3))


# ------------------------------------------------------------------------------
# Margin of a known two-pole loop
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("second", [2e6, 2e7, 2e8])
def test_margin_of_two_pole_loop(second):
    frequency = np.logspace(1, 10, 721)
    loop = two_pole(frequency, 1e3, 1e4, second)
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(exact_margin(1e3, 1e4, second), abs=0.3)


def test_margin_moves_with_a_doubled_gain():
    frequency = np.logspace(1, 10, 721)
    once = loopgain.phase_margin(frequency, two_pole(frequency, 1e3, 1e4, 2e7))
    twice = loopgain.phase_margin(frequency, two_pole(frequency, 2e3, 1e4, 2e7))
    assert once - twice > 10


def crossing_pair(first_margin, second_margin):
    """A loop gain that falls through unity twice, at 1 MHz and 100 MHz."""
    frequency = np.logspace(4, 9, 501)
    decades = np.log10(frequency)
    magnitude = np.interp(decades, [4, 6, 7, 7.5, 8, 9], [2, 0, -0.5, 0.5, 0, -1])
    phase = np.interp(decades, [4, 6, 7.5, 8, 9], [0, first_margin - 180, -90, second_margin - 180, -200])
    return frequency, 10 ** magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(35.0, 70.0), (70.0, 35.0)])
def test_least_of_two_crossings_in_either_order(first, second):
    frequency, loop = crossing_pair(first, second)
    assert loopgain.phase_margin(frequency, loop) == pytest.approx(min(first, second), abs=0.5)


# ------------------------------------------------------------------------------
# Loops that get no margin
# ------------------------------------------------------------------------------
def test_positive_feedback_fails():
    frequency = np.logspace(1, 10, 721)
    with pytest.raises(MeasureError, match="negative feedback"):
        loopgain.phase_margin(frequency, -two_pole(frequency, 1e3, 1e4, 2e7))


def test_phase_that_climbs_a_turn_fails():
    frequency = np.logspace(1, 9, 641)
    magnitude = 1e6 / (frequency / 10)
    phase = np.radians(89 + 150 * np.log10(frequency / 10) / 8)
    with pytest.raises(MeasureError, match="outside -180 to 180"):
        loopgain.phase_margin(frequency, magnitude * np.exp(1j * phase))


def test_gain_below_unity_fails():
    frequency = np.logspace(1, 10, 721)
    with pytest.raises(MeasureError):
        loopgain.phase_margin(frequency, two_pole(frequency, 0.5, 1e4, 2e7))


def test_sweep_that_ends_above_unity_fails():
    frequency = np.logspace(1, 5, 161)
    with pytest.raises(MeasureError, match="never falls through unity"):
        loopgain.phase_margin(frequency, two_pole(frequency, 1e3, 1e4, 2e7))


# ------------------------------------------------------------------------------
# ngspice runs of the known loop
# ------------------------------------------------------------------------------
def run_case(tmp_path, gm="1m", ro="5k"):
    deck = CASE.read_text().replace(".param gm=1m ro=5k", f".param gm={gm} ro={ro}")
    (tmp_path / "case.sp").write_text(deck)
    run_deck(tmp_path / "case.sp", tmp_path)
    return loopgain.measure(["--loop", "csa", "--dir", str(tmp_path)])


def case_margin(gm, ro):
    def loop(frequency):
        s = 2j * math.pi * frequency
        first = 1 / (1 / 100e3 + s * 10e-12)
        load = 1 / (1 / 20e3 + s * 20e-12)
        return gm * first * load / (ro + load) * 0.5

    low, high = 10.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


@pytest.mark.parametrize("ro", ["5k", "50"])
def test_ngspice_known_loop(ro, tmp_path):
    ohms = {"5k": 5e3, "50": 50.0}[ro]
    figures = dict(run_case(tmp_path, ro=ro))
    assert figures["pm_deg"] == pytest.approx(case_margin(1e-3, ohms), abs=0.5)


def test_ngspice_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_case(tmp_path, gm="-1m")


def test_missing_current_run_fails(tmp_path):
    run_case(tmp_path)
    (tmp_path / "csa_i.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        loopgain.measure(["--loop", "csa", "--dir", str(tmp_path)])


def test_garbled_voltage_run_fails(tmp_path):
    run_case(tmp_path)
    path = tmp_path / "csa_v.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][: len(lines[5]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        loopgain.measure(["--loop", "csa", "--dir", str(tmp_path)])
