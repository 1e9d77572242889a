# ==============================================================================
# test_modes.py  Mode-change settling and peaking ratio
# ==============================================================================
import numpy as np
import pytest

from conftest import shaped_pulse, write_pairs
from measure import MeasureError, main_guard, modes, waveform

VDD = 1.8
RISE, FALL = 30e-6, 80e-6


def record(tau_default=120e-9, tau_ddf3=125e-9, kick_rise=20e-3, kick_fall=-8e-3,
           settle_rise=1e-6, settle_fall=2e-6, step=2e-9):
    """Three 0.24 V pulses of order 4 and two exponential kicks at the mode edges."""
    time = np.arange(0, 125e-6, step)
    output = np.full_like(time, 1.3)
    for t0, tau in zip(modes.PULSES, (tau_default, tau_ddf3, tau_default)):
        output += shaped_pulse(time, t0, 0.24, tau, baseline=0.0)
    for edge, kick, settle in ((RISE, kick_rise, settle_rise), (FALL, kick_fall, settle_fall)):
        # the kick decays to 1 mV exactly at edge + settle; a smaller one decays with settle
        tau = settle / np.log(abs(kick) / 1e-3) if abs(kick) > 1e-3 else settle
        output += np.where(time >= edge, kick * np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)
    pin = np.where((time >= RISE) & (time < FALL), VDD, 0.0)
    return time, output, pin


def run(tmp_path, *vectors):
    write_pairs(tmp_path / "modes.dat", *vectors)
    return dict(modes.measure(["--dir", str(tmp_path)]))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_settling_times_of_both_edges(tmp_path):
    figures = run(tmp_path, *record(settle_rise=1e-6, settle_fall=2.5e-6))
    assert figures["settle_rise_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["settle_fall_us"] == pytest.approx(2.5, abs=0.01)


def test_settling_times_in_the_other_order(tmp_path):
    figures = run(tmp_path, *record(settle_rise=3e-6, settle_fall=0.5e-6))
    assert figures["settle_rise_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_fall_us"] == pytest.approx(0.5, abs=0.01)


def test_peaking_ratio_follows_the_time_constants(tmp_path):
    figures = run(tmp_path, *record(tau_default=120e-9, tau_ddf3=132e-9))
    assert figures["peaking_ratio"] == pytest.approx(1.1, rel=2e-3)
    assert figures["peaking_ddf3_ns"] / figures["peaking_default_ns"] == pytest.approx(1.1, rel=2e-3)


def test_peaking_ratio_below_one(tmp_path):
    figures = run(tmp_path, *record(tau_default=120e-9, tau_ddf3=60e-9))
    assert figures["peaking_ratio"] == pytest.approx(0.5, rel=2e-3)


def test_a_kick_under_one_millivolt_settles_at_once(tmp_path):
    figures = run(tmp_path, *record(kick_rise=0.9e-3, settle_rise=1e-6))
    assert figures["settle_rise_us"] == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------------
def test_no_mode_step_fails(tmp_path):
    time, output, _ = record()
    with pytest.raises(MeasureError, match="never rises"):
        run(tmp_path, time, output, np.zeros_like(time))


def test_step_after_the_pulse_fails(tmp_path):
    time, output, pin = record()
    late = np.where((time >= 65e-6) & (time < FALL), VDD, 0.0)
    with pytest.raises(MeasureError, match="expected one rise"):
        run(tmp_path, time, output, late)


def test_output_not_settled_before_the_next_pulse_fails(tmp_path):
    time, output, pin = record(kick_rise=0.3, settle_rise=200e-6)
    with pytest.raises(MeasureError):
        run(tmp_path, time, output, pin)


def test_missing_record_fails(tmp_path, capsys):
    assert main_guard("measure.modes", modes.measure, ["--dir", str(tmp_path)]) == 1
    assert "modes.dat" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "modes.dat").write_text("0 1.3 0 0\n1e-6 1.3 1e-6 garbage\n")
    assert main_guard("measure.modes", modes.measure, ["--dir", str(tmp_path)]) == 1
