import numpy as np
import pytest

from measure.trim import NAMES, PHASES, RANGE_PHASES, phase_thresholds, trim_figures
from measure.waveform import MeasureError

PERIOD = 16.667e-9
VDD = 1.8
STEP = 50e-12


def bisection(threshold, steps=12, span=0.08):
    low, high, inputs = -span, span, []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        inputs.append(middle)
        if middle > threshold:
            high = middle
        else:
            low = middle
    return inputs


def trim_run(thresholds, code=0b10011, search=5):
    """Clock, inputs, held decisions, phase and trim lines of a search then three bisections."""
    phases, inputs = [0] * search, [0.0] * search
    for number, threshold in enumerate(thresholds, start=1):
        phases += [number] * 13
        inputs += [0.0] + bisection(threshold)    # the first strobe of a phase is not counted
    cycles = len(phases) + 1
    time = np.arange(0, 5e-9 + cycles * PERIOD, STEP)
    cycle = np.floor((time - 5e-9) / PERIOD).astype(int)
    into = time - 5e-9 - cycle * PERIOD
    waves = {name: np.zeros_like(time) for name in NAMES}
    waves["clk"] = VDD * ((cycle >= 0) & (into < PERIOD / 2))

    thresholds = [0.0] + list(thresholds)
    for index in range(len(phases)):
        now = cycle == index
        settled = now & (into >= 1e-9)
        waves["inp"][settled] = 0.9 + inputs[index] / 2
        waves["inn"][settled] = 0.9 - inputs[index] / 2
        decided = (cycle == index) & (into >= PERIOD / 2 + 1e-9) | (cycle == index + 1) & (into < PERIOD / 2 + 1e-9)
        waves["cmp"][decided] = VDD * (inputs[index] > thresholds[phases[index]])
        waves["ph1"][now & (into >= 0.5e-9)] = VDD * (phases[index] >> 1)
        waves["ph0"][now & (into >= 0.5e-9)] = VDD * (phases[index] & 1)
    for position, name in enumerate(NAMES[6:]):
        waves[name][:] = VDD * ((code >> (4 - position)) & 1)
    for name in ("inp", "inn"):
        waves[name][cycle < 0] = 0.9
    return time, waves, cycles


def test_thresholds_of_each_phase_and_the_code():
    time, waves, cycles = trim_run([7.3e-3, -22.7e-3, 0.6e-3])
    found, code = phase_thresholds(time, waves, VDD, cycles)
    assert found["pretrim"] == pytest.approx(7.3e-3, abs=0.05e-3)
    assert found["full_code"] == pytest.approx(-22.7e-3, abs=0.05e-3)
    assert found["trimmed"] == pytest.approx(0.6e-3, abs=0.05e-3)
    assert code == 0b10011


def test_phases_are_not_mixed_up():
    time, waves, cycles = trim_run([-4.1e-3, 19.9e-3, -1.2e-3], code=0b00101)
    found, code = phase_thresholds(time, waves, VDD, cycles)
    assert found["pretrim"] == pytest.approx(-4.1e-3, abs=0.05e-3)
    assert found["full_code"] == pytest.approx(19.9e-3, abs=0.05e-3)
    assert found["trimmed"] == pytest.approx(-1.2e-3, abs=0.05e-3)
    assert code == 0b00101


def test_short_run_or_missing_phase_raises():
    time, waves, cycles = trim_run([7.3e-3, -22.7e-3, 0.6e-3])
    with pytest.raises(MeasureError):
        phase_thresholds(time, waves, VDD, cycles + 5)
    waves["ph1"][:] = 0
    with pytest.raises(MeasureError):
        phase_thresholds(time, waves, VDD, cycles)


def test_undecided_comparator_raises():
    time, waves, cycles = trim_run([7.3e-3, -22.7e-3, 0.6e-3])
    waves["cmp"][time > 0.5e-6] = VDD / 2
    with pytest.raises(MeasureError):
        phase_thresholds(time, waves, VDD, cycles)


# FIGURES OF A RUN

def test_figures_of_a_negative_offset():
    found = {"pretrim": -6.0e-3, "full_code": 15.0e-3, "trimmed": 0.4e-3}
    figures = trim_figures(found, 2.5, 1.5)
    assert figures["pretrim_offset_mv"] == pytest.approx(6.0)
    assert figures["pretrim_signed_offset_mv"] == pytest.approx(-6.0)
    assert figures["residual_offset_mv"] == pytest.approx(0.4)
    assert figures["range_margin_mv"] == pytest.approx(21.0 - 6.0)
    assert figures["trim_step_mv"] == pytest.approx(21.0 / 15)
    assert figures["residual_within_limit"] == 1.0
    assert figures["residual_within_stretch_limit"] == 1.0
    assert figures["half_step_margin_mv"] == pytest.approx(0.7 + 0.1 - 0.4)


