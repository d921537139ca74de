"""Comparator thresholds before and after trim from the trim bench waveform."""

import numpy as np

from measure.codes import read_word
from measure.threshold import threshold
from measure.waveform import CLOCK_PERIOD, MeasureError, crossings, sample

NAMES = ["clk", "inp", "inn", "cmp", "ph1", "ph0", "sign", "mag3", "mag2", "mag1", "mag0"]
PHASES = {1: "pretrim", 2: "full_code", 3: "trimmed"}
STROBE_DELAY = 0.45       # of a period after the rising edge: input settled, strobe still low
HOLD_READ = 0.3e-9        # decision read this long before the capture edge


def phase_thresholds(time, waves, vdd, cycles, period=CLOCK_PERIOD, least=10):
    """Threshold in volts of each bisection phase, and the 5-bit trim code at the end.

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
    for number, name in PHASES.items():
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
