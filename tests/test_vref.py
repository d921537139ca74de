import numpy as np
import pytest

from measure.vref import difference_share, reference_share, units_on_vref
from measure.waveform import MeasureError

LSB = 2.4 / 1024


def recovery(dip, tau, step=30e-9, stop=90e-9, level=1.2):
    time = np.linspace(0, stop, 9001)
    vref = np.full_like(time, level)
    after = time >= step
    vref[after] -= dip * np.exp(-(time[after] - step) / tau)
    return time, vref


def test_known_exponential_recovery():
    time, vref = recovery(dip=14e-3, tau=1e-9)
    error, droop = reference_share(time, vref, 30e-9, 5e-9, 90e-9, 0.25, LSB)
    assert error == pytest.approx(14e-3 * np.exp(-5) * 0.25 / LSB, rel=1e-3)
    assert droop == pytest.approx(14e-3, rel=1e-3)


def test_share_and_lsb_scale_the_error():
    time, vref = recovery(dip=14e-3, tau=2e-9)
    quarter, _ = reference_share(time, vref, 30e-9, 5e-9, 90e-9, 0.25, LSB)
    half, _ = reference_share(time, vref, 30e-9, 5e-9, 90e-9, 0.5, LSB)
    assert half == pytest.approx(2 * quarter)


def test_overshoot_counts_as_error():
    time, vref = recovery(dip=-14e-3, tau=2e-9)
    error, droop = reference_share(time, vref, 30e-9, 5e-9, 90e-9, 0.25, LSB)
    assert error > 0
    assert droop == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("step, read_after, settled_at, share", [
    (30e-9, 5e-9, 30e-9, 0.25), (30e-9, -1e-9, 90e-9, 0.25), (30e-9, 5e-9, 120e-9, 0.25),
    (30e-9, 5e-9, 90e-9, 0.0)])
def test_bad_instants_or_share_raise(step, read_after, settled_at, share):
    time, vref = recovery(dip=14e-3, tau=1e-9)
    with pytest.raises(MeasureError):
        reference_share(time, vref, step, read_after, settled_at, share, LSB)


def test_garbled_waveform_raises():
    time, vref = recovery(dip=14e-3, tau=1e-9)
    vref[100] = np.nan
    with pytest.raises(MeasureError):
        reference_share(time, vref, 30e-9, 5e-9, 90e-9, 0.25, LSB)


def test_sampling_state_has_half_the_side_on_vref():
    assert units_on_vref() == 256
    assert units_on_vref(lsb_down=True) == 255


def test_bit_8_step_moves_the_difference_by_half_the_error():
    side_p = units_on_vref(down=(8,))
    side_n = units_on_vref(up=(8,))
    assert (side_p, side_n) == (128, 384)
    assert difference_share(side_p, side_n) == pytest.approx(0.5)
    assert difference_share(side_n, side_p) == pytest.approx(0.5)


def test_smaller_bits_weigh_less():
    assert difference_share(units_on_vref(down=(5,)), units_on_vref(up=(5,))) == pytest.approx(32 / 512)
    assert difference_share(units_on_vref(down=(8, 1)), units_on_vref(up=(8, 1))) == pytest.approx(258 / 512)


@pytest.mark.parametrize("state", [{"down": (9,)}, {"up": (0,)}, {"down": (8, 8)}])
def test_bad_dac_state_raises(state):
    with pytest.raises(MeasureError):
        units_on_vref(**state)


def test_impossible_unit_count_raises():
    with pytest.raises(MeasureError):
        difference_share(600, 128)
