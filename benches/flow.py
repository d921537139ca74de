"""Flow bench: timing, routing, size and power of the routed controller in build/flow."""

import hashlib
import os
import pathlib
import re
import subprocess

from benches.runner import ROOT, BenchError, run_folder
from measure.waveform import guarded, print_figures

FLOW = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
STAMP = FLOW / "sources.sha256"
SOURCES = ["rtl/sar_ctrl.sv", "flow/config.mk", "flow/constraint.sdc", "flow/post_cts.tcl", "flow/flow.sh"]
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_SCRIPT = ROOT / "benches" / "flow_timing.tcl"
SECTIONS = ["check_setup", "worst slack", "output ports", "output delays", "antennas", "size", "clock pin", "end"]

# SWITCHING ACTIVITY
# The controller bench's converting case on the routed netlist with the kit's cell models.
# The models' flops switch 1 ps after the clock (UNIT_DELAY), so the bench, which reads the
# lines 10 ps after each edge, sees them settled; the logic has no delay, so the VCD holds
# one transition a net a cycle at most and no glitches.
ACTIVITY_CASE = ROOT / "tests" / "cases" / "controller" / "activity.txt"
ACTIVITY_SOURCES = ["tests/tb_controller.sv", "model/flensar_adc_model.sv", "model/flensar_comparator_model.sv"]
CELL_MODELS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]
VCD_SCOPE = "tb_controller/model/controller"
TYPICAL_LIB = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
POWER_SCRIPT = ROOT / "benches" / "flow_power.tcl"
POWER_SECTIONS = ["annotation", "power", "end"]
# The VCD holds every cell pin of the controller, so all of them are annotated from it;
# a lower share means a scope or a netlist that the VCD does not match.
LEAST_ANNOTATED_SHARE = 0.99


# ROUTED RESULT

def check_stamp(stamp=STAMP, root=ROOT):
    """Refuse a routed result made from sources other than the ones in the tree."""
    if not stamp.is_file():
        raise BenchError(f"no finished flow run in {stamp.parent} ({stamp.name} is missing); run make flow")
    recorded = {}
    for line in stamp.read_text().splitlines():
        digest, _, name = line.partition("  ")
        recorded[name.strip()] = digest.strip()
    if sorted(recorded) != sorted(SOURCES):
        raise BenchError(f"{stamp} names {sorted(recorded)}, not {sorted(SOURCES)}; run make flow")
    for name in SOURCES:
        digest = hashlib.sha256((root / name).read_bytes()).hexdigest()
        if recorded[name] != digest:
            raise BenchError(f"build/flow was made from another {name}; run make flow")


def flow_settings(*names):
    """Values of the flow's own variables, as ORFS reads them from flow/config.mk."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    done = subprocess.run(["make", "-s", "--no-print-directory", "-C", home, f"DESIGN_CONFIG={CONFIG}",
                           f"WORK_HOME={FLOW}", *[f"print-{name}" for name in names]],
                          capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\w+): (.*)$", done.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if done.returncode != 0 or missing:
        raise BenchError(f"ORFS gave no value for {missing or names}: {done.stderr.strip()[-300:]}")
    return {name: values[name].strip() for name in names}


def routed_files():
    check_stamp()
    settings = flow_settings("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    files = {
        "odb": os.path.join(settings["RESULTS_DIR"], "6_final.odb"),
        "netlist": os.path.join(settings["RESULTS_DIR"], "6_final.v"),
        "spef": os.path.join(settings["RESULTS_DIR"], "6_final.spef"),
        "route_log": os.path.join(settings["LOG_DIR"], "5_2_route.log"),
        "drc_report": os.path.join(settings["REPORTS_DIR"], "5_route_drc.rpt"),
        "slow_lib": settings["SLOW_LIB_FILES"],
        "fast_lib": settings["FAST_LIB_FILES"],
    }
    for path in files.values():
        if not os.path.isfile(path):
            raise BenchError(f"{path} is missing; run make flow")
    return files


def run_timing(folder, files):
    """One OpenROAD session on the routed layout with both corners loaded; returns its report."""
    environment = dict(os.environ, FLOW_ODB=files["odb"], FLOW_SPEF=files["spef"],
                       FLOW_SLOW_LIB=files["slow_lib"], FLOW_FAST_LIB=files["fast_lib"],
                       FLOW_SDC=str(SDC))
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(TIMING_SCRIPT)], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "flow_timing.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"openroad exited with {done.returncode}; see {folder / 'flow_timing.log'}")
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise BenchError(f"openroad reported an error; see {folder / 'flow_timing.log'}")
    return text


# REPORT PARSING

def sections(text, expected=SECTIONS):
    """Split the session's report at its '== name' lines; every section must be there."""
    found, name = {}, None
    for line in text.splitlines():
        marker = re.match(r"^== (.+)$", line)
        if marker:
            name = marker.group(1).strip()
            found[name] = []
        elif name is not None:
            found[name].append(line)
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"the timing report has no section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in found.items()}


