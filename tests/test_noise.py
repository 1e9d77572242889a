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
RC_BLOCKS = {"csa": 58, "pz": 10, "shaper": 27, "bias": 4, "supply": 1}
RC_ELEMENTS = {"m1": 10, "rf": 28, "sink": 20, "core": 24, "vref_filter": 3}
RC_CORE_PARTS = {"stage1": 5, "av2": 2, "r1": 6, "r2": 4, "rfb_rg": 3, "output_pole": 2, "av3": 1,
                 "switches": 0.5, "cx_path": 0.5}
RC_ADDED = {"av3": 1, "switches": 0.5, "cx_path": 0.5}

# Renumbered names for the core devices of that case, as after extraction
RENUMBERED = {".xcore.xstage1.": ".xcore.x0.", ".xcore.xav2.": ".xcore.x1.", ".xcore.xr1a1.": ".xcore.x2.",
              ".xcore.xr1b1.": ".xcore.x3.", ".xcore.xr2.": ".xcore.x4.", ".xcore.xrfb.": ".xcore.x5.",
              ".xcore.xrg.": ".xcore.x6.", ".xcore.xr3a.": ".xcore.x7.", ".xcore.xav3.": ".xcore.x8.",
              ".xcore.xsw1a.": ".xcore.x9.", ".xcore.xswxg.": ".xcore.x10."}

# The extracted core's netlist, as far as the parts are found from its nets
EXTRACTED_CORE = """\
.subckt ibas_core in out ddf3 vdd vss
X8 xav3_fold1 in xav3_tailn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
X9 r1a ddf3_b in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X10 cxb ddf3_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X11 ddf3_b ddf3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 in r1 vss sky130_fd_pr__res_high_po_0p69 l=76.76
.ends
"""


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
    "onoise_r.xdut.xchannel.xshaper.xcore.xr1a1.rbody",
    "onoise_r.xdut.xchannel.xshaper.xcore.xr1a1.rbody_thermal",
    "onoise_r.xdut.xchannel.xshaper.xcore.xr1a1.rhead",
    "onoise_r.xdut.xchannel.xshaper.xcore.xr1a1.rhead_1overf",
    "onoise_r.xdut.xchannel.xpz.xrx.rbody",
    "onoise_rsupi",
    "onoise_rsupi_thermal",
]


def test_device_totals_leave_out_generators():
    assert sorted(noise.device_totals(NAMES)) == [
        "m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8",
        "r.xdut.xchannel.xpz.xrx.rbody",
        "r.xdut.xchannel.xshaper.xcore.xr1a1.rbody",
        "r.xdut.xchannel.xshaper.xcore.xr1a1.rhead",
        "rsupi",
    ]


def test_no_device_vectors_fails():
    with pytest.raises(MeasureError, match="per-device"):
        noise.device_totals(["frequency", "inoise_spectrum", "onoise_spectrum"])


@pytest.mark.parametrize("device, expected", [
    ("m.xdut.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8", ("csa", "m1", None)),
    ("m.xdut.xchannel.xcsa.xmsink.msky130_fd_pr__nfet_01v8", ("csa", "sink", None)),
    ("r.xdut.xchannel.xcsa.xrf10.rbody", ("csa", "rf", None)),
    ("m.xdut.xchannel.xcsa.xmsfi.msky130_fd_pr__pfet_01v8", ("csa", "follower", None)),
    ("r.xdut.xchannel.xcsa.xrcn.rbody", ("csa", "csa_filters", None)),
    ("r.xdut.xchannel.xpz.xrpz1.rbody", ("pz", None, None)),
    ("m.xdut.xchannel.xbias.xm3.msky130_fd_pr__nfet_01v8", ("bias", None, None)),
    ("r.xdut.xchannel.xshaper.xcore.xr3a.rbody", ("shaper", "core", "output_pole")),
    ("r.xdut.xchannel.xshaper.xrref2.rbody", ("shaper", "vref_filter", None)),
    ("r.xdut.xshaper.xrref1.rhead", ("shaper", "vref_filter", None)),
])
def test_groups(device, expected):
    assert noise.group(device) == expected


