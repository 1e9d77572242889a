# ==============================================================================
# test_startup.py  Bias start-up and ready time
# ==============================================================================
import numpy as np
import pytest

from measure import MeasureError, startup

VDD = 1.8


def ramp_run(ramp, bias_delay, current=10e-6, ready_delay=100e-6, stop=500e-6, step=50e-9):
    """Supply ramp, a bias current that steps on after bias_delay from 90% supply,
    and an output that relaxes exponentially to 1.3 V, reaching 1 mV at ready_delay."""
    time = np.arange(0, stop, step)
    supply = np.clip(time / ramp, 0, 1) * VDD
    t90 = 0.9 * ramp
    bias = np.where(time >= t90 + bias_delay, current, 0.5 * current)
    tau = ready_delay / np.log(300e-3 / 1e-3)
    output = 1.3 - 0.3 * np.exp(-np.clip(time - t90, 0, None) / tau)
    return time, supply, bias, output


def write_run(path, time, *vectors):
    rows = np.column_stack((time,) + vectors)
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_known_settle_and_ready_times():
    result = startup.analyse(*ramp_run(ramp=100e-6, bias_delay=3e-6))
    assert result.current == pytest.approx(10e-6)
    assert result.settle_time == pytest.approx(3e-6, abs=0.1e-6)
    assert result.ready_time == pytest.approx(100e-6, abs=0.5e-6)


def test_bias_settled_before_the_supply_counts_as_zero():
    time, supply, bias, output = ramp_run(ramp=100e-6, bias_delay=0)
    bias = np.full_like(time, 10e-6)
    assert startup.analyse(time, supply, bias, output).settle_time == 0.0


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_worst_of_two_runs_in_either_order(order, tmp_path):
    runs = {
        "early": ramp_run(ramp=1e-6, bias_delay=1e-6, current=12e-6, ready_delay=80e-6),
        "late": ramp_run(ramp=100e-6, bias_delay=6e-6, current=7e-6, ready_delay=150e-6),
    }
    for name, run in zip(startup.RUNS, order):
        write_run(tmp_path / f"startup_{name}.dat", *runs[run])
    figures = dict(startup.measure(["--dir", str(tmp_path)]))
    assert figures["iref_ua"] == pytest.approx(7.0)
    assert figures["settle_us"] == pytest.approx(6.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(150.0, abs=1.0)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
def test_bias_that_never_starts_fails():
    time, supply, bias, output = ramp_run(ramp=100e-6, bias_delay=0)
    with pytest.raises(MeasureError, match="did not start"):
        startup.analyse(time, supply, np.zeros_like(time), output)


def test_output_still_moving_fails():
    with pytest.raises(MeasureError, match="still moves"):
        startup.analyse(*ramp_run(ramp=100e-6, bias_delay=0, ready_delay=2e-3))


def test_supply_that_never_rises_fails():
    time, supply, bias, output = ramp_run(ramp=100e-6, bias_delay=0)
    with pytest.raises(MeasureError, match="supply"):
        startup.analyse(time, np.zeros_like(time), bias, output)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path / "startup_slow.dat", *ramp_run(ramp=100e-6, bias_delay=0))
    with pytest.raises(MeasureError, match="missing"):
        startup.measure(["--dir", str(tmp_path)])


def test_garbled_run_fails(tmp_path):
    for name in startup.RUNS:
        write_run(tmp_path / f"startup_{name}.dat", *ramp_run(ramp=100e-6, bias_delay=0))
    path = tmp_path / "startup_fast.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        startup.measure(["--dir", str(tmp_path)])
