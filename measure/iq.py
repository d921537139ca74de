"""Figures of the I/Q pair: crosstalk between its channels' codes and the skew of their sampling instants."""

import numpy as np

from measure.waveform import CLOCK_PERIOD, MeasureError, crossings


def code_difference(codes, reference):
    """Largest |code - reference| in LSB, for one channel's codes on the same inputs in two runs."""
    codes = np.asarray(codes, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if codes.ndim != 1 or codes.shape != reference.shape or codes.size == 0:
        raise MeasureError("the two runs' codes must be one-dimensional, of equal length and not empty")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(reference))):
        raise MeasureError("codes hold non-finite values")
    return float(np.max(np.abs(codes - reference)))


def sampling_skew(time, sample_i, sample_q, vdd, period=CLOCK_PERIOD):
    """Q's hold instants less I's, in seconds, one a sampling phase.

    A channel holds its input where its sample node (clock_gen's output to both
    bootstrap switches) falls through vdd/2. Every fall of one channel must pair
    with a fall of the other less than half a clock period away, in the same
    order, or the channels did not sample on the same edge.
    """
    vdd, period = float(vdd), float(period)
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(period) and period > 0):
        raise MeasureError("vdd and period must be positive and finite")
    falls_i = crossings(time, sample_i, vdd / 2, "fall")
    falls_q = crossings(time, sample_q, vdd / 2, "fall")
    if falls_i.size == 0:
        raise MeasureError("channel I's sample node never falls")
    if falls_i.size != falls_q.size:
        raise MeasureError(f"channel I holds {falls_i.size} times and channel Q {falls_q.size} times")
    skew = falls_q - falls_i
    apart = np.nonzero(np.abs(skew) >= period / 2)[0]
    if apart.size:
        index = apart[0]
        raise MeasureError(f"hold {index} of channel I at {falls_i[index]:.4e} s and of channel Q at "
                           f"{falls_q[index]:.4e} s are not on the same clock edge")
    return skew
