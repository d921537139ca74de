"""I/Q pair bench: both channels convert eight DC inputs after the start-up trim, then channel I
converts them again with channel Q's inputs held at mid-scale."""

import concurrent.futures
import time as clock

import numpy as np

from benches import adc
from benches.flow import routed_output_delay_ns
from benches.parameters import subfolder
from benches.runner import (FIRST_EDGE, LOOSE_CHARGE, ROOT, BenchError, clock_lines, cosim_lines, header_lines,
                            link_cosim, reset_line, run_folder, run_ngspice, setting)
from measure.codes import decode_codes, endpoint_fit, read_word
from measure.iq import code_difference, sampling_skew
from measure.waveform import CLOCK_PERIOD, guarded, load_wrdata, print_figures

CHANNELS = ("i", "q")
LEVELS_I = adc.LEVELS                  # the adc bench's eight inputs, in its order
LEVELS_Q = adc.LEVELS[::-1]            # the same inputs in the reverse order
# No long reset here: the 100 us hold belongs to the adc bench. The release is the
# runner's short one, so cycle n of both controllers starts at clock edge n + 2.
MAXIMUM_STEP = adc.MAXIMUM_STEP
DOUT = [f"dout{bit}" for bit in range(9, -1, -1)]
TRIM = ["trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0"]


def edge(cycle):
    """Rising edge that starts a cycle of both controllers, by the schedule."""
    return FIRST_EDGE + (cycle + adc.SYNCHRONISER_EDGES) * CLOCK_PERIOD


def node(name, channel):
    """A pair-level line of a channel. Channel I's decision is cmp, which the runner's input
    bridge takes in; channel Q's is cmp_q."""
    return "cmp" if (name, channel) == ("cmp", "i") else f"{name}_{channel}"


def channel_inputs(vcm, levels, full_scale):
    """PWL text of vinp and vinn: mid-scale through reset and the trim, then one level a
    conversion, each set three cycles before its sampling phase (as in the adc bench)."""
    if levels is None:
        return f"dc {vcm:.6g}", f"dc {vcm:.6g}"
    events = [(edge(adc.TRIM_CYCLES + adc.CONVERSION_CYCLES * index) - 3 * CLOCK_PERIOD, level * full_scale)
              for index, level in enumerate(levels)]
    inp = adc.steps(vcm, [(time, vcm + level / 2) for time, level in events], 1e-9)
    inn = adc.steps(vcm, [(time, vcm - level / 2) for time, level in events], 1e-9)
    return f"pwl({inp})", f"pwl({inn})"


def saved_nodes():
    nodes = []
    for channel in CHANNELS:
        nodes += [f"v({node('dvalid', channel)})", *[f"v({node(bit, channel)})" for bit in DOUT],
                  *[f"v({node(line, channel)})" for line in TRIM], f"v(xpair.x{channel}.xfront.sample)"]
    return nodes


def saved_names():
    names = []
    for channel in CHANNELS:
        names += [f"dvalid_{channel}", *[f"{bit}_{channel}" for bit in DOUT], *[f"{line}_{channel}" for line in TRIM],
                  f"sample_{channel}"]
    return names


