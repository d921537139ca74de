"""Top-plate and driver figures of the whole-circuit bench."""

import numpy as np

from measure.waveform import MeasureError, crossings, sample, value_at


def plate_difference(time, top_p, top_n, instant, lsb):
    """|v(top_p) - v(top_n)| at an instant, in LSB of the given size in volts."""
    lsb = float(lsb)
    if not np.isfinite(lsb) or lsb <= 0:
        raise MeasureError(f"lsb must be positive and finite, not {lsb!r}")
    top_p, top_n = np.asarray(top_p, dtype=float), np.asarray(top_n, dtype=float)
    if top_p.shape != top_n.shape:
        raise MeasureError("top_p and top_n differ in length")
    difference = top_p - top_n
    return abs(value_at(time, difference, instant)) / lsb


def plate_common_mode(time, top_p, top_n, instant, vcm):
    """(v(top_p) + v(top_n)) / 2 - vcm at an instant, in volts, with its sign."""
    vcm = float(vcm)
    if not np.isfinite(vcm):
        raise MeasureError(f"vcm must be finite, not {vcm!r}")
    top_p, top_n = np.asarray(top_p, dtype=float), np.asarray(top_n, dtype=float)
    if top_p.shape != top_n.shape:
        raise MeasureError("top_p and top_n differ in length")
    return value_at(time, 0.5 * (top_p + top_n), instant) - vcm


def plate_extremes(time, plates, starts, before=1e-9, after=5e-9):
    """Lowest and highest value of any plate in the windows from before each start to after it.

    The window's ends are interpolated, so a short window still has two points.
    """
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if starts.size == 0:
        raise MeasureError("no start of tracking was found")
    if not (before >= 0 and after > 0):
        raise MeasureError(f"the window must open before and close after each start, not {-before:g} to {after:g} s")
    plates = list(plates)
    if not plates:
        raise MeasureError("no plate waveform given")
    lowest, highest = np.inf, -np.inf
    time = np.asarray(time, dtype=float)
    for wave in plates:
        wave = np.asarray(wave, dtype=float)
        for start in starts:
            ends = sample(time, wave, [start - before, start + after])
            inside = wave[(time > start - before) & (time < start + after)]
            window = np.concatenate([ends, inside])
            lowest, highest = min(lowest, window.min()), max(highest, window.max())
    return float(lowest), float(highest)


def rail_excursion(lowest, highest, vss, vdd):
    """How far a node went outside the rails, in volts: max(vss - lowest, highest - vdd).

    A node that stayed inside gives a negative value, its margin to the nearer rail.
    """
    values = [float(value) for value in (lowest, highest, vss, vdd)]
    if not all(np.isfinite(values)):
        raise MeasureError(f"non-finite level among {values}")
    lowest, highest, vss, vdd = values
    if highest < lowest or vdd <= vss:
        raise MeasureError(f"levels out of order: lowest {lowest:g}, highest {highest:g}, vss {vss:g}, vdd {vdd:g}")
    return max(vss - lowest, highest - vdd)


def step_gain(time, difference, reference, before, after, share=0.5):
    """Top-plate gain from one DAC step: the change of the plate difference between two
    instants over the step an ideal array gives, share times the reference at the later one.

    Bit 8 moves 256 of 512 units a side in opposite directions, so its share is one half.
    """
    if not after > before:
        raise MeasureError(f"the step is read at {after:g} s, not after {before:g} s")
    first, last = sample(time, difference, [before, after])
    ideal = share * value_at(time, reference, after)
    if not ideal > 0:
        raise MeasureError(f"the reference is {ideal / share:g} V at {after:g} s")
    return abs(last - first) / ideal


def driver_delay(time, clock, plates, edges, vdd, vref, period):
    """Worst delay from each clock edge near the given instants to the last 50% crossing of
    the bottom plates within half a period after it. At least two plates must move."""
    rising = crossings(time, clock, vdd / 2, "rise")
    worst = 0.0
    for nominal in np.atleast_1d(edges):
        near = rising[np.abs(rising - nominal) < period / 4]
        if near.size != 1:
            raise MeasureError(f"{near.size} clock edges near {nominal:.4g} s, expected one")
        start = near[0]
        moved = []
        for wave in plates:
            for direction in ("rise", "fall"):
                found = crossings(time, wave, vref / 2, direction)
                moved += list(found[(found > start) & (found < start + period / 2)])
        if len(moved) < 2:
            raise MeasureError(f"{len(moved)} bottom plates moved after the edge at {start:.4g} s, expected two")
        worst = max(worst, max(moved) - start)
    return worst


def first_strobe(time, clock, cmp_en, vdd):
    """The first strobe: the first falling clock edge after cmp_en first rises."""
    enables = crossings(time, cmp_en, vdd / 2, "rise")
    if enables.size == 0:
        raise MeasureError("cmp_en never rises")
    falls = crossings(time, clock, vdd / 2, "fall")
    later = falls[falls > enables[0]]
    if later.size == 0:
        raise MeasureError("no falling clock edge after cmp_en rises")
    return float(later[0])


def first_captures(time, clock, cmp_en, ready, vdd):
    """The rising clock edge that captures D9 in each conversion.

    A conversion raises cmp_en for its first strobe, so the first rising clock
    edge after each rise of cmp_en that follows ready captures that decision.
    """
    ready_at = crossings(time, ready, vdd / 2, "rise")
    if ready_at.size != 1:
        raise MeasureError(f"ready rises {ready_at.size} times, expected once")
    enables = crossings(time, cmp_en, vdd / 2, "rise")
    enables = enables[enables > ready_at[0]]
    if enables.size == 0:
        raise MeasureError("cmp_en never rises after ready")
    rising = crossings(time, clock, vdd / 2, "rise")
    captures = []
    for enable in enables:
        later = rising[rising > enable]
        if later.size == 0:
            raise MeasureError(f"no rising clock edge after cmp_en rises at {enable:.4g} s")
        captures.append(float(later[0]))
    return captures
