# ==============================================================================
# test_mim_corrected.py  MIM overlap taken off the extracted core
# ==============================================================================
import pathlib
import sys

import pytest

from conftest import CASES

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import mim_corrected  # noqa: E402
from mim_corrected import ExtractionError  # noqa: E402

# Lone extractions, in F: the 18.9 um unit as read from its case file, the
# 30 um one typed in
UNIT = 32.1166e-15
MILLER = 78.9944e-15
OVERLAPS = {(18.9, 18.9): UNIT, (30.0, 30.0): MILLER}


def capacitance(text, a, b):
    for line in text.splitlines():
        words = line.split()
        if line.startswith("C") and {a, b} == set(words[1:3]):
            return float(words[3])
    raise AssertionError(f"no capacitor between {a} and {b}")


def small():
    return (CASES / "mim_core_small.spice").read_text()


# ------------------------------------------------------------------------------
# Lone unit
# ------------------------------------------------------------------------------
def test_unit_overlap_reads_the_plate_capacitance():
    assert mim_corrected.unit_overlap((CASES / "mim_unit_18p9.spice").read_text()) == pytest.approx(UNIT, rel=1e-9, abs=0)


def test_unit_overlap_refuses_two_devices():
    text = (CASES / "mim_unit_18p9.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("X0"))
    with pytest.raises(ExtractionError, match="2 MIM devices"):
        mim_corrected.unit_overlap(text + line.replace("X0", "X1") + "\n")


def test_unit_overlap_refuses_a_missing_plate_capacitor():
    text = "\n".join(line for line in (CASES / "mim_unit_18p9.spice").read_text().splitlines()
                     if not line.startswith("C0"))
    with pytest.raises(ExtractionError, match="between the plates"):
        mim_corrected.unit_overlap(text)


def test_number_reads_suffixes_and_refuses_garbage():
    assert mim_corrected.number("32.1166f") == pytest.approx(32.1166e-15, rel=1e-12, abs=0)
    assert mim_corrected.number("1.491e-13") == pytest.approx(1.491e-13, rel=1e-12, abs=0)
    assert mim_corrected.number("2meg") == pytest.approx(2e6, rel=1e-12, abs=0)
    with pytest.raises(ExtractionError):
        mim_corrected.number("3..2f")


# ------------------------------------------------------------------------------
# Corrected netlist
# ------------------------------------------------------------------------------
def test_each_pair_loses_the_overlap_of_its_own_devices():
    text, report = mim_corrected.corrected(small(), OVERLAPS)
    assert capacitance(text, "in", "s1load") == pytest.approx(75e-15 - 2 * UNIT, rel=1e-5, abs=0)
    assert capacitance(text, "comp", "gaten") == pytest.approx(82e-15 - MILLER, rel=1e-5, abs=0)
    assert "removed 143.2 fF of 172.0 fF extracted, 16.7% kept" in report


def test_other_capacitors_and_devices_are_kept():
    text, _ = mim_corrected.corrected(small(), OVERLAPS)
    assert capacitance(text, "in", "vss") == pytest.approx(12e-15, rel=1e-9, abs=0)
    assert capacitance(text, "gaten", "vss") == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert [line for line in text.splitlines() if line.startswith("X")] == \
        [line for line in small().splitlines() if line.startswith("X")]


def test_a_dummy_with_both_plates_on_one_net_owes_nothing():
    devices = mim_corrected.mim_devices(small().splitlines())
    assert [name for name, *_ in devices] == ["X0", "X1", "X3"]


def test_an_uncalibrated_size_is_refused():
    with pytest.raises(ExtractionError, match="30 x 30"):
        mim_corrected.corrected(small(), {(18.9, 18.9): UNIT})


def test_less_capacitance_than_overlap_is_refused():
    with pytest.raises(ExtractionError, match="less than"):
        mim_corrected.corrected(small().replace("7.5e-14", "5.0e-14"), OVERLAPS)


def test_a_missing_plate_capacitor_is_refused():
    with pytest.raises(ExtractionError, match="no wiring capacitance between comp and gaten"):
        mim_corrected.corrected(small().replace("Cw1 gaten comp 8.2e-14\n", ""), OVERLAPS)


def test_a_schematic_is_refused():
    with pytest.raises(ExtractionError, match="no MIM device"):
        mim_corrected.corrected(".subckt a b c\nR1 b c 1k\n.ends\n", OVERLAPS)
