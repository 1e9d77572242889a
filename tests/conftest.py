# ==============================================================================
# conftest.py  Shared helpers for the measurement tests
# ==============================================================================
import json
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

CASES = pathlib.Path(__file__).parent / "cases"
MODEL_CELLS = "* The cells of bench model\n* ibas_core, extracted by Magic\n* ibas_csa\n"


def run_deck(deck, folder):
    """Run a deck from tests/cases in folder, one thread, and return its output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    return done.stdout


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a fresh folder and return (folder, output)."""
    return lambda deck: (tmp_path, run_deck(deck, tmp_path))


def write_pairs(path, time, *vectors, header=None):
    """A wrdata file in x, y pairs, as ngspice writes it by default."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    lines = [] if header is None else [" ".join(header)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def shaped_pulse(time, t0, amplitude, tau, order=4, baseline=1.3):
    """Ideal CR-RC^order pulse, negative-going, peak amplitude at t0 + order*tau."""
    x = np.clip((time - t0) / tau, 0, None)
    shape = x ** order * np.exp(-x) / (order ** order * np.exp(-order))
    return baseline - amplitude * shape


def model_runs(root, corners, values=None, text=None):
    """CORNER/parameters.json and cells.spice as the model bench leaves them, from the case file or as given."""
    for corner in corners:
        folder = root / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(MODEL_CELLS)
        if text is not None:
            (folder / "parameters.json").write_bytes(text)
        elif values is not None:
            (folder / "parameters.json").write_text(json.dumps(values))
        else:
            shutil.copy(CASES / "model_parameters.json", folder / "parameters.json")
    return root
