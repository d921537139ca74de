"""Whole-circuit bench: top-plate gain, start-up trim, eight DC conversions and power-down on the transistors."""

import concurrent.futures
import os
import re
import time as clock

import numpy as np

from benches.flow import routed_output_delay_ns
from benches.parameters import block_parameters, compile_model, run_model, settled_offset
from benches.runner import (FIRST_EDGE, LOOSE_CHARGE, RESET_RELEASE, ROOT, TRAPEZOIDAL, BenchError, clock_lines,
                            cosim_instance, cosim_lines, header_lines, link_cosim, reset_line, run_folder, run_ngspice, setting)
from measure.adc import (driver_delay, first_captures, first_strobe, plate_common_mode, plate_difference,
                         plate_extremes, rail_excursion, step_gain)
from measure.codes import decode_codes, dvalid_pulses, endpoint_fit, read_word
from measure.power import block_power, conversion_window, held_low, park_instant, shares
from measure.waveform import CLOCK_PERIOD, crossings, guarded, load_wrdata, print_figures

TRIM_CYCLES = 40
CONVERSION_CYCLES = 12
CONVERSIONS = 8
SYNCHRONISER_EDGES = 2        # the release of rst_n passes two flops
START_LEVEL = 0.9             # share of full scale held through reset and the trim
LEVELS = np.linspace(-0.9, 0.9, CONVERSIONS)
NOMINAL_LSB = 2.4 / 1024

# rst_n is held low this long, with the clock stopped until just before the release.
RESET_HOLD = 100e-6
RESET_DELAY = RESET_HOLD - RESET_RELEASE
SAVE_FROM = RESET_HOLD - 50e-9
# Without a maximum step ngspice takes tstep (1 ns) as one, and the quiet reset then costs
# 100,000 time points (690 s at tt). The clock edges are breakpoints and every step in a
# conversion is set by the truncation error, so a longer cap only shortens the reset.
MAXIMUM_STEP = 100e-9
TRACK_BEFORE = 1e-9           # window about each rise of sample_en
TRACK_AFTER = 5e-9

# POWER-DOWN
# Every figure of the conversions is read from the run up to conversion_stop(), where the
# run ended before power-down was added. pd rises a quarter period after that, so that its
# breakpoint falls outside those figures' data. The ninth conversion, already started,
# runs to its end and the controller parks on the edge that raises its dvalid. The
# power-down figures average a quiet window of whole clock periods, which starts PD_SETTLE
# after ready falls: the last DAC recharge has long ended by then (the reference's 20 ohm
# and 21 pF take 0.42 ns), and so has the ninth dvalid pulse.
PD_RISE_AFTER = 1.75 * CLOCK_PERIOD
PD_SETTLE = 6 * CLOCK_PERIOD
PD_WINDOW = 60 * CLOCK_PERIOD
PARKED_LINES = ["sample_en", "cmp_en", "short_en", "dvalid", "ready"]

GAIN_WINDOW = 100e-9          # one top-plate step a window
GAIN_POINTS = (("vcm", 0.0, "hi"), ("high", 1.2, "hi"), ("low", -1.2, "lo"))

OUTPUTS = (["sample_en", "cmp_en", "short_en"] + [f"dac_hi{bit}" for bit in range(8, -1, -1)]
           + [f"dac_lo{bit}" for bit in range(8, -1, -1)]
           + ["trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0", "trim_half"]
           + [f"dout{bit}" for bit in range(9, -1, -1)] + ["dvalid", "ready"])
CORE_INPUTS = OUTPUTS[:27]

# ANALOG POWER BY BLOCK
# The core's analog supply pins, one a block, each fed by its own source v<pin>; with the
# reference (vvref, through the 20 ohm) they make up analog_power_uw.
ANALOG_SUPPLIES = {
    "vdd_sw": "sampling",         # bootstrap switches and the short switch
    "vdd_cmp": "comparator",      # comparator with its trim array
    "vdd_clk": "clock_gen",
    "vdd_dac": "dac_buffers",     # buffers that drive the DAC drivers' gates
}
ANALOG_PINS = list(ANALOG_SUPPLIES)
REFERENCE_BLOCK = "reference"     # DAC drivers and decap, from vvref
BLOCKS = [*ANALOG_SUPPLIES.values(), REFERENCE_BLOCK]
SUPPLY_CURRENTS = [f"i{pin}" for pin in ANALOG_PINS]
DRIVER_NODES = ["xcore.xdp.a8", "xcore.xdp.b8", "xcore.xdn.a8", "xcore.xdn.b8"]


