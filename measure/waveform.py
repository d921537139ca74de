"""Crossing times and sampled values on ngspice's non-uniform time grid."""

import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Interpolated times at which the waveform crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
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
        raise ValueError("sample time outside the waveform")
    return np.interp(times, time, value)
