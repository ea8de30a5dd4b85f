"""Layout study: DRC, LVS, the tie ring and the bias on single layout sizes scaled."""

import argparse
import json
import math
import os
import re
import shlex
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import revision
from . import runner
from .points import ASSIGNMENT, DESIGN, Point, StudyError, edit, parse, size_value

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = "signoff/lna.toml"
GDS = "build/gds/lna.gds"
REPORT = "build/signoff/lna/report.json"
CHECKS = ("drc", "lvs")
FACTORS = (0.5, 1.5)
WORKERS = 4

# Bias of each point that is clean in DRC and LVS, from the op bench on its extracted netlist
BENCH = "op"
CORNER = "tt_27"
FIGURE = "bias_ma"

# A part whose sizes keep the bias sizes carries no DC current of the bias, so a move of the bias
# at its points comes from the drawing alone.
SETS = "sets"
KEEPS = "keeps"

# Every section that lagtune.layout draws, with the part it is, the sizes that change its drawing
# and what it does to the bias, in the order of lagtune.circuit
HBT = ("instances", "nx")
RESISTOR = ("w", "l")
CAPACITOR = ("w", "l", "pieces")
MOS = ("w", "l", "ng")
SECTIONS = {
    "q1": ("Q1, the input device", HBT, SETS),
    "re": ("RE, the emitter resistor of each Q1 instance", RESISTOR, SETS),
    "q2": ("Q2, the cascode", HBT, SETS),
    "rl": ("RL, the load", RESISTOR, SETS),
    # CF blocks the DC path of RF, and COUT that of RSTAB.
    "rf": ("RF, the feedback resistor", RESISTOR, KEEPS),
    "cf": ("CF, the feedback capacitor", CAPACITOR, KEEPS),
    "cin": ("CIN, the DC block at RFIN", CAPACITOR, KEEPS),
    "cout": ("COUT, the DC block at RFOUT", CAPACITOR, KEEPS),
    "rstab": ("RSTAB, from RFOUT to ground", RESISTOR, KEEPS),
    "qr": ("QR, the reference device", HBT, SETS),
    "rer": ("the emitter resistor of QR", RESISTOR, SETS),
    "rbc": ("RBC, the base-current compensation of QR", RESISTOR, SETS),
    "rb": ("RB, the isolation resistor from vref to the base of Q1", RESISTOR, SETS),
    "cref": ("CREF, on the reference node vref", CAPACITOR, KEEPS),
    "rcas": ("RCAS, from vcas to the qcas stack", RESISTOR, SETS),
    "qcas": ("the two devices of the qcas stack", ("nx",), SETS),
    "ccas": ("CCAS, on the cascode bias vcas", CAPACITOR, KEEPS),
    "pmirror": ("the PMOS mirror, with its reference, cascode and sink outputs",
                MOS + ("ref_units", "cas_units", "sink_units"), SETS),
    "ncascode": ("xn1, the NMOS cascode of the PTAT core", MOS, SETS),
    "qa": ("QA, the side of the PTAT pair with one emitter", HBT, SETS),
    "qb": ("QB, the side of the PTAT pair with eight emitters", HBT, SETS),
    "rptat": ("the PTAT resistor, one rppd beside each QB instance", RESISTOR, SETS),
    "sink": ("the NMOS sink that feeds RSET", MOS, SETS),
    "rset": ("RSET, the rppd from VCC to the VBE multiplier", RESISTOR, SETS),
    "qvbe": ("the HBT of the VBE multiplier in series with RSET", ("nx",), SETS),
    "rvbe_top": ("the multiplier's resistor from collector to base", RESISTOR, SETS),
    "rvbe_bottom": ("the multiplier's resistor from base to emitter", RESISTOR, SETS),
    # RSENSE drives the gate of the servo pair and carries no DC current.
    "rsense": ("RSENSE, from the output to the servo's sensing input", RESISTOR, KEEPS),
    # The servo's amplifier carries none of the bias either, but its gain and offset enter the bias.
    "servo_tail": ("the tail of the servo pair", MOS, SETS),
    "servo_pair": ("the NMOS pair of the servo", MOS, SETS),
    "servo_load": ("the PMOS load of the servo pair", MOS, SETS),
    "rzero": ("RZERO, in series with CCOMP", RESISTOR, KEEPS),
    "ccomp": ("CCOMP, the integrating capacitor of the servo", CAPACITOR, KEEPS),
    "injector": ("the PMOS injector of the servo into vref", MOS, SETS),
    "rinject": ("the source resistor of the injector", RESISTOR, SETS),
    "startup_pullup": ("the pull-up of the start-up sense node", MOS, KEEPS),
    # The sense device runs saturated with its base on the core's node qa, from which it draws
    # base current while the core runs.
    "qsense": ("the start-up sense device", ("nx",), SETS),
    "startup_inject": ("the start-up injector into the mirror gate", MOS, KEEPS),
}
SIZES = [f"{section}.{key}" for section, (_, keys, _) in SECTIONS.items() for key in keys]

