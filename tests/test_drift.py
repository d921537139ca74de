import math
import subprocess

import pytest

from benches import offset_drift
from measure.drift import (BISECTION_STEPS, INPUT_UNIT, RESOLUTION_MV, SPAN, TEMPERATURES, drift_figures,
                           read_records, retrim_window_c, search_code, thresholds)
from measure.waveform import MeasureError

STEP_MV = 2.0
# A difference of two thresholds, each within half the resolution
DIFFERENCE_MV = RESOLUTION_MV * 1.001


def rounded_code(threshold_mv, step_mv=STEP_MV):
    """The code that a rounding search finds for a threshold: sign set where the threshold is
    negative, magnitude the nearest whole number of steps, at most 15."""
    sign = int(threshold_mv < 0)
    return (sign << 4) | min(15, math.floor(abs(threshold_mv) / step_mv + 0.5))


def shift_mv(sign, magnitude, half, step_mv=STEP_MV):
    """Threshold shift of a code: sign set raises the threshold."""
    return (1 if sign else -1) * (magnitude - 0.5 * half) * step_mv


def searched(threshold_mv):
    """Votes of the controller's search on an ideal comparator, played through the rule of
    rtl/sar_ctrl.sv: the sign at code zero, then each bit tried with the half step set."""
    votes, sign, magnitude, half = [], 0, 0, 0
    for group in range(5):
        decision = int(0 > threshold_mv + shift_mv(sign, magnitude, half))
        votes.append([decision] * 5)
        if group == 0:
            sign, magnitude, half = decision, 0b1000, 1
        else:
            if decision != sign:
                magnitude &= ~(1 << (4 - group))
            if group == 4:
                half = 0
            else:
                magnitude |= 1 << (3 - group)
    return votes, (sign << 4) | magnitude


@pytest.mark.parametrize("threshold_mv", [-31.0, -12.3, -5.1, -2.9, -0.4, 0.3, 0.99, 1.01, 7.7, 29.9, 40.0])
def test_search_code_rounds_the_threshold_to_whole_steps(threshold_mv):
    votes, played = searched(threshold_mv)
    assert search_code(votes) == played == rounded_code(threshold_mv)


def test_search_code_takes_the_majority_of_each_group():
    votes, played = searched(-6.2)
    votes = [group[:] for group in votes]
    for group in votes:
        group[0] = 1 - group[0]       # one stray decision a group changes no vote
        group[3] = 1 - group[3]
    assert search_code(votes) == played


def test_search_code_needs_five_groups_of_five():
    with pytest.raises(MeasureError):
        search_code([[0] * 5] * 4)
    with pytest.raises(MeasureError):
        search_code([[0] * 4] * 5)


