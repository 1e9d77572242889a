# ==============================================================================
# test_wrdata.py  Reader of ngspice wrdata files
# ==============================================================================
import numpy as np
import pytest

from conftest import run_deck
from measure import MeasureError, wrdata

# ------------------------------------------------------------------------------
# Files that ngspice writes
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def formats(tmp_path_factory):
    folder = tmp_path_factory.mktemp("formats")
    run_deck("wrdata_formats.sp", folder)
    return folder


@pytest.mark.parametrize("name", ["tran_pairs", "tran_pairs_named", "tran_single_named", "tran_single"])
def test_transient_layouts(formats, name):
    table = wrdata.read(formats / f"{name}.dat", vectors=2)
    assert len(table.vectors) == 2
    # the divider halves the source, and v(c) charges with 1 us
    source = np.interp(table.scale, [0, 1e-6, 1.001e-6, 2.001e-6, 2.002e-6, 3e-6], [0, 0, 1, 1, 0, 0])
    assert np.allclose(table.vectors[0], source / 2, atol=1e-6)
    step = np.searchsorted(table.scale, 1.501e-6)
    assert table.vectors[1][step] == pytest.approx(1 - np.exp(-(table.scale[step] - 1.0005e-6) / 1e-6), abs=2e-3)
    if "named" in name:
        assert table.names == ["v(b)", "v(c)"]
    else:
        assert table.names is None


@pytest.mark.parametrize("name", ["ac_pairs", "ac_single_named"])
def test_complex_layouts(formats, name):
    table = wrdata.read(formats / f"{name}.dat", vectors=2, complex_values=True)
    # divider on v(b), one pole of 1 us on v(c)
    assert np.allclose(table.vectors[0], 0.5, rtol=1e-9)
    assert np.allclose(table.vectors[1], 1 / (1 + 2j * np.pi * table.scale * 1e-6), rtol=1e-6)


def test_real_reading_of_complex_file_fails(formats):
    with pytest.raises(MeasureError, match="columns"):
        wrdata.read(formats / "ac_pairs.dat", vectors=2)


def test_vector_by_name(formats):
    table = wrdata.read(formats / "tran_single_named.dat")
    assert table.vector("v(c)") is table.vectors[1]
    with pytest.raises(MeasureError, match="no vector"):
        table.vector("v(out)")


# ------------------------------------------------------------------------------
# Garbled and missing input
# ------------------------------------------------------------------------------
GOOD = " 0.0000e+00 1.0000e+00\n 1.0000e+00 2.0000e+00\n 2.0000e+00 3.0000e+00\n"


def write(tmp_path, text):
    path = tmp_path / "case.dat"
    path.write_text(text)
    return path


def test_good_file(tmp_path):
    table = wrdata.read(write(tmp_path, GOOD), vectors=1)
    assert list(table.scale) == [0, 1, 2] and list(table.vectors[0]) == [1, 2, 3]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(out)\n", "no data rows"),
    (" 0.0000e+00 1.0000e+00\n", "single data row"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00 abc\n 2.0000e+00 3.0000e+00\n", "not a finite number"),
    (" 0.0000e+00 1.0x\n 1.0000e+00 2.0000e+00\n 2.0000e+00 3.0000e+00\n", "not a finite number"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00 nan\n 2.0000e+00 3.0000e+00\n", "not a finite number"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00 2.0000e+00 5.0000e+00\n 2.0000e+00 3.0000e+00\n", "columns"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00\n 2.0000e+00 3.0000e+00\n", "columns"),
    (" 0.0000e+00 1.0000e+00\n\n 1.0000e+00 2.0000e+00\n", "blank line"),
    (" 0.0000e+00 1.0000e+00\n 2.0000e+00 2.0000e+00\n 1.0000e+00 3.0000e+00\n", "does not rise"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00 2.0000e+00\n 1.0000e+00 3.0000e+00\n", "does not rise"),
    (" 0.0000e+00 1.0000e+00 5.0000e+00\n 1.0000e+00 2.0000e+00 6.0000e+00\n"
     " 2.0000e+00 3.0000e+00 7.0000e+00\n", "expected 1 real"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00 2\n 2.0000e+00 3.0000e+00\n", "own format"),
    (" 0.0000e+00 1.0000e+00\n 1.0000e+00 2.000e+00\n 2.0000e+00 3.0000e+00\n", "own format"),
    (" time v(out) v(in)\n 0.0000e+00 1.0000e+00\n 1.0000e+00 2.0000e+00\n", "names in the header"),
])
def test_garbled_input_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        wrdata.read(write(tmp_path, text), vectors=1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        wrdata.read(tmp_path / "absent.dat", vectors=1)


def test_differing_x_columns_fail(tmp_path):
    text = " 0.0e+00 1.0e+00 0.0e+00 5.0e+00\n 1.0e+00 2.0e+00 1.5e+00 6.0e+00\n 2.0e+00 3.0e+00 2.0e+00 7.0e+00\n"
    with pytest.raises(MeasureError, match="x column"):
        wrdata.read(write(tmp_path, text), vectors=2)


def test_count_needed_without_header(tmp_path):
    with pytest.raises(MeasureError, match="number of vectors"):
        wrdata.read(write(tmp_path, GOOD))