def test_figures_of_a_positive_offset_count_the_shift_downwards():
    found = {"pretrim": 6.0e-3, "full_code": -15.0e-3, "trimmed": -0.4e-3}
    figures = trim_figures(found, 2.5, 1.5)
    assert figures["range_margin_mv"] == pytest.approx(15.0)
    assert figures["trim_step_mv"] == pytest.approx(1.4)
    assert figures["residual_offset_mv"] == pytest.approx(-0.4)
    assert figures["half_step_margin_mv"] == pytest.approx(0.4)


@pytest.mark.parametrize("residual", [0.9e-3, -0.9e-3])
def test_residual_past_half_a_step_leaves_a_negative_margin(residual):
    found = {"pretrim": 6.0e-3, "full_code": -15.0e-3, "trimmed": residual}
    assert trim_figures(found, 2.5, 1.5)["half_step_margin_mv"] == pytest.approx(0.8 - 0.9)


def test_full_code_the_wrong_way_gives_a_negative_margin():
    found = {"pretrim": 6.0e-3, "full_code": 20.0e-3, "trimmed": 1.0e-3}
    figures = trim_figures(found, 2.5, 1.5)
    assert figures["range_margin_mv"] == pytest.approx(-14.0 - 6.0)
    assert figures["trim_step_mv"] < 0


@pytest.mark.parametrize("residual, within, stretch", [(2.0e-3, 1.0, 0.0), (-2.0e-3, 1.0, 0.0),
                                                       (2.6e-3, 0.0, 0.0), (-1.4e-3, 1.0, 1.0)])
def test_residual_limits_in_both_directions(residual, within, stretch):
    found = {"pretrim": 6.0e-3, "full_code": -15.0e-3, "trimmed": residual}
    figures = trim_figures(found, 2.5, 1.5)
    assert figures["residual_within_limit"] == within
    assert figures["residual_within_stretch_limit"] == stretch


@pytest.mark.parametrize("found", [{"pretrim": 1e-3, "full_code": -1e-3},
                                   {"pretrim": 1e-3, "full_code": float("nan"), "trimmed": 0.0},
                                   {"pretrim": "x", "full_code": -1e-3, "trimmed": 0.0}])
def test_missing_or_garbled_thresholds_raise(found):
    with pytest.raises(MeasureError):
        trim_figures(found, 2.5, 1.5)


# RANGE-ONLY RUNS

def test_range_phases_from_reset():
    time, waves, cycles = trim_run([-6.2e-3, 18.4e-3], search=1)
    found, _ = phase_thresholds(time, waves, VDD, cycles, RANGE_PHASES)
    assert set(found) == {"pretrim", "full_code"}
    assert found["pretrim"] == pytest.approx(-6.2e-3, abs=0.05e-3)
    assert found["full_code"] == pytest.approx(18.4e-3, abs=0.05e-3)
    with pytest.raises(MeasureError):
        phase_thresholds(time, waves, VDD, cycles, PHASES)


def test_range_figures_leave_the_residual_out():
    figures = trim_figures({"pretrim": -6.2e-3, "full_code": 18.4e-3}, 2.5, 1.5, phases=RANGE_PHASES)
    assert figures["range_margin_mv"] == pytest.approx(24.6 - 6.2)
    assert figures["trim_step_mv"] == pytest.approx(24.6 / 15)
    assert not any(name.startswith(("residual", "half_step")) for name in figures)
    with pytest.raises(MeasureError):
        trim_figures({"pretrim": -6.2e-3, "full_code": 18.4e-3}, 2.5, 1.5)


def test_residual_rows_run_only_where_the_bench_runs_its_residual():
    import tomllib
    from benches.trim import RANGE_ONLY_CORNERS
    residual_figures = {"trim.residual_within_limit", "trim.residual_within_stretch_limit",
                        "trim.residual_offset_mv", "trim.half_step_margin_mv"}
    rows = []
    for path in ("signoff/flensar.limits.toml", "signoff/flensar.toml"):
        with open(path, "rb") as source:
            rows += tomllib.load(source).get("spec", [])
    reading = [row for row in rows if row["figure"] in residual_figures]
    assert reading, "no row reads the residual"
    for row in reading:
        assert set(row.get("corners", ())) and not set(row["corners"]) & set(RANGE_ONLY_CORNERS), row["name"]
