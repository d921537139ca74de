import re
import subprocess

import pytest

CONTROLLER = ["rtl/sar_ctrl.sv"]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("controller")
    built = {}
    for top, sources in (("tb_sar_ctrl", ["tests/tb_sar_ctrl.sv"]),
                         ("tb_trim_sequencer", ["tests/tb_trim_sequencer.sv", "benches/trim_sequencer.sv"])):
        target = folder / top
        subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", top, *sources, *CONTROLLER], check=True)
        built[top] = target
    target = folder / "tb_trim_range_sequencer"
    subprocess.run(["iverilog", "-g2012", "-Ptb_trim_sequencer.RANGE_ONLY=1", "-o", str(target), "-s",
                    "tb_trim_sequencer", "tests/tb_trim_sequencer.sv", "benches/trim_sequencer.sv", *CONTROLLER],
                   check=True)
    built["tb_trim_range_sequencer"] = target
    return built


def run(binary, *arguments):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"^failures = (\d+)$", done.stdout, re.M)
    assert len(found) == 1, f"no failure count in:\n{done.stdout}"
    return int(found[0]), done.stdout


@pytest.mark.parametrize("arguments", [
    [],
    ["+offset_mv=7.3", "+vin_mv=100"],
    ["+offset_mv=-5.2", "+vin_mv=-211.3"],
    ["+offset_mv=0.9", "+contrary_mask=3"],
    ["+offset_mv=-31", "+contrary_mask=24"],
])
def test_controller_bench_passes(compiled, arguments):
    failures, text = run(compiled["tb_sar_ctrl"], *arguments)
    assert failures == 0, text
    assert "unknown_outputs = 0" in text


@pytest.mark.parametrize("offset", ["7.337", "-7.337", "0.413", "-19.9", "28.77"])
def test_trim_sequencer_finds_thresholds(compiled, offset):
    failures, text = run(compiled["tb_trim_sequencer"], f"+offset_mv={offset}", "+trim_step_mv=2.0")
    assert failures == 0, text


@pytest.mark.parametrize("offset", ["7.337", "-19.9"])
def test_range_only_sequencer_finds_both_thresholds(compiled, offset):
    failures, text = run(compiled["tb_trim_range_sequencer"], f"+offset_mv={offset}", "+trim_step_mv=2.0")
    assert failures == 0, text
    assert "phase 3" not in text
    assert re.search(r"^phase 1: 15 decisions", text, re.M) and re.search(r"^phase 2: 14 decisions", text, re.M), text


# D_COSIM INSTANCE OF THE CONTROLLER

from benches.runner import MODE_INPUTS, BenchError, cosim_instance  # noqa: E402


def test_cosim_instance_ties_undriven_modes_low():
    bridge, instance = cosim_instance("actrl", "controller", "q1_d q0_d")
    assert bridge == "actrl_modes [0 0 0 0 0 0 0 0] [" + " ".join(f"actrl_{m}_d" for m in MODE_INPUTS) + "] bridge_in"
    assert instance.startswith("actrl [clk_d rst_d cmp_d actrl_pd_d actrl_trim_req_d actrl_trim_load_d actrl_trim_in4_d")
    assert instance.endswith("actrl_trim_in0_d] [q1_d q0_d] controller")


def test_cosim_instance_bridges_a_driven_mode():
    bridge, _ = cosim_instance("actrl", "controller", "q0_d", {"pd": "pd_src", "trim_in0": "code0"})
    assert bridge.startswith("actrl_modes [pd_src 0 0 0 0 0 0 code0] [")


def test_cosim_instance_refuses_an_unknown_mode():
    with pytest.raises(BenchError, match="power_down"):
        cosim_instance("actrl", "controller", "q0_d", {"power_down": "pd_src"})


def test_cosim_instance_of_a_shell_without_modes():
    lines = cosim_instance("aseq", "sequencer", "a_d b_d", mode_inputs=False)
    assert lines == ["aseq [clk_d rst_d cmp_d] [a_d b_d] sequencer"]
    with pytest.raises(BenchError, match="no mode inputs"):
        cosim_instance("aseq", "sequencer", "a_d", {"pd": "pd_src"}, mode_inputs=False)


def test_cosim_shell_input_order():
    """in_vec of sar_ctrl_cosim holds clk, rst_n, cmp and the mode inputs in this order, MSB first."""
    with open("rtl/sar_ctrl_cosim.sv") as shell:
        text = shell.read()
    assert "input  wire [10:0] in_vec" in text
    names = ["clk", "rst_n", "cmp", "pd", "trim_req", "trim_load"]
    for index, name in enumerate(names):
        assert re.search(rf"\.{name}\s+\(in_vec\[{10 - index}\]\)", text), name
    assert re.search(r"\.trim_in\s+\(in_vec\[4:0\]\)", text)
    assert list(MODE_INPUTS[:3]) == names[3:]
