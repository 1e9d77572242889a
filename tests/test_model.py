# ==============================================================================
# test_model.py  Behavioural model: transfer, ENC, block parameters
# ==============================================================================
import dataclasses
import json
import math

import numpy as np
import pytest
from scipy import signal

from measure import MeasureError
from model import BOLTZMANN, ELECTRON_CHARGE, FEMTO, ModelError
from model import bench, blocks, coefficients, noise, transfer
from model.parameters import ChargeAmplifierNoise, InputNoise, NoiseTable, Parameters, from_mapping, load, save, to_mapping

TAU = 250e-9
AV2 = math.e / 2
R1 = 240e3
CHARGE = 40 * FEMTO


def parameters(**changes):
    """Two coincident DDF poles at TAU (R1C1 = 2 TAU Av2, R2C2 = TAU/2), no other pole to speak of."""
    values = dict(
        charge_gain=24.0,
        charge_gain_tau=0.0,
        r1=R1,
        c1=2 * TAU * AV2 / R1,
        r2c2=TAU / 2,
        av2=AV2,
        output_tau=1e-12,
        buffer_tau=0.0,
        c1_over_c2=1.0,
        temperature=27.0,
        charge_amplifier=ChargeAmplifierNoise(series_white=(3e-9) ** 2, flicker=1e-12, parallel=(40e-15) ** 2,
                                              input_capacitance=2.5e-12),
        amplifiers=NoiseTable(tuple(np.logspace(0, 8, 161)), tuple(np.full(161, 1e-26))),
    )
    values.update(changes)
    return Parameters(**values)


def trapezoid_response(time, charge, gain, tau_a, tau_b):
    """Closed form: the bench's current trapezoid through gain/((1 + s tau_a)(1 + s tau_b))."""
    def ramp(t):
        t = np.clip(t, 0, None)
        if tau_a == tau_b:
            return t - 2 * tau_a + (t + 2 * tau_a) * np.exp(-t / tau_a)
        return t - tau_a - tau_b + (tau_a ** 2 * np.exp(-t / tau_a) - tau_b ** 2 * np.exp(-t / tau_b)) / (tau_a - tau_b)
    edge, width = transfer.PULSE_EDGE, transfer.PULSE_WIDTH
    slope = charge / width / edge
    return slope * gain * (ramp(time) - ramp(time - edge) - ramp(time - width) + ramp(time - width - edge))


# ------------------------------------------------------------------------------
# DDF transfer, equation (20)
# ------------------------------------------------------------------------------
def test_coincident_poles_from_the_design_rule():
    poles = transfer.ddf_poles(parameters())
    assert np.allclose(poles.real, TAU, rtol=1e-4) and np.allclose(poles.imag, 0, atol=TAU * 1e-2)
    assert transfer.coincidence(parameters()) == pytest.approx(1.0, abs=1e-9)


def test_coincident_pulse_against_closed_form():
    model = parameters()
    time, output = transfer.pulse(model, CHARGE)
    expected = trapezoid_response(time - transfer.SETTLE, CHARGE, model.charge_gain * R1, TAU, TAU)
    assert np.max(np.abs(-output - expected)) < 0.001 * np.max(expected)

    # impulse peak Q Ac R1 / (e tau), peak near tau plus half the pulse width
    figures = transfer.figures(model, CHARGE)
    assert figures.amplitude == pytest.approx(CHARGE * 24.0 * R1 / (math.e * TAU), rel=0.005)
    assert figures.peaking_time == pytest.approx(TAU + 10e-9 - 6e-9, rel=0.02)
    assert figures.undershoot == 0


