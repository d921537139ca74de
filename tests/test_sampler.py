import numpy as np
import pytest

from measure.sampler import (NAMES, fit_samples, main, opening_edges, oxide_figures, oxide_stress, rating, read_tone,
                             sampler_parameters)
from measure.waveform import MeasureError

FRAME = 200e-9
SAMPLES = 64
FREQUENCY = 31 / (SAMPLES * FRAME)
AMPLITUDE = 1.054
FIRST_EDGE = 50e-9


def edges(count=SAMPLES):
    return FIRST_EDGE + FRAME * np.arange(count)


def held(gain=0.998, delay=0.6e-9, c2=0.0, c3=0.0, offset=0.0, count=SAMPLES):
    instants = edges(count)
    delayed = AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * (instants + delay))
    return instants, offset + gain * delayed + c2 * delayed ** 2 + c3 * delayed ** 3


def staircase(instants, values, step=0.1e-9):
    """A held waveform that tracks the input until each edge and holds for the rest of the frame."""
    time = np.arange(0, instants[-1] + FRAME, step)
    wave = np.zeros_like(time)
    for instant, value in zip(instants, values):
        wave = np.where(time >= instant + 1e-9, value, wave)
    return time, wave


# GAIN, DELAY AND DISTORTION

def test_gain_delay_and_third_order_come_back():
    instants, values = held(gain=0.993, delay=0.75e-9, c3=-0.004)
    figures = fit_samples(instants, values, AMPLITUDE, FREQUENCY)
    assert figures["sampler_delay_ns"] == pytest.approx(0.75, abs=1e-4)
    assert figures["sampler_linear_gain"] == pytest.approx(0.993, rel=1e-9)
    assert figures["sampler_c3"] == pytest.approx(-0.004, rel=1e-6)
    assert figures["sampler_c2"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sampler_residual_mv"] == pytest.approx(0.0, abs=1e-9)
    # the cubic term adds 3/4 c3 A^2 to the fundamental
    assert figures["sampler_gain"] == pytest.approx(0.993 - 0.75 * 0.004 * AMPLITUDE ** 2, rel=1e-9)


def test_third_harmonic_sets_the_sndr():
    c3 = 0.004
    instants, values = held(gain=1.0, delay=0.0, c3=c3)
    figures = fit_samples(instants, values, AMPLITUDE, FREQUENCY)
    fundamental = AMPLITUDE + 0.75 * c3 * AMPLITUDE ** 3
    third = 0.25 * c3 * AMPLITUDE ** 3
    assert figures["sampler_sndr_db"] == pytest.approx(20 * np.log10(fundamental / third), abs=0.01)


def test_negative_delay_and_second_order_keep_their_sign():
    instants, values = held(gain=1.01, delay=-0.3e-9, c2=0.02, offset=1e-3)
    figures = fit_samples(instants, values, AMPLITUDE, FREQUENCY)
    assert figures["sampler_delay_ns"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["sampler_c2"] == pytest.approx(0.02, rel=1e-6)
    assert figures["sampler_c3"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sampler_offset_mv"] == pytest.approx(1.0 + 0.5 * 0.02 * AMPLITUDE ** 2 * 1e3, rel=1e-6)


def test_waveform_read_after_each_edge_gives_the_same_figures():
    instants, values = held(gain=0.995, delay=0.5e-9, c3=-0.003)
    time, wave = staircase(instants, values)
    figures = sampler_parameters(time, wave, AMPLITUDE, FREQUENCY, instants)
    direct = fit_samples(instants, values, AMPLITUDE, FREQUENCY)
    assert figures == pytest.approx(direct)


# SNDR OF A KNOWN RESIDUAL

def test_known_residual_gives_its_sndr():
    instants, values = held(gain=1.0, delay=0.0)
    error = 1e-3 * np.sin(2 * np.pi * 5 * np.arange(SAMPLES) / SAMPLES)
    figures = fit_samples(instants, values + error, AMPLITUDE, FREQUENCY)
    assert figures["sampler_sndr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 1e-3), abs=0.01)
    assert figures["sampler_gain"] == pytest.approx(1.0, abs=1e-9)


def test_white_residual_gives_its_sndr_and_residual():
    instants, values = held(gain=1.0, delay=0.0)
    error = np.random.default_rng(7).normal(0, 2e-4, SAMPLES)
    # remove what the fit absorbs, so the residual is known exactly
    basis = np.column_stack([np.sin(2 * np.pi * FREQUENCY * instants), np.cos(2 * np.pi * FREQUENCY * instants),
                             np.ones(SAMPLES)])
    error -= basis @ np.linalg.lstsq(basis, error, rcond=None)[0]
    figures = fit_samples(instants, values + error, AMPLITUDE, FREQUENCY)
    rms = np.sqrt(np.mean(error ** 2))
    assert figures["sampler_sndr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / np.sqrt(2) / rms), abs=0.01)
    assert figures["sampler_residual_mv"] == pytest.approx(rms * 1e3, rel=0.1)


# OPENING EDGES FROM THE WAVEFORM

def bench_waves(count=4, step=0.01e-9):
    period = FRAME / 12
    time = np.arange(0, (count * 12 + 4) * period, step)
    clock = np.where((time % period) < period / 2, 1.8, 0.0)
    phase = (time - period) % FRAME
    sample = np.where((time >= period) & (phase < 2 * period + 1e-9), 1.8, 0.0)
    return time, {"clk": clock, "sample": sample, "held": np.zeros_like(time)}


def test_opening_edges_are_the_clock_edges_before_each_fall():
    time, waves = bench_waves()
    found = opening_edges(time, waves, skip=1)
    period = FRAME / 12
    assert found == pytest.approx(3 * period + FRAME * np.arange(1, 5), abs=0.01e-9)


# BAD INPUT

@pytest.mark.parametrize("change", [
    lambda instants, values: (instants[:-1], values),
    lambda instants, values: (instants[:8], values[:8]),
    lambda instants, values: (instants, np.where(np.arange(SAMPLES) == 3, np.nan, values)),
    lambda instants, values: (instants, np.zeros_like(values)),
    lambda instants, values: (instants.reshape(8, 8), values),
])
def test_garbled_samples_fail(change):
    with pytest.raises(MeasureError):
        fit_samples(*change(*held()), AMPLITUDE, FREQUENCY)


@pytest.mark.parametrize("amplitude, frequency", [(0, FREQUENCY), (AMPLITUDE, -1.0), ("one", FREQUENCY),
                                                  (AMPLITUDE, np.inf)])
def test_bad_tone_fails(amplitude, frequency):
    with pytest.raises(MeasureError):
        fit_samples(*held(), amplitude, frequency)


def test_edges_outside_the_waveform_fail():
    instants, values = held()
    time, wave = staircase(instants, values)
    with pytest.raises(MeasureError):
        sampler_parameters(time, wave, AMPLITUDE, FREQUENCY, instants + FRAME)


def test_tone_file_must_hold_two_numbers(tmp_path):
    path = tmp_path / "sampler_tone.txt"
    path.write_text("2.421875e6 1.054\n")
    assert read_tone(path) == pytest.approx((2.421875e6, 1.054))
    for text in ("2.421875e6\n", "2.4e6 one\n", "2.4e6 -1\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_tone(path)
    with pytest.raises(MeasureError):
        read_tone(tmp_path / "missing.txt")


# OXIDE STRESS

OXIDE = """side device oxide gate_source gate_drain drain_source
supply 1.8
p Msw thin 1.9 1.85 1.1
p Mgp thick 0.6 1.45 1.9
n Msw thin 1.95 1.80 1.0
n Mgp thick 0.5 1.50 2.1
p bottom -0.12
n bottom -0.25
"""


def oxide_file(tmp_path, text):
    path = tmp_path / "sampler_oxide.txt"
    path.write_text(text)
    return path


def test_oxide_worst_device_and_side(tmp_path):
    figures, notes = oxide_figures(*oxide_stress(oxide_file(tmp_path, OXIDE)))
    assert figures["oxide_vgs_max_v"] == pytest.approx(1.95)
    assert figures["oxide_vgd_max_v"] == pytest.approx(1.85)
    assert figures["vds_max_v"] == pytest.approx(2.1)
    assert figures["mgp_vgd_max_v"] == pytest.approx(1.50)
    assert figures["boost_bottom_dip_mv"] == pytest.approx(250)
    assert "worst gate-source voltage on Msw, side n" in notes
    assert "worst drain-source voltage on Mgp, side n" in notes


# RATING EXCESS

def test_thin_device_at_its_rating_has_no_excess(tmp_path):
    figures, notes = oxide_figures(*oxide_stress(oxide_file(tmp_path, OXIDE)))
    # Msw at 1.95 V is the closest; Mgp's 2.1 V is thick oxide and far inside 5 V.
    assert figures["rating_excess_mv"] == pytest.approx(0.0, abs=1e-9)
    assert "least margin to the rating on Msw (thin oxide, 1.95 V), side n" in notes


@pytest.mark.parametrize("first, second", [("1.97", "1.90"), ("1.90", "1.97")])
def test_worst_excess_is_taken_in_either_order(tmp_path, first, second):
    text = OXIDE.replace("p Msw thin 1.9 ", f"p Msw thin {first} ")
    text = text.replace("n Msw thin 1.95 ", f"n Msw thin {second} ")
    figures, notes = oxide_figures(*oxide_stress(oxide_file(tmp_path, text)))
    assert figures["rating_excess_mv"] == pytest.approx(20.0)
    side = "p" if first == "1.97" else "n"
    assert f"least margin to the rating on Msw (thin oxide, 1.95 V), side {side}" in notes


def test_margin_prints_as_negative_excess(tmp_path):
    text = OXIDE.replace("n Msw thin 1.95 1.80", "n Msw thin 1.85 1.80")
    figures, _ = oxide_figures(*oxide_stress(oxide_file(tmp_path, text)))
    assert figures["rating_excess_mv"] == pytest.approx(-50.0)


def test_supply_above_the_rating_becomes_the_rating(tmp_path):
    text = OXIDE.replace("supply 1.8", "supply 1.98").replace("p Msw thin 1.9 1.85", "p Msw thin 1.9 2.00")
    figures, notes = oxide_figures(*oxide_stress(oxide_file(tmp_path, text)))
    assert figures["rating_excess_mv"] == pytest.approx(20.0)
    assert "least margin to the rating on Msw (thin oxide, 1.98 V), side p" in notes


def test_thick_device_is_held_to_its_own_rating(tmp_path):
    text = OXIDE.replace("n Mgp thick 0.5 1.50 2.1", "n Mgp thick 0.5 1.50 5.3")
    figures, notes = oxide_figures(*oxide_stress(oxide_file(tmp_path, text)))
    assert figures["rating_excess_mv"] == pytest.approx(300.0)
    assert "least margin to the rating on Mgp (thick oxide, 5.00 V), side n" in notes


def test_thin_rating_follows_the_supply_only_upwards():
    assert rating("thin", 1.62) == pytest.approx(1.95)
    assert rating("thin", 1.98) == pytest.approx(1.98)
    assert rating("thick", 1.98) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        rating("medium", 1.8)


GARBLED = [
    OXIDE.replace("1.85", "high"),
    OXIDE.replace("n bottom -0.25\n", ""),
    OXIDE + "p Msw thin 1.0\n",
    "",
    OXIDE.replace("supply 1.8\n", ""),
    OXIDE + "supply 1.8\n",
    OXIDE.replace("p Msw thin", "p Msw medium"),
    OXIDE.replace("n Mgp thick", "n Mgp thin"),
    OXIDE.replace("p Msw thin 1.9 1.85 1.1", "p Msw 1.9 1.85 1.1"),
]


@pytest.mark.parametrize("text", GARBLED)
def test_garbled_oxide_file_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        oxide_stress(oxide_file(tmp_path, text))


def test_missing_run_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()
    (tmp_path / "sampler.txt").write_text("0 1 0 0\n1e-9 1 1e-9 0\n")
    with pytest.raises(MeasureError, match="columns"):
        main()
    assert len(NAMES) == 3
