"""Offset drift bench: the controller's trim search at 27 C, then the comparator's threshold with that
code held at -40 C, 85 C and 27 C again, all in one ngspice process so that a mismatch sample keeps
its draw.

With --check the bench runs the trim bench's own deck instead (the controller in Icarus through
d_cosim, its search and three bisections) and then, in the same transient and so on the same
draw, this bench's search and bisections at 27 C, to show that the two find the same code.
"""

import argparse
import re

from benches import trim
from benches.runner import (FIRST_EDGE, TRAPEZOIDAL, BenchError, clock_lines, cosim_lines, header_lines,
                            link_cosim, reset_line, run_folder, run_ngspice, setting)
from measure.drift import (BISECTION_STEPS, INPUT_UNIT, SEARCH_GROUPS, SEARCH_STROBES, SPAN, TEMPERATURES,
                           check_figures, drift_figures, read_records)
from measure.trim import NAMES as TRIM_NAMES, phase_thresholds
from measure.waveform import CLOCK_PERIOD, guarded, load_wrdata, print_figures

# Lines move this long after a rising edge of the bench clock, as the controller's do
# through d_cosim (0.4 ns), its bridge and a kit buffer. The decision of the strobe in the
# cycle that the edge ends is read at the same instant, from the comparator's SR latch.
LAG = 0.5e-9
IDLE_CYCLES = 2              # cmp_en low before the sign vote, as before the controller's search
# The trim lines' sources, and the control variables of the code. sgn and mag are
# ngspice functions, so the variables carry a prefix.
TRIM_LINES = ("sgn", "m3", "m2", "m1", "m0", "hf")
VARIABLES = {name: f"code_{name}" for name in TRIM_LINES}
HELD = [VARIABLES[name] for name in TRIM_LINES[:5]] + ["0"]     # the code found, half step clear
BUFFERS = {"cen": ("cmp_en", "buf_2"), "sgn": ("trim_sign", "buf_1"), "m3": ("trim_mag3", "buf_1"),
           "m2": ("trim_mag2", "buf_1"), "m1": ("trim_mag1", "buf_1"), "m0": ("trim_mag0", "buf_1"),
           "hf": ("trim_half", "buf_1")}
PROBE_CURRENT = 1e-6         # through the diode-connected temperature probe
PHASE_CYCLES = BISECTION_STEPS + 1                   # the flushing strobe and the counted ones
SEARCH_CYCLES = IDLE_CYCLES + SEARCH_GROUPS * (SEARCH_STROBES + 1)
# In --check, the controller's part is the trim bench's run (edges 0 to 82), and this
# bench's part starts at edge 83.
CHECK_START = trim.CYCLES


# CIRCUIT
# With the configuration's reltol of 1e-4 and no XSPICE device (so trtol 7), the pre-trim
# threshold of tt sample 1 at -40 C moved by 0.14 mV when the largest time step went from
# 1 ns to 0.1 ns, and the full code's threshold at 27 C by 0.12 mV when the stops moved from
# exact times to the first point past them. With reltol 1e-5 every threshold of that sample
# was the same at 1 ns and at 0.25 ns, at 2.3 times the run time (180 s against 78 s).
TOLERANCE = ".option reltol=1e-5"


def line_lines(mux):
    """cmp_en and the trim lines: DC sources that the .control code sets, through the kit
    buffers that the trim bench puts between the controller and the comparator. With mux,
    the controller's bridged line q_NAME passes while sel is 1 and the source while it is 0."""
    lines = ["vcen cen_l 0 dc 0", *[f"v{name} {name}_l 0 dc 0" for name in TRIM_LINES]]
    for name, (pin, cell) in BUFFERS.items():
        if mux:
            lines.append(f"bm{name} {name}_m 0 v = v(sel)*v(q_{name}) + (1 - v(sel))*v({name}_l)")
        source = f"{name}_m" if mux else f"{name}_l"
        lines.append(f"xb{name} {source} 0 0 vddd vddd {pin} sky130_fd_sc_hd__{cell}")
    return lines


