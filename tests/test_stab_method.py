# ==============================================================================
# test_stab_method.py  Double-injection phase margin on a known loop
# ==============================================================================
import cmath
import math
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "stab_known_loop.sp"
BENCHES = {
    "stab_stage1": ("s1out", "s1load"),
    "stab_av2": ("avout", "avload"),
}


def control_block(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    block = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M).group(0)
    driver, load = BENCHES[bench]
    block = re.sub(rf"\b{driver}\b", "a", block)
    block = re.sub(rf"\b{load}\b", "b", block)
    block = block.replace("xdut.vref", "ref")
    return block.replace(".control\n", ".control\nset num_threads=1\n", 1)


def run(bench, tmp_path, gm="1m", ro="5k", ref="0", drop_injection=False):
    case = CASE.read_text()
    case = case.replace(".param gm=1m ro=5k", f".param gm={gm} ro={ro}")
    case = case.replace("Vref ref 0 0", f"Vref ref 0 {ref}")
    if drop_injection:
        case = case.replace("Vinj b a dc 0 ac 0", "Rjoin b a 1m")
    deck = case.replace("\n.end\n", "\n" + control_block(bench) + "\n.end\n")
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    found = re.findall(r"^pm_deg = (\S+)$", result.stdout, re.M)
    return [float(value) for value in found]


def expected_margin(gm, ro):
    def loop(frequency):
        s = 2j * math.pi * frequency
        z1 = 1 / (1 / 100e3 + s * 10e-12)
        zload = 1 / (1 / 20e3 + s * 20e-12)
        return gm * z1 * zload / (ro + zload) * 0.5

    low, high = 10.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop(low)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("ro", ["5k", "50"])
def test_known_margin(bench, ro, tmp_path):
    ohms = {"5k": 5e3, "50": 50.0}[ro]
    margins = run(bench, tmp_path, ro=ro)
    assert len(margins) == 1
    assert margins[0] == pytest.approx(expected_margin(1e-3, ohms), abs=0.5)


@pytest.mark.parametrize("bench", BENCHES)
def test_margins_differ_with_source_resistance(bench, tmp_path):
    weak = run(bench, tmp_path, ro="5k")
    strong = run(bench, tmp_path, ro="50")
    assert strong[0] - weak[0] > 40


# ------------------------------------------------------------------------------
# Cases that must print nothing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", BENCHES)
def test_positive_feedback_gives_no_margin(bench, tmp_path):
    assert run(bench, tmp_path, gm="-1m") == []


@pytest.mark.parametrize("bench", BENCHES)
def test_no_crossing_gives_no_margin(bench, tmp_path):
    assert run(bench, tmp_path, gm="1u") == []


@pytest.mark.parametrize("bench", BENCHES)
def test_output_off_reference_gives_no_margin(bench, tmp_path):
    assert run(bench, tmp_path, ref="0.2") == []


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_injection_source_gives_no_margin(bench, tmp_path):
    assert run(bench, tmp_path, drop_injection=True) == []
