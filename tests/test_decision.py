import numpy as np
import pytest

from measure.decision import NAMES, analyse, latch_check, main
from measure.waveform import MeasureError

PERIOD = 16.667e-9
VDD = 1.8


def edge(time, at, rising=True, width=50e-12):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return ramp if rising else 1 - ramp


def waveform(strobes, step=2e-12):
    """strobes: (input in V, delay in s, decision as +1 or -1) for each strobe in turn."""
    time = np.arange(0, (len(strobes) + 0.5) * PERIOD, step)
    strobe = np.zeros_like(time)
    vdiff = np.zeros_like(time)
    outp = np.zeros_like(time)
    state = -1
    for index, (level, delay, decision) in enumerate(strobes):
        rise = (index + 0.5) * PERIOD
        strobe += edge(time, rise) * edge(time, rise + PERIOD / 2, rising=False)
        vdiff = np.where(time >= index * PERIOD + 1e-9, level, vdiff)
        if decision != state:
            outp = outp + (decision - state) / 2 * edge(time, rise + delay)
            state = decision
    outp = outp * VDD
    return time, {"strobe": strobe * VDD, "vdiff": vdiff, "outp": outp, "outn": VDD - outp,
                  "vdd": np.full_like(time, VDD), "outp_other": outp, "outn_other": VDD - outp}


def sequence(small_positive=0.8e-9, small_negative=1.1e-9, large=0.5e-9, wrong_at=None):
    strobes = [(-2.3e-3, 0.9e-9, -1)]
    for index, level in enumerate([2.3e-3, -2.3e-3, 2.3e-3, -2.3e-3, 0.3, -0.3, 0.3, -0.3]):
        small = abs(level) < 0.05
        delay = (small_positive if level > 0 else small_negative) if small else large
        decision = 1 if level > 0 else -1
        if wrong_at == index:
            decision = -decision
        strobes.append((level, delay, decision))
    return strobes


def test_known_delays_and_the_worse_polarity():
    figures = analyse(*waveform(sequence(0.8e-9, 1.1e-9)))
    assert figures["decision_time_positive_ns"] == pytest.approx(0.8, abs=0.01)
    assert figures["decision_time_negative_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["decision_time_ns"] == pytest.approx(1.1, abs=0.01)
    assert figures["decision_time_300mv_ns"] == pytest.approx(0.5, abs=0.01)
    assert figures["wrong_decisions"] == 0


def test_worse_polarity_picked_in_the_other_order():
    figures = analyse(*waveform(sequence(1.4e-9, 0.7e-9)))
    assert figures["decision_time_ns"] == pytest.approx(1.4, abs=0.01)


def test_uncounted_first_strobe_is_left_out():
    strobes = sequence()
    strobes[0] = (-2.3e-3, 5e-9, -1)
    assert analyse(*waveform(strobes))["decision_time_ns"] == pytest.approx(1.1, abs=0.01)


def test_wrong_decision_counts_and_fails_the_time():
    figures = analyse(*waveform(sequence(wrong_at=0)))
    assert figures["wrong_decisions"] >= 1
    assert figures["decision_time_ns"] > 10


def test_wrong_decision_at_300_mv_is_counted():
    figures = analyse(*waveform(sequence(wrong_at=5)))
    assert figures["wrong_decisions"] >= 1
    assert figures["decision_time_ns"] == pytest.approx(1.1, abs=0.01)


def test_missing_polarity_raises():
    strobes = [(level if level < 0 else -level, delay, -1) for level, delay, _ in sequence()]
    with pytest.raises(MeasureError):
        analyse(*waveform(strobes))


def test_missing_or_garbled_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()
    (tmp_path / "decision.txt").write_text("0 1 0 1\n1 1 1\n")
    with pytest.raises(MeasureError):
        main()


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    time, waves = waveform(sequence())
    columns = []
    for name in NAMES:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "decision.txt", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["decision_time_ns"]) == pytest.approx(1.1, abs=0.01)
    assert float(printed["wrong_decisions"]) == 0


# LATCH FORCED EACH WAY

def with_other(first, other):
    time, waves = waveform(first)
    _, other_waves = waveform(other)
    waves["outp_other"], waves["outn_other"] = other_waves["outp"], other_waves["outn"]
    return time, waves


def test_copies_that_agree_give_no_difference():
    figures = latch_check(*with_other(sequence(0.8e-9, 1.1e-9), sequence(0.8e-9, 1.1e-9)))
    assert figures["latch_check_difference_ps"] == pytest.approx(0.0, abs=1)
    assert figures["decision_time_ns"] == pytest.approx(1.1, abs=0.01)


@pytest.mark.parametrize("first, other", [(1.1e-9, 1.13e-9), (1.13e-9, 1.1e-9)])
def test_difference_in_both_orders(first, other):
    figures = latch_check(*with_other(sequence(0.8e-9, first), sequence(0.8e-9, other)))
    assert figures["latch_check_difference_ps"] == pytest.approx(30, abs=3)
    assert figures["decision_time_ns"] == pytest.approx(first * 1e9, abs=0.01)


def test_other_copy_deciding_wrong_is_counted():
    figures = latch_check(*with_other(sequence(), sequence(wrong_at=2)))
    assert figures["latch_check_wrong_decisions"] >= 1
    assert figures["wrong_decisions"] == 0
