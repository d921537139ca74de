import numpy as np
import pytest

from measure.iq import code_difference, sampling_skew
from measure.waveform import CLOCK_PERIOD, MeasureError

VDD = 1.8
CONVERSION = 12 * CLOCK_PERIOD


# CROSSTALK

def test_code_difference_is_the_largest_either_way():
    assert code_difference([100, 300, 511, 900], [100, 301, 509, 900]) == 2
    assert code_difference([100, 301, 509, 900], [100, 300, 511, 900]) == 2
    assert code_difference([7, 8, 9], [7, 8, 9]) == 0


@pytest.mark.parametrize("codes, reference", [([], []), ([1, 2, 3], [1, 2]), ([[1, 2]], [[1, 2]]),
                                              ([1, np.nan], [1, 2])])
def test_unpaired_or_garbled_codes_raise(codes, reference):
    with pytest.raises(MeasureError):
        code_difference(codes, reference)


# SAMPLING SKEW

def sample_node(time, holds, track=2 * CLOCK_PERIOD, edge=80e-12):
    """A sample node that tracks for track before each hold and falls through vdd/2 at the hold."""
    level = np.zeros_like(time)
    for hold in holds:
        rise = np.clip((time - (hold - track)) / edge + 0.5, 0, 1)
        fall = np.clip((time - hold) / edge + 0.5, 0, 1)
        level += VDD * (rise - fall)
    return level


def holds(count=9, first=100e-9):
    return first + CONVERSION * np.arange(count)


def test_skew_is_q_less_i_at_each_hold():
    time = np.arange(0, 2.2e-6, 5e-12)
    shift = np.linspace(-3e-12, 4e-12, 9)
    skew = sampling_skew(time, sample_node(time, holds()), sample_node(time, holds() + shift), VDD)
    assert skew == pytest.approx(shift, abs=0.2e-12)


def test_skew_on_an_uneven_grid():
    time = np.unique(np.concatenate((np.random.default_rng(3).uniform(0, 2.2e-6, 200000), [0, 2.2e-6])))
    skew = sampling_skew(time, sample_node(time, holds()), sample_node(time, holds() + 25e-12), VDD)
    assert skew == pytest.approx(np.full(9, 25e-12), abs=2e-12)


def test_a_missing_hold_raises():
    time = np.arange(0, 2.2e-6, 5e-12)
    with pytest.raises(MeasureError):
        sampling_skew(time, sample_node(time, holds()), sample_node(time, holds(8)), VDD)


def test_holds_on_different_edges_raise():
    time = np.arange(0, 2.2e-6, 5e-12)
    with pytest.raises(MeasureError):
        sampling_skew(time, sample_node(time, holds()), sample_node(time, holds() + CLOCK_PERIOD), VDD)


def test_a_node_that_never_falls_raises():
    time = np.arange(0, 1e-6, 1e-10)
    with pytest.raises(MeasureError):
        sampling_skew(time, np.zeros_like(time), np.zeros_like(time), VDD)


@pytest.mark.parametrize("vdd, period", [(0.0, CLOCK_PERIOD), (VDD, -1.0), (np.nan, CLOCK_PERIOD)])
def test_bad_scale_raises(vdd, period):
    time = np.arange(0, 2.2e-6, 5e-12)
    with pytest.raises(MeasureError):
        sampling_skew(time, sample_node(time, holds()), sample_node(time, holds()), vdd, period)
