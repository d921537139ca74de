import numpy as np
import pytest

from measure.codes import decode_codes, dvalid_pulses, endpoint_fit, read_word
from measure.waveform import MeasureError

PERIOD = 1 / 60e6
VDD = 1.8
EDGE = 100e-12


def controller_output(codes, vdd=VDD, first=3.3e-9, gap=11, seed=1):
    """dvalid and dout as the bridges give them: both change on one clock edge, 100 ps ramps."""
    starts = first + PERIOD * gap * np.arange(1, len(codes) + 1)
    breaks = [0.0]
    for start in starts:
        breaks += [start, start + EDGE, start + PERIOD, start + PERIOD + EDGE]
    end = starts[-1] + 3 * PERIOD
    random = np.random.default_rng(seed).uniform(0, end, 3000)
    time = np.unique(np.concatenate((breaks, random, [end])))

    def wave(levels):
        points_t, points_v = [0.0], [levels[0]]
        for start, before, after in zip(starts, levels[:-1], levels[1:]):
            points_t += [start, start + EDGE]
            points_v += [before, after]
        return np.interp(time, points_t, points_v)

    dvalid = np.zeros_like(time)
    for start in starts:
        dvalid += np.interp(time, [start, start + EDGE, start + PERIOD, start + PERIOD + EDGE],
                            [0, vdd, vdd, 0], left=0, right=0)
    bits = []
    for weight in range(9, -1, -1):
        levels = [0.0] + [vdd * ((code >> weight) & 1) for code in codes]
        bits.append(wave(levels))
    return time, dvalid, bits, starts


CODES = [0, 1, 512, 1023, 341, 682, 513]


def test_known_codes_are_read_in_time_order():
    time, dvalid, bits, starts = controller_output(CODES)
    codes, instants = decode_codes(time, dvalid, bits, VDD)
    assert codes == CODES
    assert instants == pytest.approx(starts + 0.5 * PERIOD + 0.5 * EDGE, abs=5e-12)


def test_bit_order_is_msb_first():
    time, dvalid, bits, _ = controller_output([1, 512])
    assert decode_codes(time, dvalid, bits, VDD)[0] == [1, 512]
    assert decode_codes(time, dvalid, bits[::-1], VDD)[0] == [512, 1]


def test_levels_follow_the_corner_vdd():
    time, dvalid, bits, _ = controller_output(CODES, vdd=1.62)
    assert decode_codes(time, dvalid, bits, 1.62)[0] == CODES
    with pytest.raises(MeasureError):
        decode_codes(time, dvalid, bits, 3.24)


def test_pulse_edges_are_paired():
    time, dvalid, _, starts = controller_output(CODES)
    rises, falls = dvalid_pulses(time, dvalid, VDD)
    assert rises == pytest.approx(starts + 0.5 * EDGE, abs=1e-12)
    assert falls - rises == pytest.approx(np.full(len(CODES), PERIOD), abs=1e-12)


def test_bit_near_half_vdd_raises_and_a_clear_level_reads():
    time, dvalid, bits, _ = controller_output([0, 0])
    bits[9] = np.full_like(time, 0.72 * VDD)
    assert decode_codes(time, dvalid, bits, VDD)[0] == [1, 1]
    bits[9] = np.full_like(time, 0.65 * VDD)
    with pytest.raises(MeasureError, match="dout0"):
        decode_codes(time, dvalid, bits, VDD)
    bits[9] = np.full_like(time, 0.35 * VDD)
    with pytest.raises(MeasureError):
        decode_codes(time, dvalid, bits, VDD)


def test_long_or_cut_off_pulses_raise():
    time, dvalid, bits, starts = controller_output([5, 6])
    stretched = dvalid + np.interp(time, [starts[0] + PERIOD, starts[0] + PERIOD + EDGE,
                                          starts[0] + 2 * PERIOD, starts[0] + 2 * PERIOD + EDGE],
                                   [0, VDD, VDD, 0], left=0, right=0)
    with pytest.raises(MeasureError, match="period"):
        decode_codes(time, np.minimum(stretched, VDD), bits, VDD)
    cut = time < starts[-1] + 0.5 * PERIOD
    with pytest.raises(MeasureError, match="cut off"):
        decode_codes(time[cut], dvalid[cut], [bit[cut] for bit in bits], VDD)


