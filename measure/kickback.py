"""Differential kickback on the floating top plates from the kickback bench waveform."""

import os

import numpy as np

from measure.waveform import (MeasureError, crossings, guarded, load_wrdata,
                              print_figures, run_folder, value_at)

NAMES = ["strobe", "precharge", "top_p", "top_n", "vdd"]
LEVELS = ["differential_kickback_mv", "kickback_23mv_mv", "kickback_600mv_mv"]


def floating_windows(time, waves):
    """(start, end) of every strobe whose plates float from its rise to the next rise."""
    half = float(np.median(waves["vdd"])) / 2
    rises = crossings(time, waves["strobe"], half, "rise")
    windows = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time <= end)
        if np.all(waves["precharge"][inside] < half) and value_at(time, waves["precharge"], start) < half:
            windows.append((start, end))
    return windows


def window_kickback(time, difference, start, end):
    """Precharge difference, peak and residual change of the difference in one window."""
    before = value_at(time, difference, start)
    inside = (time >= start) & (time <= end)
    change = np.append(difference[inside], value_at(time, difference, end)) - before
    return before, float(np.max(np.abs(change))), abs(value_at(time, difference, end) - before)


def analyse(time, waves):
    difference = waves["top_p"] - waves["top_n"]
    windows = floating_windows(time, waves)
    if len(windows) != 2 * len(LEVELS):
        raise MeasureError(f"{len(windows)} floating windows, expected {2 * len(LEVELS)}")

    results = sorted((window_kickback(time, difference, *window) for window in windows),
                     key=lambda result: abs(result[0]))

    # the windows pair up by level, one of each polarity
    figures = {}
    for index, name in enumerate(LEVELS):
        pair = results[2 * index:2 * index + 2]
        levels = [result[0] for result in pair]
        if levels[0] * levels[1] >= 0:
            raise MeasureError(f"{name}: precharge levels {levels} are not of both polarities")
        if abs(abs(levels[0]) - abs(levels[1])) > 0.2 * max(abs(levels[0]), abs(levels[1])):
            raise MeasureError(f"{name}: precharge levels {levels} differ in size")
        figures[name] = max(result[1] for result in pair) * 1e3
        if index == 0:
            figures["kickback_residual_mv"] = max(result[2] for result in pair) * 1e3
            figures["precharge_difference_mv"] = min(abs(level) for level in levels) * 1e3
    return figures


def main():
    print_figures(analyse(*load_wrdata(os.path.join(run_folder(), "kickback.txt"), NAMES)))


if __name__ == "__main__":
    guarded("kickback", main)
