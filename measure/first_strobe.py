"""Threshold of the first strobe after the idle sampling cycles against the steady one."""

import os

from measure.threshold import read_bisections
from measure.waveform import guarded, print_figures, run_folder

BRACKET = 0.005     # V, the deck's starting bracket for both searches


def shift_figures(thresholds):
    steady, idle = thresholds["steady"], thresholds["idle"]
    return {"first_strobe_shift_mv": abs(idle - steady) * 1e3,
            "steady_threshold_mv": steady * 1e3, "first_strobe_threshold_mv": idle * 1e3}


def main():
    path = os.path.join(run_folder(), "thresholds.txt")
    print_figures(shift_figures(read_bisections(path, ("steady", "idle"), BRACKET)))


if __name__ == "__main__":
    guarded("first_strobe", main)
