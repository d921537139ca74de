import math
import pathlib

import numpy as np
import pytest

from benches.iq_pair_table import compile_pair, pairs, read_channels, read_nominal, run_pair
from measure.iq import (analytic_image_rejection_db, exact_image_rejection_db, image_floor_db,
                        image_rejection_db)
from measure.waveform import MeasureError

COUNT = 1024
BIN = 491                     # 2.397 MHz at 5 MS/s, coherent with 1024 conversions


def quadrature(gain_error=0.0, phase_error=0.0, count=COUNT, signal_bin=BIN, amplitude=400.0, offset=512.0):
    n = np.arange(count)
    angle = 2 * np.pi * signal_bin * n / count
    return (offset + amplitude * np.cos(angle),
            offset - 3 + amplitude * (1 + gain_error) * np.sin(angle + phase_error))


# MEASURE
@pytest.mark.parametrize("gain_error, phase_error", [(0.01, 0.0), (0.0, 0.02), (-0.004, 0.007), (0.03, -0.05)])
def test_image_rejection_of_an_unquantised_pair_is_the_exact_figure(gain_error, phase_error):
    measured = image_rejection_db(*quadrature(gain_error, phase_error), BIN)
    assert measured == pytest.approx(exact_image_rejection_db(gain_error, phase_error), abs=1e-6)


def test_the_first_order_figure_is_close_for_small_errors():
    assert analytic_image_rejection_db(0.01, 0.0) == pytest.approx(46.02, abs=0.01)
    assert exact_image_rejection_db(0.01, 0.0) == pytest.approx(analytic_image_rejection_db(0.01, 0.0), abs=0.05)
    assert math.isinf(analytic_image_rejection_db(0.0, 0.0))


def test_an_ideal_unquantised_pair_has_no_image():
    assert image_rejection_db(*quadrature(), BIN) > 200


def test_swapped_channels_fail():
    codes_i, codes_q = quadrature(0.01)
    with pytest.raises(MeasureError, match="swapped"):
        image_rejection_db(codes_q, codes_i, BIN)


