"""Waveform helpers shared by the comparator measurements."""

import os

import numpy as np


class MeasureError(RuntimeError):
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


def crossings(time, signal, level, direction):
    """Linearly interpolated times where signal passes level ('rise' or 'fall')."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    above = signal >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = signal[index], signal[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"instant {instant} is outside the waveform")
    return float(np.interp(instant, time, signal))
