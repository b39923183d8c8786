"""Reader for the tables that the benches write, and the few readings the plots take from them."""
import math
import pathlib

import numpy


class TableError(Exception):
    pass


def read_table(path, columns, increasing=None, min_rows=2):
    """Named columns of a table with a header line of names and rows of numbers.

    ngspice writes this form with wrdata under wr_singlescale and wr_vecnames, and the trim sweep
    writes it with echo. Any missing, empty, short, unnamed or non-numeric part raises TableError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise TableError(f"{path}: empty file")

    header = lines[0]
    if len(set(header)) != len(header):
        raise TableError(f"{path}: repeated column name in the header {' '.join(header)}")
    for name in columns:
        if name not in header:
            raise TableError(f"{path}: no column {name} in the header {' '.join(header)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}, line {number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}, line {number}: not a finite number in {' '.join(fields)}")
        rows.append(values)
    if len(rows) < min_rows:
        raise TableError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = numpy.array(rows)
    table = {name: data[:, header.index(name)] for name in columns}
    if increasing is not None and not numpy.all(numpy.diff(table[increasing]) > 0):
        raise TableError(f"{path}: column {increasing} does not rise from row to row")
    return table


def read_codes(path, column, count):
    """A table of one value a code, which must list the codes 0 to count - 1 in order."""
    table = read_table(path, ["code", column], min_rows=count)
    if not numpy.array_equal(table["code"], numpy.arange(count)):
        raise TableError(f"{path}: the codes are not 0 to {count - 1} in order")
    return table


def falling_crossing(x, y, level=0.0):
    """First point where y falls through level, interpolated linearly in x as ngspice's meas does.

    Returns the x of the crossing and its fractional row index.
    """
    for index in range(len(y) - 1):
        if y[index] > level >= y[index + 1]:
            fraction = (y[index] - level) / (y[index] - y[index + 1])
            return x[index] + fraction * (x[index + 1] - x[index]), index + fraction
    raise TableError(f"the curve never falls through {level}")


def at_row(values, row):
    """A column's value at a fractional row index, interpolated linearly."""
    index = min(int(row), len(values) - 2)
    fraction = row - index
    return values[index] + fraction * (values[index + 1] - values[index])


def value_at(x, y, point, tolerance=1e-6):
    """y at the one row whose x lies within a relative tolerance of point."""
    rows = numpy.flatnonzero(numpy.abs(numpy.asarray(x) / point - 1) <= tolerance)
    if len(rows) != 1:
        raise TableError(f"no single row at {point:g} in the table")
    return y[rows[0]]