@pytest.mark.parametrize("tau_a, tau_b", [(300e-9, 100e-9), (100e-9, 300e-9)])
def test_split_poles_in_both_orders(tau_a, tau_b):
    # 1 + s (ta + tb) + s^2 ta tb = 1 + s R1C1/Av2 + s^2 R1C1 R2C2/Av2
    r1c1 = (tau_a + tau_b) * AV2
    model = parameters(c1=r1c1 / R1, r2c2=tau_a * tau_b / (tau_a + tau_b))
    assert sorted(transfer.ddf_poles(model).real) == pytest.approx([100e-9, 300e-9], rel=1e-6)
    time, output = transfer.pulse(model, CHARGE)
    expected = trapezoid_response(time - transfer.SETTLE, CHARGE, model.charge_gain * R1, tau_a, tau_b)
    assert np.max(np.abs(-output - expected)) < 0.001 * np.max(expected)


def test_swapped_time_constants_move_the_pulse():
    # R2C2 set to R1C1/Av2 in place of TAU/2 gives a complex pair and another peak
    right = transfer.figures(parameters(), CHARGE)
    swapped = transfer.figures(parameters(r2c2=2 * TAU), CHARGE)
    assert abs(swapped.amplitude / right.amplitude - 1) > 0.05


def test_output_and_charge_amplifier_poles_lower_the_peak():
    three = transfer.figures(parameters(output_tau=TAU), CHARGE)
    # three coincident poles: Q Ac R1 2 e^-2 / tau
    assert three.amplitude == pytest.approx(CHARGE * 24.0 * R1 * 2 * math.exp(-2) / TAU, rel=0.005)
    four = transfer.figures(parameters(output_tau=TAU, charge_gain_tau=TAU), CHARGE)
    assert four.amplitude == pytest.approx(CHARGE * 24.0 * R1 * 4.5 * math.exp(-3) / TAU, rel=0.005)


# ------------------------------------------------------------------------------
# Av2 sign and missing parameters
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("av2", [-AV2, 0.0])
def test_negative_or_zero_av2_refused(av2):
    with pytest.raises(ModelError, match="Av2"):
        parameters(av2=av2)


def test_missing_parameter_named():
    values = to_mapping(parameters())
    del values["r2c2"]
    with pytest.raises(ModelError, match="r2c2"):
        from_mapping(values)
    values = to_mapping(parameters())
    del values["charge_amplifier"]["parallel"]
    with pytest.raises(ModelError, match="parallel"):
        from_mapping(values)


@pytest.mark.parametrize("name, value", [("r1", None), ("c1", -1e-12), ("output_tau", float("nan")), ("r1", "240k")])
def test_bad_parameter_refused(name, value):
    values = to_mapping(parameters())
    values[name] = value
    with pytest.raises(ModelError, match=name):
        from_mapping(values)


def test_parameters_round_trip(tmp_path):
    save(parameters(), tmp_path / "parameters.json")
    assert load(tmp_path / "parameters.json") == parameters()


def test_missing_and_garbled_parameter_files(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load(tmp_path / "parameters.json")
    (tmp_path / "parameters.json").write_text('{"r1": 240e3,')
    with pytest.raises(ModelError, match="not JSON"):
        load(tmp_path / "parameters.json")
    (tmp_path / "parameters.json").write_text(json.dumps([1, 2]))
    with pytest.raises(ModelError, match="mapping"):
        load(tmp_path / "parameters.json")


# ------------------------------------------------------------------------------
# ENC coefficients and equations
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [2, 3, 4])
def test_shape_coefficients_reproduce_table_one(order):
    shape = noise.shape_coefficients(signal.lti([1.0], np.poly1d([TAU, 1.0]) ** order))
    table = coefficients.CLASSICAL[order]
    assert shape.aw == pytest.approx(table.aw, abs=0.01)
    assert shape.ap == pytest.approx(table.ap, abs=0.01)
    assert shape.peaking_time / TAU == pytest.approx(table.epsilon_p, abs=0.01)


def test_coefficient_form_equals_direct_integral():
    model = parameters(output_tau=TAU)
    system = transfer.channel(model)
    shape = noise.shape_coefficients(system)
    frequency = np.logspace(0, 10, 4001)
    _, value = signal.freqresp(system, 2 * np.pi * frequency)
    density = InputNoise(2e-27, 3e-33, 4e-38)
    direct = np.trapezoid(density.density(frequency) * np.abs(value) ** 2, frequency) / shape.peak ** 2
    assert noise.enc_input_noise(density, shape) == pytest.approx(direct, rel=0.01)

    # the charge amplifier terms are the same three, through Ct = Cd + Cin
    amplifier = model.charge_amplifier
    terms = noise.enc_charge_amplifier(amplifier, shape, 5e-12)
    referred = noise.enc_input_noise(amplifier.referred(5e-12), shape)
    assert sum(terms.values()) == pytest.approx(referred, rel=1e-9)


