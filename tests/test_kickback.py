import numpy as np
import pytest

from measure.kickback import NAMES, analyse, main
from measure.waveform import MeasureError

PERIOD = 16.667e-9
VDD = 1.8
LEVELS = [2.3e-3, -2.3e-3, 23e-3, -23e-3, 0.6, -0.6]


def edge(time, at, rising=True, width=50e-12):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return ramp if rising else 1 - ramp


def bump(time, at, peak, rise=0.3e-9, decay=2e-9):
    """Kick of the given peak at, decaying to zero over decay."""
    shape = np.where(time < at, 0.0, np.minimum((time - at) / rise, 1.0))
    fade = np.where(time < at + rise, 1.0, np.exp(-(time - at - rise) / decay))
    return peak * shape * fade


def waveform(kicks, residuals=None, levels=LEVELS, step=5e-12):
    """kicks: peak differential change in V at each measured strobe, in the order of levels."""
    residuals = residuals or [0.0] * len(levels)
    cycles = 2 * len(levels) + 1
    time = np.arange(0, (cycles + 0.6) * PERIOD, step)
    strobe = np.zeros_like(time)
    for cycle in range(cycles + 1):
        rise = cycle * PERIOD + 8.43e-9
        strobe += edge(time, rise) * edge(time, rise + PERIOD / 2, rising=False)
    precharge = np.ones_like(time)
    difference = np.full_like(time, levels[0])
    for index, level in enumerate(levels):
        measured = 2 * index + 1
        opens = measured * PERIOD + 6e-9
        closes = (measured + 1) * PERIOD + 9e-9
        precharge = np.where((time >= opens) & (time < closes), 0.0, precharge)
        difference = np.where(time >= (measured - 1) * PERIOD + 12e-9, level, difference)
        rise = measured * PERIOD + 8.43e-9
        window = (time >= rise) & (time < closes)
        difference = difference + np.where(window, bump(time, rise + 0.2e-9, kicks[index])
                                           + residuals[index] * edge(time, rise + 4e-9), 0.0)
    return time, {"strobe": strobe * VDD, "precharge": precharge * VDD, "top_p": 0.9 + difference / 2,
                  "top_n": 0.9 - difference / 2, "vdd": np.full_like(time, VDD)}


def test_known_peaks_at_each_level():
    figures = analyse(*waveform([0.3e-3, -0.5e-3, 2e-3, -1e-3, 4e-3, 3e-3]))
    assert figures["differential_kickback_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["kickback_23mv_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["kickback_600mv_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["precharge_difference_mv"] == pytest.approx(2.3, rel=0.01)


def test_worse_polarity_picked_in_both_orders():
    first = analyse(*waveform([0.2e-3, 0.7e-3, 1e-3, 1e-3, 1e-3, 1e-3]))
    second = analyse(*waveform([0.7e-3, 0.2e-3, 1e-3, 1e-3, 1e-3, 1e-3]))
    assert first["differential_kickback_mv"] == pytest.approx(0.7, rel=0.02)
    assert second["differential_kickback_mv"] == pytest.approx(0.7, rel=0.02)


def test_residual_at_the_next_strobe():
    figures = analyse(*waveform([0.3e-3] * 6, residuals=[0.1e-3, -0.25e-3, 0, 0, 0, 0]))
    assert figures["kickback_residual_mv"] == pytest.approx(0.25, rel=0.02)
    assert figures["differential_kickback_mv"] == pytest.approx(0.3, rel=0.02)


def test_precharge_change_before_the_strobe_is_not_kickback():
    time, waves = waveform([0.3e-3] * 6)
    assert analyse(time, waves)["differential_kickback_mv"] == pytest.approx(0.3, rel=0.02)


def test_levels_of_one_polarity_raise():
    with pytest.raises(MeasureError):
        analyse(*waveform([0.3e-3] * 6, levels=[2.3e-3, 2.3e-3, 23e-3, -23e-3, 0.6, -0.6]))


def test_missing_window_raises():
    time, waves = waveform([0.3e-3] * 6)
    waves["precharge"] = np.where(time > 150e-9, VDD, waves["precharge"])
    with pytest.raises(MeasureError):
        analyse(time, waves)


def test_missing_or_garbled_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main()
    (tmp_path / "kickback.txt").write_text("0 1 0 1 0 1 0 1 0 1\n1 nan 1 1 1 1 1 1 1 1\n")
    with pytest.raises(MeasureError):
        main()


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    time, waves = waveform([0.3e-3, -0.5e-3, 2e-3, -1e-3, 4e-3, 3e-3])
    columns = []
    for name in NAMES:
        columns += [time, waves[name]]
    np.savetxt(tmp_path / "kickback.txt", np.column_stack(columns))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["differential_kickback_mv"]) == pytest.approx(0.5, rel=0.02)
    assert float(printed["kickback_600mv_mv"]) == pytest.approx(4.0, rel=0.02)
