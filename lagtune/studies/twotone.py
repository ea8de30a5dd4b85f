"""Step and window study of the twotone bench against a 1 ps reference with 50 ns windows."""

import argparse
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import measure, revision
from . import runner

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("benches/twotone.sp")
CONFIGURATION = "signoff/lna.toml"
CORNERS = ("tt_27", "ss_m40")
POST = ".venv/bin/python -m lagtune.measure twotone"

# The chosen deck must agree with the reference within this at every corner of the study.
AGREEMENT_DB = 0.1

# The 1 ps reference took 28 minutes at tt_27 on the servo's extracted netlist and ran past
# signoff's 30 minutes at ss_m40, so its bench gets a longer limit of its own.
REFERENCE_MINUTES = 120

SETTINGS = ("step_s", "settle_s", "window_s")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    step_s: float
    settle_s: float
    window_s: float


def read_deck(text):
    """The step, settle and window lengths that the deck sets, each on one 'let' line."""
    found = {}
    for name in SETTINGS:
        hits = re.findall(rf"^let {name} = (\S+)\s*$", text, re.MULTILINE)
        if len(hits) != 1:
            raise StudyError(f"{DECK}: {len(hits)} lines 'let {name} = ...', not one")
        try:
            found[name] = float(hits[0])
        except ValueError:
            raise StudyError(f"{DECK}: 'let {name} = {hits[0]}' is not a number") from None
    return found


def variant_deck(text, variant):
    for name in SETTINGS:
        text = re.sub(rf"^let {name} = \S+\s*$", f"let {name} = {getattr(variant, name):g}", text,
                      flags=re.MULTILINE)
    return text


def variants(chosen):
    step, settle, window = (chosen[name] for name in SETTINGS)
    return (
        Variant("reference", 1e-12, 60e-9, 50e-9),
        Variant("chosen", step, settle, window),
        Variant("coarse", 2 * step, settle, window),
        Variant("early", step, settle / 2, window),
    )


def configuration(decks):
    lines = ["# Written by lagtune.studies.twotone for one study; not a sign-off configuration",
             f'include = "{CONFIGURATION}"']
    for name, deck in decks.items():
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f'post = "{POST}"']
        if name == "twotone_reference":
            lines.append(f"minutes = {REFERENCE_MINUTES}")
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    variant: Variant
    corner: str
    iip3_dbm: float | None = None
    levels: tuple = ()
    seconds: float | None = None
    problem: str = ""


def read_run(found, variant, corner):
    """The IIP3 of one variant at one corner from its run folder, or the reason there is none."""
    run = Run(variant, corner)
    if found.failure:
        run.problem = found.failure
        return run
    folder = found.folder
    try:
        _, result = measure.read_two_tone(folder)
        result.check()
    except measure.MeasureError as error:
        run.problem = str(error)
        return run
    run.iip3_dbm = result.iip3_dbm()
    run.levels = result.levels

    # The run's own simulator time, from its deck's writing to the last line of its log
    started = folder / "run.sp"
    ended = folder / "run.log"
    if started.is_file() and ended.is_file():
        run.seconds = ended.stat().st_mtime - started.stat().st_mtime
    return run


def agreement(runs):
    """Greatest distance of the chosen deck from the reference over the corners, and misses."""
    by_key = {(run.variant.name, run.corner): run for run in runs}
    misses = []
    worst = None
    for corner in sorted({run.corner for run in runs}):
        reference = by_key.get(("reference", corner))
        chosen = by_key.get(("chosen", corner))
        if reference is None or chosen is None or reference.iip3_dbm is None or chosen.iip3_dbm is None:
            misses.append(f"{corner}: the reference or the chosen deck gave no IIP3")
            continue
        distance = abs(chosen.iip3_dbm - reference.iip3_dbm)
        if worst is None or distance > worst[0]:
            worst = (distance, corner)
        if distance > AGREEMENT_DB:
            misses.append(f"{corner}: the chosen deck is {distance:.3f} dB from the reference, "
                          f"more than {AGREEMENT_DB} dB")
    return worst, misses


def _ps(seconds):
    return f"{seconds * 1e12:g} ps"


def _ns(seconds):
    return f"{seconds * 1e9:g} ns"