def front_lines(input_expression):
    return [
        "* supplies; the logic supply feeds only the standard cells",
        "vvdd vdd 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "",
        "* clock through a kit buffer",
        *clock_lines(),
        "* marker: its corners put a time point where each cycle's stop is due",
        f"vmark mark 0 pulse(0 1 {FIRST_EDGE + LAG:.12g} 1n 1n {CLOCK_PERIOD / 2 - 1e-9:.6g} {CLOCK_PERIOD:.6g})",
        "",
        "* differential input through 50 ohm a side, as in the trim bench; vdiff is in volts",
        "vdiff vdiff 0 dc 0",
        f"bdiffin diffin 0 v = {input_expression}",
        "binp inp_src 0 v = {vcm} + v(diffin)/2",
        "binn inn_src 0 v = {vcm} - v(diffin)/2",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "",
        "* clock generator and comparator; sampling and short lines idle",
        "xclkgen clk 0 cmp_en 0 sample strobe short vdd 0 clock_gen",
        "xcmp inp inn strobe trim_sign trim_mag3 trim_mag2 trim_mag1 trim_mag0 trim_half outp outn vdd 0 comparator",
        "xbop outp 0 0 vddd vddd cmp sky130_fd_sc_hd__buf_2",
        "xbon outn 0 0 vddd vddd outn_load sky130_fd_sc_hd__buf_2",
        "",
        "* temperature probe: a diode-connected kit nfet on a constant current, whose",
        "* gate-source voltage falls with temperature, so a temperature that did not",
        "* reach the devices shows",
        f"iprobe vdd probe {PROBE_CURRENT:g}",
        "xmprobe probe probe 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    ]


def drift_circuit():
    return [TRAPEZOIDAL, TOLERANCE, "", *front_lines("v(vdiff)"), "",
            "* cmp_en and the trim lines, set by the .control code", *line_lines(mux=False)]


def check_circuit(vdd, cosim):
    """The trim bench's circuit, with each line and the input chosen by sel between the
    controller's sequencer and this bench's sources."""
    digital = ["cen", "sgn", "m3", "m2", "m1", "m0", "hf", "ph1", "ph0"]
    codes = [f"c{i}_d" for i in range(14, -1, -1)]
    bits = " + ".join(f"{2 ** i}*v(code{i})" for i in range(15))
    sequencer = f"{trim.INPUT_UNIT:g}*(({bits})/{vdd:g} - {trim.INPUT_ZERO})"
    return [
        TRAPEZOIDAL, TOLERANCE, "",
        *front_lines(f"v(sel)*({sequencer}) + (1 - v(sel))*v(vdiff)"),
        "",
        "* reset, and the controller with the trim bench's bisection sequencer through d_cosim",
        reset_line(),
        *cosim_lines(vdd, "sequencer", cosim),
        f"aseq [clk_d rst_d cmp_d] [sample_en_d short_en_d {' '.join(f'{name}_d' for name in digital)} "
        f"{' '.join(codes)}] sequencer",
        f"aout [{' '.join(f'{name}_d' for name in digital)}] "
        f"[{' '.join(f'q_{name}' for name in digital[:7])} ph1 ph0] bridge_out",
        f"acode [{' '.join(codes)}] [{' '.join(f'code{i}' for i in range(14, -1, -1))}] bridge_out",
        "",
        "* sel 1: the controller's lines and input; sel 0: this bench's sources",
        "vsel sel 0 dc 1",
        *line_lines(mux=True),
    ]


# CONTROL
class Control:
    """The .control code of one deck, written out in ngspice's own language.

    ngspice has no procedures, so every cycle is spelled out: the lines for the cycle are
    set, the transient runs to just after the next rising edge, and the decision that the
    comparator's latch holds there is read into d.
    """

    def __init__(self, vdd, saved=("cmp", "probe")):
        self.vdd = vdd
        self.saved = saved
        # The code's variables are made before the first transient, in ngspice's constant
        # plot, so that they stay visible in the plots of the later transients.
        self.lines = [f"let {VARIABLES[name]} = 0" for name in TRIM_LINES] + ["let full_sign = 0"]
        self.cycles = self.total = 0      # cycles of the transient written so far, and its length

    def add(self, *lines):
        self.lines.extend(lines)

    def stop_line(self):
        """Clear the stop that ended the last cycle and set the next one.

        A stop at an exact time (time = t) only fires on a time point within a few units
        of the last place of t, and a run with XSPICE bridges was seen to step past one, so
        the stop fires on the first point past t, which the marker source puts just after
        it. 'delete all' clears the save list too, which the run in progress keeps.
        """
        return ["delete all", f"stop when time > {FIRST_EDGE + self.cycles * CLOCK_PERIOD + LAG:.12g}"]

    def start(self, temperature, cycles, first=0):
        """A new transient at a temperature: cycles after edge first, stopped just after it.
        A transient must run to its end before the next starts, so its last cycle sets no stop."""
        self.finish()
        self.cycles, self.total = first, first + cycles
        end = FIRST_EDGE + self.total * CLOCK_PERIOD + LAG
        self.add("", f"* TRANSIENT AT {temperature} C", f"option temp = {temperature}",
                 *self.stop_line(), f"save {' '.join(f'v({name})' for name in self.saved)}", f"tran 1n {end:.12g}",
                 "let last = length(v(probe)) - 1", "let probe_v = v(probe)[last]",
                 f'echo "probe {temperature} $&probe_v" >> drift.txt')

    def finish(self):
        if self.cycles != self.total:
            raise BenchError(f"a transient of {self.total} cycles was given {self.cycles}")

    def cycle(self):
        self.cycles += 1
        if self.cycles > self.total:
            raise BenchError(f"a transient of {self.total} cycles was given more")
        if self.cycles < self.total:
            self.add(*self.stop_line())
        self.add("resume", "let last = length(v(cmp)) - 1", f"let d = v(cmp)[last] gt {self.vdd / 2:g}")

    def set_line(self, name, expression):
        """Set a line's source to vdd times a 0/1 expression of control variables."""
        self.add(f"let level = ({expression}) * {self.vdd:g}", f"alter v{name} dc = $&level")

    def search(self):
        """The controller's search (rtl/sar_ctrl.sv) at zero input: five strobes a group, a
        majority vote, and one cycle without a strobe while the new code settles.

        Group 0 tests code zero and takes the sign from the vote, then sets magnitude bit 3 and
        the half step. Each later group drops the bit under test if its vote differs from the
        sign and sets the next bit; the last clears the half step.
        """
        self.add("", "* SEARCH AT ZERO INPUT", "alter vdiff dc = 0")
        for name in TRIM_LINES:
            self.set_line(name, VARIABLES[name])
        self.set_line("cen", "0")
        for _ in range(IDLE_CYCLES):
            self.cycle()
        for group in range(SEARCH_GROUPS):
            self.add(f"* group {group}", "let ones = 0")
            self.set_line("cen", "1")
            for strobe in range(SEARCH_STROBES):
                self.cycle()
                self.add("let ones = ones + d", f'echo "search {group} {strobe} $&d" >> drift.txt')
            self.add("let majority = ones ge 3")
            if group == 0:
                self.add(f"let {VARIABLES['sgn']} = majority", f"let {VARIABLES['m3']} = 1",
                         f"let {VARIABLES['hf']} = 1")
            else:
                tested, following = VARIABLES[f"m{4 - group}"], VARIABLES.get(f"m{3 - group}")
                self.add(f"if majority ne {VARIABLES['sgn']}", f"  let {tested} = 0", "end")
                self.add(f"let {VARIABLES['hf']} = 0" if group == SEARCH_GROUPS - 1 else f"let {following} = 1")
            for name in TRIM_LINES:
                self.set_line(name, VARIABLES[name])
            self.set_line("cen", "0")
            self.cycle()
        self.add('echo "code ' + " ".join(f"$&{VARIABLES[name]}" for name in TRIM_LINES) + '" >> drift.txt')

    def bisection(self, run, phase, code):
        """Bisect the input in units of INPUT_UNIT with the trim lines set by code (ngspice
        expressions for TRIM_LINES). As in the trim sequencer, the first strobe of a phase
        flushes the previous setting and is not counted."""
        self.add("", f"* BISECTION {phase}")
        for name, expression in zip(TRIM_LINES, code):
            self.set_line(name, expression)
        self.set_line("cen", "1")
        self.add(f"let low = {-SPAN}", f"let high = {SPAN}", "let middle = 0", "alter vdiff dc = 0")
        self.cycle()
        self.add(f'echo "strobe {run} {phase} 0 $&middle $&d" >> drift.txt')
        for _ in range(BISECTION_STEPS):
            self.add("let middle = floor((low + high) / 2)", f"let input = middle * {INPUT_UNIT:g}",
                     "alter vdiff dc = $&input")
            self.cycle()
            self.add(f'echo "strobe {run} {phase} 1 $&middle $&d" >> drift.txt',
                     "if d", "  let high = middle", "else", "  let low = middle", "end")

    def trim_at_room(self):
        """The search, then the pre-trim threshold, the full code in the direction that the
        pre-trim threshold needs (the trim step) and the threshold with the code found."""
        self.search()
        self.bisection(0, "pretrim", ["0"] * 6)
        self.add("let full_sign = (low + high) lt 0")
        self.bisection(0, "full_code", ["full_sign", "1", "1", "1", "1", "0"])
        self.bisection(0, "trimmed", HELD)


ROOM_CYCLES = SEARCH_CYCLES + 3 * PHASE_CYCLES


def drift_control(vdd):
    """27 C: the trim; then, code held, the threshold before and after trim at each later temperature."""
    control = Control(vdd)
    first, *others = TEMPERATURES
    control.start(first, ROOM_CYCLES)
    control.trim_at_room()
    for run, temperature in enumerate(others, start=1):
        control.start(temperature, 2 * PHASE_CYCLES)
        control.bisection(run, "pretrim", ["0"] * 6)
        control.bisection(run, "trimmed", HELD)
    control.finish()
    return control.lines


def check_control(vdd):
    """The trim bench's run with sel high to edge CHECK_START, then this bench's trim at 27 C."""
    control = Control(vdd, saved=CHECK_SAVED + ["probe"])
    control.start(TEMPERATURES[0], ROOM_CYCLES, first=CHECK_START)
    control.add("alter vsel dc = 0")
    control.trim_at_room()
    control.finish()
    return [*control.lines, f"wrdata trim.dat {' '.join(f'v({name})' for name in CHECK_SAVED)}"]


# The trim bench's saved lines, in measure.trim's order
CHECK_SAVED = ["clk", "inp", "inn", "cmp", "ph1", "ph0", "trim_sign", "trim_mag3", "trim_mag2", "trim_mag1", "trim_mag0"]


def deck(vdd, check=False, cosim=None):
    if check:
        title, circuit, control = "search check", check_circuit(vdd, cosim), check_control(vdd)
    else:
        title, circuit, control = "drift after trim", drift_circuit(), drift_control(vdd)
    lines = [f"* Flensar offset {title}", *header_lines(), "", *circuit, "", ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def analysis_temperatures(log):
    """Temperatures at which ngspice ran its analyses, from its log, in order."""
    return [float(value) for value in TEMPERATURE_LINE.findall(log)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare the search with the controller's")
    args = parser.parse_args()
    vdd = setting("vdd")
    folder = run_folder()
    records = folder / "drift.txt"
    records.unlink(missing_ok=True)
    if not args.check:
        log = run_ngspice(folder, deck(vdd), "drift", minutes=40)
        print_figures(drift_figures(read_records(records), analysis_temperatures(log)))
        return
    cosim = link_cosim(folder, "build/cosim/trim_sequencer")
    log = run_ngspice(folder, deck(vdd, check=True, cosim=cosim), "check", minutes=40)
    time, waves = load_wrdata(folder / "trim.dat", TRIM_NAMES)
    # the trim bench's run ends half a cycle before edge trim.CYCLES
    kept = time <= FIRST_EDGE + (trim.CYCLES - 0.5) * CLOCK_PERIOD
    found, code = phase_thresholds(time[kept], {name: wave[kept] for name, wave in waves.items()}, vdd, trim.CYCLES)
    print_figures(check_figures(read_records(records), analysis_temperatures(log), found, code))


if __name__ == "__main__":
    guarded("offset_drift", main)
