"""Top-plate figures of the whole-circuit bench."""

import numpy as np

from measure.waveform import MeasureError, value_at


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
