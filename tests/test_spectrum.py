# ==============================================================================
# test_spectrum.py  Source, line fit and command of the model spectrum
# ==============================================================================
import json
import pathlib

import numpy as np
import pytest

from conftest import model_runs
from model import ModelError
from model import spectrum

CASE = pathlib.Path(__file__).parent / "cases" / "model_parameters.json"
CORNERS = ("tt", "ss_cold", "ff_hot")
BIN = 0.05


def model_folder(root, values=None, text=None):
    return model_runs(root, CORNERS, values, text)


def histogram(lines, background=0.0, top=200.0, seed=7):
    """Counts on BIN-wide bins of Gaussian lines (centre, sigma, events) over a flat background."""
    generator = np.random.default_rng(seed)
    samples = [generator.normal(centre, sigma, events) for centre, sigma, events in lines]
    samples.append(generator.uniform(0.0, top, int(background)))
    edges = np.arange(0.0, top + BIN / 2, BIN)
    counts, _ = np.histogram(np.concatenate(samples), edges)
    return edges, counts


# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------
def test_known_line_gives_its_fwhm():
    edges, counts = histogram([(60.0, 0.40, 100_000)], background=200_000)
    fit = spectrum.fit_line(edges, counts, 60.0, 6.0)
    assert fit.fwhm == pytest.approx(2.3548 * 0.40, rel=0.02)
    assert fit.centre == pytest.approx(60.0, abs=0.01)


def test_doubled_width_gives_doubled_fwhm():
    narrow = spectrum.fit_line(*histogram([(60.0, 0.40, 100_000)]), 60.0, 6.0)
    wide = spectrum.fit_line(*histogram([(60.0, 0.80, 100_000)]), 60.0, 6.0)
    assert wide.fwhm == pytest.approx(2.3548 * 0.80, rel=0.02)
    assert wide.fwhm / narrow.fwhm == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("small, large", [(20_000, 300_000), (300_000, 20_000)])
def test_two_lines_keep_their_own_widths_in_either_order(small, large):
    edges, counts = histogram([(15.0, 0.30, small), (140.0, 0.70, large)], background=50_000)
    first, second = spectrum.fit_lines(edges, counts, [15.0, 140.0])
    second_again, first_again = spectrum.fit_lines(edges, counts, [140.0, 15.0])
    assert first.fwhm == pytest.approx(2.3548 * 0.30, rel=0.02)
    assert second.fwhm == pytest.approx(2.3548 * 0.70, rel=0.02)
    assert first_again == first and second_again == second


def test_missing_line_fails():
    edges, counts = histogram([], background=100_000)
    with pytest.raises(ModelError):
        spectrum.fit_line(edges, np.zeros_like(counts), 60.0, 6.0)


# ------------------------------------------------------------------------------
# Source
# ------------------------------------------------------------------------------
def test_compton_edge_of_cs137():
    assert spectrum.compton_edge(661.657) == pytest.approx(477.3, abs=0.05)


def test_continuum_stops_at_the_edge_and_rises_towards_it():
    generator = np.random.default_rng(3)
    compton = spectrum.Component("continuum", "compton", 661.657, 1.0)
    energies = spectrum.draw(compton, 200_000, generator)
    assert energies.max() <= spectrum.compton_edge(661.657) + 1e-9
    assert energies.max() > 476.0
    assert spectrum.klein_nishina_recoil(470.0, 661.657) > spectrum.klein_nishina_recoil(200.0, 661.657)
    assert np.count_nonzero(energies > 400.0) > np.count_nonzero((energies > 200.0) & (energies < 277.0))


def test_backscatter_lies_between_its_angles():
    generator = np.random.default_rng(4)
    component = spectrum.Component("backscatter", "backscatter", 661.657, 1.0)
    energies = spectrum.draw(component, 50_000, generator)
    assert energies.min() >= 184.3 - 0.05
    assert energies.max() <= spectrum.scattered_photon(661.657, spectrum.BACKSCATTER_COSINE) + 1e-9


def test_source_shares_add_up():
    assert sum(component.share for component in spectrum.SOURCE) == pytest.approx(1.0)


@pytest.mark.parametrize("events", [0, -5])
def test_event_count_must_be_positive(events):
    with pytest.raises(ModelError, match="positive"):
        spectrum.deposits(events, np.random.default_rng(1))


@pytest.mark.parametrize("events", ["0", "-1000"])
def test_command_refuses_event_count(events, capsys):
    with pytest.raises(SystemExit) as stop:
        spectrum.main(["--events", events])
    assert stop.value.code == 2
    assert "event count must be positive" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
def test_noise_of_the_enc_and_overflow_above_full_scale():
    readout = spectrum.Channel("tt", gain=6.1e12, enc=300.0, full_scale=80e-15, peaking_time=480e-9)
    energies = np.concatenate((np.full(100_000, 59.5409), np.full(50_000, 661.657), np.full(123, 3000.0)))
    result = spectrum.spectrum(energies, readout, np.random.default_rng(5))
    assert result.overflow == 123
    for line in spectrum.LINES:
        assert result.resolution(line) == pytest.approx(2.3548 * 300.0 * 4.64e-3, rel=0.02)
        assert result.position(line) == pytest.approx(line, abs=0.05)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_writes_record_and_picture(tmp_path):
    folder = model_folder(tmp_path / "model")
    assert spectrum.main(["--parameters", str(folder), "--events", "20000", "--out", str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "spectrum.rst").read_text()
    assert text.startswith("..  Generated by model/spectrum.py (make spectrum)")
    assert "ibas_core extracted by Magic" in " ".join(text.split())
    assert b"tEXtSoftware\0model/spectrum.py" in (tmp_path / "doc" / "spectrum.png").read_bytes()


def test_missing_parameters_are_named(tmp_path, capsys):
    folder = tmp_path / "model"
    folder.mkdir()
    assert spectrum.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 1
    assert str(folder / "tt" / "parameters.json") in capsys.readouterr().err


@pytest.mark.parametrize("text", [b'{"charge_gain": 24.3, "r1"', b"\xff\xfe garbled"])
def test_garbled_parameters_are_named(tmp_path, capsys, text):
    folder = model_folder(tmp_path / "model", text=text)
    assert spectrum.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 1
    assert str(folder / "tt" / "parameters.json") in capsys.readouterr().err
    assert not (tmp_path / "doc" / "spectrum.rst").exists()


def test_missing_parameter_is_named(tmp_path, capsys):
    values = json.loads(CASE.read_text())
    del values["c1"]
    folder = model_folder(tmp_path / "model", values=values)
    assert spectrum.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert str(folder / "tt" / "parameters.json") in error and "c1" in error


def test_missing_netlist_is_named(tmp_path, capsys):
    folder = model_folder(tmp_path / "model")
    (folder / "ss_cold" / "cells.spice").unlink()
    assert spectrum.main(["--parameters", str(folder), "--events", "1000", "--out", str(tmp_path / "doc")]) == 1
    assert str(folder / "ss_cold" / "cells.spice") in capsys.readouterr().err
