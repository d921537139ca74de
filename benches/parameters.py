"""Block parameters for the ADC model from transistor runs at one corner, and the model's runs."""

import math
import pathlib
import subprocess

import numpy as np

from benches import trim
from benches.runner import ROOT, BenchError, header_lines, link_cosim, run_ngspice, setting
from measure import decision, noise
from measure.trim import NAMES as TRIM_NAMES, phase_thresholds, trim_figures
from measure.waveform import load_wrdata

BOLTZMANN = 1.380649e-23
BITS = range(8, 0, -1)
SIDES = ("p", "n")
TRIM_RESOLUTION_MV = 0.04     # the trim deck's last bisection step
DECISION_INPUT_MV = 2.3
LARGE_INPUT_MV = 300.0
MODEL_SOURCES = ["rtl/sar_ctrl.sv", "model/flensar_comparator_model.sv", "model/flensar_adc_model.sv",
                 "model/flensar_tone_bench.sv"]


def subfolder(folder, name):
    path = folder / name
    path.mkdir(exist_ok=True)
    return path


# PLAIN DECKS
def plain_deck(name, parameters=None, header=None):
    """A bench deck of benches/ with this corner's header (or the one given) and cells in front
    of its body."""
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    extra = [f".param {key}={value}" for key, value in (parameters or {}).items()]
    return "\n".join([f"* Flensar model bench: {name} deck", *header_lines(header), *extra, body])


def comparator_noise(folder):
    """Input-referred noise estimate of the comparator, in mV rms."""
    work = subfolder(folder, "noise")
    run_ngspice(work, plain_deck("noise"), "noise", minutes=10)
    return noise.analyse(str(work))["input_noise_mv"]


def nominal_header(work):
    """This corner's header with the devices' mismatch switched off, as a file in work.

    The decision deck holds the comparator at trim code zero. A mismatch sample's comparator
    is drawn again in every deck, so its offset there is not the one that its trim run found
    and corrected, and at up to about 17 mV it outweighs the 2.3 mV input. The decision time
    and regeneration constant are therefore taken from the nominal devices at the corner; the
    sample's offset reaches the model from its own trim run.
    """
    header = pathlib.Path(setting("header", str))
    lines = header.read_text().splitlines()
    switch = [i for i, line in enumerate(lines) if line.replace(" ", "").lower().startswith(".parammc_mm_switch=")]
    if len(switch) != 1:
        raise BenchError(f"{header}: expected one MC_MM_SWITCH line, found {len(switch)}")
    lines[switch[0]] = ".param MC_MM_SWITCH=0"
    path = work / "nominal_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def decision_times(folder):
    """Decision time at 2.3 mV and the regeneration time constant from the 300 mV time, in ns,
    on the corner's nominal devices (nominal_header)."""
    work = subfolder(folder, "decision")
    deck = plain_deck("model_decision", {"input_mv": DECISION_INPUT_MV}, header=nominal_header(work))
    run_ngspice(work, deck, "decision", minutes=10)
    small, large, wrong = decision.alternating_times(*load_wrdata(work / "decision.txt", decision.MODEL_NAMES))
    if wrong:
        raise BenchError(f"{wrong:g} wrong decisions in the decision deck")
    tau = max(small - large, 0.0) / math.log(LARGE_INPUT_MV / DECISION_INPUT_MV)
    return small, tau


def settled_offset(offset_mv, step_mv, magnitude, resolution_mv=TRIM_RESOLUTION_MV):
    """The model's offset, moved across a rounding boundary of the trim search where the trim
    deck cannot place it on either side.

    An offset within one bisection step of the boundary between two neighbouring trim codes
    does not decide between them, so the transistors' own code does, and the offset is put
    just inside that code. Any other difference is left for the model agreement to show.
    """
    size = abs(offset_mv)
    rounded = min(15, math.floor(size / step_mv + 0.5))
    if rounded == magnitude or abs(rounded - magnitude) != 1:
        return offset_mv
    boundary = (min(rounded, magnitude) + 0.5) * step_mv
    if abs(size - boundary) > resolution_mv:
        return offset_mv
    inside = 0.1 * resolution_mv
    return math.copysign(boundary - inside if magnitude < rounded else boundary + inside, offset_mv)