def bisection_records(run, phase, threshold):
    """Strobe records of the deck's bisection of an ideal comparator with this threshold in volts."""
    low, high, middle = -SPAN, SPAN, 0
    records = [(run, phase, 0, 0, int(0 > threshold))]
    for _ in range(BISECTION_STEPS):
        middle = (low + high) // 2
        decision = int(middle * INPUT_UNIT > threshold)
        records.append((run, phase, 1, middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return records


def test_thresholds_of_a_bisection_lie_within_its_resolution():
    for value in (-0.0613, -0.0001, 0.0, 0.00047, 0.0255):
        found = thresholds(bisection_records(0, "pretrim", value))
        assert found[(0, "pretrim")] == pytest.approx(value, abs=RESOLUTION_MV * 1e-3 / 2 + 1e-12)
    assert RESOLUTION_MV <= 0.04


@pytest.mark.parametrize("threshold", [(SPAN - 1.5) * INPUT_UNIT, -(SPAN - 1.5) * INPUT_UNIT, 0.1])
def test_a_threshold_at_or_beyond_the_bisections_range_fails(threshold):
    with pytest.raises(MeasureError, match="never straddle"):
        thresholds(bisection_records(0, "pretrim", threshold))


def test_a_short_bisection_fails():
    with pytest.raises(MeasureError, match="counted strobes"):
        thresholds(bisection_records(0, "pretrim", 0.001)[:-1])


def run_records(pretrim_mv=5.3, step_mv=STEP_MV, slope_uv=10.0, trim_slope_uv=0.0, again_shift_mv=0.0,
                probe=(0.70, 0.66, 0.62)):
    """Records of a drift run on an ideal comparator: pre-trim threshold moving by slope_uv a
    degree and the trim step by trim_slope_uv a degree for each step of the code."""
    votes, code = searched(pretrim_mv)
    sign, magnitude = code >> 4, code & 0b1111
    full_sign = int(pretrim_mv < 0)
    records = {"probe": [], "search": [], "code": [], "strobe": []}
    for group, decisions in enumerate(votes):
        records["search"] += [(group, strobe, decision) for strobe, decision in enumerate(decisions)]
    records["code"].append((sign, magnitude >> 3 & 1, magnitude >> 2 & 1, magnitude >> 1 & 1, magnitude & 1, 0))
    volts = {27: probe[1], -40: probe[0], 85: probe[2]}
    for run, temperature in enumerate(TEMPERATURES):
        records["probe"].append((temperature, volts[temperature]))
        raw = pretrim_mv + slope_uv * 1e-3 * (temperature - 27) + (again_shift_mv if run == 3 else 0.0)
        step = step_mv + trim_slope_uv * 1e-3 * (temperature - 27)
        trimmed = raw + shift_mv(sign, magnitude, 0, step)
        records["strobe"] += bisection_records(run, "pretrim", raw * 1e-3)
        if run == 0:
            records["strobe"] += bisection_records(run, "full_code", (raw + shift_mv(full_sign, 15, 0, step)) * 1e-3)
        records["strobe"] += bisection_records(run, "trimmed", trimmed * 1e-3)
    return records


RAN = [27.0, 27.0, -40.0, -40.0, 85.0, 27.0, 27.0]


def test_drift_figures_of_an_ideal_comparator():
    figures = drift_figures(run_records(pretrim_mv=5.3, slope_uv=10.0), RAN)
    tolerance = DIFFERENCE_MV
    assert figures["trim_code"] == rounded_code(5.3)
    assert figures["residual_offset_mv"] == pytest.approx(5.3 - 3 * STEP_MV, abs=tolerance)
    assert figures["trim_step_mv"] == pytest.approx(STEP_MV, abs=tolerance)
    assert figures["drift_cold_mv"] == pytest.approx(-0.67, abs=tolerance)
    assert figures["drift_hot_mv"] == pytest.approx(0.58, abs=tolerance)
    assert figures["largest_drift_mv"] == pytest.approx(0.67, abs=tolerance)
    assert figures["drift_cold_uv_per_c"] == pytest.approx(10.0, abs=1.0)
    assert figures["pretrim_drift_hot_mv"] == pytest.approx(0.58, abs=tolerance)
    assert figures["same_draw_difference_mv"] == 0


def test_a_trim_step_that_moves_shows_in_the_trimmed_drift_alone():
    figures = drift_figures(run_records(pretrim_mv=-9.0, slope_uv=0.0, trim_slope_uv=2.0), RAN)
    assert figures["pretrim_drift_cold_mv"] == pytest.approx(0.0, abs=DIFFERENCE_MV)
    # code +4 (sign set) raises the threshold by 4 steps, each 2 uV a degree larger
    assert figures["drift_hot_mv"] == pytest.approx(4 * 2e-3 * 58, abs=DIFFERENCE_MV)


def test_a_draw_that_was_not_kept_fails():
    with pytest.raises(MeasureError, match="draw was not kept"):
        drift_figures(run_records(again_shift_mv=0.3), RAN)


def test_a_temperature_that_did_not_act_fails():
    with pytest.raises(MeasureError, match="did not reach"):
        drift_figures(run_records(probe=(0.66, 0.66, 0.66)), RAN)
    with pytest.raises(MeasureError, match="ngspice ran at"):
        drift_figures(run_records(), [27.0, 27.0, 27.0])


def test_a_code_that_its_decisions_do_not_give_fails():
    records = run_records(pretrim_mv=5.3)
    records["code"] = [(0, 0, 0, 0, 0, 0)]
    with pytest.raises(MeasureError, match="decisions give"):
        drift_figures(records, RAN)


def test_a_missing_bisection_fails():
    records = run_records()
    records["strobe"] = [record for record in records["strobe"] if record[0] != 2]
    with pytest.raises(MeasureError, match="needed"):
        drift_figures(records, RAN)


def test_records_are_read_and_a_stray_line_fails(tmp_path):
    path = tmp_path / "drift.txt"
    path.write_text("probe 27 0.65\nsearch 0 1 1\ncode 0 1 0 0 1 0\nstrobe 2 trimmed 1 -43 0\n")
    records = read_records(path)
    assert records["strobe"] == [(2, "trimmed", 1, -43, 0)]
    assert records["code"] == [(0.0, 1.0, 0.0, 0.0, 1.0, 0.0)]
    path.write_text("probe 27 0.65\nsimulation interrupted\n")
    with pytest.raises(MeasureError, match="not a record"):
        read_records(path)


def test_retrim_window():
    assert retrim_window_c(0.5, 20.0, 2.5) == pytest.approx(100.0)
    assert retrim_window_c(-1.0, -10.0, 1.5) == pytest.approx(50.0)
    assert retrim_window_c(2.6, 10.0, 2.5) == 0.0
    assert retrim_window_c(0.5, 0.0, 2.5) == math.inf


# THE DECK'S .CONTROL CODE IN NGSPICE
# An ideal comparator of B-sources in place of the transistors: its threshold moves with the
# code as shift_mv does and with temperature at SLOPE_UV a degree, and it decides at once, so
# the decision read just after an edge is that of the cycle that the edge ends.
MOCK_PRETRIM_MV = -7.13
SLOPE_UV = 12.0


def mock_deck(vdd=1.8):
    threshold = (f"({MOCK_PRETRIM_MV * 1e-3:g} + {SLOPE_UV * 1e-6:g}*(temper - 27)"
                 f" + (2*v(sgn_l)/{vdd} - 1)*(8*v(m3_l) + 4*v(m2_l) + 2*v(m1_l) + v(m0_l) - 0.5*v(hf_l))/{vdd}"
                 f"*{STEP_MV * 1e-3:g})")
    lines = [
        "* offset drift control code on an ideal comparator",
        "vcen cen_l 0 dc 0",
        *[f"v{name} {name}_l 0 dc 0" for name in offset_drift.TRIM_LINES],
        "vdiff vdiff 0 dc 0",
        f"vmark mark 0 pulse(0 1 {offset_drift.FIRST_EDGE + offset_drift.LAG:.12g} 1n 1n 7n 16.6667n)",
        f"bcmp cmp 0 v = {vdd}*u(v(vdiff) - {threshold})",
        "rcmp cmp 0 1k",
        "iprobe 0 probe 1u",
        "dprobe probe 0 dmock",
        ".model dmock d",
        ".control",
        *offset_drift.drift_control(vdd),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_the_decks_search_and_bisections_find_the_ideal_comparators_code_and_thresholds(tmp_path):
    (tmp_path / "mock.sp").write_text(mock_deck())
    done = subprocess.run(["ngspice", "-b", "mock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "rror" not in log, log[-2000:]
    figures = drift_figures(read_records(tmp_path / "drift.txt"), offset_drift.analysis_temperatures(log))
    code = rounded_code(MOCK_PRETRIM_MV)
    assert figures["trim_code"] == code
    assert figures["pretrim_offset_mv"] == pytest.approx(MOCK_PRETRIM_MV, abs=DIFFERENCE_MV)
    assert figures["trim_step_mv"] == pytest.approx(STEP_MV, abs=DIFFERENCE_MV)
    residual = MOCK_PRETRIM_MV + shift_mv(1, code & 0b1111, 0)
    assert figures["residual_offset_mv"] == pytest.approx(residual, abs=DIFFERENCE_MV)
    assert figures["drift_cold_mv"] == pytest.approx(SLOPE_UV * 1e-3 * -67, abs=DIFFERENCE_MV)
    assert figures["drift_hot_mv"] == pytest.approx(SLOPE_UV * 1e-3 * 58, abs=DIFFERENCE_MV)


# THE RECORD'S TABLE
def drift_log(residual=0.4, cold=0.1, hot=0.9):
    figures = {"probe_slope_mv_per_c": -0.645, "trim_code": 18, "pretrim_offset_mv": -3.75, "trim_step_mv": 1.93,
               "residual_offset_mv": residual, "threshold_cold_mv": cold, "threshold_hot_mv": hot,
               "residual_again_mv": residual, "same_draw_difference_mv": 0, "drift_cold_mv": cold - residual,
               "drift_hot_mv": hot - residual, "largest_drift_mv": max(abs(cold - residual), abs(hot - residual)),
               "drift_cold_uv_per_c": (cold - residual) / -67 * 1e3, "drift_hot_uv_per_c": (hot - residual) / 58 * 1e3,
               "pretrim_cold_mv": -3.1, "pretrim_hot_mv": -4.6, "pretrim_again_mv": -3.75,
               "pretrim_drift_cold_mv": 0.65, "pretrim_drift_hot_mv": -0.85}
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def check_log(controller=18, deck=18):
    return (f"controller_code = {controller}\ndeck_code = {deck}\ncodes_differ = {int(controller != deck)}\n"
            "controller_residual_mv = 0.42\ndeck_residual_mv = 0.41\nresidual_difference_mv = -0.01\n"
            "controller_pretrim_mv = -3.74\ndeck_pretrim_mv = -3.75\ncontroller_trim_step_mv = 1.93\n"
            "deck_trim_step_mv = 1.93\n")


def run_folder_for(spec, number, log):
    folder = spec / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt sample {number}\n.param MC_MM_SWITCH=1\n")
    (folder / "cells.spice").write_text("* comparator, extracted by magic\n* clock_gen\n")
    if log is not None:
        (folder / "command.log").write_text(log)


def test_the_table_lists_every_sample_and_each_failure(tmp_path):
    from benches.offset_drift_table import document
    drift, check = tmp_path / "drift" / "spec" / "offset_drift", tmp_path / "check" / "spec" / "offset_drift_check"
    run_folder_for(drift, 1, drift_log())
    run_folder_for(drift, 2, drift_log(residual=-0.3, cold=-1.6, hot=0.2))
    run_folder_for(drift, 3, "offset_drift: the residual at 27 C was +0.400 mV first and +0.700 mV after\n")
    run_folder_for(check, 1, check_log())
    run_folder_for(check, 2, check_log(controller=18, deck=19))
    text, broken = document(tmp_path / "drift", tmp_path / "check", 4, 2, "abc1234", 30)
    assert broken
    assert "| 1 | +2 | -3.75 | 1.930 | +0.40 | +0.10 | +0.90 | -0.30 | +0.50 |" in text
    assert "The largest drift of the trimmed threshold is -1.30 mV (sample 2, from 27 C to -40 C)" in text
    assert "Drift sample 3: offset_drift: the residual at 27 C was" in text
    assert "Drift sample 4: no run was found." in text
    assert "Search check sample 2: the deck's search found code +3, the controller +2." in text
    assert "The two searches found the same code on 1 of 2 samples." in text
    assert "commit abc1234" in text and "comparator from its extracted layout" in text


def test_the_table_of_a_whole_run_has_no_failures(tmp_path):
    from benches.offset_drift_table import document
    drift, check = tmp_path / "drift" / "spec" / "offset_drift", tmp_path / "check" / "spec" / "offset_drift_check"
    run_folder_for(drift, 1, drift_log())
    run_folder_for(drift, 2, drift_log())
    run_folder_for(check, 1, check_log())
    text, broken = document(tmp_path / "drift", tmp_path / "check", 2, 1, "abc1234", 30)
    assert not broken
    assert text.endswith("## Failures\n\nNone.\n")


def test_the_table_names_the_supply_of_its_corner(tmp_path):
    from benches.offset_drift_table import document
    drift, check = tmp_path / "drift" / "spec" / "offset_drift", tmp_path / "check" / "spec" / "offset_drift_check"
    run_folder_for(drift, 1, drift_log())
    run_folder_for(check, 1, check_log())
    text, _ = document(tmp_path / "drift", tmp_path / "check", 1, 1, "abc1234", 30)
    assert "mismatch samples at 1.8 V and 27 C" in text
    assert "They hold at the supply of the trim (1.8 V in every run here)." in text


def test_a_corner_outside_the_limits_fails():
    from benches.offset_drift_table import corner_supply
    assert corner_supply("fast_hot") == 1.98
    with pytest.raises(MeasureError, match="nocorner"):
        corner_supply("nocorner")
