# ==============================================================================
# test_loads.py  Peaking-time shift with the output load
# ==============================================================================
import numpy as np
import pytest

from conftest import shaped_pulse, write_pairs
from measure import main_guard, loads

T0 = 2e-6


def write(folder, taus):
    time = np.arange(0, 8e-6, 1e-9)
    for load, tau in taus.items():
        write_pairs(folder / f"pulse_{load}.dat", time, shaped_pulse(time, T0, 0.24, tau, order=3))


def test_known_shifts(tmp_path):
    write(tmp_path, {"2p": 160e-9, "1p": 152e-9, "5p": 176e-9})
    figures = dict(loads.measure(["--dir", str(tmp_path)]))
    assert figures["shift_1p_pct"] == pytest.approx(-5.0, abs=0.05)
    assert figures["shift_5p_pct"] == pytest.approx(10.0, abs=0.05)


def test_reference_is_the_2p_pulse(tmp_path):
    # swapping the 2 pF and 5 pF records flips the sign and size of the shift
    write(tmp_path, {"2p": 176e-9, "1p": 160e-9, "5p": 160e-9})
    figures = dict(loads.measure(["--dir", str(tmp_path)]))
    assert figures["shift_5p_pct"] == pytest.approx(-9.09, abs=0.05)
    assert figures["peaking_ns"] > 400


def test_missing_load_fails(tmp_path, capsys):
    write(tmp_path, {"2p": 160e-9, "1p": 152e-9})
    assert main_guard("measure.loads", loads.measure, ["--dir", str(tmp_path)]) == 1
    assert "pulse_5p.dat" in capsys.readouterr().err