def worst_slack(text, side):
    found = re.findall(rf"^worst slack {side} (-?\d+\.\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return float(found[0])


def output_delays(ports_text, delays_text):
    """Clock-pin-to-port arrival of every output port, from report_checks -format end."""
    ports = re.findall(r"^output (\S+)$", ports_text, re.M)
    if not ports:
        raise BenchError("the timing report lists no output ports")
    arrivals = {}
    for name, _, arrival, _ in re.findall(r"^(\S+) \(output\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)",
                                          delays_text, re.M):
        arrivals[name] = float(arrival)
    missing = [port for port in ports if port not in arrivals]
    if missing:
        raise BenchError(f"no output delay for {', '.join(missing)}")
    return {port: arrivals[port] for port in ports}


def antenna_violations(text):
    found = re.findall(r"Found (\d+) net violations", text)
    if len(found) != 1:
        raise BenchError(f"expected one antenna net count, found {len(found)}")
    return int(found[0])


def route_violations(log_text, report_text):
    """Violations left by the last detailed-route pass; its log and its DRC report must agree."""
    found = re.findall(r"Number of violations = (\d+)", log_text)
    if not found:
        raise BenchError("the route log holds no violation count")
    count = int(found[-1])
    listed = len(re.findall(r"^violation type:", report_text, re.M))
    if listed != count:
        raise BenchError(f"the route log counts {count} violations, its DRC report lists {listed}")
    return count


def size(text):
    area = re.findall(r"^core_area_um2 (\d+(?:\.\d+)?)$", text, re.M)
    cells = re.findall(r"^cell_count (\d+)$", text, re.M)
    if len(area) != 1 or len(cells) != 1:
        raise BenchError("the timing report gives no single core area and cell count")
    return int(cells[0]), float(area[0])


def clock_pin_slew(text, sdc_text):
    """Slew of the clock pin's driver into the routed load; the SDC's transition must cover it."""
    found = re.findall(r"^clock_pin_slew_ns (\d+\.\d+)$", text, re.M)
    assumed = re.findall(r"^set_input_transition -max (\d+(?:\.\d+)?) \[get_ports clk\]", sdc_text, re.M)
    if len(found) != 1 or len(assumed) != 1:
        raise BenchError("no single clock pin slew in the report or maximum clk transition in the SDC")
    slew = float(found[0])
    if slew > float(assumed[0]):
        raise BenchError(f"clk's driver gives {slew:.3f} ns into the routed load, more than the SDC's {assumed[0]} ns")
    return slew


def check_constrained(text):
    if text.strip():
        raise BenchError(f"check_setup reports: {text.strip()[:400]}")


def annotation_share(text):
    """Share of the pins whose activity came from the VCD, from report_activity_annotation."""
    annotated = re.findall(r"^Annotated (\d+) pin activities\.$", text, re.M)
    counts = {}
    for source, count in re.findall(r"^(\w+)\s+(\d+)$", text, re.M):
        if source in counts:
            raise BenchError(f"the annotation report counts '{source}' twice")
        counts[source] = int(count)
    if len(annotated) != 1 or "vcd" not in counts:
        raise BenchError("the annotation report gives no count of pins annotated from the VCD")
    if int(annotated[0]) != counts["vcd"]:
        raise BenchError(f"read_vcd annotated {annotated[0]} pins, the report counts {counts['vcd']} from the VCD")
    total = sum(counts.values())
    return counts["vcd"] / total, counts["vcd"], total


def check_annotated(share, annotated, total, least=LEAST_ANNOTATED_SHARE):
    if share < least:
        raise BenchError(f"only {annotated} of {total} pins ({100 * share:.1f}%) have their activity from the VCD, "
                         f"under {100 * least:.0f}%")


def power_totals(text):
    """Internal, switching, leakage and total power in watts, from report_power's Total row."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M) or "(Watts)" not in text:
        raise BenchError("the power report has no table in watts")
    number = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
    found = re.findall(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+100\.0%$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one Total row in the power report, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) or total <= 0:
        raise BenchError(f"the power report's parts do not add up to its total {total:g} W")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def routed_activity(folder, netlist, case=ACTIVITY_CASE):
    """Run the converting case on the routed netlist and dump the controller's VCD in the run folder."""
    models = pathlib.Path(os.path.expandvars(CELL_MODELS))
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in [*cells, pathlib.Path(netlist), case]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    binary = folder / "tb_controller_routed"
    done = subprocess.run(["iverilog", "-g2012", *CELL_DEFINES, "-o", str(binary), "-s", "tb_controller",
                           *[str(ROOT / name) for name in ACTIVITY_SOURCES], str(netlist), *map(str, cells)],
                          capture_output=True, text=True, timeout=300)
    (folder / "tb_controller_routed.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog failed on the routed netlist; see {folder / 'tb_controller_routed.compile.log'}")
    vcd = folder / "activity.vcd"
    if vcd.exists():
        vcd.unlink()
    done = subprocess.run(["vvp", "-n", str(binary), f"+cases={case}", f"+vcd={vcd}"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "activity.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} on the routed netlist; see {folder / 'activity.log'}")
    return vcd, activity_run(text, vcd)


def activity_run(log_text, vcd):
    """Conversions that the run checked; the routed netlist must pass the case, and the VCD must hold the scope."""
    failures = re.findall(r"^failures = (\d+)$", log_text, re.M)
    monitored = re.findall(r"^monitored_conversions = (\d+)$", log_text, re.M)
    if len(failures) != 1 or len(monitored) != 1:
        raise BenchError("the activity run printed no single failure count and conversion count")
    if int(failures[0]) != 0:
        raise BenchError(f"the routed netlist failed {failures[0]} checks of the activity case")
    if int(monitored[0]) == 0:
        raise BenchError("the activity run checked no conversion")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"the activity run wrote no VCD at {vcd}")
    with open(vcd) as dump:
        header = dump.read(1 << 16)
    if "$scope module controller $end" not in header:
        raise BenchError(f"{vcd} holds no scope of the controller instance")
    return int(monitored[0])


def run_power(folder, files, vcd):
    """One OpenROAD session that reads the VCD onto the routed design; returns its report."""
    environment = dict(os.environ, FLOW_ODB=files["odb"], FLOW_SPEF=files["spef"],
                       FLOW_TYPICAL_LIB=os.path.expandvars(TYPICAL_LIB), FLOW_SDC=str(SDC),
                       FLOW_VCD=str(vcd), FLOW_VCD_SCOPE=VCD_SCOPE)
    if not os.path.isfile(environment["FLOW_TYPICAL_LIB"]):
        raise BenchError(f"{environment['FLOW_TYPICAL_LIB']} is missing")
    done = subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(POWER_SCRIPT)], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (folder / "flow_power.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"openroad exited with {done.returncode}; see {folder / 'flow_power.log'}")
    if re.search(r"^\[ERROR|^Error", text, re.M):
        raise BenchError(f"openroad reported an error; see {folder / 'flow_power.log'}")
    return text


# FIGURES

def measure(folder):
    files = routed_files()
    report = sections(run_timing(folder, files))
    check_constrained(report["check_setup"])
    delays = output_delays(report["output ports"], report["output delays"])
    with open(files["route_log"]) as log, open(files["drc_report"]) as drc:
        drc_count = route_violations(log.read(), drc.read())
    cells, area = size(report["size"])
    slew = clock_pin_slew(report["clock pin"], SDC.read_text())
    return {
        "setup_slack_ns": worst_slack(report["worst slack"], "max"),
        "hold_slack_ns": worst_slack(report["worst slack"], "min"),
        "route_violations": drc_count + antenna_violations(report["antennas"]),
        "worst_output_delay_ns": max(delays.values()),
        "cell_count": cells,
        "core_area_um2": area,
        "clock_pin_slew_ns": slew,
    }


def measure_power(folder):
    """Power of the routed controller at the typical library from a converting run's activity."""
    files = routed_files()
    vcd, conversions = routed_activity(folder, files["netlist"])
    report = sections(run_power(folder, files, vcd), POWER_SECTIONS)
    share, annotated, total = annotation_share(report["annotation"])
    check_annotated(share, annotated, total)
    power = power_totals(report["power"])
    print(f"activity: {ACTIVITY_CASE.relative_to(ROOT)} in tb_controller on the routed netlist "
          f"({conversions} conversions checked), VCD of {VCD_SCOPE}, {annotated} of {total} pins annotated; "
          f"power at {pathlib.Path(TYPICAL_LIB).name} and the SDC's clock")
    return {
        "controller_power_uw": power["total"] * 1e6,
        "controller_internal_uw": power["internal"] * 1e6,
        "controller_switching_uw": power["switching"] * 1e6,
        "controller_leakage_nw": power["leakage"] * 1e9,
        "activity_annotated_pct": 100 * share,
    }


def routed_output_delay_ns(folder):
    """Worst clock-pin-to-output delay of the routed controller at the slow corner, for the adc bench."""
    return measure(folder)["worst_output_delay_ns"]


def main():
    folder = run_folder()
    figures = measure(folder)
    figures.update(measure_power(folder))
    print_figures(figures)


if __name__ == "__main__":
    guarded("flow", main)
