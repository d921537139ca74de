import math
import re
import subprocess

import numpy as np
import pytest

from measure import probit

MODEL = ["model/flensar_adc_model.sv", "model/flensar_comparator_model.sv", "rtl/sar_ctrl.sv"]
VREF = 1.2
INPUTS_MV = [1.17, -1.17, 100.0, -100.0, 333.3, -600.5, 901.2, -1187.0, 1250.0]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for top, sources in (("tb_model_dc", ["tests/tb_model_dc.sv", *MODEL]),
                         ("tb_comparator_noise", ["tests/tb_comparator_noise.sv", MODEL[1]])):
        target = folder / top
        subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", top, *sources], check=True)
        built[top] = target
    return built


def ideal_weights():
    return {f"weight_{side}_{half}{k}": 2 ** (k - 1) / 512 for side in "pn" for half in "ab" for k in range(1, 9)} | {
        "weight_p_lsb": 1 / 512, "weight_n_lsb": 1 / 512}


def reference_code(input_mv, weights, gain=1.0):
    """Ten decisions on the split-half array, offset and trim at zero, noise off."""
    difference, code = input_mv * 1e-3, 0
    hi, lo = [0] * 9, [0] * 9
    for bit in range(9, -1, -1):
        shift = sum(hi[k] * (weights[f"weight_p_a{k}"] + weights[f"weight_n_b{k}"])
                    - lo[k] * (weights[f"weight_p_b{k}"] + weights[f"weight_n_a{k}"]) for k in range(1, 9))
        shift += hi[0] * weights["weight_p_lsb"] - lo[0] * weights["weight_n_lsb"]
        decision = difference - gain * VREF * shift > 0
        code |= decision << bit
        if bit > 0:
            hi[bit - 1], lo[bit - 1] = int(decision), int(not decision)
    return code


