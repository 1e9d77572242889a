# ==============================================================================
# test_modes.py  Mode-change settling and peaking ratio
# ==============================================================================
import numpy as np
import pytest

from scipy.optimize import brentq

from conftest import shaped_pulse, write_pairs
from measure import MeasureError, main_guard, modes, waveform

VDD = 1.8
RISE, FALL = 15e-6, 35e-6


def record(tau_default=120e-9, tau_ddf3=125e-9, kick_rise=20e-3, kick_fall=-8e-3,
           settle_rise=1e-6, settle_fall=2e-6, step=2e-9, stepped="ddf3", held=0.0):
    """Three 0.24 V pulses of order 4 and two exponential kicks at the mode edges.

    One input steps between the pulses and the other holds the level given.
    """
    time = np.arange(0, 55e-6, step)
    output = np.full_like(time, 1.3)
    for t0, tau in zip(modes.PULSES, (tau_default, tau_ddf3, tau_default)):
        output += shaped_pulse(time, t0, 0.24, tau, baseline=0.0)
    for edge, kick, settle in ((RISE, kick_rise, settle_rise), (FALL, kick_fall, settle_fall)):
        # the kick decays to 1 mV exactly at edge + settle; a smaller one decays with settle
        tau = settle / np.log(abs(kick) / 1e-3) if abs(kick) > 1e-3 else settle
        output += np.where(time >= edge, kick * np.exp(-np.clip(time - edge, 0, None) / tau), 0.0)
    pin = np.where((time >= RISE) & (time < FALL), VDD, 0.0)
    other = np.full_like(time, held)
    pins = (pin, other) if stepped == "ddf3" else (other, pin)
    return time, output, *pins


def write_record(path, time, *vectors, names=("time", "v(out)", "v(ddf3)", "v(tlong)")):
    """One scale column and a header, as the bench writes with wr_singlescale and wr_vecnames."""
    lines = [" ".join(names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack((time, *vectors))]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, *vectors):
    write_record(tmp_path / "modes.dat", *vectors)
    return dict(modes.measure(["--dir", str(tmp_path)]))


def order_four_peaking(tau):
    """Peak less the 1% crossing of shaped_pulse, from its own shape."""
    shape = lambda x: x ** 4 * np.exp(-x) / (4 ** 4 * np.exp(-4)) - waveform.START_FRACTION
    return (4 - brentq(shape, 1e-3, 4)) * tau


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
    assert figures["peaking_stepped_ns"] / figures["peaking_base_ns"] == pytest.approx(1.1, rel=2e-3)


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
    time, output, _, tlong = record()
    with pytest.raises(MeasureError, match="never rises"):
        run(tmp_path, time, output, np.zeros_like(time), tlong)


def test_no_step_with_one_input_held_high_fails(tmp_path):
    time, output, _, _ = record()
    with pytest.raises(MeasureError, match="both inputs hold"):
        run(tmp_path, time, output, np.full_like(time, VDD), np.zeros_like(time))


def test_both_inputs_stepping_fails(tmp_path):
    time, output, ddf3, _ = record()
    with pytest.raises(MeasureError, match="both mode inputs step"):
        run(tmp_path, time, output, ddf3, ddf3)


def test_step_after_the_pulse_fails(tmp_path):
    time, output, pin, tlong = record()
    late = np.where((time >= 30e-6) & (time < FALL), VDD, 0.0)
    with pytest.raises(MeasureError, match="expected ddf3 to rise once"):
        run(tmp_path, time, output, late, tlong)


def test_output_not_settled_before_the_next_pulse_fails(tmp_path):
    time, output, pin, tlong = record(kick_rise=0.3, settle_rise=200e-6)
    with pytest.raises(MeasureError):
        run(tmp_path, time, output, pin, tlong)


def test_missing_record_fails(tmp_path, capsys):
    assert main_guard("measure.modes", modes.measure, ["--dir", str(tmp_path)]) == 1
    assert "modes.dat" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "modes.dat").write_text("time v(out) v(ddf3) v(tlong)\n0 1.3 0 0\n1e-6 1.3 garbage 0\n")
    assert main_guard("measure.modes", modes.measure, ["--dir", str(tmp_path)]) == 1


def test_record_without_the_tlong_input_fails(tmp_path, capsys):
    time, output, ddf3, _ = record()
    write_pairs(tmp_path / "modes.dat", time, output, ddf3)
    assert main_guard("measure.modes", modes.measure, ["--dir", str(tmp_path)]) == 1
    assert "no header line" in capsys.readouterr().err


def test_inputs_under_other_names_fail(tmp_path, capsys):
    write_record(tmp_path / "modes.dat", *record(), names=("time", "v(out)", "v(ddf3)", "v(tl)"))
    assert main_guard("measure.modes", modes.measure, ["--dir", str(tmp_path)]) == 1
    assert "v(tlong)" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Second peaking time
# ------------------------------------------------------------------------------
def test_tlong_step_gives_twice_the_peaking_time(tmp_path):
    figures = run(tmp_path, *record(tau_default=120e-9, tau_ddf3=240e-9, stepped="tlong"))
    assert figures["peaking_ratio"] == pytest.approx(2.0, rel=2e-3)
    assert figures["peaking_base_ns"] == pytest.approx(order_four_peaking(120.0), rel=2e-3)
    assert figures["peaking_stepped_ns"] == pytest.approx(order_four_peaking(240.0), rel=2e-3)


@pytest.mark.parametrize("held", [0.0, VDD])
def test_tlong_step_with_ddf3_held(tmp_path, held):
    figures = run(tmp_path, *record(tau_default=120e-9, tau_ddf3=246e-9, stepped="tlong", held=held,
                                    settle_rise=1.5e-6, settle_fall=2.5e-6))
    assert figures["peaking_ratio"] == pytest.approx(2.05, rel=2e-3)
    assert figures["settle_rise_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["settle_fall_us"] == pytest.approx(2.5, abs=0.01)


def test_tlong_step_after_the_pulse_fails(tmp_path):
    time, output, ddf3, _ = record()
    late = np.where((time >= 30e-6) & (time < FALL), VDD, 0.0)
    with pytest.raises(MeasureError, match="expected tlong to rise once"):
        run(tmp_path, time, output, np.zeros_like(time), late)
