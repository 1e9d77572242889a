# ==============================================================================
# test_margins.py  Core device margins at 80 fC
# ==============================================================================
import os
import pathlib
import re
import subprocess

import pytest

from conftest import CASES, run_deck
from measure import MeasureError, margins

FLAT = (CASES / "margins_flat.spice").read_text()
HIERARCHY = (CASES / "margins_hier.spice").read_text()
FLAT_LOG = (CASES / "margins_flat.log").read_text()

# Kit files of a typical-corner header, as signoff writes it
KIT_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SWITCHES = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]


def device(name, nets, polarity="n"):
    return margins.Device((name,), f"@m.{name}", polarity, tuple(nets))


# ------------------------------------------------------------------------------
# Device discovery
# ------------------------------------------------------------------------------


def test_flat_core():
    devices = margins.core_devices(FLAT)
    assert [item.name for item in devices] == ["x0", "x2", "x3", "x4", "x5", "x6", "x7", "x8", "x9", "x11"]
    first, second = devices[0], devices[1]
    assert first.polarity == "p"
    assert first.nets == ("vdd", "vbp", "xav2_fold2", "vdd")
    assert first.vector == "@m.xdut.xchannel.xshaper.xcore.x0.msky130_fd_pr__pfet_01v8"
    assert second.polarity == "n"
    assert second.vector == "@m.xdut.xchannel.xshaper.xcore.x2.msky130_fd_pr__nfet_01v8_lvt"
    assert second.nets == ("xstage1_tail", "in", "xstage1_fold1", "vss")


def test_hierarchical_core():
    devices = {item.name: item for item in margins.core_devices(HIERARCHY)}
    assert sorted(devices) == sorted(f"{block}.{name}" for block in ("xstage1", "xav3")
                                     for name in ("xmtail", "xminp", "xmload", "xmdummy")) + ["xsw1.xmn", "xsw1.xmp"]
    tail = devices["xstage1.xmtail"]
    assert tail.nets == ("xstage1.tail", "vbn", "vss", "vss")
    assert tail.vector == "@m.xdut.xchannel.xshaper.xcore.xstage1.xmtail.msky130_fd_pr__nfet_01v8"
    assert devices["xav3.xminp"].nets == ("out", "s1out", "xav3.tail", "vss")
    assert devices["xav3.xmload"].polarity == "p"
    assert devices["xsw1.xmp"].nets == ("s1out", "ddf3_b", "in", "vdd")
    assert devices["xsw1.xmp"].vector.endswith(".xcore.xsw1.xmp.msky130_fd_pr__pfet_01v8_lvt")


def body_count(text, name):
    """MOSFET lines inside one subcircuit of a schematic."""
    body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0]
    return len(re.findall(r"^XM\w* .*sky130_fd_pr__[np]fet", body, flags=re.M))


def test_real_netlists_of_both_kinds():
    # the four-port ibas_core of today, cut down to one device of each amplifier
    flat = ".subckt ibas_core in vdd vss\nX0 vdd vbp xav2_fold2 vdd sky130_fd_pr__pfet_01v8 w=8 l=2\n.ends\n"
    assert margins.core_devices(flat)[0].nets == ("vdd", "vbp", "xav2_fold2", "vdd")
    cells = pathlib.Path(__file__).parents[1] / "cells" / "ibas_core.spice"
    devices = margins.core_devices(cells.read_text())
    counts = {"ibas_stage1_amp": 1, "ibas_av2_amp": 1, "ibas_av3_amp": 1, "ibas_switch": 4, "ibas_short": 20,
              "ibas_mode_driver": 2}
    assert len(devices) == sum(counts[name] * body_count(cells.read_text(), name) for name in counts)
    switches = {"xsw1al", "xsw1bl", "xsw2t", "xsw2l", "xsw2m", "xsw3t", "xsw3l", "xsw3m", "xsw3"}
    switches |= {f"xsw2{kind}{number}" for kind in "bd" for number in range(1, 5)}
    switches |= {"xsw3p1", "xsw3p2", "xsw3q1"}
    assert {item.path[0] for item in devices} == {"xstage1", "xav2", "xav3", "xsw1a", "xsw1b", "xswxg", "xswxo",
                                                  "xdrv3", "xdrvl"} | switches


