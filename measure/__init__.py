# ==============================================================================
# __init__.py  Waveform measurements behind the channel benches
# ==============================================================================
"""Figures from the data files that the benches write with ngspice wrdata."""

import argparse
import math
import os
import pathlib
import sys

ELECTRON_CHARGE = 1.602176634e-19
FEMTO = 1e-15


class MeasureError(Exception):
    """Data that no figure can honestly be taken from."""


def run_folder(arguments):
    """The folder named by --dir, else by SIGNOFF_DIR."""
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    path = pathlib.Path(folder)
    if not path.is_dir():
        raise MeasureError(f"run folder {path} does not exist")
    return path


def parser(description):
    """Command-line options shared by every measurement."""
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    return options


def format_figures(figures):
    """Lines 'name = number' for an ordered list of (name, value) pairs."""
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
        lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


def main_guard(program, measure, argv=None):
    """Run one measurement; print every figure or, on any doubt, none."""
    try:
        figures = measure(argv)
        text = format_figures(figures)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
