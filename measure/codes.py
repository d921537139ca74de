"""Output codes from the controller's dout lines and their endpoint fit."""

import numpy as np

from measure.waveform import CLOCK_PERIOD, MeasureError, crossings, sample

UNDECIDED = 0.2       # share of vdd either side of vdd/2 in which a bit is not read


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, not {value!r}")
    return value


def dvalid_pulses(time, dvalid, vdd, period=CLOCK_PERIOD):
    """Start and end of every dvalid pulse. Each must last one clock period."""
    vdd = _positive("vdd", vdd)
    period = _positive("period", period)
    time = np.asarray(time, dtype=float)
    dvalid = np.asarray(dvalid, dtype=float)
    rises = crossings(time, dvalid, vdd / 2, "rise")
    falls = crossings(time, dvalid, vdd / 2, "fall")
    if dvalid[0] > vdd / 2 or dvalid[-1] > vdd / 2:
        raise MeasureError("dvalid is high at an end of the waveform, so a pulse is cut off")
    if rises.size == 0:
        raise MeasureError("dvalid never goes high")
    if rises.size != falls.size or np.any(falls <= rises):
        raise MeasureError("dvalid edges do not pair into pulses")
    width = falls - rises
    wrong = np.nonzero(np.abs(width - period) > 0.25 * period)[0]
    if wrong.size:
        first = wrong[0]
        raise MeasureError(f"dvalid pulse at {rises[first]:.4e} s lasts {width[first]:.3e} s, "
                           f"not one period of {period:.3e} s")
    return rises, falls


def read_word(time, bits, instants, vdd, names=None):
    """Integers read from logic waveforms (MSB first) at the given instants.

    A level within UNDECIDED * vdd of vdd/2 at a read instant raises.
    """
    vdd = _positive("vdd", vdd)
    bits = list(bits)
    if not bits:
        raise MeasureError("no bits given")
    names = names or [f"bit {len(bits) - 1 - position}" for position in range(len(bits))]
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    words = np.zeros(instants.size, dtype=int)
    for position, (wave, name) in enumerate(zip(bits, names)):
        levels = sample(time, wave, instants)
        unclear = np.nonzero(np.abs(levels - vdd / 2) < UNDECIDED * vdd)[0]
        if unclear.size:
            index = unclear[0]
            raise MeasureError(f"{name} is undecided ({levels[index]:.3f} V) at {instants[index]:.4e} s")
        words += (levels > vdd / 2).astype(int) << (len(bits) - 1 - position)
    return [int(word) for word in words]


def decode_codes(time, dvalid, bits, vdd, period=CLOCK_PERIOD):
    """Codes read from dout (MSB first) at the middle of every dvalid pulse, and the read times."""
    bits = list(bits)
    rises, falls = dvalid_pulses(time, dvalid, vdd, period)
    instants = 0.5 * (rises + falls)
    names = [f"dout{len(bits) - 1 - position}" for position in range(len(bits))]
    return read_word(time, bits, instants, vdd, names), instants


def endpoint_fit(inputs, codes):
    """Largest |code - line| in LSB, with the line through the lowest and highest inputs.

    Returns the error, the gain in codes per input unit and the code at zero input.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise MeasureError("inputs and codes must be one-dimensional and of equal length")
    if inputs.size < 3:
        raise MeasureError(f"an endpoint fit needs at least three points, not {inputs.size}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasureError("inputs or codes hold non-finite values")

    low, high = np.argmin(inputs), np.argmax(inputs)
    if inputs[low] == inputs[high]:
        raise MeasureError("the endpoint inputs are equal")
    if np.count_nonzero(inputs == inputs[low]) > 1 or np.count_nonzero(inputs == inputs[high]) > 1:
        raise MeasureError("an endpoint input is repeated, so the endpoint is ambiguous")

    gain = (codes[high] - codes[low]) / (inputs[high] - inputs[low])
    # A flat or falling transfer would fit its own endpoints and report no error.
    if gain <= 0:
        raise MeasureError(f"codes do not rise with the input (gain {gain:g})")
    offset = codes[low] - gain * inputs[low]
    error = np.max(np.abs(codes - (gain * inputs + offset)))
    return float(error), float(gain), float(offset)