def comparator_trim(folder, vdd):
    """Offset before trim (the model's sign: it decides one when the input plus the offset
    is positive) and trim step, in mV, from one trim run of the controller's search.

    Returns the offset settled to that run's own code, the step, the residual after trim,
    the code and the offset as measured.
    """
    work = subfolder(folder, "trim")
    cosim = link_cosim(work, "build/cosim/trim_sequencer")
    run_ngspice(work, trim.deck(vdd, cosim, trim.CYCLES), "trim", minutes=20)
    time, waves = load_wrdata(work / "trim.dat", TRIM_NAMES)
    found, code = phase_thresholds(time, waves, vdd, trim.CYCLES)
    figures = trim_figures(found, 2.5, 1.5)
    step = figures["trim_step_mv"]
    measured = -figures["pretrim_signed_offset_mv"]
    offset = settled_offset(measured, step, code & 0b1111)
    return offset, step, figures["residual_offset_mv"], code, measured


# CDAC WEIGHTS
def weights_deck():
    """Each bottom-plate line of both cdac sides driven alone by a 1 V AC source.

    The top plate's response to a line is that line's capacitance over the side's
    whole top-plate capacitance, wiring included. A third side with its top plate
    driven gives the side's total capacitance from the current.
    """
    terminals = [f"a{bit}" for bit in BITS] + [f"b{bit}" for bit in BITS] + ["a0"]
    lines = ["* Flensar model bench: CDAC weights", *header_lines(), "",
             "vvss vss 0 0", "vvref vref 0 0"]
    for side in SIDES:
        ports = " ".join(f"{side}_{name}" for name in terminals)
        lines.append(f"xc{side} top_{side} vref vss {ports} cdac")
        lines.append(f"rleak_{side} top_{side} 0 1e15")
        for name in terminals:
            lines.append(f"v{side}_{name} {side}_{name} 0 dc 0 ac 0")
    lines += ["vtop top_total 0 dc 0 ac 1",
              f"xctotal top_total vref vss {' '.join(['0'] * len(terminals))} cdac", ""]

    # one AC point a line; each result is written before the next analysis replaces it
    lines += [".control"]
    names = []
    for side in SIDES:
        for name in terminals:
            source = f"v{side}_{name}"
            lines += [f"alter @{source}[acmag] = 1", "ac lin 1 1meg 1meg",
                      f"let weight = real(v(top_{side}))", f"echo \"w_{side}_{name} $&weight\" >> weights.txt",
                      f"alter @{source}[acmag] = 0"]
            names.append(f"w_{side}_{name}")
    lines += ["ac lin 1 1meg 1meg", "let total = abs(imag(i(vtop))) / (2 * pi * 1meg)",
              "echo \"c_total $&total\" >> weights.txt", ".endc", ".end"]
    names.append("c_total")
    return "\n".join(lines) + "\n", names


def read_values(path, names):
    """'name value' lines, each name exactly once and every value finite."""
    found = {}
    try:
        for line in path.read_text().splitlines():
            name, value = line.split()
            if name in found:
                raise BenchError(f"{path} gives {name} twice")
            found[name] = float(value)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if sorted(found) != sorted(names) or not all(np.isfinite(list(found.values()))):
        raise BenchError(f"{path} must give {len(names)} finite values, it gives {sorted(found)}")
    return found


