"""Shared parts of the command benches: environment, deck and ngspice run."""

import os
import pathlib
import re
import subprocess

from measure.waveform import CLOCK_PERIOD, MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIRST_EDGE = 5e-9             # first rising edge of the bench clock, before reset is released
RESET_RELEASE = 12e-9


class BenchError(MeasureError):
    pass


def setting(name, cast=float):
    """A SIGNOFF_* variable; a bench never runs on a guessed value."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name.upper()} is not set; run this bench through signoff")
    return cast(value)


def run_folder():
    folder = pathlib.Path(setting("dir", str))
    if not folder.is_dir():
        raise BenchError(f"run folder {folder} does not exist")
    return folder


def link_cosim(folder, built):
    """Link a compiled controller into the run folder under a lower-case name.

    ngspice lowers the case of a path in sim_args, so an absolute path into the
    project may not resolve. The link is relative to the folder ngspice runs in.
    """
    source = ROOT / built
    if not source.is_file():
        raise BenchError(f"{built} is missing; run make cosim")
    name = re.sub(r"[^a-z0-9_]", "_", source.name.lower())
    target = folder / name
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(source)
    return name


def header_lines(header=None):
    """The corner's header (or the one given) and the cells under test, read from the files
    signoff wrote."""
    header = pathlib.Path(header or setting("header", str))
    netlist = pathlib.Path(setting("netlist", str))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    cells = os.path.expandvars(STANDARD_CELLS)
    if not pathlib.Path(cells).is_file():
        raise BenchError(f"standard cells not found at {cells}")
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"']


def clock_lines(delay=0.0):
    """The bench clock through a kit buffer, from the analog supply's logic twin vddd. A delay
    holds the clock low that much longer before its first edge.

    Times are written to 12 digits, because after a long delay 6 digits would round an
    edge to the nearest 0.1 ns and merge a PWL ramp into a step.
    """
    period = CLOCK_PERIOD
    first = FIRST_EDGE + delay
    return [
        f"vclk clk_src 0 pulse(0 {{vdd}} {first - 50e-12:.12g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "xbclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4",
    ]


def reset_line(delay=0.0):
    """rst_src, released between two clock edges; a delay holds it low that much longer."""
    release = RESET_RELEASE + delay
    return f"vrst rst_src 0 pwl(0 0 {release:.12g} 0 {release + 0.1e-9:.12g} {{vdd}})"


def cosim_lines(vdd, model, compiled, delay=0.4e-9):
    """Bridges and the d_cosim model of a compiled controller, with clk, rst_src and cmp bridged in."""
    return [
        "* The bridges switch at half of this corner's vdd with no unknown band, which",
        "* Icarus would see as x and so as a second rising clock edge. They add 10 ps; the",
        f"* controller's outputs move {delay * 1e9:.3g} ns after its clock edge.",
        f".model bridge_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=10p fall_delay=10p",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd:.4g} t_rise=100p t_fall=100p",
        f'.model {model} d_cosim simulation="ivlng" sim_args=["{compiled}"] delay={delay * 1e12:.0f}p',
        "abin [clk rst_src cmp] [clk_d rst_d cmp_d] bridge_in",
    ]


# The controller's mode inputs, in the order of sar_ctrl_cosim's in_vec after clk, rst_n and cmp.
MODE_INPUTS = ("pd", "trim_req", "trim_load", "trim_in4", "trim_in3", "trim_in2", "trim_in1", "trim_in0")


def cosim_instance(name, model, outputs, modes=None, mode_inputs=True):
    """Lines of a d_cosim instance of a compiled controller, fed clk_d, rst_d and cmp_d from cosim_lines.

    modes maps a mode input of MODE_INPUTS to the analog node that drives it, through the
    same bridge as clk; every mode input left out is tied low (the bridge reads ground).
    outputs is the instance's digital output nodes, MSB first, as one string. A shell with
    no mode inputs, such as the trim bench's sequencer, takes mode_inputs=False.
    """
    modes = modes or {}
    if not mode_inputs:
        if modes:
            raise BenchError(f"{name} has no mode inputs to drive")
        return [f"{name} [clk_d rst_d cmp_d] [{outputs}] {model}"]
    unknown = sorted(set(modes) - set(MODE_INPUTS))
    if unknown:
        raise BenchError(f"{', '.join(unknown)} is not a mode input of the controller")
    analog = " ".join(modes.get(mode, "0") for mode in MODE_INPUTS)
    digital = " ".join(f"{name}_{mode}_d" for mode in MODE_INPUTS)
    return [
        f"{name}_modes [{analog}] [{digital}] bridge_in",
        f"{name} [clk_d rst_d cmp_d {digital}] [{outputs}] {model}",
    ]


# Trapezoidal integration takes a long clocked run a third faster than gear and
# moves no comparator threshold by more than 1 uV. A looser charge tolerance
# takes the whole-circuit run four times faster with the same codes, driver
# delay and power within 0.1%, but it moves thresholds by up to 0.2 mV and makes
# decisions near a threshold inconsistent, so the trim runs keep the default.
TRAPEZOIDAL = ".option method=trap"
LOOSE_CHARGE = ".option method=trap chgtol=1e-13"


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"mismatched xspice|cannot open|unable to open|undefined parameter|"
                   r"too (few|many) parameters|no such vector|failed to", re.I | re.M)


def run_ngspice(folder, deck_text, name="bench", minutes=60):
    """Run one deck in batch mode; any error line or a missing data file fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"ngspice ran past {minutes} minutes on {deck}") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    found = ERROR.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0]
        raise BenchError(f"ngspice reported '{line.strip()}'; see {log}")
    return text
