import numpy as np
import pytest

from measure.noise import analyse, input_density, read_window, windowed_variance
from measure.waveform import MeasureError

FREQUENCY = np.logspace(4, 11, 141)


def write_run(folder, window=(25e-9, 25.5e-9, 1.4), density=4e-17, gain=2e-3):
    noise = np.sqrt(density) * gain * np.ones_like(FREQUENCY)
    np.savetxt(folder / "noise_spectrum.txt", np.column_stack([FREQUENCY, noise]))
    np.savetxt(folder / "noise_gain.txt", np.column_stack([FREQUENCY, gain * np.ones_like(FREQUENCY)]))
    (folder / "noise_window.txt").write_text(" ".join(f"{value:.6e}" for value in window) + "\n")


@pytest.mark.parametrize("window", [0.3e-9, 0.5e-9, 1.2e-9])
def test_white_density_gives_the_closed_form(window):
    density = 4e-17 * np.ones_like(FREQUENCY)
    assert windowed_variance(FREQUENCY, density, window) == pytest.approx(4e-17 / (2 * window), rel=0.01)


def test_doubling_the_window_halves_the_variance():
    density = 4e-17 * np.ones_like(FREQUENCY)
    short = windowed_variance(FREQUENCY, density, 0.4e-9)
    long = windowed_variance(FREQUENCY, density, 0.8e-9)
    assert short / long == pytest.approx(2, rel=0.01)


def test_noise_above_the_window_bandwidth_is_suppressed():
    # white below 100 MHz only: the window passes it almost whole
    density = np.where(FREQUENCY < 1.001e8, 4e-17, 4e-23)
    expected = 4e-17 * 1e8
    assert windowed_variance(FREQUENCY, density, 0.5e-9) == pytest.approx(expected, rel=0.03)


def test_gain_is_divided_out_squared():
    output = 3e-9 * np.ones(4)
    gain = np.array([1.0, 2.0, 3.0, 4.0])
    assert input_density(np.arange(1, 5), output, gain) == pytest.approx(9e-18 / gain ** 2)


def test_run_folder_gives_millivolts(tmp_path):
    write_run(tmp_path)
    figures = analyse(tmp_path)
    assert figures["input_noise_mv"] == pytest.approx(np.sqrt(4e-17 / (2 * 0.5e-9)) * 1e3, rel=0.01)
    assert figures["input_density_100mhz_nv"] == pytest.approx(np.sqrt(4e-17) * 1e9, rel=1e-6)


@pytest.mark.parametrize("window", [(25.5e-9, 25e-9, 1.4), (25e-9, 25e-9, 1.4)])
def test_empty_or_reversed_window_raises(tmp_path, window):
    write_run(tmp_path, window=window)
    with pytest.raises(MeasureError):
        analyse(tmp_path)


def test_missing_and_garbled_files_raise(tmp_path):
    with pytest.raises(MeasureError):
        analyse(tmp_path)
    write_run(tmp_path)
    (tmp_path / "noise_window.txt").write_text("25e-9 nan\n")
    with pytest.raises(MeasureError):
        read_window(tmp_path / "noise_window.txt")
    write_run(tmp_path)
    (tmp_path / "noise_gain.txt").write_text("1e4 1e-3\n1e5\n")
    with pytest.raises(MeasureError):
        analyse(tmp_path)


def test_mismatched_grids_and_bad_values_raise(tmp_path):
    write_run(tmp_path)
    np.savetxt(tmp_path / "noise_gain.txt", np.column_stack([FREQUENCY * 1.01, np.ones_like(FREQUENCY)]))
    with pytest.raises(MeasureError):
        analyse(tmp_path)
    with pytest.raises(MeasureError):
        input_density(FREQUENCY, np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY))
    with pytest.raises(MeasureError):
        windowed_variance(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1e-9)
    with pytest.raises(MeasureError):
        windowed_variance(FREQUENCY, np.ones_like(FREQUENCY), 0.0)
