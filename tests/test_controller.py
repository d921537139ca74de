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
