import pytest

from measure.cdac import UNITS, analyse, read_capacitances, weight_errors
from measure.waveform import MeasureError

UNIT = 15e-15


def ideal(parasitic=100e-15):
    capacitance = {name: units * UNIT for name, units in UNITS.items()}
    capacitance["vss"] = UNIT + 0.7 * parasitic
    capacitance["vref"] = 0.0
    capacitance["top"] = 512 * UNIT + parasitic
    return capacitance


def write(folder, capacitance, extra=""):
    text = "".join(f"{name} {value:.9e}\n" for name, value in capacitance.items()) + extra
    (folder / "cdac_weights.txt").write_text(text)


def test_binary_array_has_no_error_and_gives_its_parasitic(tmp_path):
    write(tmp_path, ideal(parasitic=100e-15))
    figures = analyse(tmp_path)
    assert figures["weight_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["top_parasitic_ff"] == pytest.approx(100, rel=1e-6)
    assert figures["top_parasitic_share_pct"] == pytest.approx(100 * 100e-15 / (512 * UNIT), rel=1e-6)
    assert figures["unit_ff"] == pytest.approx(15, rel=1e-6)


def test_half_a_unit_more_on_bit_8_shows_as_half_an_lsb():
    capacitance = ideal()
    capacitance["a8"] += 0.5 * UNIT
    errors, array, _ = weight_errors(capacitance)
    # the total grows by half a unit too, so a8 reads 0.5 * (1 - 128.5 / 512.5) LSB heavy
    assert errors["a8"] == pytest.approx(0.5 * (1 - 128.5 / 512.5), rel=1e-6)
    assert errors["b8"] == pytest.approx(0.5 * 128 / 512.5, rel=1e-6)
    assert array == pytest.approx(512.5 * UNIT)


@pytest.mark.parametrize("first, second", [("a7", "b3"), ("b3", "a7")])
def test_the_worst_group_is_taken_in_either_order(tmp_path, first, second):
    capacitance = ideal()
    capacitance[first] += 0.2 * UNIT
    capacitance[second] -= 0.1 * UNIT
    write(tmp_path, capacitance)
    figures = analyse(tmp_path)
    assert figures["weight_error_lsb"] == pytest.approx(figures[f"error_{first}_lsb"])
    assert figures[f"error_{first}_lsb"] > figures[f"error_{second}_lsb"] > 0.09


def test_the_dummy_is_taken_as_the_lsb():
    capacitance = ideal()
    capacitance["a0"] = 1.1 * UNIT
    errors, array, parasitic = weight_errors(capacitance)
    assert errors["dummy"] == errors["a0"]
    assert array == pytest.approx(512.2 * UNIT)
    assert parasitic == pytest.approx(100e-15 - 0.2 * UNIT)


def test_a_missing_line_fails(tmp_path):
    capacitance = ideal()
    del capacitance["b5"]
    write(tmp_path, capacitance)
    with pytest.raises(MeasureError, match="b5"):
        analyse(tmp_path)


@pytest.mark.parametrize("extra", ["a8 1e-13\n", "a8\n", "a8 nan-ish\n", "stray 1e-15\n"])
def test_garbled_or_repeated_lines_fail(tmp_path, extra):
    write(tmp_path, ideal(), extra)
    with pytest.raises(MeasureError):
        read_capacitances(tmp_path / "cdac_weights.txt")


def test_a_wrong_sign_fails(tmp_path):
    capacitance = ideal()
    capacitance["a4"] = -capacitance["a4"]
    write(tmp_path, capacitance)
    with pytest.raises(MeasureError, match="a4"):
        analyse(tmp_path)


def test_a_top_plate_smaller_than_its_groups_fails(tmp_path):
    capacitance = ideal()
    capacitance["top"] = 500 * UNIT
    write(tmp_path, capacitance)
    with pytest.raises(MeasureError, match="less than"):
        analyse(tmp_path)


def test_no_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        analyse(tmp_path)