# Counts, which are rounded after scaling
WHOLE = ("instances", "nx", "ng", "pieces", "ref_units", "cas_units", "sink_units")

# A point on its own took about 22 s, so these limits only catch a step that hangs.
LAYOUT_MINUTES = 20
BUILD_MINUTES = 10
SIGNOFF_MINUTES = 30
RING_MINUTES = 10

# signoff gives one ngspice run 30 minutes, so its own limit ends a slow op run before this one.
OP_MINUTES = 40

# lagtune.layout also exits with these messages when KLayout or the kit fails, which is no
# judgement of the point's sizes, so they count as a crash and not as a refusal.
NOT_REFUSALS = ("klayout ", "PDK_ROOT")

COUNTS = re.compile(r" \(\d+ [^()]*\)")
REASON_LENGTH = 200


@dataclass(frozen=True)
class Scaled:
    point: Point
    value: float | int | None
    text: str


@dataclass
class Outcome:
    point: Point
    value: float | int | None = None
    refusal: str | None = None
    failures: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    bias: float | None = None

    @property
    def verdict(self):
        if self.refusal is not None:
            return "refused"
        return "failing" if self.failures else "clean"

    @property
    def total_seconds(self):
        return sum(self.seconds.values())


# Points
def keeps_bias(size):
    return SECTIONS[size.split(".")[0]][2] == KEEPS


def whole(value):
    """The nearest whole number of at least 1, halves rounded up."""
    return max(1, math.floor(value + 0.5))


def scaled(design_text, size, factor):
    """The design point with one size scaled, or None where a count rounds back to the design's value."""
    if size not in SIZES:
        raise StudyError(f"{size!r} is not a size of the study")
    old = size_value(design_text, size)
    if old is None:
        raise StudyError(f"{DESIGN} has no {size}")
    if size.split(".")[1] not in WHOLE:
        edited = edit(design_text, size, factor)
        return edited, size_value(edited, size)

    if isinstance(old, bool) or not isinstance(old, int):
        raise StudyError(f"{DESIGN}: {size} = {old!r} is not a whole number")
    new = whole(old * factor)
    if new == old:
        return None

    # edit writes a float, which the design check refuses for a count, so the one line
    # that it changed is written again with the whole number.
    lines = design_text.splitlines(keepends=True)
    edited = edit(design_text, size, new / old).splitlines(keepends=True)
    changed = [number for number, (before, after) in enumerate(zip(lines, edited)) if before != after]
    if len(lines) != len(edited) or len(changed) != 1:
        raise StudyError(f"{DESIGN}: scaling {size} did not change one line")
    match = ASSIGNMENT.match(edited[changed[0]])
    edited[changed[0]] = match.group("lead") + str(new) + match.group("tail")
    text = "".join(edited)
    if size_value(text, size) != new:
        raise StudyError(f"{DESIGN}: {size} does not read back as {new}")
    return text, new


def plan(design_text, names=None):
    """The points to run, each with its design text, and the points of the list left out with the reason."""
    every = [Point()] + [Point(size, factor) for size in SIZES for factor in FACTORS]
    wanted = parse(names, SIZES, FACTORS, any_factor=False) if names else every

    points, left_out = [], []
    for point in wanted:
        if point.size is None:
            points.append(Scaled(point, None, design_text))
            continue
        result = scaled(design_text, point.size, point.factor)
        if result is None:
            value = size_value(design_text, point.size)
            left_out.append((point, f"rounds to {value}, the design's own value"))
        else:
            points.append(Scaled(point, result[1], result[0]))
    return points, left_out


