"""Start-up trim over the level held through reset: figures of a run, code agreement, worst residual."""

import math

from measure.trim import trim_figures
from measure.waveform import MeasureError

LEVELS = (0.9, 0.0, -0.9)     # share of full scale held through reset; 0.0 is the reference


def startup_figures(found):
    """Offsets of one start-up run in mV, from the thresholds of its bisection phases in volts.

    No residual limit is judged here, so the trim arithmetic runs with none.
    """
    figures = trim_figures(found, math.inf, math.inf)
    return {name: figures[name] for name in ("residual_offset_mv", "pretrim_signed_offset_mv", "trim_step_mv")}


def signed_code(code):
    """Trim code in steps from the 5-bit sign-and-magnitude word (sign bit high raises the threshold)."""
    if isinstance(code, bool):
        raise MeasureError(f"trim code {code!r} is not a number")
    try:
        number = float(code)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"trim code {code!r} is not a number") from error
    if not number.is_integer() or not 0 <= number <= 31:
        raise MeasureError(f"trim code {code!r} is not a 5-bit word")
    word = int(number)
    magnitude = word & 0b1111
    return magnitude if word & 0b10000 else -magnitude


def codes_agree(code, reference, steps=1):
    """Whether two trim codes lie within the given number of trim steps of each other."""
    return abs(signed_code(code) - signed_code(reference)) <= steps


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} {value!r} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def worst(values):
    """(key, value) of the entry with the largest magnitude; the first of equal ones."""
    if not values:
        raise MeasureError("no values to choose the worst from")
    found = None
    for key, value in values.items():
        number = _finite(value, f"value of {key}")
        if found is None or abs(number) > abs(found[1]):
            found = (key, number)
    return found


def spread(values):
    """Largest less smallest of some values, to see whether a sample drew the same mismatch each time."""
    if not values:
        raise MeasureError("no values to compare")
    numbers = [_finite(value, "value") for value in values]
    return max(numbers) - min(numbers)


def sample_summary(runs, reference=0.0, steps=1):
    """Agreement and worst residual of one sample from its runs at every level.

    runs maps each level to the figures of its run. A level whose run is missing
    raises, so a failed run is never taken for agreement.
    """
    missing = [level for level in LEVELS if level not in runs]
    if missing:
        raise MeasureError(f"no run at level {', '.join(f'{level:+.1f}' for level in missing)}")
    try:
        codes = {level: runs[level]["trim_code"] for level in LEVELS}
        residuals = {level: runs[level]["residual_offset_mv"] for level in LEVELS}
    except (KeyError, TypeError) as error:
        raise MeasureError(f"a run lacks its trim code or residual offset: {error}") from error
    agree = all(codes_agree(codes[level], codes[reference], steps) for level in LEVELS if level != reference)
    return agree, worst(residuals)
