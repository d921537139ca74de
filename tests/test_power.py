import numpy as np
import pytest

from measure.power import average_power, block_power, conversion_window, held_low, park_instant, shares
from measure.waveform import MeasureError

PERIOD = 200e-9
RISE, WIDTH, FALL = 1e-9, 30e-9, 2e-9
PEAK = 150e-6


def pulse_train(periods=6, seed=5):
    """Supply current of a source that delivers PEAK in trapezoid pulses, on a random grid."""
    corners = []
    for index in range(periods):
        start = index * PERIOD + 20e-9
        corners += [start, start + RISE, start + RISE + WIDTH, start + RISE + WIDTH + FALL]
    end = periods * PERIOD
    random = np.random.default_rng(seed).uniform(0, end, 4000)
    time = np.unique(np.concatenate(([0.0, end], corners, random)))
    shape = np.zeros_like(time)
    for index in range(periods):
        start = index * PERIOD + 20e-9
        shape += np.interp(time, [start, start + RISE, start + RISE + WIDTH, start + RISE + WIDTH + FALL],
                           [0, 1, 1, 0], left=0, right=0)
    return time, -PEAK * shape


def test_pulse_train_mean_power():
    time, current = pulse_train()
    expected = 1.8 * PEAK * (WIDTH + (RISE + FALL) / 2) / PERIOD
    power = average_power(time, current, 1.8, PERIOD, 5 * PERIOD)
    assert power == pytest.approx(expected, rel=1e-3)
    assert power > 0


def test_absorbing_source_reads_negative():
    time, current = pulse_train()
    assert average_power(time, -current, 1.8, 0, 6 * PERIOD) == pytest.approx(
        -average_power(time, current, 1.8, 0, 6 * PERIOD))


def test_window_edges_inside_pulses():
    time, current = pulse_train()
    start = 2 * PERIOD + 20e-9 + RISE + 10e-9
    stop = 3 * PERIOD + 20e-9 + RISE + 5e-9
    energy = 1.8 * PEAK * ((WIDTH - 10e-9 + FALL / 2) + (RISE / 2 + 5e-9))
    assert average_power(time, current, 1.8, start, stop) == pytest.approx(energy / (stop - start), rel=1e-3)


def test_voltage_per_point_is_used():
    time = np.array([0.0, 1e-9, 4e-9, 10e-9])
    current = np.full(4, -2e-3)
    voltage = 1.0 + 1e8 * time
    assert average_power(time, current, voltage, 0.0, 10e-9) == pytest.approx(2e-3 * 1.5)
    assert average_power(time, current, voltage, 0.0, 4e-9) == pytest.approx(2e-3 * 1.2)


@pytest.mark.parametrize("start, stop", [(-1e-9, 100e-9), (0.0, 1.3e-6), (100e-9, 100e-9), (200e-9, 100e-9),
                                         (0.0, np.nan)])
def test_window_outside_or_empty_raises(start, stop):
    time, current = pulse_train()
    with pytest.raises(MeasureError):
        average_power(time, current, 1.8, start, stop)


def test_garbled_input_raises():
    time, current = pulse_train()
    with pytest.raises(MeasureError):
        average_power(time, current[:-1], 1.8, 0, PERIOD)
    with pytest.raises(MeasureError):
        average_power(time, current, np.full(3, 1.8), 0, PERIOD)
    broken = current.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        average_power(time, broken, 1.8, 0, PERIOD)
    with pytest.raises(MeasureError):
        average_power(time[::-1], current, 1.8, 0, PERIOD)


# WINDOW OVER WHOLE CONVERSIONS

CONVERSION = 200e-9
CLOCK = CONVERSION / 12
RECHARGE = 40e-12             # charge drawn from the reference after each dvalid edge


def recharges(rises, delay=0.5e-9, width=1e-9):
    """Reference current: one triangular recharge after each dvalid edge, on a fine grid."""
    end = rises[-1] + 2 * CLOCK
    time = np.linspace(0.0, end, 200001)
    current = np.zeros_like(time)
    for rise in rises:
        current -= np.interp(time, [rise + delay, rise + delay + width / 2, rise + delay + width],
                             [0, 2 * RECHARGE / width, 0], left=0, right=0)
    return time, current


def test_conversion_window_holds_one_recharge_a_conversion():
    rises = 30e-9 + CONVERSION * np.arange(8)
    time, current = recharges(rises)
    start, stop = conversion_window(rises, CLOCK)
    assert stop - start == pytest.approx(7 * CONVERSION)
    expected = 1.2 * RECHARGE / CONVERSION
    assert average_power(time, current, 1.2, start, stop) == pytest.approx(expected, rel=1e-3)


def test_a_window_one_recharge_short_reads_low():
    # Ending on the last dvalid edge cuts off the recharge that follows it.
    rises = 30e-9 + CONVERSION * np.arange(8)
    time, current = recharges(rises)
    start, stop = conversion_window(rises, CLOCK)
    short = average_power(time, current, 1.2, start, rises[-1])
    assert short == pytest.approx(1.2 * 6 * RECHARGE / (7 * CONVERSION - CLOCK / 2), rel=1e-3)
    assert average_power(time, current, 1.2, start, stop) > 1.1 * short