def pair_deck(vdd, vcm, vref, full_scale, cosim, output_delay, levels_q, title):
    """The pair from a short reset through the trim and eight conversions; channel Q converts
    levels_q, or holds mid-scale where levels_q is None."""
    core_lines = {channel: [node(name, channel) for name in adc.CORE_INPUTS] + [node("cmp", channel)]
                  for channel in CHANNELS}
    digital = " ".join(f"{node(name, channel)}_d" for channel in CHANNELS for name in adc.OUTPUTS)
    analog = " ".join(node(name, channel) for channel in CHANNELS for name in adc.OUTPUTS)
    stop = edge(adc.TRIM_CYCLES + adc.CONVERSION_CYCLES * adc.CONVERSIONS) + 1.5 * CLOCK_PERIOD
    saved = " ".join(saved_nodes())

    lines = [
        f"* Flensar I/Q pair: {title}",
        *header_lines(),
        f'.include "{ROOT / "spice" / "sar_adc_core.spice"}"',
        f'.include "{ROOT / "spice" / "sar_adc_iq.spice"}"',
        "",
        "* SUPPLIES",
        *adc.supply_lines(),
        "",
        "* CLOCK",
        *clock_lines(),
        "",
        "* INPUTS",
    ]
    for channel, levels in (("i", LEVELS_I), ("q", levels_q)):
        inp, inn = channel_inputs(vcm, levels, full_scale)
        lines += [f"vinp_{channel} vinp_{channel}_src 0 {inp}", f"vinn_{channel} vinn_{channel}_src 0 {inn}",
                  f"rinp_{channel} vinp_{channel}_src vinp_{channel} 50",
                  f"rinn_{channel} vinn_{channel}_src vinn_{channel} 50"]
    lines += [
        "",
        "* PAIR",
        "xpair vinp_i vinn_i vinp_q vinn_q vref clk " + " ".join(core_lines["i"] + core_lines["q"]),
        f"+ {' '.join(adc.ANALOG_PINS)} vddd 0 sar_adc_iq",
        LOOSE_CHARGE,
        "",
        "* RESET",
        reset_line(),
        "",
        "* CONTROLLERS",
        "* Both sar_ctrl instances run in one d_cosim instance (rtl/sar_ctrl_pair_cosim.sv says why).",
        *cosim_lines(vdd, "controllers", cosim, output_delay),
        "abinq [cmp_q] [cmp_q_d] bridge_in",
        f"actrl [clk_d rst_d cmp_d cmp_q_d] [{digital}] controllers",
        f"about [{digital}] [{analog}] bridge_out",
        "",
        ".control",
        f"save {saved}",
        f"tran 1n {stop:.12g} 0 {MAXIMUM_STEP:.12g}",
        f"wrdata pair.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run_pair(work, deck):
    """One pair deck in its own folder; the data and the wall time in seconds."""
    started = clock.monotonic()
    run_ngspice(work, deck, "pair", minutes=100)
    seconds = clock.monotonic() - started
    time, waves = load_wrdata(work / "pair.dat", saved_names())
    return time, waves, seconds


def channel_codes(time, waves, channel, vdd):
    codes, _ = decode_codes(time, waves[f"dvalid_{channel}"], [waves[f"{bit}_{channel}"] for bit in DOUT], vdd)
    if len(codes) != adc.CONVERSIONS:
        raise BenchError(f"channel {channel.upper()} gave {len(codes)} codes, expected {adc.CONVERSIONS}")
    return codes


def trim_code(time, waves, channel, stop, vdd):
    return read_word(time, [waves[f"{line}_{channel}"] for line in TRIM], [stop], vdd, TRIM)[0]


def main():
    vdd, vcm, vref = setting("vdd"), setting("vcm"), setting("vref")
    folder = run_folder()
    output_delay = routed_output_delay_ns(folder) * 1e-9

    # Full scale as in the adc bench, from the top-plate gain of one channel at vcm.
    at_vcm = adc.GAIN_POINTS[:1]
    run_ngspice(folder, adc.gain_deck(vdd, vcm, vref, at_vcm), "gain", minutes=20)
    gain = adc.top_plate_gain(*load_wrdata(folder / "gain.dat", ["top_p", "top_n", "vref"]), at_vcm)["vcm"]
    full_scale = gain * vref

    # The two runs go side by side, each in its own folder with its own link to the controllers.
    decks = {}
    for name, levels_q, title in (("both", LEVELS_Q, "both channels convert, Q in the reverse order of I"),
                                  ("q_mid", None, "channel I converts, channel Q's inputs held at mid-scale")):
        work = subfolder(folder, name)
        cosim = link_cosim(work, "build/cosim/sar_ctrl_pair_cosim")
        deck, stop = pair_deck(vdd, vcm, vref, full_scale, cosim, output_delay, levels_q, title)
        decks[name] = (work, deck)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        running = {name: pool.submit(run_pair, work, deck) for name, (work, deck) in decks.items()}
        runs = {name: future.result() for name, future in running.items()}

    time, waves, both_seconds = runs["both"]
    codes = {channel: channel_codes(time, waves, channel, vdd) for channel in CHANNELS}
    errors = {channel: endpoint_fit(np.asarray(levels) * full_scale, codes[channel])[0]
              for channel, levels in (("i", LEVELS_I), ("q", LEVELS_Q))}
    skew = sampling_skew(time, waves["sample_i"], waves["sample_q"], vdd)
    trims = {channel: trim_code(time, waves, channel, stop, vdd) for channel in CHANNELS}

    idle_time, idle_waves, idle_seconds = runs["q_mid"]
    idle_codes = channel_codes(idle_time, idle_waves, "i", vdd)
    idle_skew = sampling_skew(idle_time, idle_waves["sample_i"], idle_waves["sample_q"], vdd)

    figures = {
        "dc_error_lsb": max(errors.values()),
        "dc_error_i_lsb": errors["i"],
        "dc_error_q_lsb": errors["q"],
        "crosstalk_lsb": code_difference(codes["i"], idle_codes),
        "sampling_skew_ps": float(np.max(np.abs(np.concatenate((skew, idle_skew))))) * 1e12,
        "sampling_skew_both_ps": float(np.max(np.abs(skew))) * 1e12,
        "sampling_skew_q_mid_ps": float(np.max(np.abs(idle_skew))) * 1e12,
        "holds": skew.size,
        "trim_code_i": trims["i"],
        "trim_code_q": trims["q"],
        "trim_code_i_q_mid": trim_code(idle_time, idle_waves, "i", stop, vdd),
        "full_scale_mv": full_scale * 1e3,
        "both_run_s": both_seconds,
        "q_mid_run_s": idle_seconds,
    }
    for index in range(adc.CONVERSIONS):
        figures[f"input_i_mv_{index}"] = LEVELS_I[index] * full_scale * 1e3
        figures[f"code_i_{index}"] = codes["i"][index]
        figures[f"code_q_{index}"] = codes["q"][index]
        figures[f"code_i_q_mid_{index}"] = idle_codes[index]
    print_figures(figures)


if __name__ == "__main__":
    guarded("iq", main)
