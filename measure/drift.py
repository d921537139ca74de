"""Offset drift after trim: the records of one offset drift run, its thresholds and its figures."""

import math

import numpy as np

from measure.threshold import threshold
from measure.trim import trim_figures
from measure.waveform import MeasureError

# Runs of the deck's one ngspice process, in order: the trim at 27 C, then the code held.
TEMPERATURES = (27, -40, 85, 27)
SEARCH_GROUPS = 5             # the sign, then magnitude bits 3 to 0
SEARCH_STROBES = 5            # a majority vote of five
INPUT_UNIT = 10e-6            # volts per step of the bisection's input code
SPAN = 8192                   # half the bisection's range, in input units (81.92 mV)
BISECTION_STEPS = 13          # counted strobes a threshold: a bracket of 16384 / 2^13 = 2 units, 20 uV
RESOLUTION_MV = 2 * SPAN * INPUT_UNIT * 1e3 / 2 ** BISECTION_STEPS

# The threshold at 27 C found again after -40 C and 85 C is the same device only if the
# process kept its draw. A bisection point that moves shifts a threshold by one bracket,
# so two brackets is the most that the same draw may differ by.
SAME_DRAW_MV = 2 * RESOLUTION_MV
PROBE_SLOPE_V = 0.2e-3        # least fall of the probe's gate-source voltage a degree (it falls about 0.6 mV)


def read_records(path):
    """The lines of a drift.txt: probe, search, code and strobe records, each checked."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    records = {"probe": [], "search": [], "code": [], "strobe": []}
    widths = {"probe": 3, "search": 4, "code": 7, "strobe": 6}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in widths or len(fields) != widths[kind]:
            raise MeasureError(f"{path} line {number} is not a record: {line.strip()!r}")
        try:
            if kind == "strobe":
                values = (int(fields[1]), fields[2], int(fields[3]), int(float(fields[4])), int(float(fields[5])))
            else:
                values = tuple(float(field) for field in fields[1:])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not a record: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in values if not isinstance(value, str)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        records[kind].append(values)
    return records


def bit(value, what):
    if value not in (0, 1, 0.0, 1.0):
        raise MeasureError(f"{what} is {value:g}, not 0 or 1")
    return int(value)


def search_code(votes):
    """The 5-bit code (sign, magnitude bits 3 to 0) that rtl/sar_ctrl.sv's search finds from
    the decisions of its five groups of five strobes, and its half-step bit at the end.

    Group 0 tests code zero and takes the sign from the majority; each later group drops the
    magnitude bit under test if its majority differs from the sign.
    """
    if len(votes) != SEARCH_GROUPS or any(len(group) != SEARCH_STROBES for group in votes):
        raise MeasureError(f"the search needs {SEARCH_GROUPS} groups of {SEARCH_STROBES} decisions")
    majorities = [int(sum(bit(d, "a search decision") for d in group) * 2 > SEARCH_STROBES) for group in votes]
    sign, magnitude = majorities[0], 0
    for group, majority in enumerate(majorities[1:], start=1):
        tested = 1 << (4 - group)
        if majority == sign:
            magnitude |= tested
    return (sign << 4) | magnitude


def code_word(fields):
    """The 5-bit code from a code record's sign, magnitude bits and half-step bit."""
    sign, m3, m2, m1, m0, half = (bit(value, "a trim line") for value in fields)
    if half:
        raise MeasureError("the half step is still set after the search")
    return (sign << 4) | (m3 << 3) | (m2 << 2) | (m1 << 1) | m0


def thresholds(strobes):
    """{(run, phase): threshold in volts} from the counted strobes of each bisection."""
    grouped = {}
    for run, phase, counted, middle, decision in strobes:
        if counted:
            grouped.setdefault((run, phase), []).append((middle * INPUT_UNIT, bit(decision, "a decision")))
    found = {}
    for key, pairs in grouped.items():
        if len(pairs) != BISECTION_STEPS:
            raise MeasureError(f"bisection {key} has {len(pairs)} counted strobes, not {BISECTION_STEPS}")
        inputs, decisions = zip(*pairs)
        # A threshold beyond the range leaves every decision alike, which threshold refuses.
        try:
            found[key], _ = threshold(inputs, decisions)
        except MeasureError as error:
            raise MeasureError(f"bisection {key}: {error}") from error
    return found


def collapse(values):
    """The values with each run of equal neighbours kept once."""
    kept = []
    for value in values:
        if not kept or value != kept[-1]:
            kept.append(value)
    return kept


def check_temperatures(ran, probes, temperatures=TEMPERATURES):
    """The analyses ran at the temperatures in order, and the probe moved with them."""
    if collapse(ran) != list(temperatures):
        raise MeasureError(f"ngspice ran at {collapse(ran)} C, expected {list(temperatures)} C")
    if [value[0] for value in probes] != list(temperatures):
        raise MeasureError(f"probe records at {[value[0] for value in probes]} C, expected {list(temperatures)} C")
    if len(set(temperatures)) == 1:
        return {}
    volts = {}
    for temperature, value in probes:
        volts.setdefault(temperature, []).append(value)
    cold, room, hot = volts[-40][0], volts[27][0], volts[85][0]
    if not (cold - room > PROBE_SLOPE_V * 67 and room - hot > PROBE_SLOPE_V * 58):
        raise MeasureError(f"the temperature probe reads {cold:.4f}, {room:.4f} and {hot:.4f} V at -40, 27 "
                           "and 85 C, so a temperature change did not reach the devices")
    return {"probe_slope_mv_per_c": (hot - cold) / (85 - -40) * 1e3}