def test_conversion_window_takes_edges_in_any_order():
    rises = 30e-9 + CONVERSION * np.arange(4)
    assert conversion_window(rises[::-1], CLOCK) == conversion_window(rises, CLOCK)


@pytest.mark.parametrize("rises, period", [([30e-9], CLOCK), ([], CLOCK),
                                           ([30e-9, 230e-9, 330e-9], CLOCK),
                                           ([30e-9, float("nan")], CLOCK),
                                           ([30e-9, 230e-9], 0.0)])
def test_bad_conversion_edges_raise(rises, period):
    with pytest.raises(MeasureError):
        conversion_window(rises, period)


# POWER BY BLOCK

def test_blocks_add_up_to_the_whole():
    time, current = pulse_train()
    reference = 0.25 * current
    sources = {"comparator": [(current, 1.8)], "reference": [(reference, np.full(time.shape, 1.2))],
               "two_feeds": [(current, 1.8), (reference, 1.8)]}
    powers = block_power(time, sources, PERIOD, 5 * PERIOD)
    assert set(powers) == set(sources)
    assert powers["comparator"] == pytest.approx(average_power(time, current, 1.8, PERIOD, 5 * PERIOD))
    assert powers["reference"] == pytest.approx(0.25 * 1.2 / 1.8 * powers["comparator"])
    assert powers["two_feeds"] == pytest.approx(1.25 * powers["comparator"])
    whole = average_power(time, 2.25 * current, 1.8, PERIOD, 5 * PERIOD) + average_power(
        time, reference, 1.2, PERIOD, 5 * PERIOD)
    assert sum(powers.values()) == pytest.approx(whole)


@pytest.mark.parametrize("sources", [{}, {"comparator": []}])
def test_a_block_without_a_source_raises(sources):
    time, _ = pulse_train()
    with pytest.raises(MeasureError):
        block_power(time, sources, PERIOD, 5 * PERIOD)


def test_a_bad_block_source_raises():
    time, current = pulse_train()
    with pytest.raises(MeasureError):
        block_power(time, {"comparator": [(current[:-1], 1.8)]}, PERIOD, 5 * PERIOD)
    with pytest.raises(MeasureError):
        block_power(time, {"comparator": [(current, 1.8)]}, PERIOD, 7 * PERIOD)


# POWER-DOWN

def ready_line(falls_at, rises_at=20e-9, end=2e-6, vdd=1.8):
    time = np.linspace(0.0, end, 20001)
    up = np.clip((time - rises_at) / 100e-12 + 0.5, 0, 1)
    down = np.clip((time - falls_at) / 100e-12 + 0.5, 0, 1)
    return time, vdd * (up - down)


def test_park_instant_is_the_fall_of_ready():
    time, ready = ready_line(1.2e-6)
    assert park_instant(time, ready, 1.8) == pytest.approx(1.2e-6, abs=1e-12)


@pytest.mark.parametrize("falls_at", [3e-6, None])
def test_ready_that_never_falls_or_falls_twice_raises(falls_at):
    time, ready = ready_line(falls_at if falls_at else 1e-6)
    if falls_at is None:
        ready = ready + 1.8 * np.clip((time - 1.5e-6) / 100e-12, 0, 1) - 1.8 * np.clip((time - 1.7e-6) / 100e-12, 0, 1)
    with pytest.raises(MeasureError):
        park_instant(time, ready, 1.8)


def test_held_low_passes_quiet_lines():
    time = np.linspace(0.0, 2e-6, 2001)
    lines = {"sample_en": np.where(time < 0.5e-6, 1.8, 0.0), "ready": np.full(time.shape, 0.01)}
    held_low(time, lines, 0.6e-6, 1.9e-6, 1.8)


def test_a_pulse_inside_the_window_raises():
    time = np.linspace(0.0, 2e-6, 2001)
    pulse = np.where((time > 1.0e-6) & (time < 1.01e-6), 1.8, 0.0)
    with pytest.raises(MeasureError, match="cmp_en"):
        held_low(time, {"sample_en": np.zeros_like(time), "cmp_en": pulse}, 0.6e-6, 1.9e-6, 1.8)


def test_a_line_high_at_the_window_edge_raises():
    time = np.linspace(0.0, 2e-6, 2001)
    falling = np.where(time < 0.6e-6, 1.8, 0.0)
    with pytest.raises(MeasureError):
        held_low(time, {"dvalid": falling}, 0.5995e-6, 1.9e-6, 1.8)


@pytest.mark.parametrize("start, stop", [(1e-6, 1e-6), (-1e-9, 1e-6), (1e-6, 3e-6)])
def test_held_low_bad_window_raises(start, stop):
    time = np.linspace(0.0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        held_low(time, {"ready": np.zeros_like(time)}, start, stop, 1.8)


def test_shares_add_to_one():
    share = shares({"comparator": 0.3e-6, "reference": 0.1e-6, "sampling": 0.0})
    assert share == pytest.approx({"comparator": 0.75, "reference": 0.25, "sampling": 0.0})


@pytest.mark.parametrize("powers", [{}, {"a": 0.0}, {"a": 1e-6, "b": -2e-6}, {"a": np.nan}])
def test_shares_of_no_positive_total_raise(powers):
    with pytest.raises(MeasureError):
        shares(powers)
