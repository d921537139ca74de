import numpy as np
import pytest

from measure.adc import (driver_delay, first_captures, first_strobe, plate_common_mode, plate_difference, plate_extremes,
                         rail_excursion, step_gain)
from measure.waveform import MeasureError

LSB = 2.4 / 1024


def plates():
    time = np.array([0.0, 10e-9, 20e-9, 40e-9])
    top_p = np.array([0.9, 0.9 + 6 * LSB, 0.9 + 1.5 * LSB, 0.9])
    top_n = np.array([0.9, 0.9 - 6 * LSB, 0.9 - 1.5 * LSB, 0.9])
    return time, top_p, top_n


def test_difference_at_an_instant_in_lsb():
    time, top_p, top_n = plates()
    assert plate_difference(time, top_p, top_n, 10e-9, LSB) == pytest.approx(12.0)
    assert plate_difference(time, top_p, top_n, 15e-9, LSB) == pytest.approx(7.5)
    assert plate_difference(time, top_p, top_n, 30e-9, LSB) == pytest.approx(1.5)


def test_swapped_plates_give_the_same_magnitude():
    time, top_p, top_n = plates()
    assert plate_difference(time, top_n, top_p, 20e-9, LSB) == pytest.approx(3.0)


def test_lsb_scales_the_result():
    time, top_p, top_n = plates()
    assert plate_difference(time, top_p, top_n, 20e-9, 2 * LSB) == pytest.approx(1.5)


@pytest.mark.parametrize("instant, lsb", [(50e-9, LSB), (-1e-9, LSB), (20e-9, 0.0), (20e-9, -LSB),
                                          (20e-9, np.nan)])
def test_bad_instant_or_lsb_raises(instant, lsb):
    time, top_p, top_n = plates()
    with pytest.raises(MeasureError):
        plate_difference(time, top_p, top_n, instant, lsb)


def test_garbled_plates_raise():
    time, top_p, top_n = plates()
    with pytest.raises(MeasureError):
        plate_difference(time, top_p, top_n[:-1], 20e-9, LSB)
    top_p[1] = np.nan
    with pytest.raises(MeasureError):
        plate_difference(time, top_p, top_n, 20e-9, LSB)


# TOP-PLATE GAIN

def stepped(gain, vref=1.2, step_at=55e-9):
    time = np.array([0.0, 50e-9, step_at, step_at + 1e-9, 85e-9, 100e-9])
    difference = np.array([0.3, 0.3, 0.3, 0.3 - gain * vref / 2, 0.3 - gain * vref / 2, 0.3 - gain * vref / 2])
    return time, difference, np.full(time.shape, vref)


@pytest.mark.parametrize("gain", [0.976, 0.5])
def test_step_gain_recovers_the_gain(gain):
    time, difference, reference = stepped(gain)
    assert step_gain(time, difference, reference, 50e-9, 85e-9) == pytest.approx(gain, rel=1e-9)


def test_step_gain_uses_the_reference_and_share():
    time, difference, reference = stepped(0.976)
    assert step_gain(time, difference, reference / 2, 50e-9, 85e-9) == pytest.approx(2 * 0.976)
    assert step_gain(time, difference, reference, 50e-9, 85e-9, share=0.25) == pytest.approx(2 * 0.976)
    assert step_gain(time, -difference, reference, 50e-9, 85e-9) == pytest.approx(0.976)


@pytest.mark.parametrize("before, after", [(85e-9, 50e-9), (50e-9, 120e-9), (-1e-9, 85e-9)])
def test_step_gain_bad_instants_raise(before, after):
    time, difference, reference = stepped(0.976)
    with pytest.raises(MeasureError):
        step_gain(time, difference, reference, before, after)


def test_step_gain_without_reference_raises():
    time, difference, reference = stepped(0.976)
    with pytest.raises(MeasureError):
        step_gain(time, difference, 0 * reference, 50e-9, 85e-9)


# DRIVER DELAY

PERIOD = 16.667e-9


def edge_wave(time, at, rising, high):
    """A 100 ps ramp centred on at."""
    ramp = np.clip((time - at) / 100e-12 + 0.5, 0, 1)
    return high * (ramp if rising else 1 - ramp)


