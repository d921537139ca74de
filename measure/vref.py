"""Reference droop seen by the plates after a DAC step."""

import numpy as np

from measure.waveform import MeasureError, sample


def reference_share(time, vref, step, read_after, settled_at, share, lsb):
    """vref's share of the plate difference at read_after past the step, in LSB, and the droop.

    The plates that rise to vref carry share of the array, so a vref that is
    still dv short moves the plate difference by dv times share. The settled
    value is read at settled_at. The droop is the settled value less the lowest
    point after the step, in volts.
    """
    share, lsb = float(share), float(lsb)
    if not (0 < share <= 1) or not (np.isfinite(lsb) and lsb > 0):
        raise MeasureError(f"share {share!r} or lsb {lsb!r} is out of range")
    if not step < step + read_after < settled_at:
        raise MeasureError("the read instant must fall between the step and the settled instant")
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    read, settled = sample(time, vref, [step + read_after, settled_at])
    after = (time >= step) & (time <= settled_at)
    if np.count_nonzero(after) < 2:
        raise MeasureError("too few points after the step")
    droop = settled - float(np.min(vref[after]))
    return abs(read - settled) * share / lsb, droop
