# ==============================================================================
# test_sweep.py  Dynamic range equations and command of the sweeps
# ==============================================================================
import dataclasses
import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from model import ModelError, coefficients
from model import sweep

CASE = pathlib.Path(__file__).parent / "cases" / "model_parameters.json"
CELLS = "* The cells of bench model\n* ibas_core, extracted by Magic\n* ibas_csa\n"
DDF = coefficients.DDF[2]
CLASSICAL = coefficients.CLASSICAL[2]


def model_folder(root, values=None, text=None):
    folder = root / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    if text is not None:
        (folder / "parameters.json").write_bytes(text)
    elif values is not None:
        (folder / "parameters.json").write_text(json.dumps(values))
    else:
        shutil.copy(CASE, folder / "parameters.json")
    return root


def point(series_white, parallel, flicker=1e-36, peaking_time=500e-9):
    return sweep.Design(full_scale=80e-15, charge_gain=24.0, c1=3e-12, c2=3e-12, kelvin=300.0, swing=0.64,
                        nu=11.0, peaking_time=peaking_time, series_white=series_white, flicker=flicker,
                        parallel=parallel, amplifiers=0.0, enc=300.0, dynamic_range=1600.0, shape_ap=0.63,
                        shape_epsilon_p=0.71)


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("nu", [1.1, 11.0, 62.0])
def test_equation_16_gives_the_ddf_gain_at_equal_nu(nu):
    ddf = sweep.dynamic_range_at_nu(DDF, 0.64, nu, 3e-12, 3e-12, 300.0)
    classical = sweep.dynamic_range_at_nu(CLASSICAL, 0.64, nu, 3e-12, 3e-12, 300.0)
    assert ddf / classical == pytest.approx(1.52, abs=0.01)
    assert ddf / classical == pytest.approx(coefficients.DDF_GAIN_SECOND_ORDER, abs=0.01)


def test_swapped_coefficients_miss_the_ddf_gain():
    swapped = dataclasses.replace(DDF, epsilon_p=DDF.chi, chi=DDF.epsilon_p)
    ddf = sweep.dynamic_range_at_nu(swapped, 0.64, 11.0, 3e-12, 3e-12, 300.0)
    classical = sweep.dynamic_range_at_nu(CLASSICAL, 0.64, 11.0, 3e-12, 3e-12, 300.0)
    assert abs(ddf / classical - 1.52) > 0.1
    reversed_pair = sweep.dynamic_range_at_nu(CLASSICAL, 0.64, 11.0, 3e-12, 3e-12, 300.0) / \
        sweep.dynamic_range_at_nu(DDF, 0.64, 11.0, 3e-12, 3e-12, 300.0)
    assert abs(reversed_pair - 1.52) > 0.1


def test_equation_16_with_unequal_capacitances():
    # 1 V / sqrt(10 * 0.92 * 0.368 * 4kT(300 K) * (1/2 pF + 1.35/4 pF)), worked out by hand
    assert sweep.dynamic_range_at_nu(DDF, 1.0, 10.0, 2e-12, 4e-12, 300.0) == pytest.approx(4613.8, rel=1e-4)


def test_equation_3_round_trip_and_fixed_charge_amplifier_limit():
    swing = sweep.stage1_swing(80e-15, 24.0, 3e-12)
    assert swing == pytest.approx(0.64)
    assert sweep.charge_gain(3e-12, swing, 80e-15) == pytest.approx(24.0)
    charge_amplifier = (280 * 1.602176634e-19) ** 2
    large = sweep.dynamic_range_at_charge_amplifier(DDF, 80e-15, charge_amplifier, swing, 1e-9, 1e-9, 300.0)
    small = sweep.dynamic_range_at_charge_amplifier(DDF, 80e-15, charge_amplifier, swing, 1e-12, 1e-12, 300.0)
    assert large == pytest.approx(80e-15 / math.sqrt(charge_amplifier), rel=2e-3)
    assert small < large


def test_shaper_term_grows_with_chi_over_the_second_capacitance():
    first = sweep.enc_first_stage(DDF, 3e-12, 24.0, 300.0)
    assert sweep.enc_shaper(DDF, 3e-12, 6e-12, 24.0, 300.0) == pytest.approx(first * (1 + 1.35 / 2))


# ------------------------------------------------------------------------------
# Peaking time
# ------------------------------------------------------------------------------
def test_charge_amplifier_terms_follow_their_laws():
    design = point(series_white=4e-35, parallel=1e-35, flicker=2e-35)
    assert design.charge_amplifier_at(500e-9) == pytest.approx(7e-35)
    assert design.charge_amplifier_at(1000e-9) == pytest.approx(2e-35 + 2e-35 + 2e-35)
    assert design.charge_amplifier_at(250e-9) == pytest.approx(8e-35 + 2e-35 + 0.5e-35)


@pytest.mark.parametrize("series_white, parallel, side", [(4e-35, 1e-35, 1), (1e-35, 4e-35, -1)])
def test_best_peaking_time_in_either_order(series_white, parallel, side):
    design = point(series_white, parallel)
    expected = 500e-9 * math.sqrt(series_white / parallel)
    assert design.best_peaking_time == pytest.approx(expected)
    assert np.sign(design.best_peaking_time - design.peaking_time) == side
    times = np.geomspace(100e-9, 2e-6, 2001)
    values = sweep.peaking_sweep(design, times)["DDF"]
    assert times[np.argmax(values)] == pytest.approx(expected, rel=0.01)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_writes_record_with_the_ratio(tmp_path, capsys):
    folder = model_folder(tmp_path / "model")
    assert sweep.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "dr_sweep.rst").read_text()
    assert text.startswith("..  Generated by model/sweep.py (make dr-sweep)")
    assert "1.521" in text
    assert b"tEXtSoftware\0model/sweep.py" in (tmp_path / "doc" / "dr_sweep.png").read_bytes()


def test_missing_parameters_are_named(tmp_path, capsys):
    folder = tmp_path / "model"
    folder.mkdir()
    assert sweep.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 1
    assert str(folder / "tt" / "parameters.json") in capsys.readouterr().err


def test_garbled_parameters_are_named(tmp_path, capsys):
    folder = model_folder(tmp_path / "model", text=b"[1, 2,")
    assert sweep.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 1
    assert str(folder / "tt" / "parameters.json") in capsys.readouterr().err


def test_missing_parameter_is_named(tmp_path, capsys):
    values = json.loads(CASE.read_text())
    del values["charge_amplifier"]["parallel"]
    folder = model_folder(tmp_path / "model", values=values)
    assert sweep.main(["--parameters", str(folder), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert str(folder / "tt" / "parameters.json") in error and "parallel" in error


def test_parameters_of_the_wrong_kind_fail(tmp_path):
    values = json.loads(CASE.read_text())
    values["c1"] = "3 pF"
    folder = model_folder(tmp_path / "model", values=values)
    with pytest.raises(ModelError, match="c1"):
        sweep.design(sweep.record.load_corner(folder, "tt"))
