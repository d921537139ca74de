"""Mean power delivered by a supply over a window of a transient run."""

import numpy as np

from measure.waveform import MeasureError, crossings, sample


def average_power(time, current, voltage, start, stop):
    """Mean power that a voltage source delivers between start and stop.

    current is ngspice's i(source), positive into the + terminal, so a source
    that delivers power shows a negative current; the result is then positive.
    voltage is the source's voltage, one value or one a time point.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(time.shape, float(voltage))
    if time.ndim != 1 or current.shape != time.shape or voltage.shape != time.shape:
        raise MeasureError("time, current and voltage must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError("time, current or voltage holds non-finite values")
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or not finite")
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data")

    delivered = -voltage * current
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.concatenate((sample(time, delivered, [start]), delivered[inside],
                            sample(time, delivered, [stop])))
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(energy / (stop - start))


def conversion_window(dvalid_rises, period):
    """Window over whole conversions, each with its own reference recharge.

    The DAC returns to its sampling state on the edge that raises dvalid, so
    every conversion's recharge follows one dvalid edge. The window runs from
    half a period after the first edge to half a period after the last, which
    holds every recharge but the first and exactly as many conversions.
    """
    rises = np.sort(np.asarray(dvalid_rises, dtype=float))
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise MeasureError(f"period must be positive and finite, not {period!r}")
    if rises.ndim != 1 or rises.size < 2:
        raise MeasureError("a conversion window needs at least two dvalid edges")
    if not np.all(np.isfinite(rises)):
        raise MeasureError("dvalid edges hold non-finite values")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing - spacing[0]) > 0.1 * period) or spacing[0] < period:
        raise MeasureError("dvalid edges are not evenly spaced by whole conversions")
    return float(rises[0] + period / 2), float(rises[-1] + period / 2)


def block_power(time, sources, start, stop):
    """Mean power of each block between start and stop, from its own sources.

    sources maps a block's name to a list of (current, voltage) pairs, one for
    each source that feeds only that block, as average_power takes them. The
    blocks' powers add up to the power of all the sources together, because the
    mean is linear in the current.
    """
    if not sources:
        raise MeasureError("no blocks given")
    powers = {}
    for block, feeds in sources.items():
        feeds = list(feeds)
        if not feeds:
            raise MeasureError(f"block {block} has no source")
        powers[block] = sum(average_power(time, current, voltage, start, stop) for current, voltage in feeds)
    return powers


# POWER-DOWN

def park_instant(time, ready, vdd):
    """The instant the controller parks on a power-down: the one fall of ready through vdd/2."""
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"vdd must be positive and finite, not {vdd!r}")
    falls = crossings(time, ready, vdd / 2, "fall")
    if falls.size != 1:
        raise MeasureError(f"ready falls {falls.size} times, expected once, at the power-down")
    return float(falls[0])


def held_low(time, lines, start, stop, vdd, share=0.2):
    """Raise unless every named line stays below share * vdd from start to stop."""
    time = np.asarray(time, dtype=float)
    start, stop, vdd = float(start), float(stop), float(vdd)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside the data")
    inside = (time >= start) & (time <= stop)
    for name, wave in lines.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"{name} and time are of unequal length")
        edges = sample(time, wave, [start, stop])
        highest = max(float(np.max(wave[inside], initial=-np.inf)), float(np.max(edges)))
        if highest >= share * vdd:
            raise MeasureError(f"{name} reaches {highest:.3f} V between {start:.4e} and {stop:.4e} s, "
                               f"so the controller has not parked")


def shares(powers):
    """Each block's share of the total of powers; the total must be positive."""
    total = float(sum(powers.values()))
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"the blocks' total power is {total:g} W, so no share can be taken")
    return {block: float(power) / total for block, power in powers.items()}
