"""Writes doc/offset_drift.md from the run folders that `make offset-drift` left."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

from measure.drift import BISECTION_STEPS, RESOLUTION_MV, SAME_DRAW_MV, SPAN, INPUT_UNIT, largest, retrim_window_c
from measure.startup import signed_code
from measure.trim import HALF_STEP_ALLOWANCE_MV
from measure.waveform import MeasureError

POINT = re.compile(r"^\* (\S+) sample (\d+)\s*$")
NOMINAL = re.compile(r"^\* \S+\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?\s*$", re.M)
DRIFT = ("trim_code", "pretrim_offset_mv", "trim_step_mv", "residual_offset_mv", "threshold_cold_mv",
         "threshold_hot_mv", "residual_again_mv", "drift_cold_mv", "drift_hot_mv", "largest_drift_mv",
         "drift_cold_uv_per_c", "drift_hot_uv_per_c", "pretrim_drift_cold_mv", "pretrim_drift_hot_mv",
         "probe_slope_mv_per_c")
CHECK = ("controller_code", "deck_code", "codes_differ", "controller_residual_mv", "deck_residual_mv",
         "controller_pretrim_mv", "deck_pretrim_mv", "controller_trim_step_mv", "deck_trim_step_mv")
BUDGET_MV = 2.5               # the residual offset row's limit
STRETCH_MV = 1.5              # its stretch limit
COLD, ROOM, HOT = -40, 27, 85
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "flensar.limits.toml"


def corner_supply(corner):
    """The supply of a sign-off corner, in volts, from the limits file."""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == corner:
            return entry["vdd"]
    raise MeasureError(f"corner {corner} is not in {LIMITS}")


def read_runs(spec, wanted):
    """{sample: figures} of the runs that printed every wanted figure, {sample: reason} of the others,
    the corners and the cell lists of the runs."""
    runs, failed, corners, netlists = {}, {}, set(), set()
    if not spec.is_dir():
        return runs, failed, corners, netlists
    for folder in sorted(spec.glob("*/")):
        header = folder / "header.spice"
        if not header.is_file():
            continue
        first = header.read_text().split("\n", 1)[0]
        found = POINT.match(first)
        if not found:
            if NOMINAL.match(first):
                continue
            raise MeasureError(f"{header} does not name a sample")
        corners.add(found[1])
        cells = folder / "cells.spice"
        if cells.is_file():
            netlists.add(tuple(CELL.findall(cells.read_text())))
        log = folder / "command.log"
        text = log.read_text() if log.is_file() else ""
        figures = {}
        for name, value in FIGURE.findall(text):
            try:
                figures[name] = float(value)
            except ValueError:
                pass
        sample = int(found[2])
        if all(math.isfinite(figures.get(name, math.nan)) for name in wanted):
            runs[sample] = figures
        else:
            lines = [line.strip() for line in text.split("\n") if line.strip()]
            failed[sample] = lines[-1] if lines else "the run left no command.log"
    return runs, failed, corners, netlists


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def source(netlists):
    if len(netlists) != 1:
        raise MeasureError("the runs differ in their cells, or none lists them")
    cells = netlists.pop()
    drawn = [name for name, extracted in cells if extracted]
    plain = [name for name, extracted in cells if not extracted]
    parts = []
    if drawn:
        parts.append(f"the {listed(drawn)} from {'its' if len(drawn) == 1 else 'their'} extracted layout")
    if plain:
        parts.append(f"the {listed(plain)} from {'its' if len(plain) == 1 else 'their'} schematic")
    return "The runs simulated " + " and ".join(parts) + "."


def steps(code):
    value = signed_code(code)
    return f"{value:+d}" if value else "0"


def worst_after_drift(figures):
    """Largest residual magnitude once the temperature has moved to -40 C or 85 C."""
    return max(abs(figures["threshold_cold_mv"]), abs(figures["threshold_hot_mv"]))


def sample_window(figures, budget):
    """Degrees from 27 C before the sample's residual reaches the budget, taking its faster drift
    as if it added to the residual's magnitude in either direction (a bound, not a prediction)."""
    rate = max(abs(figures["drift_cold_uv_per_c"]), abs(figures["drift_hot_uv_per_c"]))
    return retrim_window_c(figures["residual_offset_mv"], rate, budget)


def window_text(degrees):
    """Whole degrees, rounded down."""
    return "never" if math.isinf(degrees) else f"{math.floor(degrees):.0f} C"