def cdac_weights(folder):
    """Each half's weight, normalised to the sum of the side's elements, and a side's capacitance.

    The dummy element is tied to vss inside the cdac, where the top-plate wire also
    ends, so the two cannot be told apart by driving vss. The dummy is taken as
    equal to the lsb element: one unit's draw is 1.1%, or 2e-5 of the side.
    """
    work = subfolder(folder, "weights")
    deck, names = weights_deck()
    (work / "weights.txt").unlink(missing_ok=True)
    run_ngspice(work, deck, "weights", minutes=5)
    found = read_values(work / "weights.txt", names)

    weights = {}
    for side in SIDES:
        raw = {name: found[f"w_{side}_{name}"] for name in
               [f"a{bit}" for bit in BITS] + [f"b{bit}" for bit in BITS] + ["a0"]}
        # An element missing from the netlist couples nothing, which the model must see.
        if any(value < -1e-9 for value in raw.values()):
            raise BenchError(f"side {side} has an element that couples to its top plate with the wrong sign")
        total = sum(raw.values()) + raw["a0"]
        for name, value in raw.items():
            key = "lsb" if name == "a0" else f"{name[0]}{name[1:]}"
            weights[f"weight_{side}_{key}"] = value / total
    return weights, found["c_total"]


# SAMPLER
def sampler_error(folder):
    """Gain, delay, polynomial and residual of the sampled tone from the sampler deck."""
    from measure import sampler

    work = subfolder(folder, "sampler")
    run_ngspice(work, plain_deck("sampler"), "sampler", minutes=15)
    return sampler.analyse(str(work))


# EVERY PARAMETER AT ONE CORNER
def block_parameters(folder, vdd, vref, temperature, gains):
    """Every model parameter at this corner, each from its own transistor run, given the
    top-plate gains of the bit-8 step."""
    parameters = {}
    weights, capacitance = cdac_weights(folder)
    parameters["gain"] = gains["vcm"]
    parameters.update(weights)

    offset, step, residual, code, measured = comparator_trim(folder, vdd)
    parameters["offset_mv"] = offset
    parameters["trim_step_mv"] = step
    parameters["trimmed_code"] = code
    parameters["trimmed_offset_mv"] = -residual
    parameters["noise_mv"] = comparator_noise(folder)
    parameters["decision_time_ns"], parameters["regeneration_tau_ns"] = decision_times(folder)

    # kT/C of both sides, referred to the differential input
    thermal = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance)
    sampled = sampler_error(folder)
    for name in ("sampler_gain", "sampler_delay_ns", "sampler_offset_mv", "sampler_c2", "sampler_c3"):
        parameters[name] = sampled[name]
    parameters["sampler_noise_mv"] = math.hypot(thermal * 1e3, sampled["sampler_residual_mv"])
    extra = {"gain_high": gains["high"], "gain_low": gains["low"], "transistor_trim_residual_mv": residual,
             "transistor_trim_code": code, "pretrim_offset_mv": measured, "ktc_noise_uv": thermal * 1e6,
             "side_capacitance_pf": capacitance * 1e12}
    return parameters, extra


# MODEL
def compile_model(folder, sources=MODEL_SOURCES, top="flensar_tone_bench", name="model_bench"):
    """A model testbench compiled by Icarus into folder; the tone bench unless told otherwise."""
    sources = [ROOT / source for source in sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"model sources missing: {', '.join(missing)}")
    compiled = folder / name
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", top, *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return compiled


def write_parameters(path, parameters):
    lines = [f"{name} {value:.12g}" if isinstance(value, float) else f"{name} {value}"
             for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, compiled, parameters, inputs, name, vcm, vref, minutes=10):
    """Codes of the model for a list of 'dc VOLTS' or a 'tone AMPLITUDE BIN COUNT' stimulus."""
    work = subfolder(folder, name)
    write_parameters(work / "parameters.txt", parameters)
    arguments = [f"+model_params={work / 'parameters.txt'}", f"+codes={work / 'codes.txt'}",
                 f"+vcm={vcm}", f"+vref={vref}", *inputs]
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), *arguments], cwd=work, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the model ran past {minutes} minutes") from error
    (work / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout:
        raise BenchError(f"the model run failed; see {work / 'vvp.log'}")
    try:
        codes = np.loadtxt(work / "codes.txt", dtype=int, ndmin=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the model's codes: {error}") from error
    return codes
