# ==============================================================================
# test_ddf.py  Double-pole fit of the DDF core
# ==============================================================================
import numpy as np
import pytest

from measure import MeasureError, ddf

FREQUENCY = np.logspace(3, 7, 81)


def response(tau_a, tau_b, gain=236e3, extra=15e-9):
    s = 2j * np.pi * FREQUENCY
    return -gain / ((1 + s * tau_a) * (1 + s * tau_b) * (1 + s * extra))


def write_run(folder, output, delay, channel):
    rows = [[f] + [part for value in (o, d, c) for part in (value.real, value.imag)]
            for f, o, d, c in zip(FREQUENCY, output, delay, channel)]
    header = "frequency v(out) v(out) v(v2) v(v2) v(ch) v(ch)"
    text = header + "\n" + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows) + "\n"
    (folder / "ddf.dat").write_text(text)


# ------------------------------------------------------------------------------
# Known poles
# ------------------------------------------------------------------------------


def test_coincident_poles():
    gain, b1, b2, extra, worst = ddf.fit(FREQUENCY, response(250e-9, 250e-9))
    assert gain == pytest.approx(236e3, rel=1e-4)
    assert b1 * b1 / (4 * b2) == pytest.approx(1.0, abs=1e-4)
    assert np.sqrt(b2) == pytest.approx(250e-9, rel=1e-4)
    assert extra == pytest.approx(15e-9, rel=1e-3)
    assert worst < 1e-6


@pytest.mark.parametrize("tau_a, tau_b", [(400e-9, 150e-9), (150e-9, 400e-9)])
def test_split_poles_in_both_orders(tau_a, tau_b):
    _, b1, b2, _, _ = ddf.fit(FREQUENCY, response(tau_a, tau_b))
    assert b1 * b1 / (4 * b2) == pytest.approx((550 ** 2) / (4 * 400 * 150), rel=1e-4)
    assert np.sqrt(b2) == pytest.approx(np.sqrt(400e-9 * 150e-9), rel=1e-4)


def test_complex_pair_reads_below_one():
    s = 2j * np.pi * FREQUENCY
    tau = 250e-9
    complex_pair = -236e3 / (1 + s * 1.8 * tau + s * s * tau * tau)
    _, b1, b2, _, _ = ddf.fit(FREQUENCY, complex_pair)
    assert b1 * b1 / (4 * b2) == pytest.approx(0.81, rel=1e-4)


def test_time_constant_not_halved():
    _, _, b2, _, _ = ddf.fit(FREQUENCY, response(500e-9, 500e-9))
    assert np.sqrt(b2) == pytest.approx(500e-9, rel=1e-4)


def test_one_pole_of_the_output():
    s = 2j * np.pi * FREQUENCY
    assert ddf.one_pole(FREQUENCY, 1 / (1 + s * 215e-9)) == pytest.approx(215e-9, rel=1e-6)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------


def test_swapped_sign_refused():
    with pytest.raises(MeasureError, match="wrong sense"):
        ddf.fit(FREQUENCY, -response(250e-9, 250e-9))


def test_short_sweep_refused():
    with pytest.raises(MeasureError, match="sweep runs"):
        ddf.fit(FREQUENCY[:30], response(250e-9, 250e-9)[:30])


def test_four_poles_not_taken_for_a_double_pole():
    s = 2j * np.pi * FREQUENCY
    four = -236e3 / (1 + s * 250e-9) ** 4
    with pytest.raises(MeasureError, match="misses the response"):
        ddf.fit(FREQUENCY, four)


def test_whole_measure(tmp_path):
    s = 2j * np.pi * FREQUENCY
    output = response(250e-9, 250e-9)
    write_run(tmp_path, output, output / 1.359, output / (1 + s * 215e-9))
    figures = dict(ddf.measure(["--dir", str(tmp_path)]))
    assert figures["av2"] == pytest.approx(1.359, rel=1e-6)
    assert figures["tau_ns"] == pytest.approx(250, rel=1e-4)
    assert figures["coincidence"] == pytest.approx(1.0, abs=1e-4)
    assert figures["output_tau_ns"] == pytest.approx(215, rel=1e-4)


def test_inverting_av2_refused(tmp_path):
    output = response(250e-9, 250e-9)
    write_run(tmp_path, output, -output / 1.359, output)
    with pytest.raises(MeasureError, match="Av2"):
        ddf.measure(["--dir", str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    output = response(250e-9, 250e-9)
    write_run(tmp_path, output, output / 1.359, output)
    lines = (tmp_path / "ddf.dat").read_text().splitlines()
    lines[20] = lines[20][:40]
    (tmp_path / "ddf.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        ddf.measure(["--dir", str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        ddf.measure(["--dir", str(tmp_path)])
