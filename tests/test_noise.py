# ==============================================================================
# test_noise.py  ENC, dynamic range and noise shares
# ==============================================================================
import math

import numpy as np
import pytest

from conftest import write_pairs
from measure import ELECTRON_CHARGE, MeasureError, main_guard, noise

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# Conductance share of each resistor in tests/cases/noise_rc.sp, in %
RC_BLOCKS = {"csa": 60, "pz": 10, "shaper": 25, "bias": 5}
RC_ELEMENTS = {"m1": 10, "rf": 30, "sink": 20, "stage1": 5, "av2": 2, "r1": 6, "r2": 4, "rfb_rg": 3, "r3": 2, "vref_filter": 3}


def one_pole_power(resistance, capacitance, low, high):
    """Thermal noise power of R across C, integrated from low to high."""
    corner = 2 * math.pi * resistance * capacitance
    return BOLTZMANN * KELVIN / capacitance * 2 / math.pi * (math.atan(corner * high) - math.atan(corner * low))


# ------------------------------------------------------------------------------
# Integration and naming
# ------------------------------------------------------------------------------


def test_integral_of_one_pole():
    frequency = np.logspace(0, 8, 401)
    density = np.sqrt(4 * BOLTZMANN * KELVIN * 10e3) / np.sqrt(1 + (frequency / 1.59e6) ** 2)
    expected = 4 * BOLTZMANN * KELVIN * 10e3 * 1.59e6 * (math.atan(1e8 / 1.59e6) - math.atan(1 / 1.59e6))
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=2e-3)


NAMES = [
    "frequency", "inoise_spectrum", "onoise_spectrum",
    "onoise.m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8",
    "onoise.m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf",
    "onoise.m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8.id",
    "onoise_r.xdut.xchannel.xshaper.xr1a.rbody",
    "onoise_r.xdut.xchannel.xshaper.xr1a.rbody_thermal",
    "onoise_r.xdut.xchannel.xshaper.xr1a.rhead",
    "onoise_r.xdut.xchannel.xshaper.xr1a.rhead_1overf",
    "onoise_r.xdut.xchannel.xpz.xrx.rbody",
]


def test_device_totals_leave_out_generators():
    assert sorted(noise.device_totals(NAMES)) == [
        "m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8",
        "r.xdut.xchannel.xpz.xrx.rbody",
        "r.xdut.xchannel.xshaper.xr1a.rbody",
        "r.xdut.xchannel.xshaper.xr1a.rhead",
    ]


def test_no_device_vectors_fails():
    with pytest.raises(MeasureError, match="per-device"):
        noise.device_totals(["frequency", "inoise_spectrum", "onoise_spectrum"])


@pytest.mark.parametrize("device, expected", [
    ("m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8", ("csa", "m1")),
    ("m.xdut.xchannel.xcsa.xmsink.msky130_fd_pr__nfet_01v8", ("csa", "sink")),
    ("r.xdut.xchannel.xcsa.xrf10.rbody", ("csa", "rf")),
    ("m.xdut.xchannel.xcsa.xmsfi.msky130_fd_pr__pfet_01v8", ("csa", "follower")),
    ("r.xdut.xchannel.xcsa.xrcn.rbody", ("csa", "csa_filters")),
    ("r.xdut.xchannel.xpz.xrpz1.rbody", ("pz", None)),
    ("m.xdut.xchannel.xbias.xm3.msky130_fd_pr__nfet_01v8", ("bias", None)),
    ("m.xdut.xchannel.xshaper.xstage1.xm1.msky130_fd_pr__nfet_01v8", ("shaper", "stage1")),
    ("m.xdut.xchannel.xshaper.xav2.xm1.msky130_fd_pr__nfet_01v8", ("shaper", "av2")),
    ("r.xdut.xchannel.xshaper.xr1b.rhead", ("shaper", "r1")),
    ("r.xdut.xchannel.xshaper.xr2.rbody", ("shaper", "r2")),
    ("r.xdut.xchannel.xshaper.xrfb.rbody", ("shaper", "rfb_rg")),
    ("r.xdut.xchannel.xshaper.xrg.rbody", ("shaper", "rfb_rg")),
    ("r.xdut.xchannel.xshaper.xr3.rbody", ("shaper", "r3")),
    ("r.xdut.xchannel.xshaper.xrref2.rbody", ("shaper", "vref_filter")),
])
def test_groups(device, expected):
    assert noise.group(device) == expected


