"""Decision time and wrong decisions from the decision bench waveforms."""

import os

import numpy as np

from measure.threshold import read_bisections
from measure.waveform import (MeasureError, crossings, guarded, load_wrdata,
                              print_figures, run_folder, value_at)

NAMES = ["strobe", "sig", "outp", "outn", "vdd", "outp_other", "outn_other",
         "lp", "ln", "lp_other", "ln_other"]
MODEL_NAMES = ["strobe", "sig", "outp", "outn", "vdd", "lp", "ln"]   # the model bench's one-copy deck
CODES = {"zero": "decision_zero.txt", "full_1": "decision_full_1.txt", "full_0": "decision_full_0.txt"}
LARGE_INPUT = 0.05          # V, splits the +-input_mv strobes from the +-300 mV ones
THRESHOLD_RANGE = 0.06      # V, the bisection's starting bracket


def strobe_times(time, waves, copy=""):
    """Each strobe of one copy: its input size, sign, whether the output had to
    move, the decision time in s and whether the captured decision was wrong.

    A strobe whose decision differs from the output latch's state is timed to
    the rise of the output that must move. A repeated decision leaves the
    output latch as it is, so it is timed to the fall of the latch node that
    sets it (ln for a one, lp for a zero). Either one that never comes is
    timed to the end of the strobe's cycle, which fails the row.
    """
    half = float(np.median(waves["vdd"])) / 2
    rises = crossings(time, waves["strobe"], half, "rise")
    falls = crossings(time, waves["strobe"], half, "fall")
    if len(rises) < 2:
        raise MeasureError("fewer than two strobes in the waveform")
    outp, outn = waves["outp" + copy], waves["outn" + copy]
    lp, ln = waves["lp" + copy], waves["ln" + copy]

    strobes = []
    for index, start in enumerate(rises):
        later = falls[falls > start]
        if len(later) == 0:
            break
        capture = later[0]
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        level = value_at(time, waves["sig"], start)
        if level == 0:
            raise MeasureError(f"zero input at the strobe at {start:.3e} s")
        sign = 1 if level > 0 else -1
        state = 1 if value_at(time, outp, start) > half else -1
        moves = state != sign
        if moves:
            node, edge = (outp if sign > 0 else outn), "rise"
        else:
            node, edge = (ln if sign > 0 else lp), "fall"
        found = crossings(time, node, half, edge)
        found = found[(found >= start) & (found < end)]
        delay = found[0] - start if len(found) else end - start
        wrong = (value_at(time, outp, capture) > half) != (sign > 0)
        strobes.append({"size": "large" if abs(level) > LARGE_INPUT else "small", "sign": sign,
                        "moves": moves, "delay": delay, "wrong": wrong})
    return strobes


def analyse(time, waves):
    """Figures of one trim code over both copies."""
    copies = [strobe_times(time, waves, copy) for copy in ("", "_other")]
    if len(copies[0]) != len(copies[1]):
        raise MeasureError("the two copies saw different numbers of strobes")
    small = [strobe for copy in copies for strobe in copy if strobe["size"] == "small"]
    for sign in (1, -1):
        if not any(strobe["sign"] == sign for strobe in small):
            raise MeasureError(f"no small strobe of sign {sign:+d}")
    if not any(strobe["moves"] for strobe in small) or all(strobe["moves"] for strobe in small):
        raise MeasureError("the small strobes need both moving and repeated decisions")

    def worst(strobes):
        return max(strobe["delay"] for strobe in strobes) * 1e9 if strobes else None

    figures = {
        "decision_time_ns": worst(small),
        "decision_time_positive_ns": worst([s for s in small if s["sign"] > 0]),
        "decision_time_negative_ns": worst([s for s in small if s["sign"] < 0]),
        "decision_time_repeated_ns": worst([s for s in small if not s["moves"]]),
        "decision_time_first_ns": worst([copy[0] for copy in copies]),
        "wrong_decisions": sum(strobe["wrong"] for copy in copies for strobe in copy),
        # the copies share every state after the first strobe
        "latch_check_difference_ps": max(abs(first["delay"] - other["delay"])
                                         for first, other in zip(copies[0][1:], copies[1][1:])) * 1e12,
    }
    large = [strobe for copy in copies for strobe in copy if strobe["size"] == "large"]
    if large:
        figures["decision_time_300mv_ns"] = worst(large)
    return figures


def alternating_times(time, waves):
    """Worst decision times at +-input_mv and at +-300 mV in ns, and the wrong decisions,
    of the model bench's one-copy deck, whose first strobe only sets the output latch."""
    strobes = strobe_times(time, waves)[1:]
    sizes = {size: [strobe["delay"] for strobe in strobes if strobe["size"] == size] for size in ("small", "large")}
    if not all(sizes.values()):
        raise MeasureError("the deck needs strobes at both input sizes")
    return max(sizes["small"]) * 1e9, max(sizes["large"]) * 1e9, sum(strobe["wrong"] for strobe in strobes)


def combine(per_code, thresholds):
    """Worst figures over the trim codes, with each code's own beside them."""
    if set(per_code) != set(CODES):
        raise MeasureError(f"figures for {sorted(CODES)} are needed, found {sorted(per_code)}")
    figures = {
        "decision_time_ns": max(code["decision_time_ns"] for code in per_code.values()),
        "decision_time_repeated_ns": max(code["decision_time_repeated_ns"] for code in per_code.values()),
        "decision_time_first_ns": max(code["decision_time_first_ns"] for code in per_code.values()),
        "wrong_decisions": sum(code["wrong_decisions"] for code in per_code.values()),
        "latch_check_difference_ps": max(code["latch_check_difference_ps"] for code in per_code.values()),
        "decision_time_300mv_ns": per_code["zero"]["decision_time_300mv_ns"],
    }
    for name, code in per_code.items():
        figures[f"decision_time_{name}_ns"] = code["decision_time_ns"]
    for sign, value in thresholds.items():
        figures[f"full_code_{sign}_threshold_mv"] = value * 1e3
    return figures


def main():
    folder = run_folder()
    per_code = {name: analyse(*load_wrdata(os.path.join(folder, file), NAMES)) for name, file in CODES.items()}
    thresholds = read_bisections(os.path.join(folder, "thresholds.txt"), ("1", "0"), THRESHOLD_RANGE)
    print_figures(combine(per_code, thresholds))


if __name__ == "__main__":
    guarded("decision", main)
