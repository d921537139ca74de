"""Whole-circuit bench: top-plate gain, start-up trim and eight DC conversions on the transistors."""

import numpy as np

from benches.runner import (CLOCK_PERIOD, ROOT, BenchError, header_lines, link_cosim, main_guard,
                            read_columns, report, run_folder, run_ngspice, setting)
from measure.adc import plate_difference
from measure.codes import decode_codes, endpoint_fit
from measure.power import average_power
from measure.waveform import MeasureError, crossings, sample

FIRST_EDGE = 5e-9             # first rising edge of the bench clock, before reset is released
RESET_RELEASE = 12e-9
TRIM_CYCLES = 40
CONVERSION_CYCLES = 12
CONVERSIONS = 8
FIRST_TRIM_STROBE = 5         # cycle of the first sign strobe
START_LEVEL = 0.9             # share of full scale held through reset and the trim
LEVELS = np.linspace(-0.9, 0.9, CONVERSIONS)
NOMINAL_LSB = 2.4 / 1024

GAIN_WINDOW = 100e-9          # one top-plate step a window
GAIN_POINTS = (("vcm", 0.0, "hi"), ("high", 1.2, "hi"), ("low", -1.2, "lo"))

OUTPUTS = (["sample_en", "cmp_en", "short_en"] + [f"dac_hi{bit}" for bit in range(8, -1, -1)]
           + [f"dac_lo{bit}" for bit in range(8, -1, -1)]
           + ["trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0", "trim_half"]
           + [f"dout{bit}" for bit in range(9, -1, -1)] + ["dvalid", "ready"])
CORE_INPUTS = OUTPUTS[:27]
DRIVER_NODES = ["xcore.xdp.a8", "xcore.xdp.b8", "xcore.xdn.a8", "xcore.xdn.b8"]


def edge(cycle):
    """Rising edge that starts a cycle of the controller, counted from reset."""
    return FIRST_EDGE + cycle * CLOCK_PERIOD


def common_lines(vdd, vcm, vref, title):
    period = CLOCK_PERIOD
    core_pins = " ".join(CORE_INPUTS)
    return [
        f"* Flensar whole circuit: {title}",
        *header_lines(),
        f'.include "{ROOT / "spice" / "sar_adc_core.spice"}"',
        "",
        "* SUPPLIES",
        "* vvdd and vvref feed the analog blocks alone; the standard cells run from vvddd.",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 20",
        "",
        "* CLOCK",
        f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4",
        "",
        "* INPUTS",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        "",
        "* CORE",
        f"xcore vinp vinn vref clk {core_pins} cmp vdd vddd 0 sar_adc_core",
    ]


