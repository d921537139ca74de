"""Comparator thresholds before and after trim from the trim bench waveform."""

import numpy as np

from measure.codes import read_word
from measure.threshold import threshold
from measure.waveform import CLOCK_PERIOD, MeasureError, crossings, sample

NAMES = ["clk", "inp", "inn", "cmp", "ph1", "ph0", "sign", "mag3", "mag2", "mag1", "mag0"]
PHASES = {1: "pretrim", 2: "full_code", 3: "trimmed"}
RANGE_PHASES = {1: "pretrim", 2: "full_code"}     # where no residual row runs
STROBE_DELAY = 0.45       # of a period after the rising edge: input settled, strobe still low
HOLD_READ = 0.3e-9        # decision read this long before the capture edge
HALF_STEP_ALLOWANCE_MV = 0.1   # a rounded code leaves at most half a step and this


def phase_thresholds(time, waves, vdd, cycles, phases=PHASES, period=CLOCK_PERIOD, least=10):
    """Threshold in volts of each bisection phase asked for, and the 5-bit trim code at the end.

    A run of cycles clock periods must show all but two of its rising edges, and
    every phase at least least strobes.
    """
    edges = crossings(time, waves["clk"], vdd / 2, "rise")
    if edges.size < cycles - 2:
        raise MeasureError(f"only {edges.size} clock edges in a run of {cycles} cycles")
    strobes = edges[:-1] + STROBE_DELAY * period
    difference = sample(time, waves["inp"] - waves["inn"], strobes)
    decision = np.array(read_word(time, [waves["cmp"]], edges[1:] - HOLD_READ, vdd, ["cmp"]))
    phase = np.array(read_word(time, [waves["ph1"], waves["ph0"]], strobes, vdd, ["ph1", "ph0"]))

    found = {}
    for number, name in phases.items():
        chosen = np.nonzero(phase == number)[0]
        if chosen.size < least:
            raise MeasureError(f"phase {name} has only {chosen.size} cycles")
        # The first strobe of a phase only flushes the previous trim setting.
        chosen = chosen[1:]
        try:
            found[name], _ = threshold(difference[chosen], decision[chosen])
        except MeasureError as error:
            raise MeasureError(f"phase {name}: {error}") from error

    code = read_word(time, [waves[name] for name in NAMES[6:]], [edges[-1]], vdd, NAMES[6:])[0]
    return found, code


def trim_figures(found, limit_mv, stretch_mv, steps=15, phases=PHASES):
    """Figures of one trim run from the thresholds of its phases, in volts.

    Without the trimmed phase (phases=RANGE_PHASES) only the pre-trim offset,
    the range and the step are given.

    The full code is applied in the direction that the pre-trim offset needs,
    so its shift counts only in that direction. The trim step is the shift of
    the full code over its steps. A rounded code leaves the residual within half
    a step and the allowance, and the half-step margin is what is left of that.
    """
    missing = [name for name in phases.values() if name not in found]
    if missing:
        raise MeasureError(f"no threshold for {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in phases.values()}
        limit_mv, stretch_mv = float(limit_mv), float(stretch_mv)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a threshold or limit is not a number: {error}") from error
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a phase threshold is not finite")
    if not (limit_mv > 0 and stretch_mv > 0):
        raise MeasureError("residual limits must be positive")

    pretrim = values["pretrim"] * 1e3
    needed = 1 if pretrim < 0 else -1
    shift = (values["full_code"] - values["pretrim"]) * 1e3 * needed
    figures = {
        "pretrim_offset_mv": abs(pretrim),
        "pretrim_signed_offset_mv": pretrim,
        "range_margin_mv": shift - abs(pretrim),
        "trim_step_mv": shift / steps,
    }
    if "trimmed" in phases.values():
        residual = values["trimmed"] * 1e3
        figures.update({
            "residual_within_limit": float(abs(residual) <= limit_mv),
            "residual_within_stretch_limit": float(abs(residual) <= stretch_mv),
            "residual_offset_mv": residual,
            "half_step_margin_mv": shift / steps / 2 + HALF_STEP_ALLOWANCE_MV - abs(residual),
        })
    return figures
