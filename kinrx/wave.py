"""Reading ngspice wrdata files and putting traces on a uniform grid."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A bench output that is missing, garbled or too short to measure."""


def read(path, columns):
    """The named columns of an ngspice wrdata file, as arrays of the x values and of the traces.

    wrdata writes an x column before every vector, so a file of n vectors has 2 n columns. A
    complex vector (from .ac) has three columns: x, real and imaginary part.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 4:
        raise MeasurementError(f"{path} holds {len(rows)} rows")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path} has rows of unequal length")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    per = width // len(columns)
    if per * len(columns) != width or per not in (2, 3):
        raise MeasurementError(f"{path} has {width} columns for {len(columns)} vectors")
    x = table[:, 0]
    traces = {}
    for index, name in enumerate(columns):
        block = table[:, index * per:(index + 1) * per]
        traces[name] = block[:, 1] if per == 2 else block[:, 1] + 1j * block[:, 2]
    return x, traces


def uniform(t, y, step):
    """y resampled on a uniform grid of the given step over the span of t, by linear interpolation."""
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    grid = np.arange(t[0], t[-1] + step / 2, step)
    return grid, np.interp(grid, t, y)


def finite(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def report(name, value, digits=6):
    """One figure as signoff reads it: name = number."""
    print(f"{name} = {finite(name, value):.{digits}g}")


def logged(path, name):
    """The last value printed as 'name = number' in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                found = float(words[2])
            except ValueError:
                raise MeasurementError(f"{name} in {path} is {words[2]!r}, not a number") from None
    if found is None or not math.isfinite(found):
        raise MeasurementError(f"{path} prints no value of {name}")
    return found


def at(x, trace, where):
    """A trace's value at x = where, interpolated on a log axis, which must lie inside the sweep."""
    x = np.asarray(x, float)
    if not x[0] * (1 - 1e-9) <= where <= x[-1] * (1 + 1e-9):
        raise MeasurementError(f"{where:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    trace = np.asarray(trace)
    if np.iscomplexobj(trace):
        return complex(np.interp(np.log(where), np.log(x), trace.real), np.interp(np.log(where), np.log(x), trace.imag))
    return float(np.interp(np.log(where), np.log(x), trace))