def gain_deck(vdd, vcm, vref):
    """Comparator in reset, sample then step bit 8 once at each plate level."""
    lines = common_lines(vdd, vcm, vref, "top-plate gain from bit 8")
    window = GAIN_WINDOW
    points = {"sample_en": [], "hi": [], "lo": [], "inp": [], "inn": []}
    for index, (_, difference, _) in enumerate(GAIN_POINTS):
        start = index * window
        points["inp"] += [(start + 1e-9, vcm + difference / 2)]
        points["inn"] += [(start + 1e-9, vcm - difference / 2)]
        points["sample_en"] += [(start + 2e-9, 1), (start + 40e-9, 0)]
    for index, (_, _, side) in enumerate(GAIN_POINTS):
        start = index * window
        points[side] += [(start + 55e-9, 1), (start + 90e-9, 0)]
    points["hi"] += [(0, 0)]
    points["lo"] += [(0, 0)]

    def pwl(name, events, scale):
        events = sorted(events)
        text = ["0 0" if name not in ("inp", "inn") else f"0 {vcm:.6g}"]
        level = 0 if name not in ("inp", "inn") else vcm
        for time, value in events:
            if time == 0:
                continue
            text.append(f"{time:.6g} {level:.6g} {time + 0.1e-9:.6g} {value * scale:.6g}")
            level = value * scale
        return " ".join(text)

    lines += [
        "",
        "* STIMULUS",
        f"vinp vinp_src 0 pwl({pwl('inp', points['inp'], 1)})",
        f"vinn vinn_src 0 pwl({pwl('inn', points['inn'], 1)})",
        f"vsample sample_en 0 pwl({pwl('sample_en', points['sample_en'], vdd)})",
        f"vhi8 dac_hi8 0 pwl({pwl('hi', points['hi'], vdd)})",
        f"vlo8 dac_lo8 0 pwl({pwl('lo', points['lo'], vdd)})",
        "vidle idle 0 0",
    ]
    for name in CORE_INPUTS:
        if name not in ("sample_en", "dac_hi8", "dac_lo8"):
            lines.append(f"r_{name} {name} idle 1")
    lines += [
        "",
        ".control",
        "save v(xcore.top_p) v(xcore.top_n) v(vref)",
        f"tran 100p {len(GAIN_POINTS) * window:.6g}",
        "wrdata gain.dat v(xcore.top_p) v(xcore.top_n) v(vref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def top_plate_gain(columns):
    """G = Carray / (Carray + Cp) at each plate level, from the bit-8 step."""
    time = columns["time"]
    difference = columns["top_p"] - columns["top_n"]
    gains = {}
    for index, (name, _, _) in enumerate(GAIN_POINTS):
        start = index * GAIN_WINDOW
        before, after = sample(time, difference, [start + 50e-9, start + 85e-9])
        reference = sample(time, columns["vref"], [start + 85e-9])[0]
        gains[name] = abs(after - before) / (reference / 2)
    return gains


def conversion_deck(vdd, vcm, vref, full_scale, cosim):
    lines = common_lines(vdd, vcm, vref, "start-up trim and eight DC conversions")
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(OUTPUTS)

    # Hold +90% through reset and the trim, then one level a conversion. Each
    # level is set three cycles before its sampling phase, with the switches open.
    events = [(0.0, START_LEVEL * full_scale)]
    for index, level in enumerate(LEVELS):
        events.append((edge(TRIM_CYCLES + CONVERSION_CYCLES * index) - 3 * CLOCK_PERIOD, level * full_scale))
    inp, inn = [f"0 {vcm + events[0][1] / 2:.6g}"], [f"0 {vcm - events[0][1] / 2:.6g}"]
    for (_, before), (time, after) in zip(events, events[1:]):
        inp.append(f"{time:.6g} {vcm + before / 2:.6g} {time + 1e-9:.6g} {vcm + after / 2:.6g}")
        inn.append(f"{time:.6g} {vcm - before / 2:.6g} {time + 1e-9:.6g} {vcm - after / 2:.6g}")

    stop = edge(TRIM_CYCLES + CONVERSION_CYCLES * CONVERSIONS) + 1.5 * CLOCK_PERIOD
    saved = ["v(clk)", "v(dvalid)", *[f"v(dout{bit})" for bit in range(9, -1, -1)],
             "v(xcore.top_p)", "v(xcore.top_n)", "v(trim_sign)", "v(trim_mag3)", "v(trim_mag2)",
             "v(trim_mag1)", "v(trim_mag0)", *[f"v({node})" for node in DRIVER_NODES],
             "i(vvdd)", "i(vvref)", "v(vref_src)"]
    lines += [
        "",
        "* STIMULUS",
        f"vinp vinp_src 0 pwl({' '.join(inp)})",
        f"vinn vinn_src 0 pwl({' '.join(inn)})",
        f"vrst rst_src 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 0.1e-9:.6g} {{vdd}})",
        "",
        "* CONTROLLER",
        "* The bridges switch at half of this corner's vdd with no unknown band, which",
        "* Icarus would see as x and so as a second rising clock edge. They add 10 ps; the",
        "* controller's 0.4 ns stands for a kit flop's clock-to-output.",
        f".model bridge_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=10p fall_delay=10p",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:.4g} t_rise=100p t_fall=100p",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{cosim}"] delay=0.4n',
        "abin [clk rst_src cmp] [clk_d rst_d cmp_d] bridge_in",
        f"actrl [clk_d rst_d cmp_d] [{digital}] controller",
        f"about [{digital}] [{analog}] bridge_out",
        "",
        ".control",
        f"save {' '.join(saved)}",
        f"tran 100p {stop:.6g}",
        f"wrdata conversion.dat {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


