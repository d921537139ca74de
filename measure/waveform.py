"""Crossing times and sampled values on ngspice's non-uniform time grid."""

import os
import sys

import numpy as np

CLOCK_PERIOD = 1 / 60e6


class MeasureError(ValueError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def load_wrdata(path, names):
    """Read an ngspice wrdata file written with one scale column per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)}")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} is empty or holds non-finite values")
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path} mixes scales between vectors")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path} scale is not monotonic")
    return scale, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which the waveform crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _checked(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, times):
    """Linear interpolation at the given times, which must lie inside the waveform."""
    time, value = _checked(time, value)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise MeasureError("sample time outside the waveform")
    return np.interp(times, time, value)


def value_at(time, value, instant):
    return float(sample(time, value, [instant])[0])



def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def guarded(bench, action):
    """Run a post script's action; a measurement error fails the run with its reason."""
    try:
        action()
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)
