"""Writes doc/startup_mismatch.md from the run folders that `make startup` left."""

import argparse
import math
import pathlib
import re
import sys

from measure.startup import LEVELS, sample_summary, signed_code, spread, worst
from measure.waveform import MeasureError

POINT = re.compile(r"^\* (\S+) start_level=(\S+) sample (\d+)\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?\s*$", re.M)
WANTED = ("trim_code", "residual_offset_mv", "pretrim_signed_offset_mv", "trim_step_mv", "start_plate_difference_mv")

# A threshold that moves across one bisection point shifts by the 40 uV bracket
# of the sequencer's 12 steps, and reading it on the plates adds a few uV.
SAME_DRAW_MV = 0.05


def steps_text(code):
    steps = signed_code(code)
    return f"{steps:+d}" if steps else "0"


def level_name(level):
    return "0" if level == 0 else f"{level * 100:+.0f}%"


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def source(cells):
    """Which blocks came from a schematic and which from an extracted layout."""
    drawn = [name for name, extracted in cells if extracted]
    plain = [name for name, extracted in cells if not extracted]
    if not drawn:
        return "Every block was simulated from its schematic, none from an extracted layout."
    return (f"The {listed(drawn)} came from {'its' if len(drawn) == 1 else 'their'} extracted layout "
            f"and the {listed(plain)} from their schematics.")


def read_runs(spec):
    """{sample: {level: figures}}, {(sample, level): reason} of the failed runs, the corners and the cell lists."""
    runs, failed, corners, netlists = {}, {}, set(), set()
    for folder in sorted(spec.glob("*/")):
        header = folder / "header.spice"
        if not header.is_file():
            continue
        found = POINT.match(header.read_text().split("\n", 1)[0])
        if not found:
            raise MeasureError(f"{header} does not name a start level and a sample")
        corner, level, sample = found[1], float(found[2]), int(found[3])
        corners.add(corner)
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
        if all(math.isfinite(figures.get(name, math.nan)) for name in WANTED):
            runs.setdefault(sample, {})[level] = figures
        else:
            lines = [line.strip() for line in text.split("\n") if line.strip()]
            failed[(sample, level)] = lines[-1] if lines else "the run left no command.log"
    return runs, failed, corners, netlists


def table(runs, failed, samples):
    rows, problems, agreeing, residuals, spreads, steps, plates, moved = [], [], 0, {}, [], [], [], []
    for sample in range(1, samples + 1):
        figures = runs.get(sample, {})
        for level in LEVELS:
            if level not in figures and (sample, level) not in failed:
                failed[(sample, level)] = "no run was found"
        codes = [steps_text(figures[level]["trim_code"]) if level in figures else "failed" for level in LEVELS]
        offsets = [f"{figures[level]['residual_offset_mv']:+.3f}" if level in figures else "failed"
                   for level in LEVELS]
        pretrim = f"{figures[0.0]['pretrim_signed_offset_mv']:+.3f}" if 0.0 in figures else "failed"
        try:
            agree, (level, residual) = sample_summary(figures)
        except MeasureError:
            agree = None
        else:
            residuals[(sample, level)] = residual
            agreeing += agree
            if not agree:
                problems.append(f"Sample {sample}: the codes at +90% and -90% are {codes[0]} and {codes[2]}, "
                                f"against {codes[1]} at 0, so they differ by more than one trim step.")
            offset_spread = spread([figures[level]["pretrim_signed_offset_mv"] for level in LEVELS])
            spreads.append(offset_spread)
            moved.append(spread([figures[level]["residual_offset_mv"] for level in LEVELS]))
            if offset_spread > SAME_DRAW_MV:
                problems.append(f"Sample {sample}: the pre-trim offsets at the three levels spread over "
                                f"{offset_spread:.3f} mV, more than {SAME_DRAW_MV} mV, so the levels may not "
                                "share one mismatch draw.")
            steps += [figures[level]["trim_step_mv"] for level in LEVELS]
            plates += [figures[level]["start_plate_difference_mv"] for level in LEVELS if level]
        mark = {True: "yes", False: "no", None: "no data"}[agree]
        rows.append(f"| {sample} | {' | '.join(codes)} | {mark} | {' | '.join(offsets)} | {pretrim} |")
    for (sample, level), reason in sorted(failed.items()):
        problems.append(f"Sample {sample} at {level_name(level)}: the run failed ({reason}).")
    return rows, problems, agreeing, residuals, spreads, steps, plates, moved


