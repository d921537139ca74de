import pytest

from measure.first_strobe import BRACKET, main, shift_figures
from measure.waveform import MeasureError


@pytest.mark.parametrize("steady, idle", [(0.0002, -0.0001), (-0.0001, 0.0002)])
def test_shift_in_either_direction(steady, idle):
    figures = shift_figures({"steady": steady, "idle": idle})
    assert figures["first_strobe_shift_mv"] == pytest.approx(0.3)
    assert figures["steady_threshold_mv"] == pytest.approx(steady * 1e3)
    assert figures["first_strobe_threshold_mv"] == pytest.approx(idle * 1e3)


def run(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "thresholds.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    printed = run(tmp_path, monkeypatch, capsys,
                  "threshold_steady 0.00031 0.000305 0.000315\nthreshold_idle 0.00012 0.000115 0.000125\n")
    assert float(printed["first_strobe_shift_mv"]) == pytest.approx(0.19)


@pytest.mark.parametrize("text", [
    "",
    "threshold_steady 0.00031 0.000305 0.000315\n",
    f"threshold_steady 0.00031 0.000305 0.000315\nthreshold_idle {BRACKET} {BRACKET * 0.9999} {BRACKET}\n",
    "threshold_steady 0.00031 0.000305\nthreshold_idle 0.00012 0.000115 0.000125\n"])
def test_missing_or_bad_search_fails(tmp_path, monkeypatch, capsys, text):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, capsys, text)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()