def conversion_stop():
    """End of the conversion figures' data: one and a half periods after the eighth dvalid edge."""
    return edge(TRIM_CYCLES + CONVERSION_CYCLES * CONVERSIONS) + 1.5 * CLOCK_PERIOD


def pd_rise():
    """When the bench raises pd, by the schedule."""
    return edge(TRIM_CYCLES + CONVERSION_CYCLES * CONVERSIONS) + PD_RISE_AFTER


def edge(cycle):
    """Rising edge that starts a cycle of the controller, by the schedule.

    Only the stimulus and the run's length follow the schedule. Every instant
    that the bench reads comes from the controller's own lines.
    """
    return FIRST_EDGE + RESET_DELAY + (cycle + SYNCHRONISER_EDGES) * CLOCK_PERIOD


def top_plate_extra():
    """Capacitance in farads that the top-plate check outside CI adds on top_p; none in CI."""
    value = os.environ.get("SIGNOFF_TOP_PLATE_EXTRA_FF", "")
    return float(value) * 1e-15 if value else 0.0


def held_full_scale():
    """Full scale in volts that the top-plate check outside CI holds its inputs to, so that a
    change of the top-plate gain moves the codes; in CI the inputs follow the measured gain."""
    value = os.environ.get("SIGNOFF_FULL_SCALE_V", "")
    return float(value) if value else None


def supply_lines():
    """One source an analog block at {vdd}, the reference through the bench's 20 ohm, and vvddd
    for the standard cells, which stay out of the analog figures."""
    return [
        "* Each analog block has its own source, so that its power reads from that source's",
        "* current; vvref feeds the DAC drivers and the decap. The standard cells run from vvddd.",
        *[f"v{pin} {pin} 0 {{vdd}}" for pin in ANALOG_PINS],
        "vvddd vddd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 20",
    ]


def common_lines(vdd, vcm, vref, title, delay=0.0):
    core_pins = " ".join(CORE_INPUTS)
    extra = top_plate_extra()
    return [
        f"* Flensar whole circuit: {title}",
        *header_lines(),
        f'.include "{ROOT / "spice" / "sar_adc_core.spice"}"',
        "",
        "* SUPPLIES",
        *supply_lines(),
        "",
        "* CLOCK",
        *clock_lines(delay),
        "",
        "* INPUTS",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        "",
        "* CORE",
        f"xcore vinp vinn vref clk {core_pins} cmp {' '.join(ANALOG_PINS)} vddd 0 sar_adc_core",
        *([f"ctop_extra xcore.top_p 0 {extra:.6g}"] if extra else []),
    ]


def steps(initial, events, ramp=0.1e-9):
    """PWL text that starts at initial and moves to each (time, value) over ramp."""
    text, level = [f"0 {initial:.6g}"], initial
    for time, value in events:
        text.append(f"{time:.12g} {level:.6g} {time + ramp:.12g} {value:.6g}")
        level = value
    return " ".join(text)