def driven(delays, vdd=1.8, vref=1.2):
    time = np.arange(0, 3 * PERIOD, 5e-12)
    edges = [5e-9, 5e-9 + 2 * PERIOD]
    clock = sum(edge_wave(time, at, True, vdd) - edge_wave(time, at + PERIOD / 2, True, vdd) for at in edges)
    first = edge_wave(time, edges[0] + delays[0][0], False, vref) + edge_wave(time, edges[1] + delays[1][0], True, vref)
    second = edge_wave(time, edges[0] + delays[0][1], True, vref) - edge_wave(time, edges[1] + delays[1][1], True, vref)
    return time, clock, [first, second], edges


def test_driver_delay_is_the_last_plate_of_the_worst_edge():
    time, clock, plates, edges = driven([(0.8e-9, 1.1e-9), (0.9e-9, 0.7e-9)])
    delay = driver_delay(time, clock, plates, edges, 1.8, 1.2, PERIOD)
    assert delay == pytest.approx(1.1e-9, abs=5e-12)


def test_driver_delay_worst_in_both_orders():
    time, clock, plates, edges = driven([(0.7e-9, 0.9e-9), (1.4e-9, 0.6e-9)])
    assert driver_delay(time, clock, plates, edges, 1.8, 1.2, PERIOD) == pytest.approx(1.4e-9, abs=5e-12)
    time, clock, plates, edges = driven([(1.4e-9, 0.6e-9), (0.7e-9, 0.9e-9)])
    assert driver_delay(time, clock, plates, edges, 1.8, 1.2, PERIOD) == pytest.approx(1.4e-9, abs=5e-12)


def test_plates_that_do_not_move_raise():
    time, clock, plates, edges = driven([(0.8e-9, 1.1e-9), (0.9e-9, 0.7e-9)])
    with pytest.raises(MeasureError):
        driver_delay(time, clock, [plates[0], np.zeros_like(time)], edges, 1.8, 1.2, PERIOD)


def test_missing_clock_edge_raises():
    time, clock, plates, edges = driven([(0.8e-9, 1.1e-9), (0.9e-9, 0.7e-9)])
    with pytest.raises(MeasureError):
        driver_delay(time, clock, plates, [edges[0] + PERIOD], 1.8, 1.2, PERIOD)


# INSTANTS FROM THE CONTROLLER'S LINES
def square(time, start, period, vdd=1.8):
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (phase < 0.5), vdd, 0.0)


def step(time, at, vdd=1.8, back=None):
    high = time >= at
    if back is not None:
        high &= time < back
    return np.where(high, vdd, 0.0)


TIME = np.linspace(0, 400e-9, 400001)
CLOCK = square(TIME, 5e-9, 20e-9)


def test_first_strobe_is_the_falling_edge_after_cmp_en():
    cmp_en = step(TIME, 45.4e-9)
    assert first_strobe(TIME, CLOCK, cmp_en, 1.8) == pytest.approx(55e-9, abs=2e-12)


def test_first_strobe_without_cmp_en_raises():
    with pytest.raises(MeasureError):
        first_strobe(TIME, CLOCK, np.zeros_like(TIME), 1.8)


def test_captures_follow_each_cmp_en_rise_after_ready():
    ready = step(TIME, 105.4e-9)
    # a trim strobe before ready, then two conversions
    cmp_en = step(TIME, 65.4e-9, back=85.4e-9) + step(TIME, 145.4e-9, back=205.4e-9) + step(TIME, 265.4e-9)
    captures = first_captures(TIME, CLOCK, cmp_en, ready, 1.8)
    assert captures == pytest.approx([165e-9, 285e-9], abs=2e-12)


def test_captures_need_one_ready_edge():
    cmp_en = step(TIME, 145.4e-9)
    with pytest.raises(MeasureError):
        first_captures(TIME, CLOCK, cmp_en, np.zeros_like(TIME), 1.8)
    with pytest.raises(MeasureError):
        first_captures(TIME, CLOCK, np.zeros_like(TIME), step(TIME, 105.4e-9), 1.8)


# COMMON MODE AT THE FIRST TRIM STROBE

def test_common_mode_keeps_its_sign():
    time = np.array([0.0, 10e-9, 20e-9])
    top_p = np.array([0.9, 0.95, 0.91])
    top_n = np.array([0.9, 0.87, 0.83])
    assert plate_common_mode(time, top_p, top_n, 10e-9, 0.9) == pytest.approx(0.01)
    assert plate_common_mode(time, top_p, top_n, 20e-9, 0.9) == pytest.approx(-0.03)
    assert plate_common_mode(time, top_p, top_n, 15e-9, 0.9) == pytest.approx(-0.01)
    assert plate_common_mode(time, top_n, top_p, 20e-9, 0.85) == pytest.approx(0.02)


