"""Readers for the tables that the testbenches write with ngspice's wrdata."""

import math
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    """A run whose data cannot give the figure."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return folder


def read_table(path, columns):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    columns names the header in order, scale first; a complex vector is named
    twice (real and imaginary part). Returns a dict of float arrays, the
    repeated names as NAME and NAME.imag.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if header != list(columns):
        raise MeasurementError(f"{path}: header {header} is not {list(columns)}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows")
    try:
        table = np.array([[float(x) for x in row] for row in rows])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value ({error})") from None
    if any(len(row) != len(columns) for row in rows):
        raise MeasurementError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: non-finite value")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale {columns[0]} does not rise")
    result = {}
    for index, name in enumerate(columns):
        key = name + ".imag" if name in result else name
        result[key] = table[:, index]
    return result


def complex_column(table, name):
    return table[name] + 1j * table[name + ".imag"]


def require_complete(time, stop, path):
    """Refuse a transient that ended before the deck's stop time."""
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: run ends at {time[-1]:.4g} s, before its stop time {stop:.4g} s")


_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(path, names):
    """Read 'name = number' lines; every name asked for must be there, once."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = _ASSIGNMENT.match(line)
            if not match or match.group(1) not in names:
                continue
            if match.group(1) in found:
                raise MeasurementError(f"{path}: {match.group(1)} given twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def window_mean(time, value, start, stop):
    """Time-weighted mean of a sampled waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    if inside.sum() < 3:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s holds {inside.sum()} samples")
    return np.trapezoid(samples, grid) / (stop - start)


def emit(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def main_guard(function):
    """Run a post script; a measurement error ends it with a non-zero exit."""
    try:
        function()
    except MeasurementError as error:
        print(f"measurement refused: {error}", file=sys.stderr)
        print(f"measurement refused: {error}")
        sys.exit(1)
