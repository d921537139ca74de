"""Decision time and wrong decisions from the decision bench waveform."""

import os

import numpy as np

from measure.waveform import (MeasureError, crossings, guarded, load_wrdata,
                              print_figures, run_folder, value_at)

NAMES = ["strobe", "vdiff", "outp", "outn", "vdd", "outp_other", "outn_other"]
LARGE_INPUT = 0.05  # V, splits the +-input_mv strobes from the +-300 mV ones


def analyse(time, waves):
    half = float(np.median(waves["vdd"])) / 2
    rises = crossings(time, waves["strobe"], half, "rise")
    falls = crossings(time, waves["strobe"], half, "fall")
    if len(rises) < 2:
        raise MeasureError("fewer than two strobes in the waveform")

    strobes = []
    for index, start in enumerate(rises):
        later = falls[falls > start]
        if len(later) == 0:
            break
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        strobes.append((start, later[0], end))

    times = {(size, sign): [] for size in ("small", "large") for sign in (1, -1)}
    wrong = 0

    # first strobe only sets the output latch
    for start, capture, end in strobes[1:]:
        difference = value_at(time, waves["vdiff"], start)
        if difference == 0:
            raise MeasureError(f"zero input at the strobe at {start:.3e} s")
        sign = 1 if difference > 0 else -1
        size = "large" if abs(difference) > LARGE_INPUT else "small"
        mover = waves["outp"] if sign > 0 else waves["outn"]
        moves = crossings(time, mover, half, "rise")
        moves = moves[(moves >= start) & (moves < end)]
        times[(size, sign)].append(moves[0] - start if len(moves) else end - start)
        decided = value_at(time, waves["outp"], capture) > half
        if decided != (sign > 0):
            wrong += 1

    for key, values in times.items():
        if not values:
            raise MeasureError(f"no {key[0]} strobe of sign {key[1]:+d}")
    worst = {key: max(values) for key, values in times.items()}
    return {
        "decision_time_ns": max(worst[("small", 1)], worst[("small", -1)]) * 1e9,
        "decision_time_positive_ns": worst[("small", 1)] * 1e9,
        "decision_time_negative_ns": worst[("small", -1)] * 1e9,
        "decision_time_300mv_ns": max(worst[("large", 1)], worst[("large", -1)]) * 1e9,
        "wrong_decisions": wrong,
    }


def latch_check(time, waves):
    """Figures of the first copy, and how far the copy whose latch started the
    other way differs from it in decision time, in ps."""
    figures = analyse(time, waves)
    other = analyse(time, dict(waves, outp=waves["outp_other"], outn=waves["outn_other"]))
    figures["latch_check_difference_ps"] = abs(figures["decision_time_ns"] - other["decision_time_ns"]) * 1e3
    figures["latch_check_wrong_decisions"] = other["wrong_decisions"]
    return figures


def main():
    print_figures(latch_check(*load_wrdata(os.path.join(run_folder(), "decision.txt"), NAMES)))


if __name__ == "__main__":
    guarded("decision", main)
