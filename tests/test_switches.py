# ==============================================================================
# test_switches.py  On-resistance share and leakage of the mode switches
# ==============================================================================
import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import CASES, shaped_pulse
from measure import MeasureError, margins, switches, waveform, wrdata

CORE = (CASES / "switches_core.spice").read_text()
TEMPLATE = switches.DECK.read_text()
HEADER = ".param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n"


def core_switches():
    return switches.find_switches(margins.core_devices(CORE))


def by_name(found):
    return {switch.name: switch for switch in found}


def values(found, gds=1e-3, current=1e-12):
    """Device values of every switch device: one conductance and one current for all."""
    return {index: {quantity: (gds if quantity == "gds" else current) for quantity in switches.QUANTITIES}
            for switch in found for index, _ in switch.devices}


# ------------------------------------------------------------------------------
# Switches of the netlist
# ------------------------------------------------------------------------------
def test_gates_grouped_by_their_nets():
    found = by_name(core_switches())
    assert sorted(found) == ["xsw1a", "xsw1b", "xsw2l/xsw2m", "xsw3", "xswxo"]
    assert len(found["xsw2l/xsw2m"].devices) == 4
    assert found["xsw2l/xsw2m"].nets == ("r2c", "s1load")
    assert {name: switch.string for name, switch in found.items()} == {
        "xsw1a": "r1a", "xsw1b": "r1b", "xsw2l/xsw2m": "r2", "xsw3": "r3", "xswxo": None}


def test_drivers_are_no_switches():
    assert not any(device.path[0].startswith("xdrv") for switch in core_switches() for _, device in switch.devices)


@pytest.mark.parametrize("gate, ddf3, tlong, expected", [
    ("ddf3_d", True, False, True),
    ("ddf3_d", False, True, False),
    ("ddf3_b", False, True, True),
    ("ddf3_b", True, False, False),
    ("tlong_d", False, True, True),
    ("tlong_d", True, False, False),
    ("tlong_b", True, False, True),
    ("tlong_b", False, True, False),
])
def test_closed(gate, ddf3, tlong, expected):
    assert switches.closed(gate, ddf3, tlong) is expected


def test_gates_that_are_not_complementary_fail():
    text = CORE.replace("XMp a off b vdd", "XMp a on  b vdd")
    with pytest.raises(MeasureError, match="not complementary|no transmission gate"):
        switches.find_switches(margins.core_devices(text))


def test_switch_on_two_strings_fails():
    text = CORE.replace("Xswxo cxb    out", "Xswxo r2c    r3 ")
    with pytest.raises(MeasureError, match="lies on strings"):
        switches.find_switches(margins.core_devices(text))


def test_string_without_switch_fails():
    text = CORE.replace("Xsw3  r3     v3", "Xsw3  cxb    vss")
    with pytest.raises(MeasureError, match="no switch found on string r3"):
        switches.find_switches(margins.core_devices(text))


def test_core_without_switches_fails():
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith("Xsw"))
    with pytest.raises(MeasureError, match="mode driver"):
        switches.find_switches(margins.core_devices(text))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_of_each_level():
    found = core_switches()
    header = HEADER + ".param mode_ddf3=1.0\n"
    short = switches.deck_text(TEMPLATE, "h.spice", "n.spice", header, found, 0)
    long = switches.deck_text(TEMPLATE, "h.spice", "n.spice", header, found, 1)
    assert ".param switch_tlong = 0" in short and ".param switch_tlong = 1" in long
    # the header's mode_ddf3 replaces the deck's own
    assert ".param mode_ddf3    = 0" not in short
    # one open resistor across each switch on a string
    assert short.count(" 1e12\n") == 4
    assert "Rbypass" in short and "xdut.xchannel.xshaper.xcore.r2c" in short
    # ddf3 high, tlong low: R1b's gate and R3's short carry the signal; R2's pair of units conducts too
    bypass = {line for line in short.splitlines() if line.startswith("alter @rbypass")}
    names = [switch.name for switch in found]
    assert {int(line.split("@rbypass")[1].split("[")[0]) for line in bypass} == {
        names.index("xsw1b"), names.index("xsw2l/xsw2m"), names.index("xsw3")}
    bypass_long = {line for line in long.splitlines() if line.startswith("alter @rbypass")}
    assert {int(line.split("@rbypass")[1].split("[")[0]) for line in bypass_long} == {
        names.index("xsw1b"), names.index("xsw3")}
    assert "wrdata switches_1_full_bypassed.dat v(out)" in long


def test_deck_in_the_default_order():
    found = core_switches()
    short = switches.deck_text(TEMPLATE, "h.spice", "n.spice", HEADER, found, 0)
    bypass = {line for line in short.splitlines() if line.startswith("alter @rbypass")}
    names = [switch.name for switch in found]
    assert {int(line.split("@rbypass")[1].split("[")[0]) for line in bypass} == {
        names.index("xsw1a"), names.index("xsw2l/xsw2m")}


