import numpy as np
import pytest

from measure.decision import CODES, NAMES, THRESHOLD_RANGE, analyse, combine, main
from measure.threshold import read_bisections
from measure.waveform import MeasureError

PERIOD = 16.667e-9
VDD = 1.8
SMALL = 2.3e-3
# the bench's pattern: + + - - + - at +-input_mv, then + - - + at +-300 mV
PATTERN = [SMALL, SMALL, -SMALL, -SMALL, SMALL, -SMALL, 0.3, -0.3, -0.3, 0.3]


def edge(time, at, rising=True, width=50e-12):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return ramp if rising else 1 - ramp


def copy_waves(time, levels, start_state, delays, latch_delay, decisions):
    """Output latch and latch nodes of one copy: the latch node that sets the
    decision falls latch_delay after the strobe, the output moves delays[i]
    after it where the decision changes."""
    outp = np.full_like(time, 1.0 if start_state > 0 else 0.0)
    lp = np.ones_like(time)
    ln = np.ones_like(time)
    state = start_state
    for index, (level, delay, decision) in enumerate(zip(levels, delays, decisions)):
        rise = (index + 0.5) * PERIOD
        fall = rise + PERIOD / 2
        pulse = edge(time, rise + latch_delay) * edge(time, fall, rising=False)
        if decision > 0:
            ln = ln - pulse
        else:
            lp = lp - pulse
        if decision != state:
            outp = outp + (decision - state) / 2 * edge(time, rise + delay)
            state = decision
    return outp * VDD, (1 - outp) * VDD, lp * VDD, ln * VDD


def waveform(levels=PATTERN, delays=None, other_delays=None, latch_delay=0.6e-9, wrong_at=None,
             held_other=False, step=5e-12):
    delays = delays or [1.0e-9] * len(levels)
    other_delays = other_delays or delays
    time = np.arange(0, (len(levels) + 0.5) * PERIOD, step)
    strobe = np.zeros_like(time)
    sig = np.zeros_like(time)
    for index, level in enumerate(levels):
        rise = (index + 0.5) * PERIOD
        strobe += edge(time, rise) * edge(time, rise + PERIOD / 2, rising=False)
        sig = np.where(time >= index * PERIOD + 1e-9 if index else time >= 0, level, sig)
    decisions = [1 if level > 0 else -1 for level in levels]
    if wrong_at is not None:
        decisions[wrong_at] = -decisions[wrong_at]
    waves = {"strobe": strobe * VDD, "sig": sig, "vdd": np.full_like(time, VDD)}
    waves["outp"], waves["outn"], waves["lp"], waves["ln"] = copy_waves(
        time, levels, -1, delays, latch_delay, decisions)
    other = copy_waves(time, levels, 1, other_delays, latch_delay, decisions)
    if held_other:
        other = (np.full_like(time, VDD), np.zeros_like(time), other[2], other[3])
    waves["outp_other"], waves["outn_other"], waves["lp_other"], waves["ln_other"] = other
    return time, waves


