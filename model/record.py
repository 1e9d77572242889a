# ==============================================================================
# record.py  Corner parameters, pictures and tables of model records
# ==============================================================================
"""Shared pieces of the generated model records in doc/."""

import pathlib
import re
import sys
import textwrap

from model import ModelError
from model import parameters as block_parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from png_text import save_figure  # noqa: E402

PARAMETERS = pathlib.Path("build/signoff/ibas.sim.model/spec/model")
DOC = pathlib.Path("doc")
CORNERS = ("tt", "ss_cold", "ff_hot")

# ------------------------------------------------------------------------------
# Picture format
# ------------------------------------------------------------------------------
DPI = 100
LARGEST_FILE = 80 * 1024
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

EXTRACTED = re.compile(r"\* (\S+), extracted by (.+)")


# ------------------------------------------------------------------------------
# Corner parameters
# ------------------------------------------------------------------------------
def load_corner(folder, corner):
    """Parameters of one corner; every error names the file."""
    path = pathlib.Path(folder) / corner / "parameters.json"
    try:
        return block_parameters.load(path)
    except ModelError as error:
        text = str(error)
        raise ModelError(text if str(path) in text else f"{path}: {text}") from None
    except OSError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None


def netlist(folder, corner):
    """How the cells of one model bench run were netlisted, from its cells.spice."""
    path = pathlib.Path(folder) / corner / "cells.spice"
    if not path.is_file():
        raise ModelError(f"{path} is missing, so the record cannot say which cells were extracted")
    lines = path.read_text(errors="replace").splitlines()
    extracted = [match.groups() for match in map(EXTRACTED.fullmatch, lines) if match]
    if not extracted:
        return "every cell from its schematic"
    cells = ", ".join(f"{cell} extracted by {tool}" for cell, tool in extracted)
    return f"{cells}, other cells from their schematics"


def shared_netlist(folder, corners):
    """The one netlist note of every corner run."""
    notes = {netlist(folder, corner) for corner in corners}
    if len(notes) != 1:
        raise ModelError(f"the corner runs under {folder} use differing netlists: {'; '.join(sorted(notes))}")
    return notes.pop()


# ------------------------------------------------------------------------------
# Pictures and tables
# ------------------------------------------------------------------------------
def save_picture(figure, path, generator, source):
    """Write the figure with its source as a footnote and as a tEXt chunk."""
    try:
        return save_figure(figure, pathlib.Path(path), source, f"{generator} from {source}", DPI, LARGEST_FILE)
    except ValueError as error:
        raise ModelError(str(error)) from error


def table(header, rows):
    """A reStructuredText simple table, first column left, others right."""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        parts = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])]
        return "  ".join(parts).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def title(text):
    rule = "=" * len(text)
    return f"{rule}\n{text}\n{rule}"


def paragraph(text, width=78):
    return textwrap.fill(" ".join(text.split()), width, break_on_hyphens=False)
