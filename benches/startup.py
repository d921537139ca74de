"""Start-up bench: the controller's trim search on the sampling front end with an input held through reset."""

from benches.adc import GAIN_POINTS, gain_deck, top_plate_gain
from benches.runner import (FIRST_EDGE, ROOT, TRAPEZOIDAL, clock_lines, cosim_instance, cosim_lines, header_lines,
                            link_cosim, reset_line, run_folder, run_ngspice, setting)
from benches.trim import INPUT_UNIT, INPUT_ZERO
from measure.adc import plate_difference
from measure.startup import startup_figures
from measure.trim import NAMES, phase_thresholds
from measure.waveform import CLOCK_PERIOD, MeasureError, crossings, guarded, load_wrdata, print_figures

# The controller's cycle n starts at edge n + 2 of the bench clock. Phase 3
# starts at edge 69 and its one bisection ends with the decision read at edge
# 82. Stopping there keeps its restart at code zero out of the phase.
EDGES = 83
STOP = FIRST_EDGE + (EDGES - 0.5) * CLOCK_PERIOD

SEQUENCER_LINES = ["sample_en", "short_en", "cmp_en", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1",
                   "trim_mag0", "trim_half", "ph1", "ph0"]
CODE_LINES = [f"code{bit}" for bit in range(14, -1, -1)]
SAVED = ["clk", "top_p", "top_n", "cmp", "ph1", "ph0", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1",
         "trim_mag0", "cmp_en"]

# Both CDAC sides in their sampling state: vref halves and the LSB at vref, ground halves at ground.
DAC_SIDE = " ".join(["vref"] * 8 + ["0"] * 8 + ["vref"])


def first_strobe(time, clock, cmp_en, vdd):
    """The falling clock edge that follows the first rise of cmp_en, where the sign search strobes first."""
    enabled = crossings(time, cmp_en, vdd / 2, "rise")
    if enabled.size == 0:
        raise MeasureError("cmp_en never rises")
    falling = crossings(time, clock, vdd / 2, "fall")
    falling = falling[falling > enabled[0]]
    if falling.size == 0:
        raise MeasureError("no falling clock edge after cmp_en rises")
    return falling[0]


def deck(vdd, held, cosim):
    bits = " + ".join(f"{2 ** (14 - index)}*v({name})" for index, name in enumerate(CODE_LINES))
    digital = " ".join(f"{name}_d" for name in SEQUENCER_LINES)
    code_digital = " ".join(f"{name}_d" for name in CODE_LINES)
    saved = " ".join(f"v({name})" for name in SAVED)

    lines = [
        f"* Flensar start-up with {held * 1e3:.1f} mV held through reset",
        *header_lines(),
        f'.include "{ROOT / "spice" / "sar_adc_core.spice"}"',
        TRAPEZOIDAL,
        "",
        "* SUPPLIES",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "vvref vref_src 0 {vref}",
        "rvref vref_src vref 20",
        "",
        "* CLOCK AND RESET",
        *clock_lines(),
        reset_line(),
        "",
        "* INPUT",
        "* The held level gives way to the sequencer's code as the phase lines leave",
        "* phase 0. Code zero is zero input, and it is the code of the whole of phase 0.",
        f"bheld held 0 v = {held:.6g}*(1 - min(1, (v(ph1) + v(ph0))/{{vdd}}))",
        f"bdiff vdiff 0 v = v(held) + {INPUT_UNIT:g}*(({bits})/{{vdd}} - {INPUT_ZERO})",
        "binp vinp_src 0 v = {vcm} + v(vdiff)/2",
        "binn vinn_src 0 v = {vcm} - v(vdiff)/2",
        "rinp vinp_src vinp 50",
        "rinn vinn_src vinn 50",
        "",
        "* FRONT END",
        "* sar_adc_core less its DAC drivers and their buffers. With the DAC lines idle",
        "* they only hold the bottom plates at vref and ground, and their 480",
        "* transistors made this run seven times longer (487 s against 68 s).",
        "* Its analog supply pins (vdd_sw, vdd_cmp, vdd_clk) all take vvdd: no power is read here.",
        "xfront vinp vinn vref clk sample_en cmp_en short_en trim_sign trim_mag3 trim_mag2 trim_mag1",
        "+ trim_mag0 trim_half top_p top_n cmp vdd vdd vdd vddd 0 sar_front_end",
        f"xcdp top_p vref 0 {DAC_SIDE} cdac",
        f"xcdn top_n vref 0 {DAC_SIDE} cdac",
        "",
        "* CONTROLLER AND BISECTION SEQUENCER",
        *cosim_lines(vdd, "sequencer", cosim),
        *cosim_instance("aseq", "sequencer", f"{digital} {code_digital}", mode_inputs=False),
        f"aout [{digital}] [{' '.join(SEQUENCER_LINES)}] bridge_out",
        f"acode [{code_digital}] [{' '.join(CODE_LINES)}] bridge_out",
        "",
        ".control",
        f"save {saved}",
        f"tran 1n {STOP:.6g}",
        f"wrdata startup.dat {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    vdd, vcm, vref = setting("vdd"), setting("vcm"), setting("vref")
    level = setting("start_level")
    folder = run_folder()

    # Full scale needs the gain with the plates at vcm only.
    at_vcm = GAIN_POINTS[:1]
    run_ngspice(folder, gain_deck(vdd, vcm, vref, at_vcm), "gain", minutes=20)
    gain = top_plate_gain(*load_wrdata(folder / "gain.dat", ["top_p", "top_n", "vref"]), at_vcm)["vcm"]
    full_scale = gain * vref

    cosim = link_cosim(folder, "build/cosim/trim_sequencer")
    run_ngspice(folder, deck(vdd, level * full_scale, cosim), "startup", minutes=15)

    # The top plates are the comparator's inputs, so they stand in for inp and inn.
    time, waves = load_wrdata(folder / "startup.dat", NAMES + ["cmp_en"])
    cmp_en = waves.pop("cmp_en")
    found, trim_code = phase_thresholds(time, waves, vdd, EDGES)
    strobe = first_strobe(time, waves["clk"], cmp_en, vdd)
    plates = plate_difference(time, waves["inp"], waves["inn"], strobe, 1e-3)

    print_figures({"trim_code": trim_code, **startup_figures(found), "start_plate_difference_mv": plates,
                   "start_level_mv": level * full_scale * 1e3, "top_plate_gain": gain})


if __name__ == "__main__":
    guarded("startup", main)
