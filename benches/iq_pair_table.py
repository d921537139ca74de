"""Writes doc/iq_pair.md from the runs that `make iq-pair` left: the image rejection of 20 I/Q pairs,
each pair two mismatch samples' channels in the two-channel model (model/flensar_iq_bench.sv)."""

import argparse
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from benches.offset_drift_table import read_runs
from benches.parameters import compile_model, write_parameters
from benches.runner import BenchError
from measure import spectrum
from measure.iq import exact_image_rejection_db, image_floor_db, image_rejection_db
from measure.waveform import MeasureError

SAMPLE_RATE = 5e6
TONE_FREQUENCY = 2.4e6
TONE_LEVEL_DB = -1.0
RECORD = 16384                # conversions a pair: the noise floor of one bin lies about 95 dB under the tone
PAIR_SOURCES = ["rtl/sar_ctrl.sv", "model/flensar_comparator_model.sv", "model/flensar_adc_model.sv",
                "model/flensar_iq_bench.sv"]
# A channel's own figures, from its sample's trim and gain runs
CHANNEL = ("offset_mv", "measured_offset_mv", "trim_step_mv", "trimmed_code", "residual_offset_mv", "top_plate_gain")
POINT = re.compile(r"^\* (\S+) sample (\d+)\s*$")
NOMINAL = re.compile(r"^\* (\S+)\s*$")


# THE PAIR MODEL
def compile_pair(folder):
    return compile_model(folder, PAIR_SOURCES, "flensar_iq_bench", "iq_bench")


