# ==============================================================================
# test_curves.py  Datasheet curves and the pulse picture
# ==============================================================================
import pathlib
import shutil
import struct
import subprocess
import sys
import zlib

import numpy as np
import pytest

from conftest import shaped_pulse, write_pairs
from measure import MeasureError

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import datasheet_curves  # noqa: E402
import png_text  # noqa: E402

T0 = 2e-6
CELLS = "* The cells of bench pulse\n* ibas_core, extracted by Magic\n.subckt ibas_core a b\n.ends\n* ibas_csa\n"
PICTURES = ["curve_pulses.png", "curve_noise.png", "curve_pulse_corners.png"]


def text_chunks(path):
    """Size from IHDR and the tEXt chunks of a PNG file, checking every CRC."""
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    offset, size, texts = 8, None, {}
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        assert struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])[0] == zlib.crc32(kind + body)
        if kind == b"IHDR":
            size = struct.unpack(">II", body[:8])
        if kind == b"tEXt":
            key, text = body.split(b"\0", 1)
            texts[key.decode("latin-1")] = text.decode("latin-1")
        offset += 12 + length
    return size, texts


def pulse_file(path, amplitude, tau=125e-9, stop=5e-6):
    path.parent.mkdir(parents=True, exist_ok=True)
    (path.parent / "cells.spice").write_text(CELLS)
    time = np.arange(0, stop + 1e-12, 2e-9)
    write_pairs(path, time, shaped_pulse(time, T0, amplitude, tau))


def step_file(path, height, baseline=1.3):
    """A step of height for 1 us from t0 on an uneven grid, after a start-up level away from the baseline."""
    time = np.unique(np.concatenate((np.arange(0, 5e-6, 3.7e-9), [T0, T0 + 1e-9, 5e-6])))
    value = np.where((time > T0) & (time < T0 + 1e-6), baseline + height, baseline)
    value[time < 1e-6] = baseline + 0.05
    write_pairs(path, time, value)


@pytest.fixture
def runs(tmp_path):
    """Bench folders of a sign-off run with known pulses and spectra."""
    root = tmp_path / "spec"
    for charge in datasheet_curves.CHARGES_FC:
        pulse_file(root / "linearity" / "tt" / f"lin_{charge:02d}.dat", charge * 6e-3)
    frequency = np.logspace(0, 8, 81)
    for scale, corner in zip([1.0, 0.9, 1.1], datasheet_curves.CORNERS):
        pulse_file(root / "pulse" / corner / "pulse40.dat", 0.24 * scale, tau=125e-9 * scale)
        folder = root / "noise" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        density = 300e-9 * scale / np.sqrt(1 + (frequency / 1e6) ** 2)
        write_pairs(folder / "noise.dat", frequency, density, header=["frequency", "onoise_spectrum"])
    return root


# ------------------------------------------------------------------------------
# Baseline subtraction
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("height", [-0.24, -0.12])
def test_step_height_in_millivolts(tmp_path, height):
    step_file(tmp_path / "step.dat", height)
    time, change = datasheet_curves.pulse_curve(tmp_path / "step.dat")
    assert time[0] == pytest.approx(-0.2, abs=0.004)
    assert time[-1] == pytest.approx(3.0, abs=0.004)
    assert np.interp(-0.1, time, change) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(0.5, time, change) == pytest.approx(height * 1e3, abs=1e-6)
    assert np.interp(2.0, time, change) == pytest.approx(0.0, abs=1e-9)


def test_rising_step_fails(tmp_path):
    step_file(tmp_path / "step.dat", 0.24)
    with pytest.raises(MeasureError, match="step.dat.*not negative-going"):
        datasheet_curves.pulse_curve(tmp_path / "step.dat")


def test_short_record_fails(tmp_path):
    pulse_file(tmp_path / "short.dat", 0.24, stop=4.5e-6)
    with pytest.raises(MeasureError, match="short.dat.*ends at 4.5 us"):
        datasheet_curves.pulse_curve(tmp_path / "short.dat")


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------


