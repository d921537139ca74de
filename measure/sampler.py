"""Sampler tone figures (gain, delay, distortion, SNDR) and the bootstrap switch's oxide stress."""

import os

import numpy as np

from measure.waveform import (MeasureError, crossings, guarded, load_wrdata, print_figures, run_folder,
                              sample)

NAMES = ["clk", "sample", "held"]
READ_AFTER = 5e-9             # s after the clock edge that opens the switches
SETTLING = 1                  # leading conversions that only settle the plates
EDGE_TOLERANCE = 10e-12       # s, largest departure of an opening edge from its uniform grid
MINIMUM_SAMPLES = 16

# DEVICE RATINGS (V)
RATINGS = {
    "thin": 1.95,             # the kit's documented range of its 1.8 V devices
    "thick": 5.0,             # g5v0d10v5 gate oxide
}


def _vector(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds non-finite values")
    return values


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} must be a number, not {value!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, not {value}")
    return value


def fit_samples(edges, values, input_amplitude, frequency):
    """Gain, delay, SNDR and a cubic fit of held values against the input.

    The input is input_amplitude * sin(2 pi frequency t). The held values are
    fitted to a sine of that frequency on the opening edges with free
    amplitude, phase and offset. The phase gives the delay of the effective
    sampling instant after the edge, and the delayed input then gives the
    polynomial held = offset + g v + c2 v^2 + c3 v^3.
    """
    edges = _vector("edges", edges)
    values = _vector("held values", values)
    input_amplitude = _positive("input amplitude", input_amplitude)
    frequency = _positive("frequency", frequency)
    if edges.size != values.size:
        raise MeasureError(f"{edges.size} edges for {values.size} held values")
    if edges.size < MINIMUM_SAMPLES:
        raise MeasureError(f"{edges.size} samples, at least {MINIMUM_SAMPLES} needed")

    # sine fit
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.sin(omega * edges), np.cos(omega * edges), np.ones_like(edges)])
    (in_phase, quadrature, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    held_amplitude = float(np.hypot(in_phase, quadrature))
    if held_amplitude == 0:
        raise MeasureError("the held values carry no tone")
    phase = float(np.arctan2(quadrature, in_phase))
    delay = phase / omega
    residual = values - basis @ np.array([in_phase, quadrature, offset])
    noise_power = float(np.mean(residual ** 2))
    signal_power = held_amplitude ** 2 / 2
    sndr = np.inf if noise_power == 0 else 10 * np.log10(signal_power / noise_power)

    # polynomial against the delayed input
    delayed = input_amplitude * np.sin(omega * (edges + delay))
    powers = np.column_stack([np.ones_like(delayed), delayed, delayed ** 2, delayed ** 3])
    coefficients, *_ = np.linalg.lstsq(powers, values, rcond=None)
    remainder = values - powers @ coefficients

    return {
        "sampler_sndr_db": float(sndr),
        "sampler_gain": held_amplitude / input_amplitude,
        "sampler_delay_ns": delay * 1e9,
        "sampler_offset_mv": float(offset) * 1e3,
        "sampler_linear_gain": float(coefficients[1]),
        "sampler_c2": float(coefficients[2]),
        "sampler_c3": float(coefficients[3]),
        "sampler_residual_mv": float(np.sqrt(np.mean(remainder ** 2))) * 1e3,
    }


def sampler_parameters(times, held, input_amplitude, frequency, edges, read_after=READ_AFTER):
    """Figures of a held plate-difference waveform, read read_after each opening edge."""
    times = _vector("times", times)
    held = _vector("held", held)
    edges = _vector("edges", edges)
    if times.size != held.size:
        raise MeasureError(f"{times.size} times for {held.size} held values")
    values = sample(times, held, edges + read_after)
    return fit_samples(edges, values, input_amplitude, frequency)


def opening_edges(time, waves, skip=SETTLING):
    """Rising clock edges that open the sampling switches, one a fall of sample.

    The bench clock is ideal, so the edges found on the simulator's grid are
    put on their least-squares uniform grid, which keeps interpolation error
    out of the residual. Edges that stray from the grid fail instead.
    """
    clock_half = (np.max(waves["clk"]) + np.min(waves["clk"])) / 2
    sample_half = (np.max(waves["sample"]) + np.min(waves["sample"])) / 2
    rises = crossings(time, waves["clk"], clock_half, "rise")
    falls = crossings(time, waves["sample"], sample_half, "fall")
    if len(falls) <= skip:
        raise MeasureError(f"{len(falls)} openings of the sampling switches, more than {skip} needed")
    edges = []
    for fall in falls[skip:]:
        before = rises[rises < fall]
        if len(before) == 0:
            raise MeasureError(f"no clock edge before the opening at {fall:.4e} s")
        edges.append(before[-1])
    edges = np.array(edges)
    if len(edges) < 2:
        return edges
    index = np.arange(len(edges))
    slope, start = np.polyfit(index, edges, 1)
    grid = start + slope * index
    stray = float(np.max(np.abs(edges - grid)))
    if stray > EDGE_TOLERANCE:
        raise MeasureError(f"opening edges stray {stray * 1e12:.1f} ps from a uniform grid")
    return grid


def read_tone(path):
    try:
        fields = open(path).read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(fields) != 2:
        raise MeasureError(f"{path} must hold the tone's frequency and amplitude")
    try:
        frequency, amplitude = (float(field) for field in fields)
    except ValueError as error:
        raise MeasureError(f"{path} holds '{' '.join(fields)}', not two numbers") from error
    return _positive("frequency", frequency), _positive("input amplitude", amplitude)


def oxide_stress(path):
    """Worst terminal voltages of each switch device over both sides, the bottom-plate minimum and the supply."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    devices, bottom, supply = {}, [], []
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) == 6:
                side, device, oxide, *values = fields
                if oxide not in RATINGS:
                    raise ValueError
                worst = devices.setdefault(device, {"oxide": oxide, "vgs": (0.0, ""), "vgd": (0.0, ""),
                                                    "vds": (0.0, "")})
                if worst["oxide"] != oxide:
                    raise ValueError
                for key, value in zip(("vgs", "vgd", "vds"), map(float, values)):
                    if value > worst[key][0]:
                        worst[key] = (value, side)
            elif len(fields) == 3 and fields[1] == "bottom":
                bottom.append(float(fields[2]))
            elif len(fields) == 2 and fields[0] == "supply":
                supply.append(float(fields[1]))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}: cannot read the line '{line}'") from None
    if not devices or len(bottom) != 2:
        raise MeasureError(f"{path} lacks devices or the bottom plates of both sides")
    if len(supply) != 1 or not supply[0] > 0:
        raise MeasureError(f"{path} must give the supply once")
    return devices, min(bottom), supply[0]


def rating(oxide, supply):
    """Largest terminal voltage allowed on a device of this oxide at this supply."""
    try:
        limit = RATINGS[oxide]
    except KeyError:
        raise MeasureError(f"no rating for oxide {oxide!r}") from None
    # A 1.8 V device at a supply above its own range is held to the supply.
    return max(limit, supply) if oxide == "thin" else limit


def oxide_figures(devices, bottom, supply):
    figures, worst = {}, {}
    excess = (-np.inf, "")
    for device, stress in devices.items():
        limit = rating(stress["oxide"], supply)
        for key in ("vgs", "vgd", "vds"):
            value, side = stress[key]
            figures[f"{device.lower()}_{key}_max_v"] = value
            if value > worst.get(key, (-1.0, ""))[0]:
                worst[key] = (value, f"{device}, side {side}")
            if value - limit > excess[0]:
                excess = (value - limit, f"{device} ({stress['oxide']} oxide, {limit:.2f} V), side {side}")
    figures["oxide_vgs_max_v"] = worst["vgs"][0]
    figures["oxide_vgd_max_v"] = worst["vgd"][0]
    figures["vds_max_v"] = worst["vds"][0]
    figures["boost_bottom_dip_mv"] = -bottom * 1e3
    figures["rating_excess_mv"] = excess[0] * 1e3
    names = {"vgs": "gate-source", "vgd": "gate-drain", "vds": "drain-source"}
    notes = [f"worst {names[key]} voltage on {where}" for key, (value, where) in worst.items()]
    notes.append(f"least margin to the rating on {excess[1]}")
    return figures, notes


def analyse(folder):
    """Fitted figures and hold droop of a finished sampler run."""
    time, waves = load_wrdata(os.path.join(folder, "sampler.txt"), NAMES)
    frequency, amplitude = read_tone(os.path.join(folder, "sampler_tone.txt"))
    edges = opening_edges(time, waves)
    figures = sampler_parameters(time, waves["held"], amplitude, frequency, edges)
    early = sample(time, waves["held"], edges + READ_AFTER)
    late = sample(time, waves["held"], edges + 8 * READ_AFTER)
    figures["hold_droop_uv"] = float(np.max(np.abs(late - early))) * 1e6
    figures["samples"] = len(edges)
    return figures


def main():
    folder = run_folder()
    figures = analyse(folder)
    stress, notes = oxide_figures(*oxide_stress(os.path.join(folder, "sampler_oxide.txt")))
    figures.update(stress)
    print_figures(figures)
    for note in notes:
        print(note)


if __name__ == "__main__":
    guarded("sampler", main)