def test_series_noise_grows_with_detector_capacitance():
    model = parameters(output_tau=TAU)
    shape = noise.shape_coefficients(transfer.channel(model))
    small = noise.enc_charge_amplifier(model.charge_amplifier, shape, 5e-12)["series_white"]
    large = noise.enc_charge_amplifier(model.charge_amplifier, shape, 10e-12)["series_white"]
    assert large / small == pytest.approx(((10 + 2.5) / (5 + 2.5)) ** 2, rel=1e-9)


def test_shaper_term_of_equations_two_and_eleven():
    model = parameters(output_tau=TAU, temperature=27.0)
    shape = noise.shape_coefficients(transfer.channel(model))
    first, total = noise.enc_shaper(model, shape)
    epsilon_p = shape.peaking_time / model.r1c1
    expected = shape.ap * epsilon_p * 4 * BOLTZMANN * 300.15 * model.c1 / 24.0 ** 2
    assert first == pytest.approx(expected, rel=1e-9)
    assert total == pytest.approx(expected * (1 + 1.35), rel=1e-9)
    # equation (1) says the same through R1 and the peaking time
    assert first == pytest.approx(shape.ap * 4 * BOLTZMANN * 300.15 / R1 * shape.peaking_time / 24.0 ** 2, rel=1e-9)


def test_dynamic_range_is_full_scale_over_enc():
    figures = noise.figures(parameters(output_tau=TAU))
    assert figures.dynamic_range == pytest.approx(80 * FEMTO / (figures.enc * ELECTRON_CHARGE), rel=1e-9)
    assert 0 < figures.shaper_share < 1


# ------------------------------------------------------------------------------
# Block parameters from known responses
# ------------------------------------------------------------------------------
FREQUENCY = 1e3 * 10 ** (np.arange(81) / 20)
KNOWN = dict(r1=236e3, c1=3.05e-12, r2c2=116e-9, av2=1.362, output_tau=211e-9, buffer_tau=40e-9)