def text(command, run_name, runs, worst, misses):
    by_key = {(run.variant.name, run.corner): run for run in runs}
    lines = [
        "<!-- Written by lagtune.studies.twotone (make twotone-study); edit the generator, not this file. -->",
        "",
        "# Two-tone step and window study",
        "",
        f"We ran the twotone bench of {DECK} with four sets of step and window lengths, on the extracted "
        f"netlist of {run_name}, at {' and '.join(CORNERS)}. The command was `{command}`, and it ran each "
        "variant as a bench of its own through `signoff sim`, one run on each core. The reference is a "
        "1 ps run with two 50 ns windows after 60 ns. Each run measures IIP3 at both input levels and "
        "reports the least of the four figures, two IM3 products at two levels.",
        "",
        "| variant | step | settling | window | corner | IIP3 | from the reference | run time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        reference = by_key.get(("reference", run.corner))
        if run.iip3_dbm is None:
            iip3 = f"no value: {run.problem}"
            distance = ""
        else:
            iip3 = f"{run.iip3_dbm:.3f} dBm"
            distance = ("" if run.variant.name == "reference" or reference is None or reference.iip3_dbm is None
                        else f"{run.iip3_dbm - reference.iip3_dbm:+.3f} dB")
        seconds = "" if run.seconds is None else f"{run.seconds:.0f} s"
        lines.append(f"| {run.variant.name} | {_ps(run.variant.step_s)} | {_ns(run.variant.settle_s)} | "
                     f"{_ns(run.variant.window_s)} | {run.corner} | {iip3} | {distance} | {seconds} |")

    lines += ["", "## Each level and product", "",
              "IIP3 from each IM3 product against the tone beside it, in the last window, and the greatest "
              "change of a tone or product between the two windows.", "",
              "| variant | corner | level | lower product | upper product | drift |", "|---|---|---|---|---|---|"]
    for run in runs:
        for level in run.levels:
            lower, upper = level.iip3()
            lines.append(f"| {run.variant.name} | {run.corner} | {level.pin_dbm:g} dBm | {lower:.3f} dBm | "
                         f"{upper:.3f} dBm | {level.drift_db():.4f} dB |")

    lines += ["", "## Result", ""]
    if worst is not None:
        lines.append(f"The chosen deck lies at most {worst[0]:.3f} dB from the reference, at {worst[1]}, "
                     f"against the study's bound of {AGREEMENT_DB} dB.")
    chosen = [by_key.get(("chosen", corner)) for corner in CORNERS]
    reference = [by_key.get(("reference", corner)) for corner in CORNERS]
    if all(run is not None and run.seconds for run in chosen + reference):
        share = sum(run.seconds for run in chosen) / sum(run.seconds for run in reference)
        lines.append(f"Its runs took {share:.0%} of the reference's time.")
    lines += [""] + ([f"Miss: {miss}." for miss in misses] or ["No run missed."])
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m lagtune.studies.twotone")
    parser.add_argument("out_dir", help="folder for the variant decks and runs")
    parser.add_argument("report", help="the Markdown report to write")
    args = parser.parse_args(argv)
    command = "python -m lagtune.studies.twotone " + " ".join(shlex.quote(arg) for arg in argv)

    try:
        text_of_deck = (ROOT / DECK).read_text()
        chosen = read_deck(text_of_deck)
    except (StudyError, OSError) as error:
        print(f"lagtune.studies.twotone: {error}", file=sys.stderr)
        return 2

    out_dir = Path(args.out_dir)
    decks_dir = out_dir / "benches"
    decks_dir.mkdir(parents=True, exist_ok=True)
    run_name = revision.name(ROOT)
    study = variants(chosen)
    decks = {}
    for variant in study:
        deck = decks_dir / f"twotone_{variant.name}.sp"
        deck.write_text(variant_deck(text_of_deck, variant))
        decks[f"twotone_{variant.name}"] = os.path.relpath(deck, ROOT)
    path = runner.configuration_file(out_dir, "study", configuration(decks))

    jobs = min(len(study) * len(CORNERS), len(os.sched_getaffinity(0)))
    print(f"lagtune.studies.twotone: signoff sim of {len(decks)} decks at {', '.join(CORNERS)}, "
          f"{jobs} at once", flush=True)
    try:
        table = runner.simulate(ROOT, path, list(decks), out_dir, corners=CORNERS, jobs=jobs)
    except runner.RunnerError as error:
        print(f"lagtune.studies.twotone: {error}", file=sys.stderr)
        return 2
    runs = [read_run(table.run(f"twotone_{variant.name}", corner), variant, corner)
            for variant in study for corner in CORNERS]
    worst, misses = agreement(runs)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text(command, run_name, runs, worst, misses))

    for miss in misses:
        print(f"lagtune.studies.twotone: miss: {miss}", file=sys.stderr)
    print(f"lagtune.studies.twotone: signoff sim exited {table.status}; report in {report}")
    return 1 if misses or table.status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