def run_pair(work, compiled, parameters_i, parameters_q, vcm, vref, amplitude, signal_bin, count, minutes=20):
    """Both channels' codes, (I, Q), of the pair model on a quadrature tone in bin signal_bin."""
    work.mkdir(parents=True, exist_ok=True)
    work, compiled = work.resolve(), pathlib.Path(compiled).resolve()     # vvp runs in work
    write_parameters(work / "parameters_i.txt", parameters_i)
    write_parameters(work / "parameters_q.txt", parameters_q)
    arguments = [f"+params_i={work / 'parameters_i.txt'}", f"+params_q={work / 'parameters_q.txt'}",
                 f"+codes={work / 'codes.txt'}", f"+vcm={vcm}", f"+vref={vref}",
                 f"+tone_amplitude={amplitude:.9g}", f"+tone_bin={signal_bin}", f"+count={count}"]
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=work, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the pair model ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    (work / "vvp.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"the pair model failed; see {work / 'vvp.log'}")
    try:
        codes = np.loadtxt(work / "codes.txt", dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the pair's codes: {error}") from error
    if codes.shape != (count, 2):
        raise BenchError(f"the pair model gave codes of shape {codes.shape}, expected ({count}, 2)")
    return codes[:, 0], codes[:, 1]


# RUNS
def read_channels(spec):
    """{sample: figures} of the runs with every channel figure, {sample: reason} of the others, the
    corners, and the cell lists of the runs (name, extracted or not)."""
    return read_runs(spec, CHANNEL)


def pairs(samples):
    """Pair k (from 1) is the channels of samples 2k - 1 (I) and 2k (Q)."""
    if samples < 2 or samples % 2:
        raise MeasureError(f"{samples} samples do not make whole pairs")
    return [(k, 2 * k - 1, 2 * k) for k in range(1, samples // 2 + 1)]


def read_nominal(out):
    """The model bench's parameter file of its nominal run at one corner: (corner, parameters)."""
    found = sorted((out / "spec" / "model").glob("*/tone/parameters.txt"))
    runs = []
    for path in found:
        first = (path.parent.parent / "header.spice").read_text().split("\n", 1)[0]
        if NOMINAL.match(first) and not POINT.match(first):
            runs.append((NOMINAL.match(first)[1], path))
    if len(runs) != 1:
        raise MeasureError(f"{out} must hold one nominal model bench run, it holds {len(runs)}")
    corner, path = runs[0]
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            name, value = fields
            parameters[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not 'name value'") from error
    for name in ("gain", "offset_mv", "trim_step_mv", "noise_mv", "sampler_gain", "weight_p_a8"):
        if name not in parameters:
            raise MeasureError(f"{path} has no {name}")
    return corner, path, parameters


def channel_parameters(nominal, figures, seed, noise):
    """The nominal set with one channel's own offset, trim step, trimmed code and gain, and its noise seed."""
    parameters = dict(nominal)
    parameters.update({
        "gain": figures["top_plate_gain"],
        "offset_mv": figures["offset_mv"],
        "trim_step_mv": figures["trim_step_mv"],
        "trimmed_code": figures["trimmed_code"],
        "trimmed_offset_mv": -figures["residual_offset_mv"],
        "noise_on": 1.0 if noise else 0.0,
        "seed": float(seed),
    })
    return parameters


def pair_figures(work, compiled, nominal, figures_i, figures_q, seeds, vcm, vref, count):
    """Image rejection of one pair with the model's noise on and off, the floor, and the gain error."""
    signal_bin = spectrum.coherent_bin(count, TONE_FREQUENCY, SAMPLE_RATE)
    amplitude = nominal["gain"] * vref * 10 ** (TONE_LEVEL_DB / 20)
    result = {}
    for noise in (True, False):
        codes = run_pair(work / ("noise" if noise else "quiet"), compiled,
                         channel_parameters(nominal, figures_i, seeds[0], noise),
                         channel_parameters(nominal, figures_q, seeds[1], noise),
                         vcm, vref, amplitude, signal_bin, count)
        key = "noise" if noise else "quiet"
        result[f"irr_{key}_db"] = image_rejection_db(*codes, signal_bin)
        result[f"floor_{key}_db"] = image_floor_db(*codes, signal_bin)
    # A code is the input over gain times vref, so Q's gain against I's is gain_i / gain_q.
    gain_error = figures_i["top_plate_gain"] / figures_q["top_plate_gain"] - 1
    result["gain_error"] = gain_error
    result["irr_gain_db"] = exact_image_rejection_db(gain_error, 0.0)
    return result


# DOCUMENT
def netlist_text(netlists):
    """Which blocks the runs simulated from their extracted layouts and which from schematics."""
    if len(netlists) != 1:
        raise MeasureError("the runs differ in their cells, or none lists them")
    cells = netlists.pop()
    drawn = [name for name, extracted in cells if extracted]
    plain = [name for name, extracted in cells if not extracted]
    named = lambda names: names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    parts = ([f"the {named(drawn)} from their extracted layouts"] if drawn else []) + \
            ([f"the {named(plain)} from their schematics"] if plain else [])
    return "The runs simulated " + " and ".join(parts) + "."


def db_text(value):
    return "no image" if math.isinf(value) else f"{value:.1f}"


def document(out, nominal_out, samples, commit, minutes, count, jobs):
    spec = out / "spec" / "iq_pair"
    if not spec.is_dir():
        raise MeasureError(f"{spec} does not exist; run make iq-pair")
    channels, failed, corners, netlists = read_channels(spec)
    if len(corners) > 1:
        raise MeasureError(f"the runs are at corners {sorted(corners)}, not at one")
    corner = corners.pop() if corners else "no corner"
    nominal_corner, nominal_path, nominal = read_nominal(nominal_out)
    if corners and nominal_corner != corner:
        raise MeasureError(f"the nominal run is at {nominal_corner}, the samples at {corner}")
    vcm, vref = nominal_vcm_vref(nominal_out)
    work = out / "pairs"
    work.mkdir(exist_ok=True)
    compiled = compile_pair(work)

    problems, results = [], {}
    for sample in range(1, samples + 1):
        if sample not in channels:
            problems.append(f"Sample {sample}: {failed.get(sample, 'no run was found')}.")
    ready = [(k, i, q) for k, i, q in pairs(samples) if i in channels and q in channels]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {k: pool.submit(pair_figures, work / f"pair_{k}", compiled, nominal, channels[i], channels[q],
                                  (i, q), vcm, vref, count) for k, i, q in ready}
        for k, future in futures.items():
            try:
                results[k] = future.result()
            except (BenchError, MeasureError) as error:
                problems.append(f"Pair {k}: the pair model failed ({error}).")

    rows = []
    for k, i, q in pairs(samples):
        if k not in results:
            rows.append(f"| {k} | {i}, {q} | failed |" + " |" * 7)
            continue
        a, b, r = channels[i], channels[q], results[k]
        rows.append(f"| {k} | {i}, {q} | {a['offset_mv']:+.2f}, {b['offset_mv']:+.2f} | "
                    f"{-a['residual_offset_mv']:+.2f}, {-b['residual_offset_mv']:+.2f} | "
                    f"{a['trim_step_mv']:.3f}, {b['trim_step_mv']:.3f} | {a['top_plate_gain']:.5f}, "
                    f"{b['top_plate_gain']:.5f} | {r['gain_error'] * 1e6:+.0f} | {db_text(r['irr_gain_db'])} | "
                    f"{db_text(r['irr_noise_db'])} | {db_text(r['irr_quiet_db'])} |")

    signal_bin = spectrum.coherent_bin(count, TONE_FREQUENCY, SAMPLE_RATE)
    lines = [
        "# I/Q pair: image rejection from the channels' mismatch",
        "",
        "The radio converts its I and Q baseband with two Flensar channels that share the clock, the reset and "
        "the reference. Any difference between the channels' gain or sampling instant leaves an image of each "
        "tone at the mirror frequency of the complex signal I + jQ. This record pairs the channels of mismatch "
        "samples and reads the image rejection of each pair from the real-number model.",
        "",
        f"This note was generated by benches/iq_pair_table.py from `make iq-pair`, whose runs started on commit "
        f"{commit} and took {minutes:g} minutes: `signoff sim benches/iq_pair.toml iq_pair --corner {corner} "
        f"--samples {samples}` for the channels and `signoff sim signoff/flensar.toml model --corner "
        f"{nominal_corner} --samples 0` for the nominal parameters.",
        "",
        "## Method",
        "",
        "- Each mismatch sample is one channel. benches/iq_pair.py runs two decks for it: the trim bench's "
        "deck (the controller's search in Icarus through d_cosim on the comparator and clock_gen), which "
        "gives the offset before trim, the trim step, the code and the residual after trim; and the adc "
        "bench's gain deck (the bit-8 step at vcm on the whole sar_adc_core), which gives the top-plate gain. "
        f"Each deck is its own ngspice process and so its own draw of the sample. {netlist_text(netlists)}",
        "- Offsets are in the model's sign: a channel's comparator decides one when its input plus its offset "
        "is positive. The offset after trim is the residual that the trim run measured at the code it found, "
        "which the model takes at that code.",
        f"- Pair k is sample 2k - 1 as I and sample 2k as Q. The pair model (model/flensar_iq_bench.sv) runs "
        "two instances of the ADC model on one clock, one reset and one reference, with I driven by the "
        f"cosine and Q by the sine of a coherent tone in bin {signal_bin} of {count} conversions "
        f"({signal_bin / count * SAMPLE_RATE / 1e6:.4f} MHz) at {TONE_LEVEL_DB:g} dBFS of the nominal gain.",
        f"- Every other model parameter is the nominal set of the model bench at {nominal_corner} "
        f"({nominal_path}): "
        "CDAC weights, comparator noise, decision time and regeneration, and the sampler's gain, delay, "
        "offset, polynomial and noise, the same for both channels. So the two channels differ only in "
        "offset, trim and top-plate gain, and neither has a sampling skew.",
        "- The image rejection is the tone's power at +f over the power at -f of I + jQ after each "
        "channel's mean is removed (measure/iq.py). A channel's offset is DC and its trim moves only the "
        "offset, so the image comes from the gain difference; the column 'from the gain' gives "
        "(1 + 2g + g^2) / (1 - 2g + g^2) with g the ratio of the gains, the figure that the gains alone give.",
        "- The model's noise (comparator "
        f"{nominal['noise_mv']:.3f} mV rms, sampler and kT/C {nominal['sampler_noise_mv']:.3f} mV rms) is on in "
        "the first image-rejection column, each channel seeded by its sample number, and off in the second. "
        "The image bin also holds one bin's share of the noise and quantisation; the floor below is the "
        "tone's power over the mean power of the other bins, which a pair with no mismatch would read.",
        "",
        "## Results",
        "",
        "| Pair | Samples (I, Q) | Offset before trim (mV) | Offset after trim (mV) | Trim step (mV) "
        "| Top-plate gain | Gain error (ppm) | IRR from the gain (dB) | IRR, noise on (dB) | IRR, noise off (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    if results:
        noisy = sorted(r["irr_noise_db"] for r in results.values())
        quiet = sorted(r["irr_quiet_db"] for r in results.values())
        floors = [r["floor_noise_db"] for r in results.values()]
        quiet_floors = [r["floor_quiet_db"] for r in results.values()]
        worst_pair = min(results, key=lambda k: results[k]["irr_noise_db"])
        lines += [
            f"Over the {len(results)} pairs, the image rejection with the model's noise on is "
            f"{db_text(noisy[0])} dB at worst (pair {worst_pair}) and {db_text(float(np.median(noisy)))} dB at "
            f"the median; with noise off, {db_text(quiet[0])} dB at worst and "
            f"{db_text(float(np.median(quiet)))} dB at the median. A mean bin of noise and quantisation lies "
            f"{min(floors):.1f} to {max(floors):.1f} dB under the tone with noise on and "
            f"{min(quiet_floors):.1f} to {max(quiet_floors):.1f} dB with it off (quantisation alone), so a figure near that floor "
            "reads the floor rather than the mismatch.",
            "",
        ]
    lines += ["## Failures", ""]
    lines += [f"- {problem}" for problem in problems] or ["None."]
    return "\n".join(lines) + "\n", bool(problems)


def nominal_vcm_vref(nominal_out):
    """vcm and vref of the nominal run, from the parameter lines of its header."""
    headers = [path for path in (nominal_out / "spec" / "model").glob("*/header.spice")]
    values = {}
    for header in headers:
        for name in ("vcm", "vref"):
            found = re.search(rf"^\.param {name}=(\S+)", header.read_text(), re.M)
            if found:
                values[name] = float(found[1])
    if set(values) != {"vcm", "vref"}:
        raise MeasureError(f"no vcm and vref in the headers under {nominal_out}")
    return values["vcm"], values["vref"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="the --out folder of the channels' signoff sim run")
    parser.add_argument("nominal", type=pathlib.Path, help="the --out folder of the nominal model bench run")
    parser.add_argument("doc", type=pathlib.Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--minutes", type=float, default=0.0)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--record", type=int, default=RECORD, help="conversions a pair")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    try:
        text, broken = document(args.out, args.nominal, args.samples, args.commit, args.minutes, args.record,
                                args.jobs)
    except (MeasureError, BenchError) as error:
        print(f"iq_pair_table: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    print(f"wrote {args.doc}")
    if broken:
        print("iq_pair_table: some runs failed; they are listed in the note", file=sys.stderr)
    return int(broken)


if __name__ == "__main__":
    sys.exit(main())