def test_template_without_a_marker_fails():
    with pytest.raises(MeasureError, match="lacks"):
        switches.deck_text(TEMPLATE.replace("* <<full bypass>>\n", ""), "h", "n", HEADER, core_switches(), 0)


def test_header_that_sets_the_run_level_fails():
    with pytest.raises(MeasureError, match="switch_tlong"):
        switches.deck_text(TEMPLATE, "h", "n", HEADER + ".param switch_tlong=1\n", core_switches(), 0)


@pytest.mark.parametrize("header, expected", [
    (HEADER, False), (HEADER + ".param mode_ddf3=1.0\n", True), (HEADER + ".param mode_ddf3=0.0\n", False)])
def test_order_from_the_header(header, expected):
    assert switches.header_order(header) is expected


# ------------------------------------------------------------------------------
# Results of a run
# ------------------------------------------------------------------------------
def run_output(found, level=0, ddf3=1.0, skip=None, garble=None):
    lines = ["Circuit: * core switches"]
    for switch in found:
        for index, _ in switch.devices:
            for quantity in switches.QUANTITIES:
                if (index, quantity) == skip:
                    continue
                value = "nan" if (index, quantity) == garble else "1.5e-3"
                lines.append(f"device {index} {quantity} = {value}")
    lines += [f"ddf3 level = {ddf3:g}", f"tlong level = {float(level):g}",
              "output at rest = 1.2335", "output with test current = 1.2310"]
    return "\n".join(lines) + "\n"


def test_values_of_a_run():
    found = core_switches()
    indices = {index for switch in found for index, _ in switch.devices}
    read, levels, transimpedance = switches.read_values(run_output(found), indices)
    assert read[min(indices)]["gds"] == pytest.approx(1.5e-3)
    assert levels == {"ddf3": 1.0, "tlong": 0.0}
    assert transimpedance == pytest.approx(250e3, rel=1e-6)


def test_missing_device_value_fails():
    found = core_switches()
    indices = {index for switch in found for index, _ in switch.devices}
    with pytest.raises(MeasureError, match="no ibd"):
        switches.read_values(run_output(found, skip=(min(indices), "ibd")), indices)


def test_garbled_device_value_fails():
    found = core_switches()
    indices = {index for switch in found for index, _ in switch.devices}
    with pytest.raises(MeasureError, match="not finite"):
        switches.read_values(run_output(found, garble=(max(indices), "gds")), indices)


def test_run_without_the_test_current_fails():
    found = core_switches()
    indices = {index for switch in found for index, _ in switch.devices}
    text = run_output(found).replace("output with test current = 1.2310\n", "")
    with pytest.raises(MeasureError, match="test current"):
        switches.read_values(text, indices)


@pytest.mark.parametrize("levels, level, message", [
    ({"ddf3": 0.5, "tlong": 0.0}, 0, "neither low nor high"),
    ({"ddf3": 1.0, "tlong": 1.0}, 0, "meant for tlong 0"),
])
def test_mode_of_a_doubtful_run_fails(levels, level, message):
    with pytest.raises(MeasureError, match=message):
        switches.mode_of(levels, level)


# ------------------------------------------------------------------------------
# Shares and peaking times
# ------------------------------------------------------------------------------
def string_pulse(step=2e-9):
    time = np.arange(0, 12e-6, step)
    return time, -(shaped_pulse(time, switches.T0, 0.3, 120e-9, baseline=0.0))


@pytest.mark.parametrize("part", [0.004, 0.008])
def test_share_of_a_resistive_divider(part):
    time, string = string_pulse()
    assert switches.share(time, part * string, string) == pytest.approx(part, rel=1e-9)


def test_share_weights_the_instants_by_the_string_current():
    # a switch that doubles its resistance once the string falls below half its peak
    time, string = string_pulse()
    peak = np.max(string)
    across = np.where(string >= 0.5 * peak, 0.01, 0.02) * string
    value = switches.share(time, across, string)
    window = (time > switches.T0) & (string >= switches.WINDOW * peak)
    weights = string[window] ** 2
    expected = np.trapezoid(np.where(string[window] >= 0.5 * peak, 0.01, 0.02) * weights, time[window]) \
        / np.trapezoid(weights, time[window])
    assert value == pytest.approx(expected, rel=1e-9)
    assert 0.01 < value < 0.02


def test_share_of_a_silent_string_fails():
    time, string = string_pulse()
    with pytest.raises(MeasureError, match="did not reach"):
        switches.share(time, 1e-6 * string, 1e-4 * string)


def order_four_peaking(tau):
    shape = lambda x: x ** 4 * np.exp(-x) / (4 ** 4 * np.exp(-4)) - waveform.START_FRACTION
    return (4 - brentq(shape, 1e-3, 4)) * tau


