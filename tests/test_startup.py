# ==============================================================================
# test_startup.py  Bias start-up and ready time
# ==============================================================================
import itertools

import numpy as np
import pytest

from measure import MeasureError, startup

VDD = 1.8


def ramp_run(ramp, bias_delay, current=10e-6, ready_delay=100e-6, stop=500e-6, step=50e-9,
             vdd_delay=0.0, vddi_delay=0.0, offset=2e-3):
    """Two supply ramps, a bias current that steps on after bias_delay from 90% of the
    later supply, an output that relaxes exponentially to 1.3 V from that instant,
    reaching 1 mV at ready_delay, and vref offset below the output's final level."""
    time = np.arange(0, stop, step)
    vdd = np.clip((time - vdd_delay) / ramp, 0, 1) * VDD
    vddi = np.clip((time - vddi_delay) / ramp, 0, 1) * VDD
    t90 = max(vdd_delay, vddi_delay) + 0.9 * ramp
    bias = np.where(time >= t90 + bias_delay, current, 0.5 * current)
    tau = ready_delay / np.log(300e-3 / 1e-3)
    output = 1.3 - 0.3 * np.exp(-np.clip(time - t90, 0, None) / tau)
    reference = np.minimum(vdd, 1.3 - offset)
    return time, vdd, vddi, bias, output, reference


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
    assert result.offset == pytest.approx(2e-3, rel=1e-6)


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_offset_is_the_distance_from_vref_either_way(offset):
    assert startup.analyse(*ramp_run(ramp=1e-6, bias_delay=1e-6, offset=offset)).offset == pytest.approx(5e-3, rel=1e-6)


@pytest.mark.parametrize("delays", [(0.0, 50e-6), (50e-6, 0.0)], ids=["vdd_first", "vddi_first"])
def test_times_count_from_the_later_supply(delays):
    vdd_delay, vddi_delay = delays
    run = ramp_run(ramp=1e-6, bias_delay=4e-6, ready_delay=120e-6, vdd_delay=vdd_delay, vddi_delay=vddi_delay)
    result = startup.analyse(*run)
    assert result.settle_time == pytest.approx(4e-6, abs=0.1e-6)
    assert result.ready_time == pytest.approx(120e-6, abs=0.5e-6)


def test_bias_settled_before_the_supply_counts_as_zero():
    time, vdd, vddi, bias, output, reference = ramp_run(ramp=100e-6, bias_delay=0)
    bias = np.full_like(time, 10e-6)
    assert startup.analyse(time, vdd, vddi, bias, output, reference).settle_time == 0.0


RUN_VALUES = [
    dict(ramp=100e-6, bias_delay=2e-6, current=9e-6, ready_delay=90e-6, offset=1e-3),
    dict(ramp=1e-6, bias_delay=1e-6, current=12e-6, ready_delay=80e-6, offset=-9e-3),
    dict(ramp=1e-6, bias_delay=6e-6, current=11e-6, ready_delay=110e-6, vddi_delay=50e-6, offset=3e-3),
    dict(ramp=1e-6, bias_delay=3e-6, current=7e-6, ready_delay=150e-6, vdd_delay=50e-6, offset=-2e-3),
]


@pytest.mark.parametrize("order", list(itertools.permutations(range(4)))[::5])
def test_worst_of_four_runs_in_any_order(order, tmp_path):
    for name, index in zip(startup.RUNS, order):
        write_run(tmp_path / f"startup_{name}.dat", *ramp_run(**RUN_VALUES[index]))
    figures = dict(startup.measure(["--dir", str(tmp_path)]))
    assert figures["iref_ua"] == pytest.approx(7.0)
    assert figures["settle_us"] == pytest.approx(6.0, abs=0.1)
    assert figures["ready_us"] == pytest.approx(150.0, abs=1.0)
    assert figures["out_offset_mv"] == pytest.approx(9.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------
def test_bias_that_never_starts_fails():
    time, vdd, vddi, bias, output, reference = ramp_run(ramp=100e-6, bias_delay=0)
    with pytest.raises(MeasureError, match="did not start"):
        startup.analyse(time, vdd, vddi, np.zeros_like(time), output, reference)


def test_output_still_moving_fails():
    with pytest.raises(MeasureError, match="still moves"):
        startup.analyse(*ramp_run(ramp=100e-6, bias_delay=0, ready_delay=2e-3))


@pytest.mark.parametrize("dead", ["vdd", "vddi"])
def test_supply_that_never_rises_fails(dead):
    time, vdd, vddi, bias, output, reference = ramp_run(ramp=100e-6, bias_delay=0)
    if dead == "vdd":
        vdd = np.zeros_like(time)
    else:
        vddi = np.zeros_like(time)
    with pytest.raises(MeasureError, match=f"^{dead} never"):
        startup.analyse(time, vdd, vddi, bias, output, reference)


def test_missing_run_fails(tmp_path):
    for name in startup.RUNS[:-1]:
        write_run(tmp_path / f"startup_{name}.dat", *ramp_run(ramp=100e-6, bias_delay=0))
    with pytest.raises(MeasureError, match="missing"):
        startup.measure(["--dir", str(tmp_path)])


def test_run_without_the_quiet_supply_fails(tmp_path):
    for name in startup.RUNS:
        time, vdd, vddi, bias, output, reference = ramp_run(ramp=100e-6, bias_delay=0)
        write_run(tmp_path / f"startup_{name}.dat", time, vdd, bias, output, reference)
    with pytest.raises(MeasureError, match="columns"):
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
