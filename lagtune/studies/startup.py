"""Start-up study: the start-up benches on the design point and on single sizes scaled."""

import argparse
import os
import shlex
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import configuration, revision
from . import runner
from .points import DESIGN, Point, StudyError, edit, parse, size_value
from .runner import RunnerError, shown

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = "signoff/lna.toml"

# Rows read from signoff's table, with the word that marks each in the report
ROWS = {"startup_ramp": "ramp", "startup_current": "current", "startup": "held"}

# Sizes of the study, in this order, each at both factors
SIZES = {
    "cref.l": "CREF, the capacitor on the reference node vref",
    "ccas.l": "CCAS, the capacitor on the cascode bias vcas",
    "rb.l": "RB, the isolation resistor from vref to the base of Q1",
    "rbc.l": "RBC, the base-current compensation of QR",
    "startup_pullup.l": "the pull-up of the start-up sense node",
    "startup_inject.w": "the injector into the mirror gate",
    "rptat.l": "the PTAT resistors, one beside each QB instance",
    "rcas.l": "RCAS, from vcas to the qcas stack",
    "ncascode.w": "xn1, the NMOS cascode of the PTAT core, with its gate on vcas",
    "ccomp.l": "CCOMP, the integrating capacitor of the bias servo",
    "rzero.l": "RZERO, in series with CCOMP, which sets the servo's zero",
}
FACTORS = (0.5, 1.5)

# Three points at once with two ngspice runs each keeps the study near six ngspice
# processes, and one point builds and extracts while the others simulate.
POINTS_AT_ONCE = 3
JOBS_PER_POINT = 2

# This limit only catches a build that hangs as a whole.
BUILD_MINUTES = 30


@dataclass
class Corner:
    name: str
    specification: bool


@dataclass
class Run:
    point: Point
    corner: str
    bench: str
    rows: list
    values: dict = field(default_factory=dict)
    reason: str | None = None
    stop: str | None = None

    @property
    def gave_value(self):
        return self.reason is None and all(self.values.get(row) is not None for row in self.rows)


@dataclass
class Outcome:
    point: Point
    value: float | None = None
    build_seconds: float = 0.0
    sim_seconds: float = 0.0
    problem: str | None = None
    table: dict | None = None
    broken: str | None = None


# Points
def all_points():
    points = [Point()]
    for size in SIZES:
        points += [Point(size, factor) for factor in FACTORS]
    return points


def parse_points(names):
    """Points from names: design, a size of the study for both factors, or SIZE:FACTOR."""
    return parse(names, SIZES, FACTORS, any_factor=True) if names else all_points()


# Configuration
def read_configuration(root):
    """The corners in the order of the configuration, and the bench and limit of each row."""
    corners = []
    rows = {}
    try:
        files = configuration.chain(root / CONFIGURATION, root)
    except configuration.ConfigurationError as error:
        raise StudyError(str(error)) from None
    for path, data in files:
        for table in data.get("corner", []):
            corners.append(Corner(table["name"], path.name.endswith(".limits.toml")))
        for table in data.get("spec", []):
            if table.get("name") in ROWS:
                bench = str(table.get("figure", "")).split(".")[0]
                if not isinstance(table.get("max"), (int, float)) or table["max"] <= 0 or "min" in table:
                    raise StudyError(f"{path}: row {table['name']} must have a positive max and no min")
                rows[table["name"]] = (bench, float(table["max"]), table.get("unit", ""))
    missing = [row for row in ROWS if row not in rows]
    if missing:
        raise StudyError(f"{root / CONFIGURATION}: no row {', '.join(missing)}")
    if not corners:
        raise StudyError(f"{root / CONFIGURATION}: no corners")
    return corners, rows


def worst(values, rows):
    """The row nearest its limit, or furthest past it, with its value; the first of equals."""
    found = None
    for row, value in values.items():
        share = value / rows[row][1]
        if found is None or share > found[2]:
            found = (row, value, share)
    return found[0], found[1]


def benches_of(rows):
    return list(dict.fromkeys(bench for bench, _, _ in rows.values()))