def searched_code(records):
    """The code of the deck's search, checked against the search rule on its own decisions."""
    votes = [[] for _ in range(SEARCH_GROUPS)]
    for group, _, decision in records["search"]:
        if group not in range(SEARCH_GROUPS):
            raise MeasureError(f"search group {group:g} is out of range")
        votes[int(group)].append(decision)
    if len(records["code"]) != 1:
        raise MeasureError(f"expected one code record, found {len(records['code'])}")
    code = code_word(records["code"][0])
    replayed = search_code(votes)
    if code != replayed:
        raise MeasureError(f"the deck's search set code {code}, but its decisions give {replayed}")
    return code


def room_trim(found):
    """Pre-trim threshold, trim step and residual in mV from the bisections at 27 C (run 0)."""
    return trim_figures({name: found[(0, name)] for name in ("pretrim", "full_code", "trimmed")}, math.inf, math.inf)


def needed(found, wanted):
    if sorted(found) != sorted(wanted):
        raise MeasureError(f"bisections {sorted(wanted)} are needed, found {sorted(found)}")


def same_draw(first, again, what):
    if abs(again - first) > SAME_DRAW_MV + 1e-9:
        raise MeasureError(f"the {what} at 27 C was {first:+.3f} mV first and {again:+.3f} mV after -40 C and "
                           f"85 C, more than {SAME_DRAW_MV:.3f} mV apart, so the draw was not kept")


def drift_figures(records, ran):
    """Figures of one offset drift run, in mV, from its records and ngspice's analysis temperatures.

    Runs 1, 2 and 3 are -40 C, 85 C and 27 C again, each with a pre-trim bisection (code
    zero) and one with the code that the search found at 27 C.
    """
    figures = check_temperatures(ran, records["probe"])
    code = searched_code(records)
    found = thresholds(records["strobe"])
    needed(found, [(0, "pretrim"), (0, "full_code"), (0, "trimmed")]
           + [(run, phase) for run in (1, 2, 3) for phase in ("pretrim", "trimmed")])
    trim = room_trim(found)
    residual, pretrim = trim["residual_offset_mv"], trim["pretrim_signed_offset_mv"]
    cold, hot, again = (found[(run, "trimmed")] * 1e3 for run in (1, 2, 3))
    raw_cold, raw_hot, raw_again = (found[(run, "pretrim")] * 1e3 for run in (1, 2, 3))
    same_draw(residual, again, "residual")
    same_draw(pretrim, raw_again, "pre-trim threshold")
    drift_cold, drift_hot = cold - residual, hot - residual
    figures.update({
        "trim_code": code,
        "pretrim_offset_mv": pretrim,
        "trim_step_mv": trim["trim_step_mv"],
        "residual_offset_mv": residual,
        "threshold_cold_mv": cold,
        "threshold_hot_mv": hot,
        "residual_again_mv": again,
        "same_draw_difference_mv": again - residual,
        "drift_cold_mv": drift_cold,
        "drift_hot_mv": drift_hot,
        "largest_drift_mv": max(abs(drift_cold), abs(drift_hot)),
        "drift_cold_uv_per_c": drift_cold / (-40 - 27) * 1e3,
        "drift_hot_uv_per_c": drift_hot / (85 - 27) * 1e3,
        "pretrim_cold_mv": raw_cold,
        "pretrim_hot_mv": raw_hot,
        "pretrim_again_mv": raw_again,
        "pretrim_drift_cold_mv": raw_cold - pretrim,
        "pretrim_drift_hot_mv": raw_hot - pretrim,
    })
    return figures


def check_figures(records, ran, controller, controller_code):
    """Figures of one search check: the deck's search and the controller's (the trim bench's
    phases, thresholds in volts, and the code it read) on one draw at 27 C."""
    check_temperatures(ran, records["probe"], temperatures=TEMPERATURES[:1])
    code = searched_code(records)
    found = thresholds(records["strobe"])
    needed(found, [(0, "pretrim"), (0, "full_code"), (0, "trimmed")])
    deck = room_trim(found)
    bench = trim_figures(controller, math.inf, math.inf)
    return {
        "controller_code": controller_code,
        "deck_code": code,
        "codes_differ": float(code != controller_code),
        "controller_residual_mv": bench["residual_offset_mv"],
        "deck_residual_mv": deck["residual_offset_mv"],
        "residual_difference_mv": deck["residual_offset_mv"] - bench["residual_offset_mv"],
        "controller_pretrim_mv": bench["pretrim_signed_offset_mv"],
        "deck_pretrim_mv": deck["pretrim_signed_offset_mv"],
        "controller_trim_step_mv": bench["trim_step_mv"],
        "deck_trim_step_mv": deck["trim_step_mv"],
    }


def largest(values):
    """(key, value) of the largest magnitude in a dict."""
    if not values:
        raise MeasureError("no values")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def retrim_window_c(residual_mv, rate_uv_per_c, budget_mv):
    """Degrees of temperature change after which a residual reaches the budget if it moves away
    from zero at the rate's magnitude; 0 if it is there already, inf for no drift."""
    if not budget_mv > abs(residual_mv):
        return 0.0
    rate = abs(rate_uv_per_c) * 1e-3
    if rate == 0:
        return math.inf
    return (budget_mv - abs(residual_mv)) / rate


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.max() - values.min())
