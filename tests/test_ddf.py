# ==============================================================================
# test_ddf.py  Double- and triple-pole fits of the DDF core
# ==============================================================================
import numpy as np
import pytest

from measure import MeasureError, ddf, main_guard

FREQUENCY = np.logspace(3, 7, 81)


def response(tau_a, tau_b, gain=236e3, extra=15e-9):
    s = 2j * np.pi * FREQUENCY
    return -gain / ((1 + s * tau_a) * (1 + s * tau_b) * (1 + s * extra))


def triple(tau_a, tau_b, tau_c, gain=340e3):
    s = 2j * np.pi * FREQUENCY
    return -gain / ((1 + s * tau_a) * (1 + s * tau_b) * (1 + s * tau_c))


def spreads(tau_a, tau_b, tau_c):
    """(b1^2/(3*b2), b2^2/(3*b1*b3)) from the three time constants."""
    b1 = tau_a + tau_b + tau_c
    b2 = tau_a * tau_b + tau_a * tau_c + tau_b * tau_c
    b3 = tau_a * tau_b * tau_c
    return b1 * b1 / (3 * b2), b2 * b2 / (3 * b1 * b3)


def write_mode(folder, level, vdd=1.8, text=None):
    """mode.dat as wrdata leaves it after op, the plot's first vector as scale."""
    if text is None:
        text = (" xdut.av          v(ddf3)     v(vdd)\n"
                f" {1.23:.10e} {level:.10e} {vdd:.10e}\n")
    (folder / "mode.dat").write_text(text)


def write_run(folder, output, delay, channel, level=0.0):
    rows = [[f] + [part for value in (o, d, c) for part in (value.real, value.imag)]
            for f, o, d, c in zip(FREQUENCY, output, delay, channel)]
    header = "frequency v(out) v(out) v(v2) v(v2) v(ch) v(ch)"
    text = header + "\n" + "\n".join(" ".join(f"{value: .10e}" for value in row) for row in rows) + "\n"
    (folder / "ddf.dat").write_text(text)
    write_mode(folder, level)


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
    tau, gain = ddf.one_pole(FREQUENCY, 1 / (1 + s * 215e-9))
    assert tau == pytest.approx(215e-9, rel=1e-6)
    assert gain == pytest.approx(1.0, rel=1e-6)


def test_one_pole_behind_a_follower_below_one():
    s = 2j * np.pi * FREQUENCY
    tau, gain = ddf.one_pole(FREQUENCY, 0.98 / (1 + s * 215e-9))
    assert tau == pytest.approx(215e-9, rel=1e-6)
    assert gain == pytest.approx(0.98, rel=1e-6)


@pytest.mark.parametrize("gain", [0.9, 1.05, -1.0])
def test_output_stage_far_from_a_follower_refused(gain):
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(MeasureError, match="low frequency"):
        ddf.one_pole(FREQUENCY, gain / (1 + s * 215e-9))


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
    write_mode(tmp_path, 0.0)
    with pytest.raises(MeasureError, match="ddf.dat is missing"):
        ddf.measure(["--dir", str(tmp_path)])


# ------------------------------------------------------------------------------
# Third order: known poles
# ------------------------------------------------------------------------------


def test_three_coincident_poles():
    gain, b1, b2, b3, _, worst = ddf.fit_third_order(FREQUENCY, triple(250e-9, 250e-9, 250e-9))
    assert gain == pytest.approx(340e3, rel=1e-6)
    assert np.cbrt(b3) == pytest.approx(250e-9, rel=1e-6)
    assert b1 * b1 / (3 * b2) == pytest.approx(1.0, abs=1e-6)
    assert b2 * b2 / (3 * b1 * b3) == pytest.approx(1.0, abs=1e-6)
    assert worst < 1e-6


def test_three_coincident_poles_behind_a_delay():
    s = 2j * np.pi * FREQUENCY
    gain, b1, b2, b3, extra, worst = ddf.fit_third_order(FREQUENCY, triple(250e-9, 250e-9, 250e-9) / (1 + s * 40e-9))
    assert gain == pytest.approx(340e3, rel=1e-6)
    assert extra == pytest.approx(40e-9, rel=1e-4)
    assert np.cbrt(b3) == pytest.approx(250e-9, rel=1e-5)
    assert b1 * b1 / (3 * b2) == pytest.approx(1.0, abs=1e-5)
    assert b2 * b2 / (3 * b1 * b3) == pytest.approx(1.0, abs=1e-5)
    assert worst < 1e-5