def test_datasheet_pictures(runs, tmp_path):
    assert datasheet_curves.main(["curves", "--runs", str(runs), "--out", str(tmp_path / "doc")]) == 0
    for name in PICTURES:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 80 * 1024
        size, texts = text_chunks(path)
        assert size == (640, 400)
        assert texts["Software"].startswith(f"scripts/datasheet_curves.py from sign-off run {runs} ")
        assert "ibas_core extracted by Magic" in texts["Software"]


def test_bench_pulse_picture(tmp_path):
    run = tmp_path / "pulse" / "tt"
    pulse_file(run / "pulse40.dat", 0.24)
    pulse_file(run / "pulse80.dat", 0.48)
    out = tmp_path / "build" / "pulse.png"
    assert datasheet_curves.main(["pulse", "--run", str(run), "--out", str(out)]) == 0
    _, texts = text_chunks(out)
    assert texts["Software"].startswith(f"scripts/datasheet_curves.py from run {run} ")


def test_schematic_netlist_named(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench pulse\n* ibas_csa\n* ibas_core\n")
    assert datasheet_curves.netlist(tmp_path) == "every cell from its schematic"


def test_project_netlist_named(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace("by Magic", "by the project"))
    assert datasheet_curves.netlist(tmp_path) == \
        "ibas_core extracted by the project, other cells from their schematics"


def test_text_needs_a_png(tmp_path):
    (tmp_path / "plain.png").write_bytes(b"GIF89a" + bytes(40))
    with pytest.raises(ValueError, match="not a PNG"):
        png_text.add_text(tmp_path / "plain.png", "Software", "x")


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------


def garble(path, line, text):
    """Put text in place of the second number on one line."""
    lines = path.read_text().split("\n")
    words = lines[line].split()
    words[1] = text
    lines[line] = " ".join(words)
    path.write_text("\n".join(lines))


def cut(path, keep):
    """Keep the first lines of a file, as a run stopped early leaves it."""
    path.write_text("\n".join(path.read_text().split("\n")[:keep]) + "\n")


BAD_INPUTS = {
    "missing file": (lambda root: (root / "linearity/tt/lin_30.dat").unlink(), "lin_30.dat is missing"),
    "missing folder": (lambda root: shutil.rmtree(root / "noise/ff_hot"), "noise/ff_hot does not exist"),
    "empty file": (lambda root: (root / "noise/tt/noise.dat").write_text(""), "noise.dat is empty"),
    "text in a number column": (lambda root: garble(root / "pulse/ss_cold/pulse40.dat", 900, "1.2x"),
                                "pulse40.dat:901: not a finite number"),
    "nan": (lambda root: garble(root / "noise/ss_cold/noise.dat", 40, "nan"), "noise.dat:41: not a finite number"),
    "no spectrum vector": (lambda root: garble(root / "noise/tt/noise.dat", 0, "onoise_total"),
                           "noise.dat: no vector onoise_spectrum"),
    "short spectrum": (lambda root: cut(root / "noise/ff_hot/noise.dat", 60), "noise.dat: the spectrum runs from"),
    "short pulse": (lambda root: cut(root / "linearity/tt/lin_80.dat", 2000), "lin_80.dat: the record ends at"),
    "no netlist": (lambda root: (root / "pulse/tt/cells.spice").unlink(), "pulse/tt/cells.spice is missing"),
    "mixed netlists": (lambda root: (root / "noise/tt/cells.spice").write_text("* ibas_core\n"), "differing netlists"),
}


@pytest.mark.parametrize("damage", BAD_INPUTS)
def test_bad_input_fails_and_draws_nothing(runs, tmp_path, capsys, damage):
    spoil, message = BAD_INPUTS[damage]
    spoil(runs)
    assert datasheet_curves.main(["curves", "--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert message in error
    assert error.startswith("datasheet_curves: ") and error.count("\n") == 1
    assert not (tmp_path / "doc").exists()


def test_missing_run_fails_as_a_command(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPTS / "datasheet_curves.py"), "pulse", "--run",
                           str(tmp_path / "nothing"), "--out", str(tmp_path / "pulse.png")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stderr == f"datasheet_curves: run folder {tmp_path / 'nothing'} does not exist\n"
    assert not (tmp_path / "pulse.png").exists()
