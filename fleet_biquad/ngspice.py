import math
from pathlib import Path

import numpy


class OutputError(Exception):
    pass


def read_table(path, scale_end=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A vector whose name stands twice in a row is complex (real, imaginary).
    scale_end is the last value of the scale that the analysis was asked for;
    a file that stops short of it was cut off.
    """
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise OutputError(f"{path}: empty")
    if not text.endswith("\n"):
        raise OutputError(f"{path}: the last line is cut off")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    header, rows = lines[0], lines[1:]
    if len(header) < 2 or _is_number(header[0]):
        raise OutputError(f"{path}: no header of vector names")
    if not rows:
        raise OutputError(f"{path}: no data rows")

    values = numpy.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise OutputError(f"{path}: line {number} has {len(row)} columns, the header {len(header)}")
        try:
            values[number - 2] = [float(word) for word in row]
        except ValueError:
            raise OutputError(f"{path}: line {number} is not numeric") from None
    if not numpy.all(numpy.isfinite(values)):
        raise OutputError(f"{path}: a value is not finite")

    scale = values[:, 0]
    if len(scale) > 1 and not numpy.all(numpy.diff(scale) > 0):
        raise OutputError(f"{path}: the scale {header[0]} does not rise")
    if scale_end is not None and not math.isclose(scale[-1], scale_end, rel_tol=1e-6):
        raise OutputError(f"{path}: ends at {header[0]} = {scale[-1]:g}, not at {scale_end:g}")

    table = {header[0]: scale}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = values[:, column] + 1j * values[:, column + 1]
            column += 2
        else:
            table[name] = values[:, column]
            column += 1
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_figures(text):
    """The 'name = number' lines of an ngspice log, by name; a name printed again keeps its last value."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip().split()
        if not equals or not name.isidentifier() or not value:
            continue
        try:
            figures[name.lower()] = float(value[0])
        except ValueError:
            continue
    return figures