@pytest.mark.parametrize("device, message", [
    ("r.xdut.xchannel.xshaper.xrextra.rbody", "no element group"),
    ("m.xdut.xchannel.xcsa.xmextra.msky130_fd_pr__nfet_01v8", "no element group"),
    ("r.xdut.rseries", "no block"),
    ("rdet", "no block"),
])
def test_unknown_devices_fail(device, message):
    with pytest.raises(MeasureError, match=message):
        noise.group(device)


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------
FREQUENCY = np.logspace(0, 8, 401)
SHAPE = 1 / np.sqrt(1 + (FREQUENCY / 1e6) ** 2)
DEVICES = {
    "r.xdut.xchannel.xcsa.xrf1.rbody": 0.6,
    "r.xdut.xchannel.xpz.xrpz1.rbody": 0.1,
    "r.xdut.xchannel.xshaper.xr1a.rbody": 0.2,
    "r.xdut.xchannel.xshaper.xstage1.xm1.m1": 0.05,
    "r.xdut.xchannel.xbias.xr1.rbody": 0.05,
}


def contributions(powers):
    return {device: np.sqrt(power) * 1e-6 * SHAPE for device, power in powers.items()}


def total_of(powers):
    return np.sqrt(sum(powers.values())) * 1e-6 * SHAPE


def test_known_shares():
    blocks, elements = noise.shares(FREQUENCY, total_of(DEVICES), contributions(DEVICES))
    assert blocks == pytest.approx({"csa": 60, "pz": 10, "shaper": 25, "bias": 5}, abs=1e-9)
    assert elements["r1"] == pytest.approx(20, abs=1e-9)
    assert elements["rf"] == pytest.approx(60, abs=1e-9)
    assert elements["stage1"] == pytest.approx(5, abs=1e-9)
    assert elements["r2"] == 0


def test_missing_contribution_fails():
    partial = dict(DEVICES)
    del partial["r.xdut.xchannel.xshaper.xr1a.rbody"]
    with pytest.raises(MeasureError, match="add up"):
        noise.shares(FREQUENCY, total_of(DEVICES), contributions(partial))


@pytest.mark.parametrize("bias_power", [None, 0.0])
def test_silent_block_fails(bias_power):
    powers = {device: power for device, power in DEVICES.items() if "xbias" not in device}
    if bias_power is not None:
        powers["r.xdut.xchannel.xbias.xr1.rbody"] = bias_power
    with pytest.raises(MeasureError, match="no noise from block.*bias"):
        noise.shares(FREQUENCY, total_of(powers), contributions(powers))


@pytest.mark.parametrize("frequency, message", [
    (np.logspace(1, 8, 351), "runs from"),
    (np.logspace(0, 7, 351), "runs from"),
    (np.logspace(0, 8, 41), "fewer than"),
])
def test_band_and_density_checked(frequency, message):
    with pytest.raises(MeasureError, match=message):
        noise.check_band(frequency)


# ------------------------------------------------------------------------------
# Whole measurement on a simulated RC network
# ------------------------------------------------------------------------------


def test_rc_network(ngspice):
    folder, log = ngspice("noise_rc.sp")
    figures = dict(noise.measure(["--dir", str(folder)]))

    power = one_pole_power(10e3, 10e-12, 1, 100e6)
    amplitude = 2e-6 * 10e3 * (1 - math.exp(-20e-9 / 100e-9))
    enc = math.sqrt(power) / (amplitude * ELECTRON_CHARGE / 40e-15)
    assert figures["noise_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=2e-3)
    assert figures["enc_e"] == pytest.approx(enc, rel=5e-3)
    assert figures["dr"] == pytest.approx(80e-15 / (enc * ELECTRON_CHARGE), rel=5e-3)
    assert figures["shaper_share_pct"] == figures["share_shaper_pct"]
    for label, share in {**RC_BLOCKS, **RC_ELEMENTS}.items():
        assert figures[f"share_{label}_pct"] == pytest.approx(share, abs=0.01), label

    # ngspice's own integral of the same spectrum
    ngspice_total = float(log.split("onoise_total = ")[1].split()[0])
    assert figures["noise_uv"] == pytest.approx(ngspice_total * 1e6, rel=2e-3)


@pytest.mark.parametrize("damage", ["no noise file", "no pulse file", "positive pulse", "spectrum only"])
def test_broken_run_prints_nothing(ngspice, capsys, damage):
    folder, _ = ngspice("noise_rc.sp")
    if damage == "no noise file":
        (folder / "noise.dat").unlink()
    elif damage == "no pulse file":
        (folder / "pulse40.dat").unlink()
    elif damage == "positive pulse":
        rows = np.loadtxt(folder / "pulse40.dat", skiprows=1)
        write_pairs(folder / "pulse40.dat", rows[:, 0], -rows[:, 1])
    else:
        lines = (folder / "noise.dat").read_text().split("\n")
        keep = [0, 1] + [index for index, name in enumerate(lines[0].split()) if name == "onoise_spectrum"]
        (folder / "noise.dat").write_text("\n".join(" ".join(line.split()[i] for i in keep) for line in lines if line))
    assert main_guard("measure.noise", noise.measure, ["--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""