@pytest.mark.parametrize("taus", [(200e-9, 250e-9, 300e-9), (300e-9, 250e-9, 200e-9)])
def test_split_triple_in_both_orders(taus):
    _, b1, b2, b3, _, _ = ddf.fit_third_order(FREQUENCY, triple(*taus))
    low, high = spreads(*taus)
    assert b1 * b1 / (3 * b2) == pytest.approx(low, rel=1e-6)
    assert b2 * b2 / (3 * b1 * b3) == pytest.approx(high, rel=1e-6)
    assert np.cbrt(b3) == pytest.approx(np.cbrt(200 * 250 * 300) * 1e-9, rel=1e-6)
    # 200/250/300 ns gives 1.0135 and 1.0141, both above one
    assert low == pytest.approx(1.01351, abs=1e-5)
    assert high == pytest.approx(1.01407, abs=1e-5)


def test_complex_pair_and_real_pole_read_below_one():
    s = 2j * np.pi * FREQUENCY
    tau = 250e-9
    shape = -340e3 / ((1 + s * 1.8 * tau + s * s * tau * tau) * (1 + s * tau))
    _, b1, b2, b3, _, _ = ddf.fit_third_order(FREQUENCY, shape)
    # b1 = 2.8 tau, b2 = 2.8 tau^2, b3 = tau^3, so both spreads are 7.84/8.4
    assert b1 * b1 / (3 * b2) == pytest.approx(7.84 / 8.4, rel=1e-6)
    assert b2 * b2 / (3 * b1 * b3) == pytest.approx(7.84 / 8.4, rel=1e-6)


def test_triple_time_constant_and_gain_not_halved():
    gain, _, _, b3, _, _ = ddf.fit_third_order(FREQUENCY, triple(500e-9, 500e-9, 500e-9, gain=680e3))
    assert gain == pytest.approx(680e3, rel=1e-6)
    assert np.cbrt(b3) == pytest.approx(500e-9, rel=1e-6)


def test_octave_split_far_outside_the_window():
    low, high = spreads(125e-9, 250e-9, 500e-9)
    _, b1, b2, b3, _, _ = ddf.fit_third_order(FREQUENCY, triple(125e-9, 250e-9, 500e-9))
    assert b1 * b1 / (3 * b2) == pytest.approx(low, rel=1e-6)
    assert b2 * b2 / (3 * b1 * b3) == pytest.approx(high, rel=1e-6)
    assert low > 1.1 and high > 1.1


# ------------------------------------------------------------------------------
# Third order: refused inputs
# ------------------------------------------------------------------------------


def test_third_order_swapped_sign_refused():
    with pytest.raises(MeasureError, match="wrong sense"):
        ddf.fit_third_order(FREQUENCY, -triple(250e-9, 250e-9, 250e-9))


def test_third_order_short_sweep_refused():
    with pytest.raises(MeasureError, match="sweep runs"):
        ddf.fit_third_order(FREQUENCY[:30], triple(250e-9, 250e-9, 250e-9)[:30])


def test_five_poles_not_taken_for_a_triple_pole():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(MeasureError, match="misses the response"):
        ddf.fit_third_order(FREQUENCY, -340e3 / (1 + s * 250e-9) ** 5)


def test_double_pole_fit_takes_a_triple_as_delay():
    # The default-mode fit holds a third pole of its own, so it cannot tell
    # the modes apart, and the mode must come from mode.dat.
    _, b1, b2, extra, worst = ddf.fit(FREQUENCY, triple(250e-9, 250e-9, 250e-9))
    assert worst < ddf.MAX_RESIDUAL
    assert b1 + extra == pytest.approx(750e-9, rel=1e-4)
    assert b2 + b1 * extra == pytest.approx(3 * 250e-9 ** 2, rel=1e-4)
    assert b2 * extra == pytest.approx(250e-9 ** 3, rel=1e-4)


# ------------------------------------------------------------------------------
# Mode file and whole measurement in ddf3
# ------------------------------------------------------------------------------


