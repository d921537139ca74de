"""Reference droop seen by the plates after a DAC step."""

import numpy as np

from measure.waveform import MeasureError, sample

UNITS = 512     # units of one CDAC side
BITS = range(1, 9)


def units_on_vref(down=(), up=(), lsb_down=False):
    """Units of one side whose bottom plate sits on vref in the given DAC state.

    In the sampling state the vref halves of bits 8 to 1 and the LSB (256 units)
    sit on vref. A bit in down moves its vref half to ground, a bit in up moves
    its ground half to vref.
    """
    for bit in (*down, *up):
        if bit not in BITS:
            raise MeasureError(f"bit {bit!r} is not a split bit of the DAC")
    if len(set(down)) != len(down) or len(set(up)) != len(up):
        raise MeasureError("a bit is named twice")
    units = 256 - sum(2 ** (bit - 1) for bit in down) + sum(2 ** (bit - 1) for bit in up)
    return units - (1 if lsb_down else 0)


def difference_share(units_p, units_n):
    """How far a vref error moves the top-plate difference, as a fraction of the error.

    Each side moves by dv times its units on vref over the side's total, so the
    difference moves by dv (units_p - units_n) / 512; the sign does not matter.
    """
    for units in (units_p, units_n):
        if not 0 <= units <= UNITS:
            raise MeasureError(f"{units!r} units on vref is not a state of a {UNITS}-unit side")
    return abs(units_p - units_n) / UNITS


def reference_share(time, vref, step, read_after, settled_at, share, lsb):
    """vref's share of the plate difference at read_after past the step, in LSB, and the droop.

    A vref that is still dv short moves the plate difference by dv times
    share, which difference_share gives from the DAC state. The settled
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