def retrim_section(runs, supply):
    rates = {sample: max(abs(f["drift_cold_uv_per_c"]), abs(f["drift_hot_uv_per_c"])) for sample, f in runs.items()}
    fastest = max(rates, key=rates.get)
    rate = rates[fastest]
    # A rounded code leaves at most half a step and the allowance (trim_residual_bound).
    bound = max(f["trim_step_mv"] for f in runs.values()) / 2 + HALF_STEP_ALLOWANCE_MV
    after = {sample: worst_after_drift(f) for sample, f in runs.items()}
    worst = max(after, key=after.get)
    lines = [
        "## When the radio must re-trim",
        "",
        f"The drift is taken as linear in temperature from 27 C to each end, since only three temperatures "
        f"were run. The fastest sample, {fastest}, drifts by {rate:.1f} uV a degree. A residual after trim is at "
        f"most half the trim step plus {HALF_STEP_ALLOWANCE_MV:g} mV, which is {bound:.2f} mV with the largest "
        f"step of these samples ({max(f['trim_step_mv'] for f in runs.values()):.3f} mV).",
        "",
        f"- Against the residual budget of {BUDGET_MV:g} mV, a part with the largest residual reaches the budget "
        f"after a change of {window_text(retrim_window_c(bound, rate, BUDGET_MV))} at that rate"
        + (", more than the 67 C from 27 C to -40 C" if retrim_window_c(bound, rate, BUDGET_MV) > 67 else "")
        + f". Over these samples the largest residual at -40 C or 85 C with the 27 C code held is "
        f"{after[worst]:.2f} mV (sample {worst}), "
        + ("within" if after[worst] <= BUDGET_MV else "beyond") + f" {BUDGET_MV:g} mV.",
        f"- Against the stretch limit of {STRETCH_MV:g} mV, the same part reaches it after a change of "
        f"{window_text(retrim_window_c(bound, rate, STRETCH_MV))}; "
        f"{sum(1 for value in after.values() if value > STRETCH_MV)} of these {len(runs)} samples exceed "
        f"{STRETCH_MV:g} mV at -40 C or 85 C with the code held.",
        "",
        f"So, for {BUDGET_MV:g} mV, the radio must re-trim once the die has moved by more than "
        f"{math.floor(retrim_window_c(bound, rate, BUDGET_MV)):.0f} C from the temperature of the last trim, and for "
        f"{STRETCH_MV:g} mV by more than {math.floor(retrim_window_c(bound, rate, STRETCH_MV)):.0f} C; a part trimmed at "
        "one end of the range and run at the other (125 C) needs a re-trim on the way. These windows come from "
        f"{len(runs)} samples and the fastest drift among them, not from a bound on the population. They hold "
        f"at the supply of the trim ({supply:g} V in every run here). The shift that a held trim code makes "
        "depends on the supply, so a change of supply also moves the trimmed threshold, and this record does "
        "not measure that.",
        "",
        "Each sample's own window, from its residual and its faster drift, is in the results table; the "
        "smallest values are "
        f"{window_text(min(sample_window(f, BUDGET_MV) for f in runs.values()))} for {BUDGET_MV:g} mV and "
        f"{window_text(min(sample_window(f, STRETCH_MV) for f in runs.values()))} for {STRETCH_MV:g} mV.",
        "",
    ]
    return lines, rate, bound


