"""Start-up study: the start-up benches on the design point and on single sizes scaled."""

import argparse
import csv
import math
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import configuration, revision

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = "signoff/lna.toml"
DESIGN = "design/lna.toml"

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
    "rptat_sil.l": "the rsil part of the PTAT resistor",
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

# signoff allows a single ngspice run 30 minutes (signoff help spec), so these limits only
# catch a build or a signoff process that hangs as a whole.
BUILD_MINUTES = 30
SIM_MINUTES = 360

STOP = re.compile(r"^\s*error\b|timestep too small", re.IGNORECASE)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    size: str | None = None
    factor: float = 1.0

    @property
    def name(self):
        return "design" if self.size is None else f"{self.size}:{self.factor:g}"

    @property
    def folder(self):
        return "design" if self.size is None else f"{self.size}_x{self.factor:g}"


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
    if not names:
        return all_points()
    points = []
    for text in names:
        if text == "design":
            selected = [Point()]
        else:
            size, colon, factor_text = text.partition(":")
            if size not in SIZES:
                raise StudyError(f"{size!r} is not a size of the study; the sizes are {', '.join(SIZES)}")
            if not colon:
                selected = [Point(size, factor) for factor in FACTORS]
            else:
                try:
                    factor = float(factor_text)
                except ValueError:
                    raise StudyError(f"{text}: {factor_text!r} is not a factor") from None
                if not math.isfinite(factor) or factor <= 0:
                    raise StudyError(f"{text}: the factor must be above zero")
                selected = [Point(size, factor)]
        points += [point for point in selected if point not in points]
    return points


# Design point
SECTION = re.compile(r"^\s*\[\[?([^\[\]]+)\]\]?\s*(#.*)?$")
ASSIGNMENT = re.compile(r"^(?P<lead>\s*(?P<key>[A-Za-z_][\w-]*)\s*=\s*)(?P<value>[-+]?[0-9][0-9._eE+-]*)"
                        r"(?P<tail>\s*(#.*)?\r?\n?)$")


def _format(value):
    text = f"{value:.10g}"
    return text if "." in text or "e" in text else text + ".0"


