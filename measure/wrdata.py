# ==============================================================================
# wrdata.py  Reader for ngspice wrdata files
# ==============================================================================
# Without wr_singlescale ngspice writes an x column in front of every vector,
# and with it one scale column for all. A complex vector takes two columns
# (real, imaginary), and wr_vecnames adds a header in which it is named twice.

import dataclasses
import math
import pathlib
import re

import numpy as np

from measure import MeasureError


@dataclasses.dataclass
class Table:
    scale: np.ndarray
    vectors: list
    names: list = None

    def vector(self, name):
        if self.names is None:
            raise MeasureError("the file has no header line, so its vectors have no names")
        if name not in self.names:
            raise MeasureError(f"no vector {name} in the file")
        return self.vectors[self.names.index(name)]


# ngspice writes every number as d.ddd...e+dd with one mantissa length, so a
# number cut short by a truncated write still parses and is caught only here.
NUMBER = re.compile(r"-?\d\.(\d+)e[-+]\d+")


def _number(word):
    try:
        value = float(word)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _rows(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = None
    first = lines[0].split()
    if first and all(_number(word) is None for word in first):
        header, lines = first, lines[1:]

    rows, digits = [], None
    for number, line in enumerate(lines, start=2 if header else 1):
        words = line.split()
        if not words:
            raise MeasureError(f"{path}:{number}: blank line inside the data (more than one sweep?)")
        values = [_number(word) for word in words]
        if None in values:
            raise MeasureError(f"{path}:{number}: not a finite number in '{line.strip()[:80]}'")
        shapes = {len(match[1]) if match else None for match in map(NUMBER.fullmatch, words)}
        digits = digits or next(iter(shapes))
        if shapes != {digits}:
            raise MeasureError(f"{path}:{number}: a number not in the file's own format in '{line.strip()[:80]}'")
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, the first row has {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data rows")
    if header is not None and len(header) != len(rows[0]):
        raise MeasureError(f"{path}: {len(header)} names in the header, {len(rows[0])} columns of data")
    return header, np.array(rows)


def _layout(path, columns, header, vectors, width):
    """'single' (one scale column) or 'pairs' (an x column per vector)."""
    single, pairs = (columns - 1) % width == 0, columns % (width + 1) == 0
    if vectors is not None:
        if columns == 1 + width * vectors:
            return "single"
        if columns == (width + 1) * vectors:
            return "pairs"
        raise MeasureError(f"{path}: {columns} columns, expected {vectors} {'complex' if width == 2 else 'real'} "
                           f"vector(s) ({1 + width * vectors} or {(width + 1) * vectors} columns)")
    if header is None:
        raise MeasureError(f"{path}: no header line, so the number of vectors must be given")
    if pairs and columns > width + 1 and all(name == header[0] for name in header[::width + 1]):
        return "pairs"
    if single:
        return "single"
    raise MeasureError(f"{path}: {columns} columns fit no layout of {'complex' if width == 2 else 'real'} vectors")


def read(path, vectors=None, complex_values=False):
    """The scale and vectors of one wrdata file.

    vectors is the number of saved vectors. It may be left out only when the
    file has a header line. Any doubt about the layout raises MeasureError.
    """
    header, data = _rows(path)
    if len(data) < 2:
        raise MeasureError(f"{path}: a single data row")
    width = 2 if complex_values else 1
    columns = data.shape[1]
    layout = _layout(path, columns, header, vectors, width)

    if layout == "single":
        scale = data[:, 0]
        starts = range(1, columns, width)
    else:
        scale = data[:, 0]
        for start in range(0, columns, width + 1):
            if not np.array_equal(data[:, start], scale):
                raise MeasureError(f"{path}: column {start + 1} is an x column that differs from the first")
        starts = range(1, columns, width + 1)

    if complex_values:
        vectors_read = [data[:, start] + 1j * data[:, start + 1] for start in starts]
    else:
        vectors_read = [data[:, start] for start in starts]

    names = None
    if header is not None:
        names = [header[start] for start in starts]
        if complex_values and any(header[start] != header[start + 1] for start in starts):
            raise MeasureError(f"{path}: the header does not name each complex vector twice")
        if layout == "pairs" and any(header[start - 1] != header[0] for start in starts):
            raise MeasureError(f"{path}: the header names differing x columns")

    steps = np.diff(scale)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: the scale does not rise at row {where + 2} "
                           f"({scale[where]:g} then {scale[where + 1]:g})")
    return Table(scale, vectors_read, names)


def read_point(path, names):
    """Values of the named vectors in a one-row file from an operating point.

    The file must carry its header (wr_vecnames) and one scale column
    (wr_singlescale). After op the scale is just the plot's first vector,
    so its column is passed over.
    """
    header, data = _rows(path)
    if header is None:
        raise MeasureError(f"{path}: no header line, so its vectors have no names")
    if len(data) != 1:
        raise MeasureError(f"{path}: {len(data)} data rows, an operating point has one")
    values = dict(zip(header[1:], data[0, 1:]))
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return [float(values[name]) for name in names]
