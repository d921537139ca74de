import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = {
    "bootstrap_switch.py": ["bootstrap_switch.sch"],
    "cdac_driver.py": ["cdac_driver.sch"],
    "clock_gen.py": ["clock_gen.sch"],
    "comparator.py": ["comparator.sch", "trim_array.sch"],
    "short_switch.py": ["short_switch.sch"],
    "vref_decap.py": ["vref_decap.sch"],
}


@pytest.mark.parametrize("script", sorted(SCRIPTS))
def test_committed_schematics_are_their_scripts_output(tmp_path, script):
    shutil.copytree(ROOT / "xschem" / "typeout", tmp_path / "xschem" / "typeout")
    subprocess.run([sys.executable, str(tmp_path / "xschem" / "typeout" / script)], check=True,
                   cwd=tmp_path / "xschem" / "typeout")
    for schematic in SCRIPTS[script]:
        written = (tmp_path / "xschem" / schematic).read_text()
        assert written == (ROOT / "xschem" / schematic).read_text(), schematic


def test_cdac_netlist_is_its_generators_output():
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_cdac.py")], check=True,
                          capture_output=True, text=True)
    assert done.stdout == (ROOT / "spice" / "cdac.spice").read_text()
    assert done.stdout.count("sky130_fd_pr__cap_mim_m3_1") == 512