def runs_of(outcome, corners, rows):
    """The runs of one point, one for each corner and bench, with their values or the reason they have none."""
    runs = []
    for corner in corners:
        for bench in benches_of(rows):
            bench_rows = [row for row, (row_bench, _, _) in rows.items() if row_bench == bench]
            run = Run(outcome.point, corner.name, bench, bench_rows)
            runs.append(run)
            if outcome.problem:
                run.reason = outcome.problem
                continue
            results = {row: outcome.table.result(row, corner.name) for row in bench_rows}
            run.values = {row: value for row, (value, _) in results.items()}
            reasons = list(dict.fromkeys(reason for _, reason in results.values() if reason))
            if reasons:
                run.reason = "; ".join(reasons)
                run.stop = outcome.table.run(bench, corner.name).stop
    return runs


# Running
def build(folder, processes):
    """make all in the copy: its seconds, and the problem where it failed."""
    python = os.path.abspath(sys.executable)
    started = time.monotonic()
    # -o keeps make from rebuilding the shared environment when pyproject.toml is newer than it.
    status = processes.run(["make", "-o", python, f"PYTHON={python}", "all"], folder, folder / "make.log",
                           BUILD_MINUTES)
    seconds = time.monotonic() - started
    if status != 0:
        ending = f"ran past {BUILD_MINUTES} minutes" if status is None else f"exited with {status}"
        return seconds, f"make all {ending}, see {shown(folder / 'make.log')}"
    return seconds, None


def study_point(point, source, out_dir, design_text, corners, rows, processes):
    outcome = Outcome(point)
    folder = out_dir / point.folder
    try:
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(source, folder, symlinks=True)
        if point.size:
            edited = edit(design_text, point.size, point.factor)
            (folder / DESIGN).write_text(edited)
            outcome.value = size_value(edited, point.size)
        outcome.build_seconds, outcome.problem = build(folder, processes)
    except (StudyError, OSError) as error:
        outcome.problem = f"the point could not be run: {error}"
    if outcome.problem is not None:
        return outcome

    # The copy is the project's root and also the run folder, so its runs are in sim/
    started = time.monotonic()
    try:
        outcome.table = runner.simulate(folder, CONFIGURATION, benches_of(rows), folder,
                                        jobs=JOBS_PER_POINT, processes=processes)
    except runner.MissingTable as error:
        outcome.problem = str(error)
    except RunnerError as error:
        outcome.broken = str(error)
        outcome.problem = f"the table cannot be read: {error}"
    outcome.sim_seconds = time.monotonic() - started
    return outcome


# Report
def _cell(runs, rows):
    if any(run.stop for run in runs):
        return "stopped"
    if not all(run.gave_value for run in runs):
        return "miss"
    values = {}
    for run in runs:
        values.update(run.values)
    row, value = worst(values, rows)
    return f"{value:.3g} {ROWS[row]}" + (" (over)" if value > rows[row][1] else "")


def _minutes(seconds):
    return f"{seconds / 60:.1f}"


def text(command, run_name, corners, rows, outcomes, runs, design_text):
    specification = sum(corner.specification for corner in corners)
    given = sum(run.gave_value for run in runs)
    stopped = sum(bool(run.stop) for run in runs)
    benches = sorted({run.bench for run in runs})
    lines = [f"<!-- Written by {command}; make study runs every point. -->",
             "# Start-up study of lna", "",
             f"We run the start-up benches, startup.sp with its 1 us and 100 us ramps and restart.sp from a held "
             f"state, at the {len(corners)} corners of `{CONFIGURATION}` ({specification} of the specification and "
             f"{len(corners) - specification} project corners). Each point is the design point or a copy of it "
             f"with one size of `{DESIGN}` at {' or '.join(f'{factor:g}' for factor in FACTORS)} times, built by "
             f"`make all` and simulated by `signoff sim` on the extracted netlist. A run is one bench at one "
             f"corner on one point, and it gives a value only when every row that it feeds has one.", "",
             "## Sizes", "",
             "| size | design value (um) | part |",
             "|---|---|---|"]
    for size, part in SIZES.items():
        value = size_value(design_text, size)
        lines.append(f"| {size} | {'absent' if value is None else f'{value:g}'} | {part} |")

    lines += ["", "## Rows", "",
              "Each cell of the results gives the value of the row that uses the greatest share of its limit, "
              "in the row's unit, and marks it over where it is past the limit. A corner where ngspice stopped "
              "a run with an error reads stopped, and any other corner where a run gave no value reads miss. "
              "signoff leaves a row out of its table at every corner when one run of it fails, so the value "
              "of each corner is then read from the logs of that corner's own run.", "",
              "| mark | row | bench | limit |",
              "|---|---|---|---|"]
    for row, mark in ROWS.items():
        bench, limit, unit = rows[row]
        lines.append(f"| {mark} | {row} | {bench} | at most {limit:g} {unit} |")

    if given == len(runs):
        count = f"all {given} gave a value"
    else:
        count = (f"{given} gave a value, and the ngspice logs of {stopped} of the others name the error "
                 f"that stopped them")
    lines += ["", "## Results", "",
              f"The figures come from `{command}` on {run_name}, with {POINTS_AT_ONCE} points at once and "
              f"`signoff sim -j {JOBS_PER_POINT}` for each. Of {len(runs)} runs of the {' and '.join(benches)} "
              f"benches, {count}. The minutes of each point are those of its build and its simulation.", ""]
    header = ["point", "size (um)", "minutes"] + [corner.name for corner in corners]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    for outcome in outcomes:
        point = outcome.point
        cells = [point.name, "" if outcome.value is None else f"{outcome.value:g}",
                 _minutes(outcome.build_seconds + outcome.sim_seconds)]
        for corner in corners:
            cells.append(_cell([run for run in runs if run.point == point and run.corner == corner.name], rows))
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    misses = [run for run in runs if not run.gave_value]
    lines += [f"- {run.point.name} at {run.corner}, {run.bench}: {run.reason}" for run in misses] \
        or ["None. Every run gave a value."]
    return "\n".join(lines) + "\n"


