"""Comparator threshold from the decisions of a bisection or any set of test inputs."""

import numpy as np

from measure.waveform import MeasureError


def threshold(inputs, decisions):
    """Input at which the decision changes, from (input, decision) pairs.

    A one decision means the input was above the threshold. The estimate is the
    midpoint between the highest input decided 0 and the lowest decided 1. Inputs
    that were decided inconsistently, or that never straddle the threshold, raise.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or inputs.shape != decisions.shape:
        raise MeasureError("inputs and decisions must be one-dimensional and of equal length")
    if inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise MeasureError("inputs are empty or non-finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    ones, zeros = inputs[decisions == 1], inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the inputs never straddle the threshold")
    lowest_one, highest_zero = ones.min(), zeros.max()
    if highest_zero >= lowest_one:
        raise MeasureError(f"inconsistent decisions: 0 at {highest_zero:g} but 1 at {lowest_one:g}")
    return 0.5 * (lowest_one + highest_zero), lowest_one - highest_zero


def read_bisections(path, names, bracket):
    """Thresholds in V from a deck's bisection lines, "threshold_NAME value low high".

    Every name must appear once, and a bisection that ran into its starting
    bracket (+-bracket V) found no threshold, so it raises.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].startswith("threshold_"):
            raise MeasureError(f"unreadable threshold line: {line.strip()!r}")
        try:
            value, low, high = (float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"unreadable threshold line: {line.strip()!r}") from None
        name = fields[0][len("threshold_"):]
        if name in found:
            raise MeasureError(f"threshold {name} appears twice")
        if not np.isfinite(value) or not low < high or not low <= value <= high:
            raise MeasureError(f"bad bisection in {line.strip()!r}")
        if max(abs(low), abs(high)) > bracket * (1 - 1e-3):
            raise MeasureError(f"threshold {name} ran into the bisection bracket at {value:.4g} V")
        found[name] = value
    if set(found) != set(names):
        raise MeasureError(f"thresholds {sorted(names)} are needed, found {sorted(found)}")
    return found
