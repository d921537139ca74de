"""Input-referred comparator noise from the noise bench's spectra and window."""

import os

import numpy as np

from measure.waveform import (MeasureError, guarded, load_wrdata, print_figures, run_folder)


def read_window(path):
    """Start and end of the integration window and the mid-window common mode."""
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if values.shape != (3,) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} must hold start, end and common mode")
    start, end, common_mode = values
    if end <= start:
        raise MeasureError(f"window ends at {end:g} s, not after its start at {start:g} s")
    return float(start), float(end), float(common_mode)


def input_density(frequency, output_noise, gain):
    """One-sided input-referred density in V^2/Hz from output noise in V/sqrt(Hz) and |gain|."""
    frequency, output_noise, gain = (np.asarray(a, dtype=float) for a in (frequency, output_noise, gain))
    if not (frequency.shape == output_noise.shape == gain.shape) or frequency.ndim != 1:
        raise MeasureError("noise and gain must share one frequency grid")
    if np.any(gain <= 0) or np.any(output_noise < 0):
        raise MeasureError("gain must be positive and output noise non-negative")
    return output_noise ** 2 / gain ** 2


def windowed_variance(frequency, density, window):
    """Integral of density(f) * sinc^2(f * window) df over the grid, plus the tail above it.

    The density is interpolated in log-log on a grid fine enough for the sinc's lobes,
    and above the last frequency it is taken as flat, where sinc^2 averages to
    1 / (2 (pi f T)^2).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("density needs a one-dimensional grid of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("density or frequency holds non-finite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise MeasureError("density must be positive")
    if not window > 0:
        raise MeasureError("window must be positive")

    linear = np.arange(frequency[0], frequency[-1], 1 / (64 * window))
    decades = np.log10(frequency[-1] / frequency[0])
    logarithmic = np.geomspace(frequency[0], frequency[-1], int(200 * decades) + 2)
    grid = np.union1d(np.union1d(frequency, linear), logarithmic)
    interpolated = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    weighted = interpolated * np.sinc(grid * window) ** 2
    inside = float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(grid)))
    tail = density[-1] / (2 * np.pi ** 2 * window ** 2 * frequency[-1])
    return inside + tail


def analyse(folder):
    start, end, _ = read_window(os.path.join(folder, "noise_window.txt"))
    frequency, noise = load_wrdata(os.path.join(folder, "noise_spectrum.txt"), ["onoise"])
    gain_frequency, gain = load_wrdata(os.path.join(folder, "noise_gain.txt"), ["gain"])
    if frequency.shape != gain_frequency.shape or not np.allclose(frequency, gain_frequency, rtol=1e-9):
        raise MeasureError("noise and gain spectra are on different frequency grids")
    density = input_density(frequency, noise["onoise"], gain["gain"])
    variance = windowed_variance(frequency, density, end - start)
    reference = np.interp(1e8, frequency, density)
    return {
        "input_noise_mv": np.sqrt(variance) * 1e3,
        "input_density_100mhz_nv": np.sqrt(reference) * 1e9,
    }


def main():
    print_figures(analyse(run_folder()))


if __name__ == "__main__":
    guarded("noise", main)
