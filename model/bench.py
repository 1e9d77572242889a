# ==============================================================================
# bench.py  Model bench: block runs, model figures, transistor peak
# ==============================================================================
"""Command bench of signoff: one corner, the cells that signoff netlists."""

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from measure import MeasureError, format_figures
from measure import waveform, wrdata
from model import FEMTO, ModelError
from model import blocks, noise, transfer
from model.parameters import NoiseTable, Parameters, save

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model.sp"
LEVELS = [ROOT / "cells" / "ibas_shaper.spice", ROOT / "cells" / "ibas.spice"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
OUTPUTS = ["detector.dat", "core.dat", "noise_5p.dat", "noise_10p.dat", "pulse40.dat"]
CHARGE = 40 * FEMTO
DETECTORS = (5e-12, 10e-12)
T0 = 2e-6
TIMEOUT = 1800

CORE = {
    "out": "v(out)",
    "av": "v(xdut.av)",
    "s1": "v(xdut.s1)",
    "v2": "v(xdut.xchannel.xshaper.xcore.v2)",
    "shin": "v(xdut.xchannel.shin)",
    "v3": "v(xdut.xchannel.xshaper.xcore.v3)",
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: the model bench runs under signoff")
    return value


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def write_deck(folder, header, netlist):
    body = DECK.read_text().splitlines()
    lines = ["* model bench block runs", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in LEVELS]
    (folder / "model.sp").write_text("\n".join(lines + body) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")


def simulate(folder):
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    with open(folder / "model.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT)
    text = (folder / "model.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        raise ModelError(f"ngspice failed (exit {result.returncode}): {errors[0] if errors else 'see model.log'}")
    missing = [name for name in OUTPUTS if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"ngspice wrote no {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def read_parameters(folder, netlist_text, temperature):
    detector = wrdata.read(folder / "detector.dat", complex_values=True)
    core = wrdata.read(folder / "core.dat", complex_values=True)
    if not np.array_equal(detector.scale, core.scale):
        raise ModelError("the two AC runs have different frequencies")
    frequency = core.scale
    vectors = {key: core.vector(name) for key, name in CORE.items()}
    charge_gain, charge_gain_tau = blocks.charge_gain(frequency, detector.vector("v(out)"), vectors["out"])
    elements = blocks.core_elements(frequency, **vectors)

    network = blocks.network_devices(netlist_text)
    runs = [wrdata.read(folder / name) for name in ("noise_5p.dat", "noise_10p.dat")]
    groups = [blocks.noise_groups(table, network) for table in runs]
    fits = [blocks.fit_input_noise(table.scale, power["front_end"] / gain ** 2)
            for table, (power, gain) in zip(runs, groups)]

    # shaper noise at 5 pF, referred to the shaper input through the test-current response
    table, (power, _) = runs[0], groups[0]
    shaper_gain = np.exp(np.interp(np.log(table.scale), np.log(frequency), np.log(np.abs(vectors["out"]))))
    inside = (table.scale >= frequency[0]) & (table.scale <= frequency[-1])
    amplifiers = NoiseTable(tuple(table.scale[inside]), tuple(power["amplifiers"][inside] / shaper_gain[inside] ** 2))

    return Parameters(
        charge_gain=charge_gain,
        charge_gain_tau=charge_gain_tau,
        c1_over_c2=blocks.capacitance_ratio(netlist_text),
        temperature=temperature,
        charge_amplifier=blocks.charge_amplifier_noise(*fits, *DETECTORS),
        amplifiers=amplifiers,
        detector_capacitance=DETECTORS[0],
        **elements,
    )


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(parameters, transistor_peak):
    shape = transfer.figures(parameters, CHARGE)
    noise_figures = noise.figures(parameters)
    return [
        ("peak_err_pct", abs(shape.amplitude / transistor_peak - 1) * 100),
        ("peak_mv", shape.amplitude * 1e3),
        ("transistor_peak_mv", transistor_peak * 1e3),
        ("gain_mv_fc", shape.amplitude * 1e3 / 40),
        ("peaking_ns", shape.peaking_time * 1e9),
        ("enc_e", noise_figures.enc),
        ("dr", noise_figures.dynamic_range),
        ("shaper_share_pct", noise_figures.shaper_share * 100),
        ("charge_gain", parameters.charge_gain),
        ("charge_gain_tau_ns", parameters.charge_gain_tau * 1e9),
        ("av2", parameters.av2),
        ("r1c1_ns", parameters.r1c1 * 1e9),
        ("r2c2_ns", parameters.r2c2 * 1e9),
        ("output_tau_ns", parameters.output_tau * 1e9),
        ("buffer_tau_ns", parameters.buffer_tau * 1e9),
        ("coincidence", transfer.coincidence(parameters)),
        ("series_white_nv", math.sqrt(parameters.charge_amplifier.series_white) * 1e9),
        ("input_capacitance_pf", parameters.charge_amplifier.input_capacitance * 1e12),
        ("parallel_fa", math.sqrt(parameters.charge_amplifier.parallel) * 1e15),
    ]


def run():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    temperature = float(environment("SIGNOFF_TEMP"))
    write_deck(folder, header, netlist)
    simulate(folder)
    parameters = read_parameters(folder, pathlib.Path(netlist).read_text(), temperature)
    save(parameters, folder / "parameters.json")
    transistor = waveform.load(folder / "pulse40.dat", T0)
    return figures(parameters, transistor.amplitude)


def main():
    try:
        text = format_figures(run())
    except (ModelError, MeasureError, OSError, subprocess.TimeoutExpired, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