def prepare(root, names):
    """Points, corners, rows and design text, refused on any unknown size or factor out of range."""
    points = parse_points(names)
    corners, rows = read_configuration(root)
    design_text = (root / DESIGN).read_text()
    for point in points:
        if point.size:
            edit(design_text, point.size, point.factor)
    return points, corners, rows, design_text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m lagtune.studies.startup")
    parser.add_argument("out_dir", help="folder for the copies, each point in its own")
    parser.add_argument("report", help="the Markdown report to write")
    parser.add_argument("--points", nargs="+", metavar="NAME",
                        help="design, a size of the study for both factors, or SIZE:FACTOR (default: all)")
    args = parser.parse_args(argv)
    command = "python -m lagtune.studies.startup " + " ".join(shlex.quote(arg) for arg in argv)

    # Refusals, before anything runs, then again on the copy that every point starts from
    out_dir = Path(args.out_dir).resolve()
    source = out_dir / "source"
    try:
        prepare(ROOT, args.points)
        # The commit is named when the files are copied, since the tree may move on
        # during the hour that the study takes.
        run_name = revision.name(ROOT)
        runner.snapshot(ROOT, source)
        points, corners, rows, design_text = prepare(source, args.points)
    except StudyError as error:
        print(f"lagtune.studies.startup: {error}", file=sys.stderr)
        return 2

    processes = runner.Processes()
    print(f"lagtune.studies.startup: {len(points)} points, {POINTS_AT_ONCE} at once, in {out_dir}", flush=True)

    def one(point):
        outcome = study_point(point, source, out_dir, design_text, corners, rows, processes)
        done = runs_of(outcome, corners, rows)
        if processes.stopped:
            return outcome, done
        print(f"lagtune.studies.startup: {point.name}: build {_minutes(outcome.build_seconds)} min, "
              f"sim {_minutes(outcome.sim_seconds)} min, {sum(run.gave_value for run in done)} of "
              f"{len(done)} runs gave a value", flush=True)
        return outcome, done

    results = runner.each(one, points, POINTS_AT_ONCE, processes)
    if results is None:
        print("lagtune.studies.startup: stopped; no report written", file=sys.stderr)
        return 130

    # Report
    outcomes = [outcome for outcome, _ in results]
    runs = [run for _, done in results for run in done]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text(command, run_name, corners, rows, outcomes, runs, design_text))

    misses = [run for run in runs if not run.gave_value]
    for run in misses:
        print(f"lagtune.studies.startup: miss: {run.point.name} at {run.corner}, {run.bench}: {run.reason}",
              file=sys.stderr)
    broken = [outcome.broken for outcome in outcomes if outcome.broken]
    for message in broken:
        print(f"lagtune.studies.startup: {message}", file=sys.stderr)
    print(f"lagtune.studies.startup: {len(runs) - len(misses)} of {len(runs)} runs gave a value; "
          f"report in {report}")
    if broken:
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
