import numpy as np
import pytest

from measure.adc import plate_difference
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