def convert(compiled, folder, parameters, inputs=INPUTS_MV):
    (folder / "inputs.txt").write_text("".join(f"{value}\n" for value in inputs))
    arguments = [f"+inputs={folder / 'inputs.txt'}"]
    if parameters is not None:
        (folder / "params.txt").write_text("# written by test_model\n"
                                           + "".join(f"{name} {value!r}\n" for name, value in parameters.items()))
        arguments.append(f"+model_params={folder / 'params.txt'}")
    done = subprocess.run(["vvp", "-n", str(compiled["tb_model_dc"]), *arguments], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    trim = re.findall(r"^trim_code = (\d+)$", done.stdout, re.M)
    codes = [int(code) for code in re.findall(r"^code \S+ (\d+)$", done.stdout, re.M)]
    assert len(trim) == 1 and len(codes) == len(inputs), done.stdout
    return int(trim[0]), codes


def test_ideal_model_gives_ideal_codes(compiled, tmp_path):
    trim, codes = convert(compiled, tmp_path, None)
    lsb_mv = 2 * VREF / 1024 * 1e3
    assert trim == 0
    assert codes == [min(1023, max(0, math.ceil(value / lsb_mv) + 511)) for value in INPUTS_MV]
    assert codes == [reference_code(value, ideal_weights()) for value in INPUTS_MV]


def test_gain_below_one_widens_the_codes(compiled, tmp_path):
    _, ideal = convert(compiled, tmp_path, None)
    _, codes = convert(compiled, tmp_path, {"gain": 0.98, "noise_on": 0})
    assert codes == [reference_code(value, ideal_weights(), gain=0.98) for value in INPUTS_MV]
    # A smaller DAC step spans a smaller input range, so every code moves away from mid-scale.
    assert all(abs(code - 511.5) >= abs(base - 511.5) for code, base in zip(codes, ideal))
    assert codes != ideal


def test_one_unit_less_in_bit_8_moves_a_code(compiled, tmp_path):
    weights = {name: value * 512 / 511 for name, value in ideal_weights().items()}
    weights["weight_p_a8"] = 127 / 511
    inputs = [1.17, 299.5, 600.7, 899.3, -299.5]
    _, ideal = convert(compiled, tmp_path, None, inputs)
    _, codes = convert(compiled, tmp_path, weights, inputs)
    assert codes == [reference_code(value, weights) for value in inputs]
    assert codes != ideal


def test_sampler_error_reaches_the_code(compiled, tmp_path):
    inputs = [600.7, -600.7, 1000.3]
    parameters = {"sampler_gain": 0.995, "sampler_c3": 0.02}
    _, codes = convert(compiled, tmp_path, parameters, inputs)
    sampled = [0.995 * value + 0.02 * (value * 1e-3) ** 3 * 1e3 for value in inputs]
    assert codes == [reference_code(value, ideal_weights()) for value in sampled]


def test_sampler_offset_reaches_the_code(compiled, tmp_path):
    inputs = [600.7, -600.7, 1000.3, -2.0]
    _, codes = convert(compiled, tmp_path, {"sampler_offset_mv": 3.5}, inputs)
    assert codes == [reference_code(value + 3.5, ideal_weights()) for value in inputs]


@pytest.mark.parametrize("trimmed_mv", [1.9, -1.9])
def test_measured_offset_replaces_the_step_at_its_code(compiled, tmp_path, trimmed_mv):
    inputs = [600.7, -600.7, 1000.3, -2.0, 0.5]
    base = {"offset_mv": 4.8, "trim_step_mv": 2.0, "noise_on": 0}
    trim, stepped = convert(compiled, tmp_path, base, inputs)
    assert trim == 0b10010
    # the average step leaves 4.8 - 2 * 2.0 = 0.8 mV
    assert stepped == [reference_code(value + 0.8, ideal_weights()) for value in inputs]
    trim, codes = convert(compiled, tmp_path, base | {"trimmed_code": 0b10010, "trimmed_offset_mv": trimmed_mv}, inputs)
    assert trim == 0b10010
    assert codes == [reference_code(value + trimmed_mv, ideal_weights()) for value in inputs]
    trim, codes = convert(compiled, tmp_path, base | {"trimmed_code": 0b00010, "trimmed_offset_mv": trimmed_mv}, inputs)
    assert codes == stepped


@pytest.mark.parametrize("offset_mv, step_mv, code", [(4.8, 2.0, 0b10010), (-7.3, 2.0, 0b00100), (0.5, 1.25, 0b10000),
                                                      (-40.0, 2.0, 0b01111)])
def test_trim_lands_on_the_rounded_code(compiled, tmp_path, offset_mv, step_mv, code):
    trim, _ = convert(compiled, tmp_path, {"offset_mv": offset_mv, "trim_step_mv": step_mv}, [0.0])
    assert trim == code


def test_late_decisions_leave_the_latch_as_it_was(compiled, tmp_path):
    # The strobe is 8.33 ns before the capture edge and the model keeps 0.1 ns of setup.
    _, on_time = convert(compiled, tmp_path, {"decision_time_ns": 8.2}, INPUTS_MV[:3])
    assert on_time == [reference_code(value, ideal_weights()) for value in INPUTS_MV[:3]]
    trim, late = convert(compiled, tmp_path, {"decision_time_ns": 8.3}, INPUTS_MV[:3])
    assert trim == 0b01111 and late == [0, 0, 0]


@pytest.mark.parametrize("text, message", [("bogus 1\n", "unknown model parameter bogus"),
                                           ("gain\n", "expected a name and a value"),
                                           ("gain 1 2\n", "expected a name and a value")])
def test_bad_parameter_file_is_fatal(compiled, tmp_path, text, message):
    (tmp_path / "params.txt").write_text(text)
    (tmp_path / "inputs.txt").write_text("0\n")
    done = subprocess.run(["vvp", "-n", str(compiled["tb_model_dc"]), f"+inputs={tmp_path / 'inputs.txt'}",
                           f"+model_params={tmp_path / 'params.txt'}"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and message in done.stdout + done.stderr


def test_missing_parameter_file_is_fatal(compiled, tmp_path):
    (tmp_path / "inputs.txt").write_text("0\n")
    done = subprocess.run(["vvp", "-n", str(compiled["tb_model_dc"]), f"+inputs={tmp_path / 'inputs.txt'}",
                           f"+model_params={tmp_path / 'missing.txt'}"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "cannot be read" in done.stdout + done.stderr


def comparator_counts(compiled, path, *arguments):
    """Run the comparator noise testbench into path and return its input_mv, ones and total columns."""
    done = subprocess.run(["vvp", "-n", str(compiled["tb_comparator_noise"]), f"+out={path}", *arguments],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(path, ndmin=2)
    assert table.shape == (9, 3)
    return table[:, 0], table[:, 1], table[:, 2]


def test_comparator_noise_counts_are_sane(compiled, tmp_path):
    inputs, ones, total = comparator_counts(compiled, tmp_path / "counts.txt")
    assert np.all(total == 1000)
    assert np.all(np.diff(inputs) > 0) and np.all(np.diff(ones) >= 0)
    assert 0 < ones[0] < 100 and 900 < ones[-1] < 1000
    # The offset is added to the input, so the 50% point lies at +0.8 mV.
    assert inputs[4] == pytest.approx(0.8) and 450 <= ones[4] <= 550


def test_comparator_noise_repeats_with_its_seed(compiled, tmp_path):
    first = comparator_counts(compiled, tmp_path / "first.txt", "+seed=9")[1]
    again = comparator_counts(compiled, tmp_path / "again.txt", "+seed=9")[1]
    other = comparator_counts(compiled, tmp_path / "other.txt", "+seed=10")[1]
    assert np.array_equal(first, again) and not np.array_equal(first, other)


@pytest.mark.parametrize("offset_mv, noise_mv, seed", [(-0.8, 0.4, 5), (0.3, 0.55, 11)])
def test_probit_fit_recovers_the_model_noise(compiled, tmp_path, offset_mv, noise_mv, seed):
    inputs, ones, total = comparator_counts(compiled, tmp_path / "counts.txt", f"+offset_mv={offset_mv}",
                                            f"+noise_mv={noise_mv}", f"+seed={seed}")
    result = probit.fit(inputs, ones, total)

    # Three standard errors of the fit, so a correct model fails about once in 400 seeds.
    assert abs(result.sigma_mv - noise_mv) < 3 * result.sigma_error_mv
    assert abs(result.centre_mv + offset_mv) < 3 * result.centre_error_mv
    assert result.sigma_error_mv < 0.1 * noise_mv
