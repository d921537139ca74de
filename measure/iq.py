"""Figures of the I/Q pair: crosstalk between its channels' codes, the skew of their sampling
instants, and the image rejection of their two code records."""

import math

import numpy as np

from measure.waveform import CLOCK_PERIOD, MeasureError, crossings


# TRANSISTOR BENCH

def code_difference(codes, reference):
    """Largest |code - reference| in LSB, for one channel's codes on the same inputs in two runs."""
    codes = np.asarray(codes, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if codes.ndim != 1 or codes.shape != reference.shape or codes.size == 0:
        raise MeasureError("the two runs' codes must be one-dimensional, of equal length and not empty")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(reference))):
        raise MeasureError("codes hold non-finite values")
    return float(np.max(np.abs(codes - reference)))


def sampling_skew(time, sample_i, sample_q, vdd, period=CLOCK_PERIOD):
    """Q's hold instants less I's, in seconds, one a sampling phase.

    A channel holds its input where its sample node (clock_gen's output to both
    bootstrap switches) falls through vdd/2. Every fall of one channel must pair
    with a fall of the other less than half a clock period away, in the same
    order, or the channels did not sample on the same edge.
    """
    vdd, period = float(vdd), float(period)
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(period) and period > 0):
        raise MeasureError("vdd and period must be positive and finite")
    falls_i = crossings(time, sample_i, vdd / 2, "fall")
    falls_q = crossings(time, sample_q, vdd / 2, "fall")
    if falls_i.size == 0:
        raise MeasureError("channel I's sample node never falls")
    if falls_i.size != falls_q.size:
        raise MeasureError(f"channel I holds {falls_i.size} times and channel Q {falls_q.size} times")
    skew = falls_q - falls_i
    apart = np.nonzero(np.abs(skew) >= period / 2)[0]
    if apart.size:
        index = apart[0]
        raise MeasureError(f"hold {index} of channel I at {falls_i[index]:.4e} s and of channel Q at "
                           f"{falls_q[index]:.4e} s are not on the same clock edge")
    return skew


# IMAGE REJECTION

def complex_spectrum(codes_i, codes_q):
    """Power of each bin of I + jQ, each record with its mean removed, over the record's length.

    Bin k holds +k cycles a record and bin N - k holds -k cycles.
    """
    i = np.asarray(codes_i, dtype=float)
    q = np.asarray(codes_q, dtype=float)
    if i.ndim != 1 or i.shape != q.shape:
        raise MeasureError(f"the I and Q records must be flat and of equal length, not {i.shape} and {q.shape}")
    if i.size < 16:
        raise MeasureError(f"an image-rejection record needs at least 16 conversions, not {i.size}")
    if not (np.all(np.isfinite(i)) and np.all(np.isfinite(q))):
        raise MeasureError("a record holds a value that is not finite")
    signal = (i - i.mean()) + 1j * (q - q.mean())
    return np.abs(np.fft.fft(signal) / i.size) ** 2


def image_rejection_db(codes_i, codes_q, signal_bin):
    """Tone power at +signal_bin over image power at -signal_bin of I + jQ, in dB.

    A coherent record puts the tone and its image each in one bin. The image bin also holds
    the pair's noise and quantisation there, so a pair whose image is below that floor
    reads the floor.
    """
    power = complex_spectrum(codes_i, codes_q)
    size = power.size
    if not 0 < signal_bin < size // 2:
        raise MeasureError(f"signal bin {signal_bin} is outside 1 to {size // 2 - 1}")
    if math.gcd(signal_bin, size) != 1:
        raise MeasureError(f"bin {signal_bin} shares a factor with {size} samples, so the record is not coherent")
    tone, image = power[signal_bin], power[size - signal_bin]
    if not tone > 0:
        raise MeasureError("the record holds no tone at +signal_bin")
    if not image < tone:
        raise MeasureError("the image is as strong as the tone, so I and Q are swapped or alike")
    if image == 0:
        # An ideal pair's quantisation can leave the image bin exactly empty.
        return math.inf
    return 10 * math.log10(tone / image)


def image_floor_db(codes_i, codes_q, signal_bin):
    """Tone power over the mean power of the bins other than DC, the tone and its image, in dB:
    the image rejection that a bin of the pair's noise and quantisation would read."""
    power = complex_spectrum(codes_i, codes_q)
    size = power.size
    others = np.delete(power, [0, signal_bin, size - signal_bin])
    floor = float(others.mean())
    if not floor > 0:
        raise MeasureError("the record holds no noise or quantisation at all")
    return 10 * math.log10(power[signal_bin] / floor)


def analytic_image_rejection_db(gain_error, phase_error):
    """Image rejection of a pair whose Q channel has gain 1 + gain_error and phase_error radians,
    to first order: 10 log10(4 / (e^2 + p^2)). Exactly it is (1 + 2g cos p + g^2) / (1 - 2g cos p + g^2)
    with g = 1 + e."""
    if gain_error == 0 and phase_error == 0:
        return math.inf
    return 10 * math.log10(4 / (gain_error ** 2 + phase_error ** 2))


def exact_image_rejection_db(gain_error, phase_error):
    """The same without the first-order approximation."""
    g = 1 + gain_error
    denominator = 1 - 2 * g * math.cos(phase_error) + g * g
    if denominator <= 0:
        return math.inf
    return 10 * math.log10((1 + 2 * g * math.cos(phase_error) + g * g) / denominator)
