import re
import subprocess
import sys

from benches.runner import ROOT

INSTANCE = re.compile(r"^x(c[ab](\d)|c0|cdummy) top (\S+) sky130_fd_pr__cap_mim_m3_1 "
                      r"w=([\d.]+) l=([\d.]+) mult=(\d+) mf=(\d+) m=(\d+)$")


def instances():
    text = (ROOT / "spice" / "cdac.spice").read_text()
    return [INSTANCE.match(line) for line in text.splitlines() if line.startswith("xc")]


def test_cdac_netlist_is_its_generators_output():
    done = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_cdac.py")], check=True,
                          capture_output=True, text=True)
    assert done.stdout == (ROOT / "spice" / "cdac.spice").read_text()


def test_every_group_carries_its_units_statistics():
    found = instances()
    assert found and all(found), "an array instance does not have the expected form"
    for match in found:
        assert match.group(6) == match.group(7) == match.group(8)
        assert float(match.group(4)) >= 2.5 and float(match.group(5)) >= 2.5


def test_binary_halves_and_512_units_a_side():
    units = {match.group(1): int(match.group(8)) for match in instances()}
    for bit in range(1, 9):
        assert units[f"ca{bit}"] == units[f"cb{bit}"] == 2 ** (bit - 1)
    assert units["c0"] == units["cdummy"] == 1
    assert sum(units.values()) == 512