@pytest.mark.parametrize("instant, vcm", [(30e-9, 0.9), (-1e-9, 0.9), (10e-9, np.nan)])
def test_common_mode_bad_instant_or_vcm_raises(instant, vcm):
    time, top_p, top_n = plates()
    with pytest.raises(MeasureError):
        plate_common_mode(time[:3], top_p[:3], top_n[:3], instant, vcm)


def test_common_mode_garbled_plates_raise():
    time, top_p, top_n = plates()
    with pytest.raises(MeasureError):
        plate_common_mode(time, top_p, top_n[:-1], 20e-9, 0.9)
    top_n[2] = np.nan
    with pytest.raises(MeasureError):
        plate_common_mode(time, top_p, top_n, 20e-9, 0.9)


# TOP PLATES AT THE START OF TRACKING

def excursions():
    time = np.arange(0.0, 100.5e-9, 0.5e-9)
    top_p = np.full(time.shape, 0.9)
    top_n = np.full(time.shape, 0.9)
    top_p[np.isclose(time, 21e-9, rtol=0, atol=1e-12)] = 2.1           # inside the window of the start at 20 ns
    top_n[np.isclose(time, 62e-9, rtol=0, atol=1e-12)] = -0.25         # inside the window of the start at 60 ns
    top_p[np.isclose(time, 40e-9, rtol=0, atol=1e-12)] = 3.0           # between windows
    top_n[np.isclose(time, 58.5e-9, rtol=0, atol=1e-12)] = -1.0        # 1.5 ns before a start
    return time, top_p, top_n


def test_extremes_come_from_the_windows_only():
    time, top_p, top_n = excursions()
    assert plate_extremes(time, [top_p, top_n], [20e-9, 60e-9]) == pytest.approx((-0.25, 2.1))
    assert plate_extremes(time, [top_p, top_n], [60e-9, 20e-9]) == pytest.approx((-0.25, 2.1))
    assert plate_extremes(time, [top_n, top_p], [20e-9]) == pytest.approx((0.9, 2.1))
    assert plate_extremes(time, [top_n], [60e-9], before=2e-9) == pytest.approx((-1.0, 0.9))


def test_extremes_between_samples_are_interpolated_at_the_ends():
    time = np.array([0.0, 10e-9, 20e-9])
    wave = np.array([0.0, 1.0, 2.0])
    assert plate_extremes(time, [wave], [8e-9], before=1e-9, after=1e-9) == pytest.approx((0.7, 0.9))


@pytest.mark.parametrize("starts", [[], [99.5e-9], [0.5e-9]])
def test_extremes_without_a_whole_window_raise(starts):
    time, top_p, top_n = excursions()
    with pytest.raises(MeasureError):
        plate_extremes(time, [top_p, top_n], starts)


def test_extremes_of_a_garbled_plate_raise():
    time, top_p, top_n = excursions()
    with pytest.raises(MeasureError):
        plate_extremes(time, [top_p, top_n[:-1]], [20e-9])
    with pytest.raises(MeasureError):
        plate_extremes(time, [], [20e-9])
    top_p[np.isclose(time, 21e-9, rtol=0, atol=1e-12)] = np.nan
    with pytest.raises(MeasureError):
        plate_extremes(time, [top_p], [20e-9])


def test_excursion_is_the_worse_rail():
    assert rail_excursion(-0.25, 2.1, 0.0, 1.8) == pytest.approx(0.3)
    assert rail_excursion(-0.4, 2.0, 0.0, 1.8) == pytest.approx(0.4)
    assert rail_excursion(0.1, 1.75, 0.0, 1.8) == pytest.approx(-0.05)
    assert rail_excursion(-0.1, 1.8, 0.0, 1.62) == pytest.approx(0.18)


@pytest.mark.parametrize("levels", [(2.0, -0.2, 0.0, 1.8), (0.0, 1.0, 1.8, 0.0), (np.nan, 1.0, 0.0, 1.8)])
def test_excursion_of_bad_levels_raises(levels):
    with pytest.raises(MeasureError):
        rail_excursion(*levels)