def test_whole_measure_third_order(tmp_path):
    s = 2j * np.pi * FREQUENCY
    channel = triple(200e-9, 250e-9, 300e-9)
    output = channel * (1 + s * 200e-9)
    write_run(tmp_path, output, output / 1.359, channel, level=1.8)
    figures = dict(ddf.measure(["--dir", str(tmp_path)]))
    low, high = spreads(200e-9, 250e-9, 300e-9)
    assert figures["av2"] == pytest.approx(1.359, rel=1e-6)
    assert figures["r1_kohm"] == pytest.approx(340, rel=1e-6)
    assert figures["tau_ns"] == pytest.approx(np.cbrt(200 * 250 * 300), rel=1e-6)
    assert figures["spread_low"] == pytest.approx(low, rel=1e-6)
    assert figures["spread_high"] == pytest.approx(high, rel=1e-6)
    assert "coincidence" not in figures


def test_mode_low_keeps_the_double_pole_fit(tmp_path):
    s = 2j * np.pi * FREQUENCY
    output = response(250e-9, 250e-9)
    write_run(tmp_path, output, output / 1.359, output / (1 + s * 215e-9), level=0.02)
    figures = dict(ddf.measure(["--dir", str(tmp_path)]))
    assert figures["coincidence"] == pytest.approx(1.0, abs=1e-4)
    assert "spread_low" not in figures


def test_default_response_read_in_ddf3_as_its_three_slow_poles(tmp_path):
    # the double pole, the output pole and the 15 ns delay: the delay stays
    # out of the spreads, which are those of 250, 250 and 215 ns
    s = 2j * np.pi * FREQUENCY
    output = response(250e-9, 250e-9)
    write_run(tmp_path, output, output / 1.359, output / (1 + s * 215e-9), level=1.8)
    figures = dict(ddf.measure(["--dir", str(tmp_path)]))
    low, high = spreads(250e-9, 250e-9, 215e-9)
    assert figures["spread_low"] == pytest.approx(low, rel=1e-5)
    assert figures["spread_high"] == pytest.approx(high, rel=1e-5)
    assert figures["extra_pole_ns"] == pytest.approx(15, rel=1e-4)


@pytest.mark.parametrize("level, high", [(0.0, False), (0.3, False), (1.5, True), (1.8, True)])
def test_mode_levels(tmp_path, level, high):
    write_mode(tmp_path, level)
    assert ddf.third_order_mode(tmp_path / "mode.dat") is high


@pytest.mark.parametrize("text, message", [
    (None, "neither low nor high"),
    (" xdut.av v(ddf3) v(vdd)\n 1.2300000000e+00 1.8000000000e+00\n", "columns"),
    (" xdut.av v(ddf3) v(vdd)\n 1.2300000000e+00 1.8000000000e+00 1.80000e+00\n", "format"),
    (" xdut.av v(ddf3) v(vdd)\n 1.2300000000e+00 1.80000x0000e+00 1.8000000000e+00\n", "not a finite"),
    (" xdut.av v(xdut.ddf3) v(vdd)\n 1.2300000000e+00 1.8000000000e+00 1.8000000000e+00\n", "no vector"),
    (" 1.2300000000e+00 1.8000000000e+00 1.8000000000e+00\n", "no header"),
    (" xdut.av v(ddf3) v(vdd)\n", "no data rows"),
    (" xdut.av v(ddf3) v(vdd)\n 1.2300000000e+00 1.8000000000e+00 1.8000000000e+00\n"
     " 1.2300000000e+00 1.8000000000e+00 1.8000000000e+00\n", "2 data rows"),
    (" xdut.av v(ddf3) v(vdd)\n 1.2300000000e+00 1.8000000000e+00 0.0000000000e+00\n", "vdd reads"),
    ("", "empty"),
])
def test_garbled_mode_file_fails(tmp_path, text, message):
    if text is None:
        write_mode(tmp_path, 0.9)
    else:
        write_mode(tmp_path, 0.0, text=text)
    with pytest.raises(MeasureError, match=message):
        ddf.third_order_mode(tmp_path / "mode.dat")


def test_missing_mode_file_fails(tmp_path, capsys):
    output = triple(250e-9, 250e-9, 250e-9)
    write_run(tmp_path, output, output / 1.359, output)
    (tmp_path / "mode.dat").unlink()
    assert main_guard("measure.ddf", ddf.measure, ["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