@pytest.mark.parametrize("tau", [120e-9, 121e-9, 240e-9])
def test_peaking_time_finer_than_the_step(tau):
    time = np.arange(0, 12e-6, 2e-9)
    value = shaped_pulse(time, switches.T0, 0.25, tau)
    assert switches.peaking_time(time, value) == pytest.approx(order_four_peaking(tau), rel=2e-4)


def test_peaking_time_of_a_rising_pulse_fails():
    time = np.arange(0, 12e-6, 2e-9)
    value = 2.6 - shaped_pulse(time, switches.T0, 0.25, 120e-9)
    with pytest.raises(MeasureError, match="not negative-going"):
        switches.peaking_time(time, value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def runs_of(found, peaking, leaks=(1e-12, 1e-12), ddf3=True):
    runs = {}
    for level in switches.TLONG_LEVELS:
        device_values = values(found, current=leaks[level])
        runs[level] = {"values": device_values, "mode": (ddf3, bool(level)), "transimpedance": 500e3,
                       "shares": {"small": {"x": 0.01}, "full": {"x": 0.01}},
                       "peaking": {charge: peaking[level] for charge in switches.CHARGES}}
    return runs


def test_shift_of_the_switches_in_the_ratio():
    found = core_switches()
    peaking = {0: {"drawn": 500.0, "bypassed": 495.0}, 1: {"drawn": 1000.0, "bypassed": 995.0}}
    figures = dict(switches.figures(found, runs_of(found, peaking)))
    assert figures["peaking_ratio_full"] == pytest.approx(2.0)
    assert figures["switch_shift_full_pct"] == pytest.approx(100 * ((1000 / 995) / (500 / 495) - 1), rel=1e-9)
    assert figures["switch_shift_full_pct"] == pytest.approx(-0.5, abs=0.01)
    assert figures["switch_shift_swing_pct"] == pytest.approx(0.0, abs=1e-12)


def test_shift_has_the_sign_of_the_long_mode():
    found = core_switches()
    peaking = {0: {"drawn": 500.0, "bypassed": 500.0}, 1: {"drawn": 1010.0, "bypassed": 1000.0}}
    assert dict(switches.figures(found, runs_of(found, peaking)))["switch_shift_small_pct"] == pytest.approx(1.0)


@pytest.mark.parametrize("leaks", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_worst_leakage_of_both_runs(leaks):
    found = core_switches()
    peaking = {level: {"drawn": 500.0, "bypassed": 500.0} for level in switches.TLONG_LEVELS}
    figures = dict(switches.figures(found, runs_of(found, peaking, leaks)))
    # ddf3 high, tlong low and high alike: xsw1a is open, xsw1b closed, and both touch in
    nets = [switch for switch in found if any(switches.R1_NETS.fullmatch(net) for net in switch.nets)]
    open_devices = sum(len(switch.devices) for switch in nets if not switches.closed(switch.gate, True, False))
    closed_devices = sum(len(switch.devices) for switch in nets) - open_devices
    expected = max(leaks) * (open_devices * 5 + closed_devices * 4)
    assert figures["leak_na"] == pytest.approx(expected * 1e9, rel=1e-9)
    assert figures["leak_baseline_mv"] == pytest.approx(expected * 500e3 * 1e3, rel=1e-9)


def test_closed_gate_channel_current_is_no_leakage():
    found = core_switches()
    gate = by_name(found)["xsw1b"]
    device_values = values(found, current=2e-9)
    assert switches.device_leakage(device_values, gate, True) == pytest.approx(2 * 4 * 2e-9)
    assert switches.device_leakage(device_values, gate, False) == pytest.approx(2 * 5 * 2e-9)


def test_runs_of_different_orders_fail():
    found = core_switches()
    peaking = {level: {"drawn": 500.0, "bypassed": 500.0} for level in switches.TLONG_LEVELS}
    runs = runs_of(found, peaking)
    runs[1]["mode"] = (False, True)
    with pytest.raises(MeasureError, match="different orders"):
        switches.figures(found, runs)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switches.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def bench(tmp_path, monkeypatch, ddf3=0.0):
    """A run folder under signoff's names, with ngspice replaced by a canned output."""
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(CORE)
    for name, path in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                       ("SIGNOFF_NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(name, str(path))
    found = core_switches()
    monkeypatch.setattr(switches, "simulate", lambda folder, level: run_output(found, level, ddf3))


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch)
    assert switches.main() == 1
    assert "switches_0_small.dat is missing" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch)
    (tmp_path / "switches_0_small.dat").write_text("time v(out)\n0 1.2 \n1e-9 garbage\n")
    assert switches.main() == 1
    assert "switches_0_small.dat" in capsys.readouterr().err


def test_run_in_the_other_order_than_its_deck_fails(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, ddf3=1.0)
    assert switches.main() == 1
    assert "not the order of its deck" in capsys.readouterr().err