# Judging a point
def brief(text):
    """One line of at most REASON_LENGTH characters, without the device counts of an LVS mismatch."""
    text = " ".join(COUNTS.sub("", str(text)).split())
    if len(text) <= REASON_LENGTH:
        return text
    return text[:REASON_LENGTH].rsplit(" ", 1)[0] + " ..."


def judge(path):
    """Each of drc and lvs from signoff's report.json: None where it passed, else the reason it failed."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        return {check: f"signoff wrote no {REPORT}" for check in CHECKS}
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        return {check: brief(f"{REPORT} cannot be read: {error}") for check in CHECKS}

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        return {check: f"{REPORT} holds no checks" for check in CHECKS}
    result = {}
    for check in CHECKS:
        entry = checks.get(check)
        if not isinstance(entry, dict):
            result[check] = f"{REPORT} does not judge {check}"
        elif entry.get("status") == "pass":
            result[check] = None
        else:
            result[check] = _failure(entry)
    return result


def _failure(entry):
    items = entry.get("items") if isinstance(entry.get("items"), list) else []
    failed = [item for item in items if not isinstance(item, dict) or item.get("status") != "pass"]
    if not failed:
        return f"status {entry.get('status')!r} with no failing item"
    first = failed[0] if isinstance(failed[0], dict) else {}
    reason = brief(f"{first.get('name', 'an item')}: {first.get('text', 'no text')}")
    if len(failed) > 1:
        reason += f" (and {len(failed) - 1} more failing items)"
    return reason


def ring_outcome(status, output):
    """None when make ring found the rings met, else the reason it did not."""
    if status is None:
        return f"make ring ran past {RING_MINUTES} minutes"
    lines = [line.strip() for line in output.splitlines()]
    misses = [line[len("miss: "):] for line in lines if line.startswith("miss: ")]
    errors = [line for line in lines if line.startswith("lagtune.ring: ")]
    if misses:
        return brief("; ".join(_short_miss(miss) for miss in misses))
    if status == 0 and "ring: met" in lines:
        return None
    if errors:
        return brief(errors[0])
    return f"make ring exited with {status} and printed no verdict"


def _short_miss(miss):
    """A miss of the ring check without the list of devices that follows its colon."""
    if len(miss) > 80 and ": " in miss:
        return miss.split(": ", 1)[0]
    return miss


def refusal_of(status, output):
    """The message of lagtune.layout when it refused the point's sizes, else None."""
    if status != 2:
        return None
    for line in output.splitlines():
        if line.startswith("lagtune.layout: "):
            message = line[len("lagtune.layout: "):].strip()
            return None if message.startswith(NOT_REFUSALS) else message
    return None


def _last_line(path):
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    return brief(lines[-1]) if lines else "no output"


# Running
def commands():
    python = str(Path(sys.executable).absolute())
    # -o keeps make from rebuilding the shared environment when pyproject.toml is newer than it.
    make = ["make", "-o", python, f"PYTHON={python}"]
    return {
        "layout": ([python, "-m", "lagtune.layout", DESIGN, GDS], LAYOUT_MINUTES),
        "build": (make + ["all"], BUILD_MINUTES),
        "signoff": (["signoff", "run", CONFIGURATION, "--only", ",".join(CHECKS)], SIGNOFF_MINUTES),
        "ring": (make + ["ring"], RING_MINUTES),
    }


def execute(step, folder, processes):
    """Exit status of one step in the point's copy, or None past its limit; the log is STEP.log."""
    command, minutes = commands()[step]
    return processes.run(command, folder, folder / f"{step}.log", minutes)


def _timed(outcome, step, folder, processes):
    started = time.monotonic()
    status = execute(step, folder, processes)
    outcome.seconds[step] = outcome.seconds.get(step, 0.0) + time.monotonic() - started
    log = folder / f"{step}.log"
    return status, log.read_text(errors="replace") if log.is_file() else ""


def operating_point(folder, processes):
    """The bias at CORNER from signoff sim of the op bench in the point's copy, and None; or None and the reason."""
    try:
        table = runner.simulate(folder, CONFIGURATION, [BENCH], folder, corners=[CORNER], samples=0, jobs=1,
                                processes=processes, minutes=OP_MINUTES)
        return table.run(BENCH, CORNER).value(FIGURE)
    except runner.RunnerError as error:
        return None, brief(str(error))