@pytest.mark.parametrize("text, message", [
    (".subckt ibas_bias a vss\nX0 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "no subcircuit ibas_core"),
    (".subckt ibas_core a vss\nX0 a vss sky130_fd_pr__res_high_po_0p69 l=10\n.ends\n", "holds no MOSFET"),
    (".subckt ibas_core a vss\nX0 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n", "no .ends"),
    (".subckt ibas_core a vss\nM0 a a vss vss nshort w=1 l=1\n.ends\n", "bare MOSFET"),
    (".subckt ibas_core a vss\nX0 a vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "2 terminals"),
    (".subckt amp a b vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
     ".subckt ibas_core a vss\nXamp a vss amp\n.ends\n", "gives 2 nets to amp, which has 3 ports"),
    ("+ w=1\n.subckt ibas_core a vss\n.ends\n", "continuation"),
    ("", "no subcircuit ibas_core"),
])
def test_broken_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        margins.core_devices(text)


# ------------------------------------------------------------------------------
# Exclusion rules
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("nets, current, reason", [
    (("a", "ddf3", "vss", "vss"), 1e-6, "mode net"),
    (("ddf3_b", "b", "vss", "vss"), 1e-6, "mode net"),
    (("a", "b", "ddf3_d", "vss"), 1e-6, "mode net"),
    (("tlong", "b", "vss", "vss"), 1e-6, "mode net"),
    (("a", "tlong_b", "c", "vdd"), 1e-6, "mode net"),
    (("a", "tlong_d", "c", "vdd"), 1e-6, "mode net"),
    (("a", "xmode.ddf3_b", "c", "vdd"), 1e-6, "mode net"),
    (("a", "xmode_tlong_d", "c", "vdd"), 1e-6, "mode net"),
    (("vss", "vss", "vss", "vss"), 1e-6, "dummy"),
    (("a", "a", "a", "vss"), 0.0, "dummy"),
    (("a", "b", "c", "vss"), 9.9e-9, "idle"),
    (("a", "b", "c", "vss"), -9.9e-9, "idle"),
    (("a", "b", "c", "vss"), float("nan"), "idle"),
    (("a", "b", "c", "vss"), 10.1e-9, None),
    (("a", "b", "c", "vss"), -2e-6, None),
    (("a", "a", "c", "vss"), 1e-6, None),
    (("vddf3", "ddf3x", "tlongest", "vss"), 1e-6, None),
    (("xddf3_bias", "b", "c", "vss"), 1e-6, None),
    (("xav3.tailn", "vbn", "vss", "vss"), 1e-6, "handover tail"),
    (("xav3_tailp", "vbp", "vdd", "vdd"), 1e-6, "handover tail"),
    (("vdd", "vbp", "xav2_tailp", "vdd"), 1e-6, "handover tail"),
    (("xstage1.tail", "vbn", "vss", "vss"), 1e-6, None),
    (("xav3.fold1", "out", "xav3.tailn", "vss"), 1e-6, None),
    (("xav3.mirror", "out", "xav3.tailp", "vdd"), 1e-6, None),
    (("xav3.tailpx", "vbp", "vdd", "vdd"), 1e-6, None),
])
def test_exclusion(nets, current, reason):
    assert margins.exclusion(device("x1", nets), current) == reason


def test_flat_case_judged_set_and_worst():
    devices = margins.core_devices(FLAT)
    currents, operating, least, swing = margins.read_results(FLAT_LOG, len(devices))
    worst, margin, rows = margins.judge(devices, currents, least)
    assert worst.name == "x3" and worst.polarity == "p"
    assert margin == pytest.approx(0.0212, abs=1e-12)
    assert swing == pytest.approx(0.485954)
    assert operating[1] == pytest.approx(0.181)
    assert {row[0].name: row[3] for row in rows} == {
        "x0": None, "x2": None, "x3": None, "x4": "dummy", "x5": "mode net", "x6": "mode net",
        "x7": "mode net", "x8": "mode net", "x9": "mode net", "x11": "idle"}


# ------------------------------------------------------------------------------
# Worst device
# ------------------------------------------------------------------------------
PFET = device("xp", ("out", "g", "vdd", "vdd"), "p")
NFET = device("xn", ("out", "g", "vss", "vss"), "n")


@pytest.mark.parametrize("order", ["pfet first", "nfet first"])
@pytest.mark.parametrize("worse", ["pfet", "nfet"])
def test_worst_in_both_orders(order, worse):
    pair = [(PFET, 0.150 if worse == "nfet" else 0.075), (NFET, 0.075 if worse == "nfet" else 0.150)]
    if order == "nfet first":
        pair.reverse()
    devices = [item for item, _ in pair]
    worst, margin, _ = margins.judge(devices, [1e-6, 1e-6], [value for _, value in pair])
    assert worst.name == ("xn" if worse == "nfet" else "xp")
    assert margin == 0.075


def test_excluded_device_never_worst():
    worst, margin, _ = margins.judge([PFET, NFET], [1e-9, 1e-6], [-0.3, 0.2])
    assert worst is NFET and margin == 0.2


def test_nothing_judged_fails():
    dummy = device("xd", ("vss", "vss", "vss", "vss"))
    with pytest.raises(MeasureError, match="no device of ibas_core is judged"):
        margins.judge([dummy, PFET], [1e-6, 1e-9], [0.1, 0.1])


# ------------------------------------------------------------------------------
# Garbled and missing results
# ------------------------------------------------------------------------------


def edited(old, new):
    assert old in FLAT_LOG, old
    return FLAT_LOG.replace(old, new)


@pytest.mark.parametrize("text, message", [
    (edited("device 4 least = -0.5\n", ""), "no least for 1 of 10 devices .first: device 4"),
    (edited("device 7 id = 4.00000E-09\n", ""), "no id for 1 of 10"),
    (edited("device 2 op = 0.1\n", ""), "no op for 1 of 10"),
    (edited("device 2 least = 0.0212", "device 2 least = $&least_2"), "no number"),
    (edited("device 2 least = 0.0212", "device 2 least = 0.02.12"), "no number"),
    (edited("device 2 least = 0.0212", "device 2 least = nan"), "not finite"),
    (edited("device 2 least = 0.0212", "device 2 least 0.0212"), "unparsed device line"),
    (edited("device 1 least = 0.0336959\n", "device 1 least = 0.0336959\ndevice 1 least = 0.2\n"), "given twice"),
    (edited("device 9 least = -0.12\n", "device 9 least = -0.12\ndevice 10 least = 0.3\n"), "device 10 of 10"),
    (edited("output swing = 0.485954\n", ""), "0 output swing lines"),
    (edited("output swing = 0.485954", "output swing = 0.48.5"), "no number"),
    ("", "no id for 10 of 10"),
])
def test_garbled_results_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        margins.read_results(text, 10)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
TEMPLATE = (pathlib.Path(__file__).parents[1] / "benches" / "margins.sp").read_text()


def test_header_value_wins_over_the_default():
    devices = margins.core_devices(FLAT)
    header = "* tt mode_ddf3=1.0\n.param vdd=1.8\n.param mode_ddf3=1.0\n"
    text = margins.deck_text(TEMPLATE, "header.spice", "cells.spice", header, devices)
    assert not re.search(r"^\.param\s+mode_ddf3", text, re.MULTILINE)
    assert re.search(r"^\.param\s+mode_tlong\s*=\s*0$", text, re.MULTILINE)
    assert re.search(r"^\.param\s+vddi_offset\s*=\s*0$", text, re.MULTILINE)
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]


def test_default_kept_without_a_header_value():
    text = margins.deck_text(TEMPLATE, "h", "c", ".param vdd=1.8\n", margins.core_devices(FLAT))
    assert re.search(r"^\.param\s+mode_ddf3\s*=\s*0$", text, re.MULTILINE)


def test_header_parameters():
    assert margins.header_parameters(".param vdd=1.8\n.param a = 1 b=2\n* .param c=3\n.temp 27\n") == {"vdd", "a", "b"}


def test_device_lines_in_the_deck():
    devices = margins.core_devices(FLAT)
    text = margins.deck_text(TEMPLATE, "h", "c", "", devices)
    assert text.count("\nsave @m.") == len(devices)
    assert text.count('echo "device ') == 3 * len(devices)
    assert "let least_2 = vecmin(abs(@m.xdut.xchannel.xshaper.xcore.x3.msky130_fd_pr__pfet_01v8_lvt[vds]) - " \
           "@m.xdut.xchannel.xshaper.xcore.x3.msky130_fd_pr__pfet_01v8_lvt[vdsat])" in text
    assert "<<" not in text
    assert text.index("\nop\n") < text.index("let id_0") < text.index("\ntran ") < text.index("let least_0")


@pytest.mark.parametrize("marker", list(margins.MARKERS.values()))
def test_template_markers_checked(marker):
    with pytest.raises(MeasureError, match="lacks"):
        margins.deck_text(TEMPLATE.replace(marker + "\n", ""), "h", "c", "", margins.core_devices(FLAT))
    with pytest.raises(MeasureError, match="twice"):
        margins.deck_text(TEMPLATE.replace(marker, marker + "\n" + marker), "h", "c", "", margins.core_devices(FLAT))


# ------------------------------------------------------------------------------
# Sign convention of ngspice, on the kit's own fets
# ------------------------------------------------------------------------------


def test_pfet_and_nfet_margins_on_the_kit(tmp_path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's fets cannot be simulated")
    kit = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in KIT_FILES if not (kit / name).is_file()]
    assert not missing, f"kit files missing under {kit}: {missing}"
    header = tmp_path / "header.spice"
    header.write_text("\n".join(SWITCHES + [f".include {kit / name}" for name in KIT_FILES]
                                + [".temp 27", ".param vdd=1.8"]) + "\n")
    netlist = CASES / "margins_signs_core.spice"
    devices = margins.core_devices(netlist.read_text())
    text = margins.deck_text((CASES / "margins_signs.sp").read_text(), header, netlist, header.read_text(), devices)
    (tmp_path / "margins_signs.sp").write_text(text)

    # run_deck reads from tests/cases, so the written deck is run by path
    output = run_deck(tmp_path / "margins_signs.sp", tmp_path)
    currents, operating, least, _ = margins.read_results(output, len(devices))
    vdsat = {kind: float(re.search(rf"vdsat {kind} = (\S+)", output)[1]) for kind in "pn"}
    assert 0.02 < vdsat["p"] < 0.6 and 0.02 < vdsat["n"] < 0.6
    names = [item.name for item in devices]
    for name, kind in [("xp", "p"), ("xprev", "p"), ("xn", "n"), ("xnrev", "n")]:
        index = names.index(name)
        assert least[index] == pytest.approx(1.5 - vdsat[kind], abs=2e-3), name
        assert operating[index] == pytest.approx(least[index], abs=1e-6), name
        assert currents[index] > 10e-9, name


# ------------------------------------------------------------------------------
# Whole bench with a stand-in ngspice
# ------------------------------------------------------------------------------


def bench_folder(tmp_path, monkeypatch, log, status=0):
    """A run folder as signoff gives it, and an ngspice that prints log."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tmp_path / "run").mkdir()
    (tools / "output.log").write_text(log)
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho \"Note: Starting dynamic gmin stepping\" >&2\ncat {tools / 'output.log'}\nexit {status}\n")
    script.chmod(0o755)
    header = tmp_path / "run" / "header.spice"
    header.write_text("* tt mode_ddf3=1.0\n.param vdd=1.8\n.param mode_ddf3=1.0\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "margins_flat.spice"))
    return tmp_path / "run"


def test_whole_bench(tmp_path, monkeypatch, capsys):
    folder = bench_folder(tmp_path, monkeypatch, FLAT_LOG)
    assert margins.main() == 0
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines())
    assert float(figures["least_core_vds_margin_mv"]) == pytest.approx(21.2, abs=1e-6)
    assert float(figures["core_devices_judged"]) == 3
    assert "worst x3 (pfet, d xav3_out, g xav3_inp, s xav3_tail, b vdd) at 21.2 mV" in printed.err
    assert (folder / "margins.txt").read_text().splitlines()[1].startswith("x9 ")
    deck = (folder / "margins.sp").read_text()
    assert "mode_ddf3   = 0" not in deck


@pytest.mark.parametrize("damage, message", [
    ("exit", "ngspice failed .exit 1."),
    ("error line", "ngspice failed .exit 0.: Error: no such vector"),
    ("missing measure", "no least for 1 of 10"),
    ("no swing", "0 output swing lines"),
    ("small swing", "did not reach it"),
    ("no netlist", "No such file"),
])
def test_broken_bench_prints_nothing(tmp_path, monkeypatch, capsys, damage, message):
    log, status = FLAT_LOG, 0
    if damage == "exit":
        status = 1
    elif damage == "error line":
        log = log.replace("device 3 least", "Error: no such vector\ndevice 3 least")
    elif damage == "missing measure":
        log = edited("device 5 least = -0.5\n", "")
    elif damage == "no swing":
        log = edited("output swing = 0.485954\n", "")
    elif damage == "small swing":
        log = edited("output swing = 0.485954", "output swing = 0.012")
    bench_folder(tmp_path, monkeypatch, log, status)
    if damage == "no netlist":
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert margins.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert re.search(message, printed.err), printed.err


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert margins.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_module_runs_as_a_command(tmp_path):
    done = subprocess.run(["python3", "-m", "measure.margins"], cwd=pathlib.Path(__file__).parents[1],
                          capture_output=True, text=True, env={"PATH": os.environ["PATH"]}, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
