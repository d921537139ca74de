"""Systematic bit-weight error of one drawn CDAC side from the weights bench."""

import os

import numpy as np

from measure.waveform import MeasureError, guarded, print_figures, run_folder

UNITS = {f"{half}{bit}": 2 ** (bit - 1) for half in "ab" for bit in range(8, 0, -1)}
UNITS["a0"] = 1
ARRAY_UNITS = 512
DRIVEN = list(UNITS) + ["vss", "vref"]


def read_capacitances(path):
    """'line farads' lines: every driven line and the whole top plate, once each, positive."""
    found = {}
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}: cannot read the line '{line}'")
        name, value = fields
        if name in found:
            raise MeasureError(f"{path} gives {name} twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is not a number") from error
    missing = sorted(set(DRIVEN + ["top"]) - set(found))
    extra = sorted(set(found) - set(DRIVEN + ["top"]))
    if missing or extra:
        raise MeasureError(f"{path}: missing {missing}, unexpected {extra}")
    values = np.array(list(found.values()))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path} holds a value that is not finite")
    for name in list(UNITS) + ["top"]:
        if found[name] <= 0:
            raise MeasureError(f"{name} has {found[name]:g} F to the top plate, not a positive value")
    return found


def weight_errors(capacitance):
    """Each group's error in LSB against its share of the array, and the top plate's parasitic.

    The in-array dummy has its bottom plate on vss with the ring and the wiring, so
    it cannot be driven alone. It is drawn as the same unit as a0 beside it and
    taken equal to a0, so its error is a0's. Whatever else the top plate sees
    (vss, vref, substrate) is its parasitic.
    """
    groups = {name: capacitance[name] for name in UNITS}
    groups["dummy"] = capacitance["a0"]
    array = sum(groups.values())
    units = dict(UNITS, dummy=1)
    errors = {name: abs(value / array * ARRAY_UNITS - units[name]) for name, value in groups.items()}
    parasitic = capacitance["top"] - array
    if parasitic < 0 and -parasitic > 1e-3 * array:
        raise MeasureError(f"the top plate's {capacitance['top']:g} F is less than its groups' {array:g} F")
    return errors, array, parasitic


def analyse(folder):
    capacitance = read_capacitances(os.path.join(folder, "cdac_weights.txt"))
    errors, array, parasitic = weight_errors(capacitance)
    figures = {"weight_error_lsb": max(errors.values())}
    figures.update({f"error_{name}_lsb": value for name, value in errors.items() if name != "dummy"})
    figures["array_pf"] = array * 1e12
    figures["unit_ff"] = array / ARRAY_UNITS * 1e15
    figures["top_parasitic_ff"] = parasitic * 1e15
    figures["top_parasitic_share_pct"] = parasitic / array * 100
    return figures


def main():
    print_figures(analyse(run_folder()))


if __name__ == "__main__":
    guarded("weights", main)