def check_point(scaled_point, source, out_dir, processes):
    point = scaled_point.point
    outcome = Outcome(point, scaled_point.value)
    folder = out_dir / point.folder
    try:
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(source, folder, symlinks=True)
        (folder / DESIGN).write_text(scaled_point.text)
    except OSError as error:
        outcome.failures["copy"] = brief(f"the copy could not be made: {error}")
        return outcome

    # Layout, then the netlist beside it
    status, output = _timed(outcome, "layout", folder, processes)
    outcome.refusal = refusal_of(status, output)
    if outcome.refusal is not None:
        return outcome
    if status != 0:
        ending = f"ran past {LAYOUT_MINUTES} minutes" if status is None else f"exited with {status}"
        outcome.failures["layout"] = f"lagtune.layout {ending}: {_last_line(folder / 'layout.log')}"
        return outcome
    status, _ = _timed(outcome, "build", folder, processes)
    if status != 0:
        ending = f"ran past {BUILD_MINUTES} minutes" if status is None else f"exited with {status}"
        outcome.failures["build"] = f"make all {ending}: {_last_line(folder / 'build.log')}"
        return outcome

    # DRC and LVS
    status, _ = _timed(outcome, "signoff", folder, processes)
    for check, reason in judge(folder / REPORT).items():
        if reason is None and status is None:
            reason = f"signoff ran past {SIGNOFF_MINUTES} minutes"
        elif reason is None and status not in (0, 1):
            reason = f"signoff exited with {status}: {_last_line(folder / 'signoff.log')}"
        if reason is not None:
            outcome.failures[check] = reason

    # Tie rings
    status, output = _timed(outcome, "ring", folder, processes)
    reason = ring_outcome(status, output)
    if reason is not None:
        outcome.failures["ring"] = reason

    # Bias on the extracted netlist, once DRC and LVS hold
    if not any(check in outcome.failures for check in CHECKS):
        started = time.monotonic()
        outcome.bias, reason = operating_point(folder, processes)
        outcome.seconds[BENCH] = time.monotonic() - started
        if reason is not None:
            outcome.failures[BENCH] = reason
    return outcome


# Report
def _value(value):
    return "" if value is None else f"{value:g}"


def _cell(text):
    return str(text).replace("|", "\\|")


def _listed(points):
    names = [f"`{point.name}`" for point in points]
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


# Bias against the design point
def reference(outcomes):
    """The design point's bias, and None; or None and the reason that the run has none."""
    design = next((outcome for outcome in outcomes if outcome.point.size is None), None)
    if design is None:
        return None, "the run holds no design point"
    if design.bias is None:
        return None, "the design point gave no bias"
    if design.bias <= 0:
        return None, f"the design point's bias of {design.bias:g} mA is not above zero"
    return design.bias, None


def change(bias, design_bias):
    """The move of a bias from the design's, in percent."""
    return 100 * (bias / design_bias - 1)


def largest_move(outcomes, design_bias):
    """The point that keeps the bias sizes and moves the bias most, with its change; None where none gave a bias.

    Of equal moves the first is taken."""
    found = None
    for outcome in outcomes:
        if outcome.point.size is None or not keeps_bias(outcome.point.size) or outcome.bias is None:
            continue
        moved = change(outcome.bias, design_bias)
        if found is None or abs(moved) > abs(found[1]):
            found = (outcome.point, moved)
    return found


def bias_cells(outcome, design_bias):
    """The bias in mA and its change in percent as the table shows them."""
    if outcome.bias is not None:
        moved = "no design bias" if design_bias is None else f"{change(outcome.bias, design_bias):+.2f}"
        return f"{outcome.bias:.3f}", moved
    if BENCH in outcome.failures:
        return "no value", "no value"
    return "not run", "not run"