def test_a_record_that_is_not_coherent_or_not_paired_fails():
    with pytest.raises(MeasureError, match="coherent"):
        image_rejection_db(*quadrature(signal_bin=256), 256)
    codes_i, codes_q = quadrature(0.01)
    with pytest.raises(MeasureError, match="equal length"):
        image_rejection_db(codes_i, codes_q[:-1], BIN)
    with pytest.raises(MeasureError, match="outside"):
        image_rejection_db(codes_i, codes_q, COUNT // 2)


def test_the_floor_of_a_noisy_pair_follows_its_noise():
    rng = np.random.default_rng(7)
    codes_i, codes_q = quadrature()
    sigma = 1.0
    floor = image_floor_db(codes_i + rng.normal(0, sigma, COUNT), codes_q + rng.normal(0, sigma, COUNT), BIN)
    # tone power 400^2 over a bin's share 2 sigma^2 / N of the complex noise
    assert floor == pytest.approx(10 * math.log10(400 ** 2 * COUNT / (2 * sigma ** 2)), abs=1.0)


# THE PAIR MODEL IN ICARUS
# Q's sampler gain 1 + e and a sampler delay of p / (2 pi f) on one channel give a gain error
# e and a phase error p; noise is off, every other parameter ideal. A 10-bit pair quantises
# its tone to a floor about 90 dB under it, so at these figures (46 to 56 dB) quantisation
# moves the image rejection by at most a few tenths of a dB.
TOLERANCE_DB = 0.5
HALF_PERIOD_NS = 8.333        # the bench's clock, so the tone's frequency is its own
AMPLITUDE = 1.2 * 10 ** (-1 / 20)


@pytest.fixture(scope="module")
def pair_model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iq")
    return folder, compile_pair(folder)


def delay_ns(phase):
    frequency = BIN / COUNT / (24 * HALF_PERIOD_NS)     # per ns
    return abs(phase) / (2 * math.pi * frequency)


def model_image_rejection(pair_model, gain_error, phase_error, name):
    folder, compiled = pair_model
    channel_i, channel_q = {"noise_on": 0.0}, {"noise_on": 0.0, "sampler_gain": 1 + gain_error}
    # a later sample is a phase lead, so a negative error delays I instead
    (channel_q if phase_error > 0 else channel_i)["sampler_delay_ns"] = delay_ns(phase_error)
    codes = run_pair(folder / name, compiled, channel_i, channel_q, 0.9, 1.2, AMPLITUDE, BIN, COUNT)
    assert codes[0].min() > 0 and codes[0].max() < 1023, "the tone must not clip"
    return image_rejection_db(*codes, BIN)


@pytest.mark.parametrize("gain_error, phase_error", [(0.01, 0.0), (0.005, 0.01), (0.0, -0.006)])
def test_the_pair_model_gives_the_analytic_image_rejection(pair_model, gain_error, phase_error):
    measured = model_image_rejection(pair_model, gain_error, phase_error, f"e{gain_error}_p{phase_error}")
    assert measured == pytest.approx(analytic_image_rejection_db(gain_error, phase_error), abs=TOLERANCE_DB)


def test_an_ideal_pair_model_has_a_large_image_rejection(pair_model):
    assert model_image_rejection(pair_model, 0.0, 0.0, "ideal") > 80


# THE RECORD'S TABLE
FIGURES = ("offset_mv = -3.1\nmeasured_offset_mv = -3.1\ntrim_step_mv = 1.93\ntrimmed_code = 18\n"
           "residual_offset_mv = 0.42\ntop_plate_gain = 0.97712\n")


def sample(spec, name, first_line, log):
    folder = spec / name
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(first_line + "\n.param vcm=0.9\n.param vref=1.2\n")
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def test_channels_are_read_and_a_failed_sample_is_kept_apart(tmp_path):
    spec = tmp_path / "spec" / "iq_pair"
    sample(spec, "tt_sample_1", "* tt sample 1", FIGURES)
    sample(spec, "tt_sample_2", "* tt sample 2", "iq_pair: ngspice exited with 1\n")
    sample(spec, "tt", "* tt", FIGURES)
    channels, failed, corners, netlists = read_channels(spec)
    assert sorted(channels) == [1] and channels[1]["top_plate_gain"] == pytest.approx(0.97712)
    assert failed == {2: "iq_pair: ngspice exited with 1"}
    assert corners == {"tt"}


def test_pairs_take_odd_samples_as_i_and_even_as_q():
    assert pairs(6) == [(1, 1, 2), (2, 3, 4), (3, 5, 6)]
    with pytest.raises(MeasureError):
        pairs(5)


def test_the_nominal_set_is_the_model_benchs_own_file(tmp_path):
    folder = sample(tmp_path / "spec" / "model", "tt", "* tt", "")
    (folder / "tone").mkdir()
    (folder / "tone" / "parameters.txt").write_text(
        "gain 0.9771\noffset_mv 0.3\ntrim_step_mv 1.9\nnoise_mv 0.22\nsampler_gain 0.999\nweight_p_a8 0.25\n")
    corner, path, parameters = read_nominal(tmp_path)
    assert corner == "tt" and parameters["gain"] == pytest.approx(0.9771)
    (folder / "tone" / "parameters.txt").write_text("gain 0.9771\n")
    with pytest.raises(MeasureError, match="has no"):
        read_nominal(tmp_path)


def test_the_pair_model_runs_from_relative_folders(pair_model, tmp_path, monkeypatch):
    folder, compiled = pair_model
    monkeypatch.chdir(tmp_path)
    (tmp_path / "built").mkdir()
    (tmp_path / "built" / "iq_bench").write_bytes(compiled.read_bytes())
    codes = run_pair(pathlib.Path("relative"), pathlib.Path("built") / "iq_bench", {"noise_on": 0.0},
                     {"noise_on": 0.0}, 0.9, 1.2, AMPLITUDE, 31, 64)
    assert codes[0].size == 64