def document(out, samples, commit, minutes):
    spec = out / "spec" / "startup"
    if not spec.is_dir():
        raise MeasureError(f"{spec} does not exist; run make startup")
    runs, failed, corners, netlists = read_runs(spec)
    if len(corners) != 1:
        raise MeasureError(f"the runs are at corners {sorted(corners)}, not at one")
    if len(netlists) != 1:
        raise MeasureError("the runs differ in their cells, or none lists them")
    corner = corners.pop()
    rows, problems, agreeing, residuals, spreads, steps, plates, moved = table(runs, failed, samples)

    lines = [
        "# Start-up trim over mismatch",
        "",
        "At every start-up the controller samples the input, joins the CDAC top plates with short_switch for "
        "two cycles and then runs its five-decision search on the comparator (the sign, then four magnitude "
        "bits). An input held at a large level through reset leaves its charge on the plates until the short "
        "removes it, and any that is left would bias the search. We therefore hold +90%, 0 and -90% of full "
        f"scale through reset on {samples} mismatch samples and compare the codes found.",
        "",
        f"This note was generated by benches/startup_table.py from `make startup`, which ran `signoff sim "
        f"benches/startup.toml startup --corner {corner} --samples {samples} -j 6` on commit {commit} at the "
        f"{corner} corner" + (f" in {minutes:.0f} minutes" if minutes else "") + f". {source(netlists.pop())}",
        "",
        "## Bench",
        "",
        "- The startup bench (benches/startup.py) simulates the front end of sar_adc_core as the core wires "
        "it: both bootstrap switches, both CDAC sides in their sampling state, short_switch, clock_gen with "
        "its buffers, the comparator with its trim array, and vref through 20 ohm with vref_decap. The DAC "
        "drivers are left out, because with the DAC lines idle they only hold the bottom plates at vref and "
        "ground, and they made each run seven times longer.",
        "- The controller runs in Icarus through d_cosim inside the trim bench's sequencer, which passes on "
        "its sample_en, short_en and cmp_en during the search.",
        "- The differential input (50 ohm a side, common mode vcm) is held at the start level through reset "
        "and the controller's whole search. Full scale is the top-plate gain from the bit-8 step times vref, "
        "measured in each run on the whole sar_adc_core, drivers included.",
        "- After the search the sampling switches track and the input is bisected with one strobe a step, "
        "before trim, with the full code and with the controller's code. The thresholds are read as the "
        "top-plate difference at each strobe.",
        "- signoff seeds a sample by its number alone, so a sample draws the same mismatch at every start "
        "level. The pre-trim offsets bear this out when they agree across the levels within "
        f"{SAME_DRAW_MV} mV (one bisection step of 40 uV and the plate reading).",
        "- Codes are given in trim steps, and a positive code raises the comparator's threshold. Two codes "
        "agree when they differ by at most one step from the code found at 0.",
        "",
        "## Results",
        "",
        "| Sample | Code +90% | Code 0 | Code -90% | Agree | Residual +90% (mV) | Residual 0 (mV) "
        "| Residual -90% (mV) | Pre-trim (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    judged = len(residuals)
    summary = [f"{agreeing} of {samples} samples agree within one trim step."]
    if residuals:
        (sample, level), residual = worst(residuals)
        summary.append(f"The worst residual offset after trim is {residual:+.3f} mV (sample {sample} at "
                       f"{level_name(level)}), over the {judged} sample{'s' * (judged != 1)} with all three runs.")
    if spreads:
        summary.append(f"The pre-trim offsets of a sample spread over at most {max(spreads) * 1e3:.2g} uV "
                       f"across the three levels, and its residuals over at most {max(moved) * 1e3:.0f} uV.")
    if plates:
        summary.append(f"With +90% or -90% held, the top plates were at most {max(plates) * 1e3:.1f} uV "
                       "apart at the first sign strobe.")
    if steps:
        summary.append(f"The trim step (the full code's shift over 15) lies between {min(steps):.2f} and "
                       f"{max(steps):.2f} mV.")
    lines += [" ".join(summary), "", "## Failures", ""]
    lines += [f"- {problem}" for problem in problems] or ["None."]
    return "\n".join(lines) + "\n", bool(failed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="the --out folder of the signoff sim run")
    parser.add_argument("doc", type=pathlib.Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--minutes", type=float, default=0.0, help="wall time of the run")
    args = parser.parse_args()
    try:
        text, broken = document(args.out, args.samples, args.commit, args.minutes)
    except MeasureError as error:
        print(f"startup_table: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(text)
    print(f"wrote {args.doc}")
    if broken:
        print("startup_table: some runs failed; they are listed in the note", file=sys.stderr)
    return int(broken)


if __name__ == "__main__":
    sys.exit(main())