@pytest.mark.parametrize("device, part", [
    ("m.xdut.xchannel.xshaper.xcore.xstage1.xminn.msky130_fd_pr__nfet_01v8_lvt", "stage1"),
    ("r.xdut.xchannel.xshaper.xcore.xstage1.xrbat4.rbody", "stage1"),
    ("m.xdut.xchannel.xshaper.xcore.xav2.xmop.msky130_fd_pr__pfet_01v8_lvt", "av2"),
    ("r.xdut.xchannel.xshaper.xcore.xr1a1.rbody", "r1"),
    ("r.xdut.xchannel.xshaper.xcore.xr1b9.rhead", "r1"),
    ("r.xdut.xchannel.xshaper.xcore.xr1b19.rbody", "r1"),
    ("r.xdut.xchannel.xshaper.xcore.xr2.rbody", "r2"),
    ("r.xdut.xchannel.xshaper.xcore.xr2a.rbody", "r2"),
    ("r.xdut.xchannel.xshaper.xcore.xr2c1.rhead", "r2"),
    ("r.xdut.xchannel.xshaper.xcore.xr3d.rbody", "output_pole"),
    ("r.xdut.xchannel.xshaper.xcore.xrfb.rbody", "rfb_rg"),
    ("r.xdut.xchannel.xshaper.xcore.xrg.rhead", "rfb_rg"),
    ("m.xdut.xchannel.xshaper.xcore.xsw3.xmn.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("m.xdut.xchannel.xshaper.xcore.xsw1al.xmp.msky130_fd_pr__pfet_01v8_lvt", "switches"),
    ("m.xdut.xchannel.xshaper.xcore.xsw2b1.xmn.msky130_fd_pr__nfet_01v8_lvt", "switches"),
    ("m.xdut.xchannel.xshaper.xcore.xswxo.xmp.msky130_fd_pr__pfet_01v8_lvt", "cx_path"),
    ("m.xdut.xchannel.xshaper.xcore.x17.msky130_fd_pr__nfet_01v8", None),
    ("r.xdut.xchannel.xshaper.xcore.x3.rbody", None),
    ("r.xdut.xchannel.xshaper.xcore.r12", None),
    ("r.xdut.xchannel.xshaper.xcore.xr12.rbody", None),
    ("r.xdut.xchannel.xshaper.xcore.xr4a.rbody", None),
    ("r.xdut.xchannel.xshaper.xcore.xr2e1x.rbody", None),
])
def test_core_parts(device, part):
    assert noise.group(device) == ("shaper", "core", part)


@pytest.mark.parametrize("device", ["rsupi", "rsup", "rsupi2", "r.xsupply.rnoise",
                                    "m.xsupply.xm1.msky130_fd_pr__nfet_01v8"])
def test_supply_devices(device):
    assert noise.group(device) == ("supply", None, None)


@pytest.mark.parametrize("device, message", [
    ("r.xdut.xchannel.xshaper.xrextra.rbody", "no element group"),
    ("r.xdut.xchannel.xshaper.xcorex.rbody", "no element group"),
    ("m.xdut.xchannel.xcsa.xmextra.msky130_fd_pr__nfet_01v8", "no element group"),
    ("r.xdut.rseries", "no block"),
    ("r.xdut.xchannel.rsupi", "no block"),
    ("rdet", "no block"),
    ("rvddi", "no block"),
    ("r.xload.r1", "no block"),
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
    "r.xdut.xchannel.xshaper.xcore.xr1a1.rbody": 0.2,
    "r.xdut.xchannel.xshaper.xcore.xstage1.xm1.m1": 0.05,
    "r.xdut.xchannel.xbias.xr1.rbody": 0.05,
}

# The same channel after extraction, with a supply resistor of the bench
EXTRACTED = {
    "r.xdut.xchannel.xcsa.xrf1.rbody": 0.6,
    "r.xdut.xchannel.xpz.xrpz1.rbody": 0.1,
    "r.xdut.xchannel.xshaper.xcore.x0.rbody": 0.12,
    "m.xdut.xchannel.xshaper.xcore.x7.msky130_fd_pr__nfet_01v8": 0.08,
    "r.xdut.xchannel.xshaper.xcore.x9.rbody": 0.03,
    "r.xdut.xchannel.xshaper.xrref1.rbody": 0.02,
    "r.xdut.xchannel.xbias.xr1.rbody": 0.04,
    "rsupi": 0.01,
}


def contributions(powers):
    return {device: np.sqrt(power) * 1e-6 * SHAPE for device, power in powers.items()}


def total_of(powers):
    return np.sqrt(sum(powers.values())) * 1e-6 * SHAPE


def test_known_shares():
    blocks, elements = noise.shares(FREQUENCY, total_of(DEVICES), contributions(DEVICES))
    assert blocks == pytest.approx({"csa": 60, "pz": 10, "shaper": 25, "bias": 5, "supply": 0,
                                   "mode_inputs": 0}, abs=1e-9)
    assert elements["core"] == pytest.approx(25, abs=1e-9)
    assert elements["r1"] == pytest.approx(20, abs=1e-9)
    assert elements["rf"] == pytest.approx(60, abs=1e-9)
    assert elements["stage1"] == pytest.approx(5, abs=1e-9)
    assert elements["r2"] == 0
    assert elements["output_pole"] == 0


def test_extracted_core_shares():
    blocks, elements = noise.shares(FREQUENCY, total_of(EXTRACTED), contributions(EXTRACTED), {"x7": "av3"})
    assert elements["av3"] == pytest.approx(8, abs=1e-9)
    assert elements["switches"] == 0 and elements["cx_path"] == 0
    assert blocks == pytest.approx({"csa": 60, "pz": 10, "shaper": 25, "bias": 4, "supply": 1,
                                   "mode_inputs": 0}, abs=1e-9)
    assert elements["core"] == pytest.approx(23, abs=1e-9)
    assert elements["vref_filter"] == pytest.approx(2, abs=1e-9)
    assert not {"stage1", "av2", "r1", "r2", "rfb_rg", "output_pole"} & set(elements)


def test_extracted_core_without_its_parts_fails():
    with pytest.raises(MeasureError, match="no netlist gives its parts"):
        noise.shares(FREQUENCY, total_of(EXTRACTED), contributions(EXTRACTED))


def test_parts_found_from_the_nets():
    parts = noise.extracted_parts(EXTRACTED_CORE)
    assert parts == {"x8": "av3", "x9": "switches", "x10": "cx_path"}


@pytest.mark.parametrize("supply", ["rsupi", "rsup", "r.xsupply.rnoise"])
def test_supply_share(supply):
    powers = dict(DEVICES)
    powers["r.xdut.xchannel.xbias.xr1.rbody"] = 0.03
    powers[supply] = 0.02
    blocks, _ = noise.shares(FREQUENCY, total_of(powers), contributions(powers))
    assert blocks["supply"] == pytest.approx(2, abs=1e-9)
    assert blocks["bias"] == pytest.approx(3, abs=1e-9)


@pytest.mark.parametrize("first", ["named", "renumbered"])
def test_mixed_core_fails(first):
    renumbered = {"m.xdut.xchannel.xshaper.xcore.x3.msky130_fd_pr__nfet_01v8": 0.01}
    powers = {**renumbered, **DEVICES} if first == "renumbered" else {**DEVICES, **renumbered}
    with pytest.raises(MeasureError, match="schematic devices .* and renumbered ones"):
        noise.shares(FREQUENCY, total_of(powers), contributions(powers))


def test_mode_input_resistors_are_a_group_of_their_own():
    powers = {**DEVICES, "rddf3": 0.0, "rtlong": 0.01}
    powers["r.xdut.xchannel.xbias.xr1.rbody"] = 0.04
    blocks, _ = noise.shares(FREQUENCY, total_of(powers), contributions(powers))
    assert blocks["mode_inputs"] == pytest.approx(1, abs=1e-9)
    assert blocks["bias"] == pytest.approx(4, abs=1e-9)


def test_unknown_top_level_device_fails():
    powers = {**DEVICES, "rdet": 0.01}
    with pytest.raises(MeasureError, match="rdet lies in no block"):
        noise.shares(FREQUENCY, total_of(powers), contributions(powers))


def test_missing_contribution_fails():
    partial = dict(DEVICES)
    del partial["r.xdut.xchannel.xshaper.xcore.xr1a1.rbody"]
    with pytest.raises(MeasureError, match="add up"):
        noise.shares(FREQUENCY, total_of(DEVICES), contributions(partial))


@pytest.mark.parametrize("bias_power", [None, 0.0])
def test_silent_block_fails(bias_power):
    powers = {device: power for device, power in DEVICES.items() if "xbias" not in device}
    if bias_power is not None:
        powers["r.xdut.xchannel.xbias.xr1.rbody"] = bias_power
    with pytest.raises(MeasureError, match="no noise from block.*bias"):
        noise.shares(FREQUENCY, total_of(powers), contributions(powers))


def test_silent_supply_fails():
    powers = {**DEVICES, "rsupi": 0.0}
    with pytest.raises(MeasureError, match="no noise from block.*supply"):
        noise.shares(FREQUENCY, total_of(powers), contributions(powers))


def test_silent_core_fails():
    powers = {device: power for device, power in EXTRACTED.items() if ".xcore." not in device}
    with pytest.raises(MeasureError, match="no noise from block.*core"):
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


def run_rc(ngspice):
    """The RC case run, with its log where the bench's would be."""
    folder, log = ngspice("noise_rc.sp")
    (folder / "run.log").write_text(log)
    return folder, log


def test_rc_network(ngspice):
    folder, log = run_rc(ngspice)
    figures = dict(noise.measure(["--dir", str(folder)]))

    power = one_pole_power(10e3, 10e-12, 1, 100e6)
    amplitude = 2e-6 * 10e3 * (1 - math.exp(-20e-9 / 100e-9))
    enc = math.sqrt(power) / (amplitude * ELECTRON_CHARGE / 40e-15)
    assert figures["noise_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=2e-3)
    assert figures["enc_e"] == pytest.approx(enc, rel=5e-3)
    assert figures["dr"] == pytest.approx(80e-15 / (enc * ELECTRON_CHARGE), rel=5e-3)
    assert figures["shaper_share_pct"] == figures["share_shaper_pct"]
    for label, share in {**RC_BLOCKS, **RC_ELEMENTS, **RC_CORE_PARTS}.items():
        assert figures[f"share_{label}_pct"] == pytest.approx(share, abs=0.01), label
    for label, share in RC_ADDED.items():
        assert figures[f"{label}_share_pct"] == pytest.approx(share, abs=0.01), label
    assert figures["added_share_pct"] == pytest.approx(2, abs=0.01)

    # the vddi source carries half a percent of the power, at 10 nV/sqrt(Hz)
    assert figures["enc_vddi_e"] == pytest.approx(enc * math.sqrt(0.005), rel=5e-3)
    assert figures["enc_per_nv_vddi"] == pytest.approx(enc * math.sqrt(0.005) / 10, rel=5e-3)

    # ngspice's own integral of the same spectrum
    ngspice_total = float(log.split("onoise_total = ")[1].split()[0])
    assert figures["noise_uv"] == pytest.approx(ngspice_total * 1e6, rel=2e-3)


@pytest.mark.parametrize("damage", ["no noise file", "no pulse file", "positive pulse", "spectrum only"])
def test_broken_run_prints_nothing(ngspice, capsys, damage):
    folder, _ = run_rc(ngspice)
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


def rename_core(folder, renames):
    path = folder / "noise.dat"
    header, rest = path.read_text().split("\n", 1)
    for old, new in renames.items():
        assert old in header, old
        header = header.replace(old, new)
    path.write_text(header + "\n" + rest)


def test_rc_network_extracted_core(ngspice, capsys):
    folder, _ = run_rc(ngspice)
    rename_core(folder, RENUMBERED)
    (folder / "cells.spice").write_text(EXTRACTED_CORE)
    assert main_guard("measure.noise", noise.measure, ["--dir", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    for label, share in {**RC_BLOCKS, **RC_ELEMENTS}.items():
        assert float(printed[f"share_{label}_pct"]) == pytest.approx(share, abs=0.01), label
    assert float(printed["shaper_share_pct"]) == pytest.approx(27, abs=0.01)
    assert not {f"share_{label}_pct" for label in RC_CORE_PARTS if label not in RC_ADDED} & set(printed)
    for label, share in RC_ADDED.items():
        assert float(printed[f"{label}_share_pct"]) == pytest.approx(share, abs=0.01), label


@pytest.mark.parametrize("damage", ["no netlist", "no av3 net", "no run log", "two densities"])
def test_rc_network_extracted_core_without_its_parts_fails(ngspice, capsys, damage):
    folder, log = run_rc(ngspice)
    rename_core(folder, RENUMBERED)
    if damage != "no netlist":
        (folder / "cells.spice").write_text(EXTRACTED_CORE.replace("xav3_", "xav2_") if damage == "no av3 net"
                                            else EXTRACTED_CORE)
    if damage == "no run log":
        (folder / "run.log").unlink()
    elif damage == "two densities":
        (folder / "run.log").write_text(log + "vddi_noise_nv = 2\n")
    assert main_guard("measure.noise", noise.measure, ["--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_rc_network_mixed_core_prints_nothing(ngspice, capsys):
    folder, _ = run_rc(ngspice)
    rename_core(folder, {".xcore.xstage1.": ".xcore.x0."})
    assert main_guard("measure.noise", noise.measure, ["--dir", str(folder)]) == 1
    assert capsys.readouterr().out == ""