def _flat(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{DESIGN}: not TOML: {error}") from None
    flat = {}
    for name, entry in data.items():
        if isinstance(entry, dict):
            flat.update({f"{name}.{key}": value for key, value in entry.items()})
        else:
            flat[name] = entry
    return flat


def size_value(text, size):
    section, key = size.split(".")
    return tomllib.loads(text).get(section, {}).get(key)


def edit(text, size, factor):
    """The design point with one size times factor, and every other byte as it was."""
    if not math.isfinite(factor) or factor <= 0:
        raise StudyError(f"{size}: the factor {factor:g} must be above zero")
    section, key = size.split(".")
    lines = text.splitlines(keepends=True)
    current = None
    hits = []
    for number, line in enumerate(lines):
        header = SECTION.match(line)
        if header:
            current = header.group(1).strip()
            continue
        match = ASSIGNMENT.match(line)
        if current == section and match and match.group("key") == key:
            hits.append((number, match))
    if len(hits) != 1:
        raise StudyError(f"{DESIGN} has no plain number {size} to scale")

    number, match = hits[0]
    value = float(match.group("value")) * factor
    lines[number] = match.group("lead") + _format(value) + match.group("tail")
    edited = "".join(lines)

    # The file must read back with this one number changed and no other.
    before, after = _flat(text), _flat(edited)
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    if changed != [size]:
        raise StudyError(f"{DESIGN}: scaling {size} changed {', '.join(changed)} instead of {size} alone")
    return edited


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


# Values
def read_values(path, corners, rows):
    """Values by row and corner from signoff's table; None where a row has no value."""
    known = {corner.name for corner in corners}
    fields = ("row", "where", "value", "unit", "netlist")
    values = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not set(fields) <= set(reader.fieldnames):
            raise StudyError(f"{path}: not signoff's table of values (header {reader.fieldnames})")
        for line, entry in enumerate(reader, start=2):
            if None in entry or any(entry[key] is None for key in fields):
                raise StudyError(f"{path}:{line}: wrong number of fields")
            row, where = entry["row"], entry["where"]
            if row not in rows:
                continue
            if where not in known:
                raise StudyError(f"{path}:{line}: {where!r} is not a corner of {CONFIGURATION}")
            if entry["netlist"] != "layout":
                raise StudyError(f"{path}:{line}: {row} at {where} is not from the extracted netlist")
            if entry["unit"] != rows[row][2]:
                raise StudyError(f"{path}:{line}: {row} at {where} is in {entry['unit']!r}, not {rows[row][2]!r}")
            if (row, where) in values:
                raise StudyError(f"{path}:{line}: {row} at {where} is given twice")
            text = entry["value"].strip()
            if not text:
                values[(row, where)] = None
                continue
            try:
                value = float(text)
            except ValueError:
                raise StudyError(f"{path}:{line}: {row} at {where}: {text!r} is not a number") from None
            values[(row, where)] = value if math.isfinite(value) else None
    return values


def worst(values, rows):
    """The row nearest its limit, or furthest past it, with its value; the first of equals."""
    found = None
    for row, value in values.items():
        share = value / rows[row][1]
        if found is None or share > found[2]:
            found = (row, value, share)
    return found[0], found[1]


def _shown(path):
    """A path as the report shows it, from the folder the study was started in where it can."""
    try:
        return str(Path(path).relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def _stop(log):
    """The line of an ngspice log that says why the run stopped, if any."""
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if STOP.search(line):
            return line.strip()[:160]
    return None


def runs_of(outcome, corners, rows, out_dir):
    """The runs of one point, one for each corner and bench, with their values or the reason they have none."""
    benches = {}
    for row, (bench, _, _) in rows.items():
        benches.setdefault(bench, []).append(row)
    table = outcome.table or {}
    anywhere = {row for row, _ in table}

    runs = []
    for corner in corners:
        for bench, bench_rows in benches.items():
            run = Run(outcome.point, corner.name, bench, bench_rows)
            runs.append(run)
            if outcome.problem:
                run.reason = outcome.problem
                continue
            run.values = {row: table.get((row, corner.name)) for row in bench_rows}
            if run.gave_value:
                continue

            absent = [row for row in bench_rows if (row, corner.name) not in table]
            empty = [row for row in bench_rows if (row, corner.name) in table and table[(row, corner.name)] is None]
            if not any((row, corner.name) in table for row in rows):
                run.reason = "the corner is absent from values.csv"
            elif absent and not any(row in anywhere for row in absent):
                run.reason = f"values.csv has no row {', '.join(absent)} at any corner"
            elif absent:
                run.reason = f"values.csv has no row {', '.join(absent)} at this corner"
            else:
                run.reason = f"no value for {', '.join(empty)}"
            log = out_dir / outcome.point.folder / "sim" / "spec" / bench / corner.name / "run.log"
            run.stop = _stop(log)
            if run.stop:
                run.reason += f"; ngspice stopped: {run.stop} (in {_shown(log)})"
    return runs


# Running
class Processes:
    """Process groups that are running, so that an interrupt can end them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.groups = set()
        self.stopped = False

    def run(self, command, cwd, log, minutes):
        """Exit status of the command, or None when it ran past its limit or was stopped."""
        with self.lock:
            if self.stopped:
                return None
            with open(log, "w") as handle:
                process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                           stdin=subprocess.DEVNULL, start_new_session=True)
            self.groups.add(process.pid)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            self.end(process.pid)
            process.wait()
            return None
        finally:
            with self.lock:
                self.groups.discard(process.pid)

    def end(self, group):
        try:
            os.killpg(group, signal.SIGTERM)
        except ProcessLookupError:
            pass

    def stop(self):
        with self.lock:
            self.stopped = True
            groups = list(self.groups)
        for group in groups:
            self.end(group)


def snapshot(root, folder):
    """A copy of the files that git tracks, as they are in the working tree."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, text=True, check=True).stdout
    if folder.exists():
        shutil.rmtree(folder)
    for name in filter(None, listed.split("\0")):
        source = root / name
        if os.path.lexists(source):
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name, follow_symlinks=False)


def simulate(folder, processes):
    """Build the copy and run the start-up benches: seconds of each, and a problem that leaves no table."""
    python = os.path.abspath(sys.executable)
    started = time.monotonic()
    # -o keeps make from rebuilding the shared environment when pyproject.toml is newer than it.
    status = processes.run(["make", "-o", python, f"PYTHON={python}", "all"], folder, folder / "make.log",
                           BUILD_MINUTES)
    build_seconds = time.monotonic() - started
    if status != 0:
        ending = f"ran past {BUILD_MINUTES} minutes" if status is None else f"exited with {status}"
        return build_seconds, 0.0, f"make all {ending}, see {_shown(folder / 'make.log')}"

    started = time.monotonic()
    status = processes.run(["signoff", "sim", CONFIGURATION, "startup", "restart", "--samples", "0",
                            "-j", str(JOBS_PER_POINT), "--out", str(folder / "sim")],
                           folder, folder / "sim.log", SIM_MINUTES)
    sim_seconds = time.monotonic() - started
    if not (folder / "sim" / "spec" / "values.csv").is_file():
        ending = f"ran past {SIM_MINUTES} minutes" if status is None else f"exited with {status}"
        log = _shown(folder / "sim.log")
        return build_seconds, sim_seconds, f"signoff sim {ending} and wrote no values.csv, see {log}"
    return build_seconds, sim_seconds, None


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
        outcome.build_seconds, outcome.sim_seconds, outcome.problem = simulate(folder, processes)
    except (StudyError, OSError) as error:
        outcome.problem = f"the point could not be run: {error}"
    if outcome.problem is None:
        try:
            outcome.table = read_values(folder / "sim" / "spec" / "values.csv", corners, rows)
        except StudyError as error:
            outcome.broken = str(error)
            outcome.problem = f"values.csv cannot be read: {error}"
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
              "a run with an error reads stopped, and any other corner where a run gave no value reads miss.", "",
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


def _interrupt(number, frame):
    raise KeyboardInterrupt


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m lagtune.study")
    parser.add_argument("out_dir", help="folder for the copies, each point in its own")
    parser.add_argument("report", help="the Markdown report to write")
    parser.add_argument("--points", nargs="+", metavar="NAME",
                        help="design, a size of the study for both factors, or SIZE:FACTOR (default: all)")
    args = parser.parse_args(argv)
    command = "python -m lagtune.study " + " ".join(shlex.quote(arg) for arg in argv)

    # Refusals, before anything runs, then again on the copy that every point starts from
    out_dir = Path(args.out_dir).resolve()
    source = out_dir / "source"
    try:
        prepare(ROOT, args.points)
        # The commit is named when the files are copied, since the tree may move on
        # during the hour that the study takes.
        run_name = revision.name(ROOT)
        snapshot(ROOT, source)
        points, corners, rows, design_text = prepare(source, args.points)
    except StudyError as error:
        print(f"lagtune.study: {error}", file=sys.stderr)
        return 2

    # Each run has a session of its own, so that a hung one ends as a group. A terminal's
    # interrupt then reaches none of them, and the study must end them itself.
    processes = Processes()
    previous = signal.signal(signal.SIGTERM, _interrupt)
    print(f"lagtune.study: {len(points)} points, {POINTS_AT_ONCE} at once, in {out_dir}", flush=True)

    def one(point):
        outcome = study_point(point, source, out_dir, design_text, corners, rows, processes)
        done = runs_of(outcome, corners, rows, out_dir)
        if processes.stopped:
            return outcome, done
        print(f"lagtune.study: {point.name}: build {_minutes(outcome.build_seconds)} min, "
              f"sim {_minutes(outcome.sim_seconds)} min, {sum(run.gave_value for run in done)} of "
              f"{len(done)} runs gave a value", flush=True)
        return outcome, done

    with ThreadPoolExecutor(max_workers=POINTS_AT_ONCE) as pool:
        futures = [pool.submit(one, point) for point in points]
        try:
            results = [future.result() for future in futures]
        except KeyboardInterrupt:
            processes.stop()
            pool.shutdown(cancel_futures=True)
            print("lagtune.study: stopped; no report written", file=sys.stderr)
            return 130
        finally:
            signal.signal(signal.SIGTERM, previous)

    # Report
    outcomes = [outcome for outcome, _ in results]
    runs = [run for _, done in results for run in done]
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text(command, run_name, corners, rows, outcomes, runs, design_text))

    misses = [run for run in runs if not run.gave_value]
    for run in misses:
        print(f"lagtune.study: miss: {run.point.name} at {run.corner}, {run.bench}: {run.reason}", file=sys.stderr)
    broken = [outcome.broken for outcome in outcomes if outcome.broken]
    for message in broken:
        print(f"lagtune.study: {message}", file=sys.stderr)
    print(f"lagtune.study: {len(runs) - len(misses)} of {len(runs)} runs gave a value; report in {report}")
    if broken:
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