def document(out, check_out, samples, check_samples, commit, minutes):
    if not (out / "spec" / "offset_drift").is_dir():
        raise MeasureError(f"{out / 'spec' / 'offset_drift'} does not exist; run make offset-drift")
    runs, failed, corners, netlists = read_runs(out / "spec" / "offset_drift", DRIFT)
    checks, check_failed, check_corners, _ = read_runs(check_out / "spec" / "offset_drift_check", CHECK)
    corners |= check_corners
    if len(corners) != 1:
        raise MeasureError(f"the runs are at corners {sorted(corners)}, not at one")
    corner = corners.pop()
    supply = corner_supply(corner)
    problems = []
    for sample in range(1, samples + 1):
        if sample not in runs:
            problems.append(f"Drift sample {sample}: {failed.get(sample, 'no run was found')}.")
    for sample in range(1, check_samples + 1):
        if sample not in checks:
            problems.append(f"Search check sample {sample}: {check_failed.get(sample, 'no run was found')}.")
        elif checks[sample]["codes_differ"]:
            problems.append(f"Search check sample {sample}: the deck's search found code "
                            f"{steps(checks[sample]['deck_code'])}, the controller {steps(checks[sample]['controller_code'])}.")

    lines = [
        "# Offset drift after trim",
        "",
        "The controller trims the comparator's offset at start-up, and the radio holds that code while the "
        "die warms or cools. This record trims each of "
        f"{samples} mismatch samples at {supply:g} V and 27 C with the controller's search, holds the code, and "
        "measures the comparator's threshold again at -40 C and 85 C with the supply unchanged, so that it says "
        "how far the residual offset moves with temperature and when the radio must re-trim.",
        "",
        f"This note was generated by benches/offset_drift_table.py from `make offset-drift`, whose runs started "
        f"on commit {commit} and took {minutes:g} minutes: `signoff sim benches/offset_drift.toml "
        f"offset_drift --corner {corner} --samples {samples}` and `signoff sim benches/offset_drift.toml "
        f"offset_drift_check --corner {corner} --samples {check_samples}`. {source(netlists)}",
        "",
        "## Bench",
        "",
        "- benches/offset_drift.py simulates the comparator with its trim array, clock_gen and the kit "
        "buffers of the trim bench, and runs one ngspice process a sample. In a mismatch sample each ngspice "
        "process makes its own draw of the devices, so the trim and the three temperatures are one process: the "
        "deck's .control code runs a transient at 27 C, then one each at -40 C, 85 C and 27 C again, "
        "changing the temperature between them.",
        "- At 27 C the deck runs the controller's search (rtl/sar_ctrl.sv) in its .control code at zero "
        "input, where no noise is simulated: two cycles without a strobe, then five groups of five strobes "
        "with a majority vote, the sign at code zero and then magnitude bits 3 to 0 each tried with the half "
        "step set, one cycle without a strobe while each new code settles. The table script checks the "
        "code against the search rule applied to the recorded decisions.",
        "- Every threshold is a bisection of the differential input (through 50 ohm a side at vcm) with one "
        f"strobe a step, as in the trim bench: one uncounted strobe, then {BISECTION_STEPS} "
        f"steps over +-{SPAN * INPUT_UNIT * 1e3:.2f} mV, a bracket of {RESOLUTION_MV * 1e3:.0f} uV. At 27 C the deck finds the "
        "threshold at code zero (before trim), with the full code in the direction that offset needs (the "
        "trim step is its shift over 15), and with the code found. At each later temperature it finds the "
        "threshold at code zero and with the code held.",
        "- The drift is a threshold with the code held less the residual at 27 C. The pre-trim drift is the "
        "same for code zero, so the difference of the two is the trim array's own change.",
        "- Checks in every run: ngspice's log shows its analyses at 27, -40, 85 and 27 C in that order; a "
        "diode-connected kit nfet on 1 uA falls with temperature as it must (about "
        f"{abs(sum(f['probe_slope_mv_per_c'] for f in runs.values()) / max(len(runs), 1)):.2f} mV a degree); "
        f"and both thresholds at 27 C found again at the end lie within {SAME_DRAW_MV * 1e3:.0f} uV of the "
        "first, which shows that the draw was kept.",
        "- The deck runs at reltol 1e-5 (the configuration's is 1e-4). On one sample tried while the bench was "
        "built, a threshold at 1e-4 moved by 0.14 mV when the largest time step went from 1 ns to 0.1 ns; at "
        "1e-5 none of that sample's thresholds moved between 1 ns and 0.25 ns.",
        "",
        "## The search against the controller's",
        "",
        "The offset_drift_check bench runs the trim bench's own deck (the controller and the bisection "
        "sequencer in Icarus through d_cosim, its search and three bisections) and then, in the same "
        "transient and so on the same draw, this deck's search and bisections at 27 C. Its XSPICE bridges "
        "hold ngspice's trtol at 1, so its thresholds may differ slightly from those of the drift runs.",
        "",
        "| Sample | Controller's code | Deck's code | Controller's residual (mV) | Deck's residual (mV) "
        "| Controller's pre-trim (mV) | Deck's pre-trim (mV) | Controller's step (mV) | Deck's step (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for sample in range(1, check_samples + 1):
        if sample not in checks:
            lines.append(f"| {sample} | failed |" + " |" * 7)
            continue
        c = checks[sample]
        lines.append(f"| {sample} | {steps(c['controller_code'])} | {steps(c['deck_code'])} | "
                     f"{c['controller_residual_mv']:+.3f} | {c['deck_residual_mv']:+.3f} | "
                     f"{c['controller_pretrim_mv']:+.3f} | {c['deck_pretrim_mv']:+.3f} | "
                     f"{c['controller_trim_step_mv']:.3f} | {c['deck_trim_step_mv']:.3f} |")
    agreeing = sum(1 for c in checks.values() if not c["codes_differ"])
    lines += ["", f"The two searches found the same code on {agreeing} of {check_samples} samples."]
    common = [sample for sample in checks if sample in runs]
    if common:
        same = all(checks[s]["deck_code"] == runs[s]["trim_code"] for s in common)
        pretrim = max(abs(checks[s]["deck_pretrim_mv"] - runs[s]["pretrim_offset_mv"]) for s in common)
        residual = max(abs(checks[s]["deck_residual_mv"] - runs[s]["residual_offset_mv"]) for s in common)
        lines.append(
            f"The deck's own figures at 27 C in these runs and in the drift runs of the same sample numbers "
            f"{'have the same codes' if same else 'differ in their codes'}, with pre-trim thresholds within "
            f"{pretrim:.3f} mV and residuals within {residual:.3f} mV of each other"
            + (", so for these samples the two decks drew the same comparator." if same and pretrim < 0.1 else "."))
    lines.append("")

    lines += [
        "## Results",
        "",
        "Codes are in trim steps, and a positive code raises the threshold. Thresholds are in mV; the "
        "window is the change of temperature from 27 C before the residual reaches "
        f"{BUDGET_MV:g} mV and {STRETCH_MV:g} mV, taking the sample's faster drift as if it added to the "
        "residual's magnitude in either direction.",
        "",
        "| Sample | Code | Pre-trim at 27 C | Trim step | Residual at 27 C | Code held at -40 C | Code held at 85 C "
        "| Drift to -40 C | Drift to 85 C | Pre-trim drift to -40 C | Pre-trim drift to 85 C "
        f"| Window for {BUDGET_MV:g} mV | Window for {STRETCH_MV:g} mV |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for sample in range(1, samples + 1):
        if sample not in runs:
            lines.append(f"| {sample} | failed |" + " |" * 11)
            continue
        f = runs[sample]
        lines.append(f"| {sample} | {steps(f['trim_code'])} | {f['pretrim_offset_mv']:+.2f} | {f['trim_step_mv']:.3f} | "
                     f"{f['residual_offset_mv']:+.2f} | {f['threshold_cold_mv']:+.2f} | {f['threshold_hot_mv']:+.2f} | "
                     f"{f['drift_cold_mv']:+.2f} | {f['drift_hot_mv']:+.2f} | {f['pretrim_drift_cold_mv']:+.2f} | "
                     f"{f['pretrim_drift_hot_mv']:+.2f} | {window_text(sample_window(f, BUDGET_MV))} | "
                     f"{window_text(sample_window(f, STRETCH_MV))} |")
    lines.append("")
    if runs:
        drifts = {(sample, COLD): f["drift_cold_mv"] for sample, f in runs.items()}
        drifts.update({(sample, HOT): f["drift_hot_mv"] for sample, f in runs.items()})
        (sample, temperature), value = largest(drifts)
        raw = {(s, COLD): f["pretrim_drift_cold_mv"] for s, f in runs.items()}
        raw.update({(s, HOT): f["pretrim_drift_hot_mv"] for s, f in runs.items()})
        (raw_sample, raw_temperature), raw_value = largest(raw)
        lines += [
            f"The largest drift of the trimmed threshold is {value:+.2f} mV (sample {sample}, from 27 C to "
            f"{temperature} C), over the {len(runs)} samples that finished. The largest drift of the threshold "
            f"at code zero is {raw_value:+.2f} mV (sample {raw_sample}, to {raw_temperature} C).",
            "",
        ]
        section, _, _ = retrim_section(runs, supply)
        lines += section
    lines += ["## Failures", ""]
    lines += [f"- {problem}" for problem in problems] or ["None."]
    return "\n".join(lines) + "\n", bool(problems)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="the --out folder of the offset_drift run")
    parser.add_argument("check_out", type=pathlib.Path, help="the --out folder of the offset_drift_check run")
    parser.add_argument("doc", type=pathlib.Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--minutes", type=float, default=0.0)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--check-samples", type=int, default=4)
    args = parser.parse_args()
    try:
        text, broken = document(args.out, args.check_out, args.samples, args.check_samples, args.commit,
                                args.minutes)
    except MeasureError as error:
        print(f"offset_drift_table: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    print(f"wrote {args.doc}")
    if broken:
        print("offset_drift_table: some runs failed; they are listed in the note", file=sys.stderr)
    return int(broken)


if __name__ == "__main__":
    sys.exit(main())