def bias_summary(outcomes):
    """Sentences on the design's bias and the largest move among the points that keep the bias sizes."""
    design_bias, reason = reference(outcomes)
    if design_bias is None:
        return f"No point has a change of its bias, since {reason}."
    text = f"The design point carries {design_bias:.3f} mA."
    keeping = [outcome for outcome in outcomes if outcome.point.size and keeps_bias(outcome.point.size)]
    if not keeping:
        return text + " The run holds no point that keeps the bias sizes."
    given = [outcome for outcome in keeping if outcome.bias is not None]
    if len(keeping) == 1:
        text += f" The run holds 1 point that keeps the bias sizes, and it gave {'a bias' if given else 'none'}."
    else:
        text += f" The run holds {len(keeping)} points that keep the bias sizes, and {len(given)} of them gave a bias."
    found = largest_move(outcomes, design_bias)
    if found is None:
        return text
    point, moved = found
    text += f" The largest move among them is {moved:+.2f}% at `{point.name}`."
    if len(given) < len(keeping):
        text += (" The others were refused, failed DRC or LVS, or gave no bias, so the largest move holds only "
                 "for the points that gave one.")
    return text


def text(command, run_name, workers, cores, design_text, outcomes, every_point):
    all_points, all_left_out = plan(design_text)
    whole_list = {scaled_point.point for scaled_point in all_points}
    counts = {verdict: sum(outcome.verdict == verdict for outcome in outcomes)
              for verdict in ("clean", "failing", "refused")}

    lines = [f"<!-- Written by {command}; make layout-study runs every point. -->",
             "# Layout study of lna", "",
             f"We draw the layout of lna with one size of `{DESIGN}` scaled by "
             f"{' or '.join(f'{factor:g}' for factor in FACTORS)}, and judge each drawing by DRC, LVS and its "
             f"substrate-tie rings. Each point is a copy of the tracked files with that one size changed. "
             f"`python -m lagtune.layout` draws it and `make all` writes its netlist, "
             f"`signoff run {CONFIGURATION} --only {','.join(CHECKS)}` runs DRC and LVS, and `make ring` checks "
             f"the rings. Counts are rounded to the nearest whole number of at least 1, with halves rounded up.",
             "",
             f"Each point that is clean in DRC and LVS then runs the {BENCH} bench at {CORNER} on its extracted "
             f"netlist, `signoff sim {CONFIGURATION} {BENCH} --corner {CORNER} --samples 0` in its copy, and "
             f"the table gives {FIGURE}, the collector current of Q1, and its change from the design point's.",
             "",
             "A point is clean when DRC, LVS and the ring check pass and its op run gives the bias. It is refused "
             "when lagtune.layout rejects its sizes and exits with its message, and failing otherwise. signoff's "
             f"verdict with --only is SIGNOFF PARTIAL, so we read each check from `{REPORT}` in the point's copy. "
             "A missing or unreadable report, a report that does not judge a check, a crash and a time-out all "
             f"make the point failing, and so does an op run that fails or prints no single number for {FIGURE}. "
             "The bias of such a point reads no value, and that of a point that was refused or failed DRC or "
             "LVS reads not run.", "",
             "## Sizes", "",
             f"The list holds the design point and every size below at both factors, {len(whole_list)} points "
             f"in all. Widths and lengths are in um. A size keeps the bias sizes when its part carries no DC "
             f"current of the bias, as a capacitor, RZERO or the start-up pull-up do, so that the bias at its "
             f"points moves with the drawing alone. The other sizes set the bias and are expected to move it.", "",
             "| size | design | at 0.5 | at 1.5 | bias sizes | part |",
             "|---|---|---|---|---|---|"]
    values = {scaled_point.point: scaled_point.value for scaled_point in all_points}
    for size in SIZES:
        cells = [size, _value(size_value(design_text, size))]
        for factor in FACTORS:
            point = Point(size, factor)
            cells.append(_value(values[point]) if point in values else "left out")
        cells.append(SECTIONS[size.split(".")[0]][2])
        cells.append(SECTIONS[size.split(".")[0]][0])
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "A count that rounds back to the design's own value would only run the design point again, "
              "so these points are left out of the list.", ""]
    lines += [f"- `{point.name}` {reason}." for point, reason in all_left_out]

    # Results
    lines += ["", "## Results", "",
              f"The results come from `{command}` on {run_name}, with {workers} "
              f"worker{'s' if workers != 1 else ''} on {cores} cores. Each worker runs one point at a time "
              f"in the point's own copy."]
    if every_point:
        lines[-1] += " The run holds every point of the list."
    else:
        lines[-1] += (f" This is a partial run. It holds {len(outcomes)} of the {len(whole_list)} points of the "
                      f"list, {_listed([outcome.point for outcome in outcomes])}.")
    lines[-1] += (f" The run has {counts['clean']} clean point{'s' if counts['clean'] != 1 else ''}, "
                  f"{counts['failing']} failing and {counts['refused']} refused.")
    lines[-1] += " " + bias_summary(outcomes)
    design_bias, _ = reference(outcomes)
    lines += ["",
              "| point | value | outcome | failing checks | bias (mA) | change (%) | build (s) | signoff (s) "
              "| ring (s) | op (s) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        seconds = [f"{outcome.seconds[step]:.0f}" if step in outcome.seconds else ""
                   for step in ("build", "signoff", "ring", BENCH)]
        if "layout" in outcome.seconds:
            seconds[0] = f"{outcome.seconds['layout'] + outcome.seconds.get('build', 0.0):.0f}"
        lines.append("| " + " | ".join([outcome.point.name, _value(outcome.value), outcome.verdict,
                                        ", ".join(outcome.failures), *bias_cells(outcome, design_bias)]
                                       + seconds) + " |")

    # Time
    timed = [outcome.total_seconds for outcome in outcomes if outcome.verdict != "refused"]
    if timed:
        mean = sum(timed) / len(timed)
        lines += ["", f"The build column holds lagtune.layout and `make all`. A point that was not refused "
                  f"took {mean:.0f} s on average from its build to the end of its last step, and "
                  f"{max(timed):.0f} s at most. At that pace the {len(whole_list)} points of the list would take "
                  f"about {len(whole_list) * mean / WORKERS / 60:.0f} minutes on {WORKERS} workers."]

    # Reasons
    lines += ["", "## Reasons", ""]
    reasons = []
    for outcome in outcomes:
        if outcome.refusal is not None:
            reasons.append(f"- `{outcome.point.name}` is refused: {outcome.refusal}")
        for check, reason in outcome.failures.items():
            reasons.append(f"- `{outcome.point.name}` fails {check}: {reason}")
    lines += reasons or ["None. Every point of the run is clean."]

    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m lagtune.studies.layout")
    parser.add_argument("out_dir", help="folder for the copies, each point in its own")
    parser.add_argument("report", help="the Markdown report to write")
    parser.add_argument("--points", nargs="+", metavar="NAME",
                        help="design, a size of the study for both factors, or SIZE:FACTOR (default: all)")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"points at once (default {WORKERS})")
    args = parser.parse_args(argv)
    command = "python -m lagtune.studies.layout " + " ".join(shlex.quote(arg) for arg in argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    # Refusals, before anything runs, then again on the copy that every point starts from
    out_dir = Path(args.out_dir).resolve()
    source = out_dir / "source"
    try:
        plan((ROOT / DESIGN).read_text(), args.points)
        run_name = revision.name(ROOT)
        runner.snapshot(ROOT, source)
        design_text = (source / DESIGN).read_text()
        points, left_out = plan(design_text, args.points)
    except (StudyError, OSError) as error:
        print(f"lagtune.studies.layout: {error}", file=sys.stderr)
        return 2
    for point, reason in left_out:
        print(f"lagtune.studies.layout: {point.name} is left out: it {reason}", file=sys.stderr)

    processes = runner.Processes()
    print(f"lagtune.studies.layout: {len(points)} points, {args.workers} at once, in {out_dir}", flush=True)

    def one(scaled_point):
        outcome = check_point(scaled_point, source, out_dir, processes)
        if not processes.stopped:
            detail = outcome.refusal if outcome.refusal is not None else ", ".join(outcome.failures)
            bias = "" if outcome.bias is None else f", bias {outcome.bias:.3f} mA"
            print(f"lagtune.studies.layout: {outcome.point.name}: {outcome.verdict}"
                  + (f" ({detail})" if detail else "") + f"{bias}, {outcome.total_seconds:.0f} s", flush=True)
        return outcome

    outcomes = runner.each(one, points, args.workers, processes)
    if outcomes is None:
        print("lagtune.studies.layout: stopped; no report written", file=sys.stderr)
        return 130

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    cores = len(os.sched_getaffinity(0))
    report.write_text(text(command, run_name, args.workers, cores, design_text, outcomes, not args.points))
    failing = [outcome for outcome in outcomes if outcome.verdict == "failing"]
    print(f"lagtune.studies.layout: {len(outcomes) - len(failing)} of {len(outcomes)} points clean or refused; "
          f"report in {report}")
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