def test_known_delays():
    figures = analyse(*waveform())
    assert figures["decision_time_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["decision_time_repeated_ns"] == pytest.approx(0.6, abs=0.01)
    assert figures["decision_time_300mv_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["wrong_decisions"] == 0
    assert figures["latch_check_difference_ps"] == pytest.approx(0.0, abs=1)


def test_first_strobe_from_either_state_is_timed():
    # the first copy starts low, so its first + strobe moves the output
    delays = [2.4e-9] + [1.0e-9] * 9
    figures = analyse(*waveform(delays=delays))
    assert figures["decision_time_first_ns"] == pytest.approx(2.4, abs=0.01)
    assert figures["decision_time_ns"] == pytest.approx(2.4, abs=0.01)


def test_slow_repeated_decision_sets_the_time():
    figures = analyse(*waveform(latch_delay=1.7e-9))
    assert figures["decision_time_repeated_ns"] == pytest.approx(1.7, abs=0.01)
    assert figures["decision_time_ns"] == pytest.approx(1.7, abs=0.01)


@pytest.mark.parametrize("slow_index, sign", [(2, "negative"), (4, "positive")])
def test_worse_polarity_in_either_order(slow_index, sign):
    delays = [1.0e-9] * 10
    delays[slow_index] = 1.3e-9
    figures = analyse(*waveform(delays=delays))
    assert figures[f"decision_time_{sign}_ns"] == pytest.approx(1.3, abs=0.01)
    other = "positive" if sign == "negative" else "negative"
    assert figures[f"decision_time_{other}_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, other", [(1.0e-9, 1.03e-9), (1.03e-9, 1.0e-9)])
def test_copies_differing_in_both_orders(first, other):
    figures = analyse(*waveform(delays=[first] * 10, other_delays=[other] * 10))
    assert figures["latch_check_difference_ps"] == pytest.approx(30, abs=3)


def test_held_latch_fails_the_check_and_the_time():
    figures = analyse(*waveform(held_other=True))
    assert figures["latch_check_difference_ps"] > 1000
    assert figures["decision_time_ns"] > 10
    assert figures["wrong_decisions"] >= 2


def test_wrong_decision_counts_and_fails_the_time():
    figures = analyse(*waveform(wrong_at=2))
    assert figures["wrong_decisions"] >= 2
    assert figures["decision_time_ns"] > 10


def test_wrong_decision_at_300_mv_is_counted():
    figures = analyse(*waveform(wrong_at=7))
    assert figures["wrong_decisions"] >= 2


def test_missing_polarity_raises():
    with pytest.raises(MeasureError):
        analyse(*waveform(levels=[SMALL] * 6))


def test_full_code_pattern_without_large_strobes():
    figures = analyse(*waveform(levels=PATTERN[:6]))
    assert "decision_time_300mv_ns" not in figures
    assert figures["decision_time_ns"] == pytest.approx(1.0, abs=0.01)


# THRESHOLDS AND CODES

def test_thresholds_read(tmp_path):
    path = tmp_path / "thresholds.txt"
    path.write_text("threshold_1 0.0351 0.0350 0.0352\nthreshold_0 -0.0402 -0.0403 -0.0401\n")
    found = read_bisections(path, ("1", "0"), THRESHOLD_RANGE)
    assert found == {"1": pytest.approx(0.0351), "0": pytest.approx(-0.0402)}


@pytest.mark.parametrize("text", [
    "threshold_1 0.0351 0.0350 0.0352\n",
    "threshold_1 0.0999 0.0999 0.1\nthreshold_0 -0.04 -0.0401 -0.0399\n",
    "threshold_1\nthreshold_0 -0.04 -0.0401 -0.0399\n",
    "threshold_1 0.035 0.0352 0.0350\nthreshold_0 -0.04 -0.0401 -0.0399\n",
    "threshold_1 0.035 0.0349 0.0351\nthreshold_1 0.035 0.0349 0.0351\nthreshold_0 -0.04 -0.0401 -0.0399\n",
    "threshold_1 abc 0.0349 0.0351\nthreshold_0 -0.04 -0.0401 -0.0399\n"])
def test_bad_thresholds_raise(tmp_path, text):
    path = tmp_path / "thresholds.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_bisections(path, ("1", "0"), THRESHOLD_RANGE)


def test_missing_thresholds_raise(tmp_path):
    with pytest.raises(MeasureError):
        read_bisections(tmp_path / "thresholds.txt", ("1", "0"), THRESHOLD_RANGE)


def code_figures(time_ns):
    return {"decision_time_ns": time_ns, "decision_time_repeated_ns": 0.5, "decision_time_first_ns": 0.9,
            "wrong_decisions": 0, "latch_check_difference_ps": 0.1, "decision_time_300mv_ns": 0.4}


@pytest.mark.parametrize("slow", ["zero", "full_1", "full_0"])
def test_worst_code_sets_the_time(slow):
    per_code = {name: code_figures(2.5 if name == slow else 1.2) for name in CODES}
    figures = combine(per_code, {"1": 0.03, "0": -0.03})
    assert figures["decision_time_ns"] == 2.5
    assert figures[f"decision_time_{slow}_ns"] == 2.5
    assert figures["full_code_1_threshold_mv"] == pytest.approx(30)


def test_missing_code_raises():
    with pytest.raises(MeasureError):
        combine({"zero": code_figures(1.0)}, {"1": 0.03, "0": -0.03})


def write_run(folder, garble=None):
    for name, file in CODES.items():
        time, waves = waveform(PATTERN if name == "zero" else PATTERN[:6])
        columns = []
        for wave in NAMES:
            columns += [time, waves[wave]]
        np.savetxt(folder / file, np.column_stack(columns))
    (folder / "thresholds.txt").write_text("threshold_1 0.035 0.0349 0.0351\nthreshold_0 -0.04 -0.0401 -0.0399\n")
    if garble:
        (folder / garble).write_text("0 1 0 1\n1 1 1\n")


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["decision_time_ns"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["wrong_decisions"]) == 0
    assert float(printed["full_code_0_threshold_mv"]) == pytest.approx(-40)


@pytest.mark.parametrize("garble", ["decision_zero.txt", "decision_full_1.txt"])
def test_garbled_file_raises(tmp_path, monkeypatch, garble):
    write_run(tmp_path, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()


def test_missing_file_raises(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "decision_full_0.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()


def test_model_deck_times_after_its_first_strobe():
    from measure.decision import alternating_times
    levels = [-SMALL, SMALL, -SMALL, 0.3, -0.3]
    delays = [3.0e-9, 1.2e-9, 1.4e-9, 0.5e-9, 0.6e-9]
    time, waves = waveform(levels=levels, delays=delays)
    small, large, wrong = alternating_times(time, waves)
    assert small == pytest.approx(1.4, abs=0.01)
    assert large == pytest.approx(0.6, abs=0.01)
    assert wrong == 0
    with pytest.raises(MeasureError):
        alternating_times(*waveform(levels=[-SMALL, SMALL, -SMALL]))