@pytest.mark.parametrize("change", ["no_pulse", "no_bits", "short_bit", "nan_bit", "zero_vdd"])
def test_missing_or_garbled_input_raises(change):
    time, dvalid, bits, _ = controller_output([3, 4])
    vdd = VDD
    if change == "no_pulse":
        dvalid = np.zeros_like(time)
    elif change == "no_bits":
        bits = []
    elif change == "short_bit":
        bits[4] = bits[4][:-1]
    elif change == "nan_bit":
        bits[2] = bits[2].copy()
        bits[2][10] = np.nan
    else:
        vdd = 0.0
    with pytest.raises(MeasureError):
        decode_codes(time, dvalid, bits, vdd)


# ENDPOINT FIT

INPUTS = np.linspace(-1.0, 1.0, 8)
GAIN, OFFSET = 450.0, 511.5


def line_codes():
    return GAIN * INPUTS + OFFSET


@pytest.mark.parametrize("sign", [1, -1])
def test_one_point_off_by_one_and_a_half(sign):
    codes = line_codes()
    codes[3] += sign * 1.5
    error, gain, offset = endpoint_fit(INPUTS, codes)
    assert error == pytest.approx(1.5, abs=1e-9)
    assert gain == pytest.approx(GAIN)
    assert offset == pytest.approx(OFFSET)


def test_order_of_points_does_not_matter():
    codes = line_codes()
    codes[5] -= 1.5
    order = np.random.default_rng(3).permutation(INPUTS.size)
    assert endpoint_fit(INPUTS[order], codes[order]) == pytest.approx(endpoint_fit(INPUTS, codes))
    assert endpoint_fit(INPUTS[::-1], codes[::-1]) == pytest.approx(endpoint_fit(INPUTS, codes))


@pytest.mark.parametrize("first, second", [(0.7, -1.2), (-1.2, 0.7)])
def test_worst_of_two_errors_in_both_orders(first, second):
    codes = line_codes()
    codes[2] += first
    codes[6] += second
    assert endpoint_fit(INPUTS, codes)[0] == pytest.approx(1.2, abs=1e-9)


def test_line_runs_through_the_endpoints_not_a_best_fit():
    inputs = np.arange(5.0)
    codes = 10 * inputs
    codes[-1] += 2
    error, gain, offset = endpoint_fit(inputs, codes)
    assert gain == pytest.approx(10.5)
    assert offset == pytest.approx(0.0)
    assert error == pytest.approx(1.5)


def test_integer_codes_on_a_scaled_input():
    inputs = np.array([-0.9, -0.3, 0.3, 0.9]) * 1.17
    codes = [51, 307, 717, 972]
    error, gain, _ = endpoint_fit(inputs, codes)
    expected = (972 - 51) / (1.8 * 1.17)
    assert gain == pytest.approx(expected)
    line = 51 + expected * (inputs - inputs[0])
    assert error == pytest.approx(np.max(np.abs(codes - line)))


@pytest.mark.parametrize("inputs, codes", [
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0, 1.0], [0, 1]),
    ([0.0, np.nan, 2.0], [0, 1, 2]),
    ([0.0, 1.0, 2.0], [0, np.inf, 2]),
    ([1.0, 1.0, 1.0], [0, 1, 2]),
    ([0.0, 0.0, 1.0, 2.0], [0, 1, 2, 3]),
    ([0.0, 1.0, 2.0], [5, 5, 5]),
    ([0.0, 1.0, 2.0], [9, 5, 1]),
])
def test_bad_fits_raise(inputs, codes):
    with pytest.raises(MeasureError):
        endpoint_fit(inputs, codes)


# LOGIC WORDS

def test_read_word_is_msb_first_at_each_instant():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    high = np.array([1.8, 1.8, 0.0, 0.0])
    low = np.array([0.0, 1.8, 1.8, 0.0])
    assert read_word(time, [high, low], [0.0, 1.0, 2.0, 3.0], 1.8) == [2, 3, 1, 0]
    assert read_word(time, [low, high], [0.0, 1.0, 2.0, 3.0], 1.8) == [1, 3, 2, 0]


def test_read_word_undecided_level_names_the_line():
    time = np.array([0.0, 1.0])
    wave = np.array([0.0, 1.8])
    with pytest.raises(MeasureError, match="trim_sign"):
        read_word(time, [wave], [0.5], 1.8, ["trim_sign"])
    assert read_word(time, [wave], [0.25], 1.8) == [0]


@pytest.mark.parametrize("instants", [[1.5], [-0.1]])
def test_read_word_outside_the_waveform_raises(instants):
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        read_word(time, [np.array([0.0, 1.8])], instants, 1.8)


def test_read_word_without_bits_raises():
    with pytest.raises(MeasureError):
        read_word(np.array([0.0, 1.0]), [], [0.5], 1.8)