def gain_deck(vdd, vcm, vref, points=GAIN_POINTS):
    """Comparator in reset, sample then step bit 8 once at each plate level."""
    inp, inn, sample_en, dac = [], [], [], {"hi": [], "lo": []}
    for index, (_, difference, side) in enumerate(points):
        start = index * GAIN_WINDOW
        inp.append((start + 1e-9, vcm + difference / 2))
        inn.append((start + 1e-9, vcm - difference / 2))
        sample_en += [(start + 2e-9, vdd), (start + 40e-9, 0)]
        dac[side] += [(start + 55e-9, vdd), (start + 90e-9, 0)]

    lines = common_lines(vdd, vcm, vref, "top-plate gain from bit 8")
    lines += [
        TRAPEZOIDAL,
        "",
        "* STIMULUS",
        f"vinp vinp_src 0 pwl({steps(vcm, inp)})",
        f"vinn vinn_src 0 pwl({steps(vcm, inn)})",
        f"vsample sample_en 0 pwl({steps(0, sample_en)})",
        f"vhi8 dac_hi8 0 pwl({steps(0, dac['hi'])})",
        f"vlo8 dac_lo8 0 pwl({steps(0, dac['lo'])})",
        "vidle idle 0 0",
    ]
    for name in CORE_INPUTS:
        if name not in ("sample_en", "dac_hi8", "dac_lo8"):
            lines.append(f"r_{name} {name} idle 1")
    lines += [
        "",
        ".control",
        "save v(xcore.top_p) v(xcore.top_n) v(vref)",
        f"tran 100p {len(points) * GAIN_WINDOW:.6g}",
        "wrdata gain.dat v(xcore.top_p) v(xcore.top_n) v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def top_plate_gain(time, waves, points=GAIN_POINTS):
    """G = Carray / (Carray + Cp) at each plate level, from the bit-8 step."""
    difference = waves["top_p"] - waves["top_n"]
    return {name: step_gain(time, difference, waves["vref"], index * GAIN_WINDOW + 50e-9,
                            index * GAIN_WINDOW + 85e-9)
            for index, (name, _, _) in enumerate(points)}


def conversion_deck(vdd, vcm, vref, full_scale, cosim, output_delay):
    lines = common_lines(vdd, vcm, vref, "long reset, start-up trim and eight DC conversions", RESET_DELAY)
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)

    # Hold +90% through reset and the trim, then one level a conversion. Each
    # level is set three cycles before its sampling phase, with the switches open.
    held = START_LEVEL * full_scale
    events = [(edge(TRIM_CYCLES + CONVERSION_CYCLES * index) - 3 * CLOCK_PERIOD, level * full_scale)
              for index, level in enumerate(LEVELS)]
    inp = steps(vcm + held / 2, [(time, vcm + level / 2) for time, level in events], 1e-9)
    inn = steps(vcm - held / 2, [(time, vcm - level / 2) for time, level in events], 1e-9)

    # The ninth conversion runs to its end, then the controller parks and the quiet
    # window follows, with a period to spare.
    park = edge(TRIM_CYCLES + CONVERSION_CYCLES * (CONVERSIONS + 1))
    stop = park + PD_SETTLE + PD_WINDOW + CLOCK_PERIOD
    saved = ["v(clk)", "v(dvalid)", "v(cmp_en)", "v(ready)", "v(sample_en)", "v(short_en)",
             *[f"v(dout{bit})" for bit in range(9, -1, -1)],
             "v(xcore.top_p)", "v(xcore.top_n)", "v(trim_sign)", "v(trim_mag3)", "v(trim_mag2)",
             "v(trim_mag1)", "v(trim_mag0)", *[f"v({node})" for node in DRIVER_NODES],
             *[f"i(v{pin})" for pin in ANALOG_PINS], "i(vvref)", "v(vref_src)"]
    lines += [
        LOOSE_CHARGE,
        "",
        "* STIMULUS",
        f"vinp vinp_src 0 pwl({inp})",
        f"vinn vinn_src 0 pwl({inn})",
        reset_line(RESET_DELAY),
        f"vpd pd_in 0 pwl(0 0 {pd_rise():.12g} 0 {pd_rise() + 0.1e-9:.12g} {{vdd}})",
        "",
        "* CONTROLLER",
        *cosim_lines(vdd, "controller", cosim, output_delay),
        *cosim_instance("actrl", "controller", digital, modes={"pd": "pd_in"}),
        f"about [{digital}] [{analog}] bridge_out",
        "",
        ".control",
        f"save {' '.join(saved)}",
        f"tran 1n {stop:.12g} {SAVE_FROM:.12g} {MAXIMUM_STEP:.12g}",
        f"wrdata conversion.dat {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


CONVERSION_NAMES = (["clk", "dvalid", "cmp_en", "ready", "sample_en", "short_en"]
                    + [f"dout{bit}" for bit in range(9, -1, -1)]
                    + ["top_p", "top_n", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0"]
                    + DRIVER_NODES + SUPPLY_CURRENTS + ["ivref", "vref_src"])


def block_sources(waves, vdd):
    """Each block's sources as (current, voltage) pairs, for measure.power.block_power."""
    sources = {block: [(waves[f"i{pin}"], vdd)] for pin, block in ANALOG_SUPPLIES.items()}
    sources[REFERENCE_BLOCK] = [(waves["ivref"], waves["vref_src"])]
    return sources


def power_down_figures(time, waves, vdd):
    """Each block's power and share in power-down, from the quiet window after the controller parks."""
    rises, _ = dvalid_pulses(time, waves["dvalid"], vdd)
    if rises.size != CONVERSIONS + 1:
        raise BenchError(f"{rises.size} conversions ended, expected {CONVERSIONS + 1} before the power-down")
    park = park_instant(time, waves["ready"], vdd)
    if park < rises[-1]:
        raise BenchError("ready fell before the last conversion ended")
    start = park + PD_SETTLE
    end = start + PD_WINDOW
    held_low(time, {name: waves[name] for name in PARKED_LINES}, start, end, vdd)
    blocks = block_power(time, block_sources(waves, vdd), start, end)
    share = shares(blocks)
    figures = {"pd_power_uw": sum(blocks.values()) * 1e6}
    figures.update({f"pd_power_{block}_uw": blocks[block] * 1e6 for block in BLOCKS})
    figures.update({f"pd_share_{block}_pct": share[block] * 100 for block in BLOCKS})
    figures["pd_window_us"] = PD_WINDOW * 1e6
    figures["pd_park_after_rise_ns"] = (park - pd_rise()) * 1e9
    return figures


def model_trim_code(folder):
    """The trim code that the model's own search found, from its log."""
    log = folder / "model" / "vvp.log"
    found = re.findall(r"^trim_code = (\d+)$", log.read_text(), re.M) if log.is_file() else []
    if len(found) != 1:
        raise BenchError(f"the model printed {len(found)} trim codes; see {log}")
    return int(found[0])


def main():
    vdd, vcm, vref = setting("vdd"), setting("vcm"), setting("vref")
    temperature = setting("temp")
    folder = run_folder()
    output_delay = routed_output_delay_ns(folder) * 1e-9

    run_ngspice(folder, gain_deck(vdd, vcm, vref), "gain", minutes=20)
    gains = top_plate_gain(*load_wrdata(folder / "gain.dat", ["top_p", "top_n", "vref"]))
    full_scale = held_full_scale() or gains["vcm"] * vref

    # The model's parameters come from their own decks, which run beside the whole circuit.
    cosim = link_cosim(folder, "build/cosim/sar_ctrl_cosim")
    deck, _ = conversion_deck(vdd, vcm, vref, full_scale, cosim, output_delay)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(block_parameters, folder, vdd, vref, temperature, gains)
        started = clock.monotonic()
        run_ngspice(folder, deck, "conversion", minutes=50)
        conversion_seconds = clock.monotonic() - started
        parameters, extra = pending.result()
    whole_time, whole_waves = load_wrdata(folder / "conversion.dat", CONVERSION_NAMES)
    pd_figures = power_down_figures(whole_time, whole_waves, vdd)
    kept = whole_time <= conversion_stop()
    time, waves = whole_time[kept], {name: wave[kept] for name, wave in whole_waves.items()}

    codes, _ = decode_codes(time, waves["dvalid"], [waves[f"dout{bit}"] for bit in range(9, -1, -1)], vdd)
    if len(codes) != CONVERSIONS:
        raise BenchError(f"{len(codes)} codes came out, expected {CONVERSIONS}")
    error, _, _ = endpoint_fit(LEVELS * full_scale, codes)

    # FIRST TRIM STROBE
    strobe = first_strobe(time, waves["clk"], waves["cmp_en"], vdd)
    plate = plate_difference(time, waves["top_p"], waves["top_n"], strobe, NOMINAL_LSB)
    common_mode = plate_common_mode(time, waves["top_p"], waves["top_n"], strobe, vcm)

    trim_lines = ["trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0"]
    trim_code = read_word(whole_time, [whole_waves[name] for name in trim_lines], [conversion_stop()], vdd,
                          trim_lines)[0]

    # START OF TRACKING
    starts = crossings(time, waves["sample_en"], vdd / 2, "rise")
    if starts.size < CONVERSIONS + 1:
        raise BenchError(f"sample_en rises {starts.size} times, expected at least {CONVERSIONS + 1}")
    lowest, highest = plate_extremes(time, [waves["top_p"], waves["top_n"]], starts, TRACK_BEFORE, TRACK_AFTER)

    rises, _ = dvalid_pulses(time, waves["dvalid"], vdd)
    start, end = conversion_window(rises, CLOCK_PERIOD)
    blocks = block_power(time, block_sources(waves, vdd), start, end)
    power = sum(blocks.values())

    captures = first_captures(time, waves["clk"], waves["cmp_en"], waves["ready"], vdd)
    delay = driver_delay(time, waves["clk"], [waves[node] for node in DRIVER_NODES], captures,
                         vdd, vref, CLOCK_PERIOD)

    # MODEL ON THE SAME INPUTS
    # The model bench's whole set, noise off, with the offset settled to this run's own trim code.
    parameters["offset_mv"] = settled_offset(extra["pretrim_offset_mv"], parameters["trim_step_mv"],
                                             trim_code & 0b1111)
    parameters["noise_on"] = 0
    inputs = folder / "model_inputs.txt"
    inputs.write_text("".join(f"{level * full_scale:.9g}\n" for level in LEVELS))
    model_codes = run_model(folder, compile_model(folder), parameters, [f"+dc_file={inputs}"], "model", vcm, vref)
    if model_codes.size != CONVERSIONS:
        raise BenchError(f"the model gave {model_codes.size} codes, expected {CONVERSIONS}")
    difference = int(np.max(np.abs(model_codes - np.asarray(codes))))

    figures = {
        "dc_error_lsb": error,
        "model_code_difference_lsb": difference,
        "analog_power_uw": power * 1e6,
        **{f"power_{block}_uw": blocks[block] * 1e6 for block in BLOCKS},
        "trim_plate_difference_lsb": plate,
        "trim_common_mode_mv": abs(common_mode) * 1e3,
        "trim_common_mode_signed_mv": common_mode * 1e3,
        "top_plate_excursion_v": rail_excursion(lowest, highest, 0.0, vdd),
        "top_plate_lowest_v": lowest,
        "top_plate_highest_v": highest,
        "tracking_starts": starts.size,
        "driver_delay_ns": delay * 1e9,
        "trim_code": trim_code,
        "model_trim_code": model_trim_code(folder),
        "trim_bench_code": extra["transistor_trim_code"],
        "trim_bench_residual_mv": extra["transistor_trim_residual_mv"],
        "pretrim_offset_mv": extra["pretrim_offset_mv"],
        "model_offset_mv": parameters["offset_mv"],
        "model_trimmed_offset_mv": parameters["trimmed_offset_mv"],
        "trim_step_mv": parameters["trim_step_mv"],
        "sampler_gain": parameters["sampler_gain"],
        "sampler_delay_ns": parameters["sampler_delay_ns"],
        "sampler_offset_mv": parameters["sampler_offset_mv"],
        "sampler_c2": parameters["sampler_c2"],
        "sampler_c3": parameters["sampler_c3"],
        "top_plate_gain": gains["vcm"],
        "top_plate_gain_high": gains["high"],
        "top_plate_gain_low": gains["low"],
        "full_scale_mv": full_scale * 1e3,
        "top_plate_extra_ff": top_plate_extra() * 1e15,
        "reset_hold_us": RESET_HOLD * 1e6,
        "conversion_run_s": conversion_seconds,
        **pd_figures,
    }
    for index, (level, code) in enumerate(zip(LEVELS, codes)):
        figures[f"input_mv_{index}"] = level * full_scale * 1e3
        figures[f"code_{index}"] = code
        figures[f"model_code_{index}"] = model_codes[index]
    print_figures(figures)


if __name__ == "__main__":
    guarded("adc", main)
