import numpy as np
import pytest

from measure.waveform import crossings, sample


def ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 2.0])
    return time, value


def test_rising_and_falling_crossings_at_known_times():
    time, value = ramp()
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 4.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([3.5])


def test_level_moves_the_crossing():
    time, value = ramp()
    assert crossings(time, value, 1.5, "rise") == pytest.approx([5.5])
    assert crossings(time, value, 0.25, "rise")[0] == pytest.approx(0.25)


def test_sample_interpolates_on_a_non_uniform_grid():
    time, value = ramp()
    assert sample(time, value, [0.5, 2.0, 5.0]) == pytest.approx([0.5, 1.0, 1.0])


@pytest.mark.parametrize("bad", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_garbled_waveforms_raise(bad):
    with pytest.raises(ValueError):
        crossings(*bad, 0.5)


def test_unknown_edge_and_outside_sample_raise():
    time, value = ramp()
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, "up")
    with pytest.raises(ValueError):
        sample(time, value, [7.0])
