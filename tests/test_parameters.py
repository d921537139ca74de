import pytest

from benches.parameters import nominal_header, settled_offset
from benches.runner import BenchError


def test_offset_at_a_boundary_follows_the_transistors_code():
    # 1.22 mV rounds to code 1 on a 2.424 mV step, but lies 8 uV from the boundary at 1.212 mV
    assert settled_offset(-1.22, 2.424, 0) == pytest.approx(-1.208)
    assert settled_offset(1.20, 2.424, 1) == pytest.approx(1.216)
    assert settled_offset(-3.64, 2.424, 1) == pytest.approx(-3.632)


def test_offset_off_a_boundary_is_kept():
    assert settled_offset(-1.22, 2.424, 1) == -1.22
    assert settled_offset(1.30, 2.424, 0) == 1.30
    assert settled_offset(0.3, 2.0, 0) == 0.3


def test_codes_further_apart_are_left_for_the_agreement_to_show():
    assert settled_offset(3.0, 2.0, 0) == 3.0
    assert settled_offset(1.0, 2.0, 2) == 1.0


MISMATCH_HEADER = """* fast_hot sample 2
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.option seed=2
"""


def test_decision_header_switches_mismatch_off_and_keeps_the_rest(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(MISMATCH_HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = nominal_header(tmp_path).read_text()
    assert text == MISMATCH_HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")


def test_decision_header_without_the_mismatch_switch_is_refused(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(MISMATCH_HEADER.replace(".param MC_MM_SWITCH=1\n", ""))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(BenchError, match="MC_MM_SWITCH"):
        nominal_header(tmp_path)
