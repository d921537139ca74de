"""Start-up trim bench: the controller's search on the comparator, then its offset before and after trim."""

import os

from benches.runner import (FIRST_EDGE, TRAPEZOIDAL, clock_lines, cosim_lines, header_lines, link_cosim, reset_line,
                            run_folder, run_ngspice, setting)
from measure.trim import NAMES, PHASES, RANGE_PHASES, phase_thresholds, trim_figures
from measure.waveform import CLOCK_PERIOD, guarded, load_wrdata, print_figures

INPUT_UNIT = 10e-6          # volts per step of the sequencer's input code
INPUT_ZERO = 16384
# Edge 0 is the bench clock's first rising edge, which comes before the release,
# and the controller's cycle n starts at edge n + 2. Phase 3 starts at edge 69 and
# its bisection ends with the decision read at edge 82. The run stops before edge
# 83, so the sequencer's restart at code zero never joins phase 3, where a
# residual near zero would meet it twice.
CYCLES = 83

# At tt and fast_hot only trim_range runs, because the residual rows
# (residual_offset, its stretch row and trim_residual_bound) are held at
# slow_cold, so there the bench skips the controller's search and the trimmed
# bisection. That sequencer holds its first bisection from reset, so phase 3
# starts at edge 26 and phase 2's last decision is read there. Every other
# corner, the crossings' among them, runs the whole search.
RANGE_ONLY_CORNERS = ("tt", "fast_hot")
RANGE_CYCLES = 27


def deck(vdd, cosim, cycles):
    period = CLOCK_PERIOD
    bits = " + ".join(f"{2 ** i}*v(code{i})" for i in range(15))
    code_nodes = " ".join(f"code{i}" for i in range(14, -1, -1))
    lines = ["* Flensar trim bench", *header_lines(), ""]
    lines += [
        TRAPEZOIDAL,
        "",
        "* supplies; the logic supply feeds only the standard cells",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "",
        "* clock through a kit buffer, reset released between edges",
        *clock_lines(),
        reset_line(),
        "",
        "* controller and bisection sequencer through d_cosim",
        *cosim_lines(vdd, "sequencer", cosim),
        f"aseq [clk_d rst_d cmp_d] [sample_en_d short_en_d cmp_en_d sign_d mag3_d mag2_d mag1_d mag0_d half_d ph1_d ph0_d {' '.join(f'c{i}_d' for i in range(14, -1, -1))}] sequencer",
        "aout [cmp_en_d sign_d mag3_d mag2_d mag1_d mag0_d half_d ph1_d ph0_d] "
        "[cmp_en_l sign_l mag3_l mag2_l mag1_l mag0_l half_l ph1 ph0] bridge_out",
        f"acode [{' '.join(f'c{i}_d' for i in range(14, -1, -1))}] [{code_nodes}] bridge_out",
        "",
        "* logic buffers into the analog blocks",
        "xbcen cmp_en_l 0 0 vddd vddd cmp_en sky130_fd_sc_hd__buf_2",
        "xbsgn sign_l 0 0 vddd vddd trim_sign sky130_fd_sc_hd__buf_1",
        "xbm3 mag3_l 0 0 vddd vddd trim_mag3 sky130_fd_sc_hd__buf_1",
        "xbm2 mag2_l 0 0 vddd vddd trim_mag2 sky130_fd_sc_hd__buf_1",
        "xbm1 mag1_l 0 0 vddd vddd trim_mag1 sky130_fd_sc_hd__buf_1",
        "xbm0 mag0_l 0 0 vddd vddd trim_mag0 sky130_fd_sc_hd__buf_1",
        "xbhf half_l 0 0 vddd vddd trim_half sky130_fd_sc_hd__buf_1",
        "",
        "* differential input from the sequencer's code, through 50 ohm a side;",
        "* code zero puts both inputs on vcm, which is the shorted input of the search",
        f"bdiff vdiff 0 v = {INPUT_UNIT:g}*(({bits})/{{vdd}} - {INPUT_ZERO})",
        "binp inp_src 0 v = {vcm} + v(vdiff)/2",
        "binn inn_src 0 v = {vcm} - v(vdiff)/2",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "",
        "* clock generator and comparator; sampling and short lines idle",
        "xclkgen clk 0 cmp_en 0 sample strobe short vdd 0 clock_gen",
        "xcmp inp inn strobe trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half outp outn vdd 0 comparator",
        "xbop outp 0 0 vddd vddd cmp sky130_fd_sc_hd__buf_2",
        "xbon outn 0 0 vddd vddd outn_load sky130_fd_sc_hd__buf_2",
        "",
        ".control",
        "save v(clk) v(inp) v(inn) v(cmp) v(ph1) v(ph0) v(trim_sign) v(trim_mag3) v(trim_mag2) v(trim_mag1) v(trim_mag0)",
        f"tran 1n {FIRST_EDGE + (cycles - 0.5) * period:.6g}",
        "wrdata trim.dat v(clk) v(inp) v(inn) v(cmp) v(ph1) v(ph0) v(trim_sign) v(trim_mag3) v(trim_mag2) v(trim_mag1) v(trim_mag0)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    vdd = setting("vdd")
    limit, stretch = setting("residual_limit_mv"), setting("stretch_limit_mv")
    folder = run_folder()
    if os.environ.get("SIGNOFF_CORNER") in RANGE_ONLY_CORNERS:
        sequencer, cycles, phases = "build/cosim/trim_range_sequencer", RANGE_CYCLES, RANGE_PHASES
    else:
        sequencer, cycles, phases = "build/cosim/trim_sequencer", CYCLES, PHASES
    cosim = link_cosim(folder, sequencer)
    run_ngspice(folder, deck(vdd, cosim, cycles), "trim", minutes=20)
    time, waves = load_wrdata(folder / "trim.dat", NAMES)
    found, trim_code = phase_thresholds(time, waves, vdd, cycles, phases)

    figures = trim_figures(found, limit, stretch, phases=phases)
    if phases == PHASES:
        figures["trim_code"] = trim_code
    print_figures(figures)


if __name__ == "__main__":
    guarded("trim", main)
