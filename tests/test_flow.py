import hashlib

import pytest

from benches import flow
from benches.runner import BenchError

REPORT = """\
OpenROAD 26Q2
== check_setup
== worst slack
worst slack max 0.0412
worst slack min 0.1254
== output ports
output sample_en
output dac_hi[8]
== output delays
max_delay/setup group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
dac_hi[8] (output)                      1.5000    1.4588    0.0412 (MET)
sample_en (output)                      1.5000    1.4011    0.0989 (MET)

== antennas
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
== size
core_area_um2 4876.243
cell_count 412
== clock pin
clock_pin_slew_ns 0.3195
== end
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 93.
    Completing 100% with 1 violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0199]   Number of violations = 0.
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:VSS net:dout[6]
\tbbox = (96.9100, 57.2850) - (97.1600, 57.3100) on Layer met3
"""


def test_report_figures():
    report = flow.sections(REPORT)
    assert flow.worst_slack(report["worst slack"], "max") == pytest.approx(0.0412)
    assert flow.worst_slack(report["worst slack"], "min") == pytest.approx(0.1254)
    delays = flow.output_delays(report["output ports"], report["output delays"])
    assert delays == {"sample_en": pytest.approx(1.4011), "dac_hi[8]": pytest.approx(1.4588)}
    assert flow.antenna_violations(report["antennas"]) == 0
    assert flow.size(report["size"]) == (412, pytest.approx(4876.243))
    flow.check_constrained(report["check_setup"])


SDC = "set_input_transition -max 0.36 [get_ports clk]\nset_input_transition -min 0.10 [get_ports clk]\n"


def test_clock_pin_slew_within_the_sdc():
    assert flow.clock_pin_slew(flow.sections(REPORT)["clock pin"], SDC) == pytest.approx(0.3195)


def test_clock_pin_slew_above_the_sdc_raises():
    with pytest.raises(BenchError, match="more than"):
        flow.clock_pin_slew("clock_pin_slew_ns 0.4100", SDC)


def test_sdc_without_clock_transition_raises():
    with pytest.raises(BenchError):
        flow.clock_pin_slew("clock_pin_slew_ns 0.3195", "set_input_transition -min 0.10 [get_ports clk]\n")


def test_missing_section_raises():
    with pytest.raises(BenchError, match="antennas"):
        flow.sections(REPORT.replace("== antennas\n", ""))


def test_missing_slack_raises():
    with pytest.raises(BenchError):
        flow.worst_slack("worst slack max 0.0412\n", "min")


def test_negative_slack_is_read():
    assert flow.worst_slack("worst slack max -0.7575\n", "max") == pytest.approx(-0.7575)


def test_output_port_without_delay_raises():
    report = flow.sections(REPORT)
    with pytest.raises(BenchError, match="ready"):
        flow.output_delays(report["output ports"] + "\noutput ready", report["output delays"])


def test_no_output_ports_raises():
    with pytest.raises(BenchError):
        flow.output_delays("", flow.sections(REPORT)["output delays"])


def test_unconstrained_endpoints_raise():
    with pytest.raises(BenchError, match="unconstrained"):
        flow.check_constrained("Warning: There are 3 unconstrained endpoints.")


def test_route_violations_take_the_last_pass():
    assert flow.route_violations(ROUTE_LOG, "") == 0
    final = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 1.\n"
    assert flow.route_violations(final, DRC_REPORT) == 1


def test_route_log_and_report_must_agree():
    with pytest.raises(BenchError, match="agree|lists"):
        flow.route_violations(ROUTE_LOG, DRC_REPORT)


def test_route_log_without_count_raises():
    with pytest.raises(BenchError):
        flow.route_violations("[INFO DRT-0180] Post processing.\n", "")


