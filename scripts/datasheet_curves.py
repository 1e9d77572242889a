#!/usr/bin/env python3
# ==============================================================================
# datasheet_curves.py  Typical curves of the datasheet from bench runs
# ==============================================================================
"""Draw the datasheet curves into doc/, or the pulses of one pulse bench run."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, noise, waveform, wrdata
from png_text import save_figure

GENERATOR = "scripts/datasheet_curves.py"
RUNS = pathlib.Path("build/signoff/ibas/spec")
DOC = pathlib.Path("doc")

T0 = 2e-6
WINDOW = (-0.2e-6, 3.0e-6)
CHARGES_FC = [2, 5, 10, 20, 30, 40, 60, 80]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# ------------------------------------------------------------------------------
# Picture format
# ------------------------------------------------------------------------------
SIZE_INCHES = (6.4, 4.0)
DPI = 100
LARGEST_FILE = 80 * 1024
FOOTNOTE_HEIGHT = 0.035
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

EXTRACTED = re.compile(r"\* (\S+), extracted by (.+)")


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------


def named(path, error):
    """The error with the file named in its message."""
    text = str(error)
    return MeasureError(text if str(path) in text else f"{path}: {text}")


def pulse_curve(path):
    """(time from the charge arrival in us, output change from its baseline in mV)."""
    try:
        pulse = waveform.load(path, T0)
    except MeasureError as error:
        raise named(path, error) from None
    if pulse.time[-1] < (T0 + WINDOW[1]) * (1 - 1e-9):
        raise MeasureError(f"{path}: the record ends at {pulse.time[-1] * 1e6:.4g} us, "
                           f"before {(T0 + WINDOW[1]) * 1e6:.4g} us")
    inside = (pulse.time >= T0 + WINDOW[0]) & (pulse.time <= T0 + WINDOW[1])
    return (pulse.time[inside] - T0) * 1e6, (pulse.value[inside] - pulse.baseline) * 1e3


def noise_curve(path):
    """(frequency in Hz, output noise density in nV/sqrt(Hz))."""
    try:
        table = wrdata.read(path)
        noise.check_band(table.scale)
        density = table.vector("onoise_spectrum")
    except MeasureError as error:
        raise named(path, error) from None
    if not np.all(density > 0):
        raise MeasureError(f"{path}: onoise_spectrum is not positive at every frequency")
    return table.scale, density * 1e9


def netlist(folder):
    """How the cells of one bench run were netlisted, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    extracted = [match.groups() for match in map(EXTRACTED.fullmatch, path.read_text().splitlines()) if match]
    if not extracted:
        return "every cell from its schematic"
    cells = ", ".join(f"{cell} extracted by {tool}" for cell, tool in extracted)
    return f"{cells}, other cells from their schematics"


def curves(reader, paths):
    """Read every curve of one figure, and the one netlist that they share."""
    for path in paths:
        if not path.parent.is_dir():
            raise MeasureError(f"run folder {path.parent} does not exist")
    data = [reader(path) for path in paths]
    netlists = {netlist(path.parent) for path in paths}
    if len(netlists) != 1:
        raise MeasureError(f"the runs of {', '.join(map(str, paths))} use differing netlists")
    return data, netlists.pop()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI, layout="constrained")
    fig.get_layout_engine().set(rect=(0, FOOTNOTE_HEIGHT, 1, 1 - FOOTNOTE_HEIGHT))
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", color="0.85")
    return fig, axes


def save(fig, out, source, note):
    """Write the figure with its source as a footnote and as a tEXt chunk."""
    try:
        size = save_figure(fig, out, f"{source}, {note}", f"{GENERATOR} from {source} ({note})", DPI, LARGEST_FILE)
    except ValueError as error:
        raise MeasureError(str(error)) from error
    print(f"wrote {out} ({size // 1024} kB)")


def pulse_axes(axes):
    axes.set_xlim(*(limit * 1e6 for limit in WINDOW))
    axes.axhline(0, color="0.5", linewidth=0.8)


def draw_pulses(labels, data, title, out, source, note, colours):
    fig, axes = figure(title, "time from charge arrival (us)", "output change (mV)")
    for label, (time, change), colour in zip(labels, data, colours):
        axes.plot(time, change, color=colour, linewidth=1.2, label=label)
    pulse_axes(axes)
    axes.legend(loc="lower right", fontsize=8, ncol=2 if len(labels) > 4 else 1)
    save(fig, out, source, note)


def draw_noise(data, out, source, note):
    fig, axes = figure("Output noise density at three corners", "frequency (Hz)", "output noise (nV/sqrt(Hz))")
    for corner, (frequency, density) in zip(CORNERS, data):
        axes.loglog(frequency, density, color=CORNER_COLOURS[corner], linewidth=1.2, label=corner)
    axes.grid(True, which="minor", color="0.93")
    axes.set_xlim(data[0][0][0], data[0][0][-1])
    axes.legend(loc="upper right", fontsize=8)
    save(fig, out, source, note)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------


def datasheet(runs, doc):
    """The three datasheet curves, all read before any is drawn."""
    if not runs.is_dir():
        raise MeasureError(f"run folder {runs} does not exist")
    source = f"sign-off run {runs}"

    linearity = [runs / "linearity" / "tt" / f"lin_{charge:02d}.dat" for charge in CHARGES_FC]
    pulses, pulses_note = curves(pulse_curve, linearity)
    spectra, spectra_note = curves(noise_curve, [runs / "noise" / corner / "noise.dat" for corner in CORNERS])
    corners, corners_note = curves(pulse_curve, [runs / "pulse" / corner / "pulse40.dat" for corner in CORNERS])

    shades = plt.get_cmap("viridis")(np.linspace(0.0, 0.85, len(CHARGES_FC)))
    draw_pulses([f"{charge} fC" for charge in CHARGES_FC], pulses, "Output pulses at tt",
                doc / "curve_pulses.png", source, pulses_note, shades)
    draw_noise(spectra, doc / "curve_noise.png", source, spectra_note)
    draw_pulses(CORNERS, corners, "40 fC pulse at three corners", doc / "curve_pulse_corners.png",
                source, corners_note, [CORNER_COLOURS[corner] for corner in CORNERS])


def bench_pulse(run, out):
    """The 40 fC and 80 fC pulses of one pulse bench run."""
    if not run.is_dir():
        raise MeasureError(f"run folder {run} does not exist")
    data, note = curves(pulse_curve, [run / "pulse40.dat", run / "pulse80.dat"])
    draw_pulses(["40 fC", "80 fC"], data, f"Output pulses at {run.name}", out, f"run {run}", note,
                ["tab:blue", "tab:purple"])


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    commands = options.add_subparsers(dest="command", required=True)
    sheet = commands.add_parser("curves", help="datasheet curves from a sign-off run")
    sheet.add_argument("--runs", type=pathlib.Path, default=RUNS, help=f"bench folders of the run (default {RUNS})")
    sheet.add_argument("--out", type=pathlib.Path, default=DOC, help=f"folder of the pictures (default {DOC})")
    single = commands.add_parser("pulse", help="40 fC and 80 fC pulses of one pulse bench run")
    single.add_argument("--run", type=pathlib.Path, required=True, help="folder holding pulse40.dat and pulse80.dat")
    single.add_argument("--out", type=pathlib.Path, required=True, help="picture to write")
    arguments = options.parse_args(argv)

    try:
        if arguments.command == "curves":
            datasheet(arguments.runs, arguments.out)
        else:
            bench_pulse(arguments.run, arguments.out)
    except MeasureError as error:
        print(f"datasheet_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