def core_run(r1, c1, r2c2, av2, output_tau, buffer_tau, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    av = -r1 / (1 + s * r1 * c1 / av2 + s * s * r1 * c1 * r2c2 / av2)
    v2 = av / av2
    s1 = v2 * (1 + s * r2c2)
    v3 = av / (1 + s * output_tau)
    out = v3 / (1 + s * buffer_tau)
    return {"out": out, "av": av, "s1": s1, "v2": v2, "shin": np.zeros_like(out), "v3": v3}


def test_core_elements_known_answer():
    found = blocks.core_elements(FREQUENCY, **core_run(**KNOWN))
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_follower_pole_follows_the_output_pole():
    s = 2j * np.pi * FREQUENCY
    plain = transfer.response(parameters(output_tau=TAU), FREQUENCY)
    buffered = transfer.response(parameters(output_tau=TAU, buffer_tau=40e-9), FREQUENCY)
    assert np.allclose(buffered, plain / (1 + s * 40e-9), rtol=1e-9, atol=0)
    with pytest.raises(ModelError, match="buffer_tau"):
        parameters(buffer_tau=-1e-9)


def test_core_with_inverting_av2_is_refused():
    run = core_run(**KNOWN)
    run["v2"] = -run["v2"]
    found = blocks.core_elements(FREQUENCY, **run)
    with pytest.raises(ModelError, match="Av2"):
        parameters(av2=found["av2"])


def test_charge_gain_known_answer():
    test = core_run(**KNOWN)["out"]
    detector = 24.3 / (1 + 2j * np.pi * FREQUENCY * 55e-9) * test
    gain, tau = blocks.charge_gain(FREQUENCY, detector, test)
    assert gain == pytest.approx(24.3, rel=0.01)
    assert tau == pytest.approx(55e-9, rel=0.01)
    with pytest.raises(ModelError, match="sign"):
        blocks.charge_gain(FREQUENCY, -detector, test)


def test_noise_fit_known_answer():
    frequency = np.logspace(0, 8, 161)
    known = InputNoise(1.6e-27, 2e-33, 2.5e-38)
    found = blocks.fit_input_noise(frequency, known.density(frequency))
    assert found.parallel == pytest.approx(known.parallel, rel=0.01)
    assert found.flicker_slope == pytest.approx(known.flicker_slope, rel=0.01)
    assert found.white_slope == pytest.approx(known.white_slope, rel=0.01)


def test_input_capacitance_from_two_detectors():
    amplifier = ChargeAmplifierNoise(series_white=1.2e-17, flicker=1.8e-12, parallel=1.9e-27, input_capacitance=2.4e-12)
    found = blocks.charge_amplifier_noise(amplifier.referred(5e-12), amplifier.referred(10e-12), 5e-12, 10e-12)
    for field in dataclasses.fields(ChargeAmplifierNoise):
        assert getattr(found, field.name) == pytest.approx(getattr(amplifier, field.name), rel=1e-6)
    with pytest.raises(ModelError):
        blocks.charge_amplifier_noise(amplifier.referred(10e-12), amplifier.referred(5e-12), 5e-12, 10e-12)


NETLIST = """\
* ibas_core, extracted by Magic
.subckt ibas_core in s1out s1load avout avload a3out out ddf3 tlong vreff vref vbn vbp vdd vss
X1 avload n1 vss sky130_fd_pr__res_high_po_0p69 l=76.76
X2 n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=76.76
X3 n2 in vss sky130_fd_pr__res_high_po_0p69 l=76.76
X4 s1load v2 vss sky130_fd_pr__res_high_po_0p69 l=76.76
X5 avload avneg vss sky130_fd_pr__res_high_po_0p69 l=76.76
X6 avneg vref vss sky130_fd_pr__res_high_po_0p69 l=211.21
X7 vss vss vss sky130_fd_pr__res_high_po_0p69 l=76.76
X8 in s1load sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X9 in s1load sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X10 v2 vss sky130_fd_pr__cap_mim_m3_1 l=18.9 w=18.9
X13 out n5 vss sky130_fd_pr__res_high_po_0p69 l=76.76
X14 n5 n6 vss sky130_fd_pr__res_high_po_0p69 l=76.76
X15 n6 ddf3_b in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X16 in ddf3_d n6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X11 s1out xstage1_gaten vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
.ends
"""


def test_network_is_r1_path_and_r2():
    assert blocks.network_devices(NETLIST) == {"x1", "x2", "x3", "x4"}
    assert blocks.capacitance_ratio(NETLIST) == pytest.approx(2.0)


@pytest.mark.parametrize("line, message", [
    ("X12 avload in vss sky130_fd_pr__res_high_po_0p69 l=76.76", "2 resistor paths"),
    ("", None),
])
def test_network_refuses_a_second_r1_path_or_a_missing_r2(line, message):
    if message:
        with pytest.raises(ModelError, match=message):
            blocks.network_devices(NETLIST.replace(".ends", line + "\n.ends"))
    else:
        with pytest.raises(ModelError, match="R2"):
            blocks.network_devices(NETLIST.replace("X4 s1load v2", "X4 s1load v3"))


# R1a of the schematic: units in series, then the switch cell into in
SCHEMATIC = """\
.subckt ibas_core in s1out s1load avout avload a3out out ddf3 tlong vreff vref vbn vbp vdd vss
XR1a1 avload r1a1 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XR1a2 r1a1 r1a vss sky130_fd_pr__res_high_po w=0.69 l=76.76
Xsw1a r1a in ddf3_b ddf3_d vdd vss ibas_switch
XR1b1 out r1b vss sky130_fd_pr__res_high_po w=0.69 l=76.76
Xsw1b r1b in ddf3_d ddf3_b vdd vss ibas_switch
XR2 s1load v2 vss sky130_fd_pr__res_high_po w=0.69 l=76.76
XC1a in s1load sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XC2a v2 vss sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
XCx v2 cxb sky130_fd_pr__cap_mim_m3_1 w=18.9 l=18.9
.ends
"""


def test_network_crosses_the_switch_of_the_schematic():
    assert blocks.network_devices(SCHEMATIC) == {"xr1a1", "xr1a2", "xr2"}
    assert blocks.capacitance_ratio(SCHEMATIC) == pytest.approx(0.5)


def test_network_takes_both_r2_segments():
    split = SCHEMATIC.replace("XR2 s1load v2 vss sky130_fd_pr__res_high_po w=0.69 l=76.76\n",
                              "XR2a s1load r2 vss sky130_fd_pr__res_high_po w=0.69 l=62.1\n"
                              "XR2b r2 v2 vss sky130_fd_pr__res_high_po w=0.69 l=9.87\n"
                              "Xsw2 r2 v2 ddf3_d ddf3_b vdd vss ibas_bypass\n")
    assert blocks.network_devices(split) == {"xr1a1", "xr1a2", "xr2a", "xr2b"}


def test_network_skips_a_section_that_a_closed_switch_shorts():
    long = SCHEMATIC.replace("Xsw1a r1a in ddf3_b ddf3_d vdd vss ibas_switch\n",
                             "XR1a3 r1a r1al vss sky130_fd_pr__res_high_po w=0.69 l=76.76\n"
                             "Xsw1al r1a r1al tlong_b tlong_d vdd vss ibas_short\n"
                             "Xsw1a r1al in ddf3_b ddf3_d vdd vss ibas_switch\n")
    assert blocks.network_devices(long) == {"xr1a1", "xr1a2", "xr2"}
    # the same short driven from tlong_d is open in the default mode
    assert blocks.network_devices(long.replace("r1al tlong_b tlong_d", "r1al tlong_d tlong_b")) == \
        {"xr1a1", "xr1a2", "xr1a3", "xr2"}


def test_network_without_a_path_into_in_refused():
    with pytest.raises(ModelError, match="0 resistor paths"):
        blocks.network_devices(SCHEMATIC.replace("Xsw1a r1a in", "Xsw1a r1a s1load"))


def test_netlist_without_core_refused():
    with pytest.raises(ModelError, match="ibas_core"):
        blocks.network_devices(NETLIST.replace("ibas_core", "nokit_core"))


# ------------------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------------------
def write_complex(path, names, frequency, vectors):
    header = " ".join(["frequency"] + [name for name in names for _ in range(2)])
    rows = [" ".join(f"{value: .10e}" for value in [f] + [part for v in row for part in (v.real, v.imag)])
            for f, row in zip(frequency, zip(*vectors))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_garbled_core_run_fails(tmp_path):
    run = core_run(**KNOWN)
    write_complex(tmp_path / "detector.dat", ["v(out)"], FREQUENCY, [24 * run["out"]])
    write_complex(tmp_path / "core.dat", list(bench.CORE.values()), FREQUENCY, [run[key] for key in bench.CORE])
    lines = (tmp_path / "core.dat").read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[3], "nan", 1)
    (tmp_path / "core.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="core.dat:11"):
        bench.read_parameters(tmp_path, NETLIST, 27.0)


def test_missing_noise_run_fails(tmp_path):
    run = core_run(**KNOWN)
    write_complex(tmp_path / "detector.dat", ["v(out)"], FREQUENCY, [24 / (1 + 2j * np.pi * FREQUENCY * 50e-9) * run["out"]])
    write_complex(tmp_path / "core.dat", list(bench.CORE.values()), FREQUENCY, [run[key] for key in bench.CORE])
    with pytest.raises(MeasureError, match="noise_5p.dat is missing"):
        bench.read_parameters(tmp_path, NETLIST, 27.0)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