def test_missing_antenna_count_raises():
    with pytest.raises(BenchError):
        flow.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def stamp_tree(root, edited=None):
    lines = []
    for name in flow.SOURCES:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"contents of {name}\n")
        lines.append(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {name}")
    stamp = root / "sources.sha256"
    stamp.write_text("\n".join(lines) + "\n")
    if edited:
        (root / edited).write_text("changed\n")
    return stamp


def test_stamp_of_the_same_sources_passes(tmp_path):
    flow.check_stamp(stamp_tree(tmp_path), tmp_path)


def test_stamp_of_other_sources_is_refused(tmp_path):
    stamp = stamp_tree(tmp_path, edited="flow/constraint.sdc")
    with pytest.raises(BenchError, match="constraint.sdc"):
        flow.check_stamp(stamp, tmp_path)


def test_missing_stamp_is_refused(tmp_path):
    with pytest.raises(BenchError, match="make flow"):
        flow.check_stamp(tmp_path / "sources.sha256", tmp_path)


# POWER FROM SWITCHING ACTIVITY

POWER_REPORT = """\
OpenROAD 26Q2
== annotation
Annotated 1379 pin activities.
vcd          1379
unannotated     0
== power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.269180e-04 6.944724e-06 5.933480e-10 1.338634e-04  48.2%
Combinational        2.195552e-05 4.046741e-05 7.798572e-10 6.242371e-05  22.5%
Clock                4.394655e-05 3.768654e-05 5.411715e-11 8.163315e-05  29.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.928201e-04 8.509865e-05 1.427323e-09 2.779202e-04 100.0%
                            69.4%        30.6%         0.0%
== end
"""


def test_power_report_figures():
    report = flow.sections(POWER_REPORT, flow.POWER_SECTIONS)
    power = flow.power_totals(report["power"])
    assert power["total"] == pytest.approx(2.779202e-4)
    assert power["internal"] == pytest.approx(1.928201e-4)
    assert power["switching"] == pytest.approx(8.509865e-5)
    assert power["leakage"] == pytest.approx(1.427323e-9)


def test_annotation_share_of_a_whole_dump():
    text = "Annotated 1379 pin activities.\nvcd          1379\nunannotated     0\n"
    share, annotated, total = flow.annotation_share(text)
    assert (share, annotated, total) == (1.0, 1379, 1379)
    flow.check_annotated(share, annotated, total)


def test_low_annotation_is_refused():
    text = "Annotated 47 pin activities.\nvcd            47\nunannotated  1332\n"
    share, annotated, total = flow.annotation_share(text)
    assert share == pytest.approx(47 / 1379)
    with pytest.raises(BenchError, match="47 of 1379"):
        flow.check_annotated(share, annotated, total)


def test_no_vcd_annotation_raises():
    with pytest.raises(BenchError, match="VCD"):
        flow.annotation_share("Annotated 0 pin activities.\nunannotated  1379\n")


def test_annotation_counts_must_agree():
    with pytest.raises(BenchError, match="annotated"):
        flow.annotation_share("Annotated 1000 pin activities.\nvcd          1379\nunannotated     0\n")


def test_power_report_without_total_raises():
    report = flow.sections(POWER_REPORT, flow.POWER_SECTIONS)["power"]
    with pytest.raises(BenchError, match="Total"):
        flow.power_totals("\n".join(line for line in report.splitlines() if not line.startswith("Total")))


def test_power_report_without_table_raises():
    with pytest.raises(BenchError, match="watts"):
        flow.power_totals("Total 1.0e-04 1.0e-05 1.0e-09 1.1e-04 100.0%\n")


def test_power_parts_must_add_up():
    report = flow.sections(POWER_REPORT, flow.POWER_SECTIONS)["power"].replace("2.779202e-04", "3.779202e-04")
    with pytest.raises(BenchError, match="add up"):
        flow.power_totals(report)


def test_missing_power_section_raises():
    with pytest.raises(BenchError, match="power"):
        flow.sections(POWER_REPORT.replace("== power\n", ""), flow.POWER_SECTIONS)


def write_vcd(path, scope="controller"):
    path.write_text(f"$timescale 1ps $end\n$scope module tb_controller $end\n$scope module model $end\n"
                    f"$scope module {scope} $end\n$var wire 1 ! clk $end\n$upscope $end\n$enddefinitions $end\n")
    return path


def test_activity_run_counts_checked_conversions(tmp_path):
    vcd = write_vcd(tmp_path / "activity.vcd")
    assert flow.activity_run("monitored_conversions = 400\nfailures = 0\n", vcd) == 400


def test_activity_run_with_failures_raises(tmp_path):
    vcd = write_vcd(tmp_path / "activity.vcd")
    with pytest.raises(BenchError, match="failed 3 checks"):
        flow.activity_run("monitored_conversions = 400\nfailures = 3\n", vcd)


def test_activity_run_without_vcd_raises(tmp_path):
    with pytest.raises(BenchError, match="no VCD"):
        flow.activity_run("monitored_conversions = 400\nfailures = 0\n", tmp_path / "activity.vcd")


def test_activity_run_with_another_scope_raises(tmp_path):
    vcd = write_vcd(tmp_path / "activity.vcd", scope="dut")
    with pytest.raises(BenchError, match="scope"):
        flow.activity_run("monitored_conversions = 400\nfailures = 0\n", vcd)


def test_activity_run_without_counts_raises(tmp_path):
    vcd = write_vcd(tmp_path / "activity.vcd")
    with pytest.raises(BenchError):
        flow.activity_run("failures = 0\n", vcd)