CONVERSION_NAMES = (["clk", "dvalid"] + [f"dout{bit}" for bit in range(9, -1, -1)]
                    + ["top_p", "top_n", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0"]
                    + DRIVER_NODES + ["ivdd", "ivref", "vref_src"])


def driver_delay(columns, vref):
    """Worst delay from the clock edge that captures D9 to the 50% point of a bit-8 bottom plate."""
    time, worst = columns["time"], 0.0
    clock = crossings(time, columns["clk"], setting("vdd") / 2, "rise")
    for index in range(CONVERSIONS):
        nominal = edge(TRIM_CYCLES + CONVERSION_CYCLES * index + 3)
        near = clock[np.abs(clock - nominal) < CLOCK_PERIOD / 4]
        if near.size != 1:
            raise BenchError(f"no clock edge near {nominal:.4g} s")
        start = near[0]
        moved = []
        for node in DRIVER_NODES:
            for direction in ("rise", "fall"):
                found = crossings(time, columns[node], vref / 2, direction)
                found = found[(found > start) & (found < start + CLOCK_PERIOD / 2)]
                moved += list(found)
        if len(moved) < 2:
            raise BenchError(f"bit 8 bottom plates did not both move after the edge at {start:.4g} s")
        worst = max(worst, max(moved) - start)
    return worst


def main():
    vdd, vcm, vref = setting("vdd"), setting("vcm"), setting("vref")
    folder = run_folder()

    run_ngspice(folder, gain_deck(vdd, vcm, vref), "gain", minutes=20)
    gains = top_plate_gain(read_columns(folder / "gain.dat", ["top_p", "top_n", "vref"]))
    full_scale = gains["vcm"] * vref

    cosim = link_cosim(folder, "build/cosim/sar_ctrl_cosim")
    deck, stop = conversion_deck(vdd, vcm, vref, full_scale, cosim)
    run_ngspice(folder, deck, "conversion", minutes=50)
    columns = read_columns(folder / "conversion.dat", CONVERSION_NAMES)
    time = columns["time"]

    try:
        codes, _ = decode_codes(time, columns["dvalid"], [columns[f"dout{bit}"] for bit in range(9, -1, -1)], vdd)
        if len(codes) != CONVERSIONS:
            raise BenchError(f"{len(codes)} codes came out, expected {CONVERSIONS}")
        inputs = LEVELS * full_scale
        error, _, _ = endpoint_fit(inputs, codes)

        strobe = edge(FIRST_TRIM_STROBE) + CLOCK_PERIOD / 2
        plate = plate_difference(time, columns["top_p"], columns["top_n"], strobe, NOMINAL_LSB)

        bits = [sample(time, columns[name], [stop])[0] > vdd / 2
                for name in ("trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0")]
        trim_code = int("".join(str(int(bit)) for bit in bits), 2)

        start, end = edge(TRIM_CYCLES), edge(TRIM_CYCLES + CONVERSION_CYCLES * CONVERSIONS)
        power = (average_power(time, columns["ivdd"], np.full_like(time, vdd), start, end)
                 + average_power(time, columns["ivref"], columns["vref_src"], start, end))
        delay = driver_delay(columns, vref)
    except MeasureError as failure:
        raise BenchError(str(failure)) from failure

    figures = {
        "dc_error_lsb": error,
        "analog_power_uw": power * 1e6,
        "trim_plate_difference_lsb": plate,
        "driver_delay_ns": delay * 1e9,
        "trim_code": trim_code,
        "top_plate_gain": gains["vcm"],
        "top_plate_gain_high": gains["high"],
        "top_plate_gain_low": gains["low"],
        "full_scale_mv": full_scale * 1e3,
    }
    for index, (level, code) in enumerate(zip(LEVELS, codes)):
        figures[f"input_mv_{index}"] = level * full_scale * 1e3
        figures[f"code_{index}"] = code
    report(figures)


if __name__ == "__main__":
    main_guard(main)
