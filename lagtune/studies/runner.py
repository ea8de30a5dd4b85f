"""signoff sim in a run folder of its own, read back run by run."""

import csv
import math
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import configuration
from ..measure import PRINTED

LOGS = ("run.log", "post.log", "command.log")
STOP = re.compile(r"^\s*error\b(?!\s*=)|timestep too small", re.IGNORECASE)

# signoff sim prints a line for each nominal run, with the figures it read or the reason it voided
# the run. Mismatch samples get no line of their own, so their folders are all there is to read.
RUN_LINE = re.compile(r"^(?P<bench>\S+) (?P<where>\S+): (?P<rest>.*)$")
FIGURE_LIST = re.compile(r"^[A-Za-z_]\w*=\S+(, [A-Za-z_]\w*=\S+)*$")

# The netlist column of values.csv, and the words for it
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

# signoff allows a single ngspice run 30 minutes (signoff help spec), so this limit only catches a
# signoff process that hangs as a whole.
SIM_MINUTES = 360


class RunnerError(Exception):
    pass


class MissingTable(RunnerError):
    """signoff sim wrote no values.csv, so no run of it can be read."""


def shown(path):
    """A path as a report shows it, from the folder the study was started in where it can."""
    try:
        return str(Path(path).relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# Processes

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


def _interrupt(number, frame):
    raise KeyboardInterrupt


def each(work, items, workers, processes):
    """work(item) for every item, so many at once; None when the study was stopped.

    Each run has a session of its own, so that a hung one ends as a group. A terminal's interrupt
    then reaches none of them, and the study must end them itself."""
    previous = signal.signal(signal.SIGTERM, _interrupt)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, item) for item in items]
        try:
            return [future.result() for future in futures]
        except KeyboardInterrupt:
            processes.stop()
            pool.shutdown(cancel_futures=True)
            return None
        finally:
            signal.signal(signal.SIGTERM, previous)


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


# The table

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str


@dataclass
class Run:
    """One bench at one corner or sample, as its own folder and signoff's line about it show it."""
    bench: str
    where: str
    folder: Path
    figures: dict = field(default_factory=dict)
    garbled: dict = field(default_factory=dict)
    stop: str | None = None
    failure: str | None = None

    def value(self, name):
        """The one number printed under a name, and None; or None and the reason there is none."""
        if self.failure:
            return None, self.failure
        if name in self.garbled:
            return None, f"{name} = {self.garbled[name]!r} is not a number (in {shown(self.folder)})"
        printed = self.figures.get(name, [])
        if not printed:
            return None, f"the run printed no {name} (in {shown(self.folder)})"
        if len(printed) > 1:
            return None, f"the run printed {name} {len(printed)} times (in {shown(self.folder)})"
        if not math.isfinite(printed[0]):
            return None, f"{name} = {printed[0]} is not finite (in {shown(self.folder)})"
        return printed[0], None


@dataclass
class Table:
    folder: Path
    status: int | None
    rows: dict
    corners: list
    runs: dict
    listed: dict

    def run(self, bench, where):
        if (bench, where) not in self.runs:
            raise RunnerError(f"{bench} at {where} was not part of the run in {shown(self.folder)}")
        return self.runs[(bench, where)]

    def result(self, name, where):
        """A row's value at a corner, and None; or None and the reason that it has none.

        signoff leaves a row out of values.csv at every corner when a single run of it fails, so a
        row that values.csv lacks is read from each corner's own run folder."""
        row = self.rows.get(name)
        if row is None:
            raise RunnerError(f"{name} is no row of the benches that were run")
        if (name, where) in self.listed:
            value = self.listed[(name, where)]
            return (value, None) if value is not None else (None, "values.csv holds no number")
        return self.run(row.bench, where).value(row.figure)


def rows_of(root, path, benches):
    """The corners of a configuration, and its nominal rows whose figures the benches print."""
    try:
        files = configuration.chain(Path(root) / path, Path(root))
    except configuration.ConfigurationError as error:
        raise RunnerError(str(error)) from None
    corners, rows = [], {}
    for _, data in files:
        corners += [table["name"] for table in data.get("corner", [])]
        for table in data.get("spec", []):
            bench, _, figure = str(table.get("figure", "")).partition(".")
            if bench in benches and figure and "samples" not in table:
                rows[table["name"]] = Row(table["name"], bench, figure, table.get("unit", ""))
    if not corners:
        raise RunnerError(f"{path}: no corners")
    return corners, rows


def wheres_of(corners, samples):
    wheres = list(corners)
    for corner in corners:
        wheres += [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    return wheres


def said(log, benches):
    """What signoff's own log says of each nominal run that it voided, by bench and corner."""
    if not log.is_file():
        raise RunnerError(f"no log of signoff sim at {shown(log)}")
    reasons = {}
    for line in log.read_text(errors="replace").splitlines():
        match = RUN_LINE.match(line.strip())
        if not match or match.group("bench") not in benches:
            continue
        rest = match.group("rest")
        if not FIGURE_LIST.match(rest):
            reasons[(match.group("bench"), match.group("where"))] = rest.split("; see ")[0]
    return reasons


def read_run(bench, where, folder, reason=None):
    run = Run(bench, where, folder)
    if not folder.is_dir():
        run.failure = f"no run folder {shown(folder)}"
        return run
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if run.stop is None and STOP.search(line):
                run.stop = f"{line.strip()[:160]} (in {shown(log)})"
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                run.figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                run.garbled[match.group(1)] = match.group(2)
    if reason:
        run.failure = reason
    elif run.stop:
        run.failure = f"ngspice stopped: {run.stop}"
    elif not logs:
        run.failure = f"no {' or '.join(LOGS)} in {shown(folder)}"
    return run


def read_values(path, rows, wheres, netlist):
    """The rows' values that signoff's table gives, by row and corner; None where it gives no number."""
    fields = ("row", "where", "value", "unit", "netlist")
    values = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not set(fields) <= set(reader.fieldnames):
            raise RunnerError(f"{path}: not signoff's table of values (header {reader.fieldnames})")
        for line, entry in enumerate(reader, start=2):
            if None in entry or any(entry[key] is None for key in fields):
                raise RunnerError(f"{path}:{line}: wrong number of fields")
            name, where = entry["row"], entry["where"]

            # Statistics of samples stand under a where of their own, such as "tt_27, 3sigma of 30 samples"
            if name not in rows or "," in where:
                continue
            if where not in wheres:
                raise RunnerError(f"{path}:{line}: {where!r} is not a corner of the run")
            if entry["netlist"] != netlist:
                raise RunnerError(f"{path}:{line}: {name} at {where} is from the {entry['netlist'] or 'unnamed'} "
                                  f"netlist, not the {NETLISTS[netlist]} one")
            if entry["unit"] != rows[name].unit:
                raise RunnerError(f"{path}:{line}: {name} at {where} is in {entry['unit']!r}, "
                                  f"not {rows[name].unit!r}")
            if (name, where) in values:
                raise RunnerError(f"{path}:{line}: {name} at {where} is given twice")
            text = entry["value"].strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise RunnerError(f"{path}:{line}: {name} at {where}: {text!r} is not a number") from None
            values[(name, where)] = value if value is None or math.isfinite(value) else None
    return values


def read(root, path, benches, folder, corners=None, samples=0, schematic=False, status=0):
    """The table of a finished run: signoff's values.csv, and every run folder with signoff's word on it."""
    folder = Path(folder)
    every, rows = rows_of(root, path, benches)
    corners = list(corners or every)
    unknown = [corner for corner in corners if corner not in every]
    if unknown:
        raise RunnerError(f"{path}: no corner {', '.join(unknown)}")
    values = folder / "sim" / "spec" / "values.csv"
    if not values.is_file():
        ending = "ran past its limit" if status is None else f"exited with {status}"
        raise MissingTable(f"signoff sim {ending} and wrote no {shown(values)}; see {shown(folder / 'sim.log')}")

    wheres = wheres_of(corners, samples)
    listed = read_values(values, rows, wheres, "schematic" if schematic else "layout")
    reasons = said(folder / "sim.log", benches)
    runs = {(bench, where): read_run(bench, where, folder / "sim" / "spec" / bench / where,
                                     reasons.get((bench, where)))
            for bench in benches for where in wheres}
    return Table(folder, status, rows, corners, runs, listed)


# Running

def configuration_file(folder, name, text):
    """A configuration of the study's own, written into its run folder."""
    path = Path(folder) / f"{name}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def command(path, benches, folder, corners=None, samples=0, schematic=False, jobs=1):
    line = ["signoff", "sim", str(path), *benches]
    if corners:
        line += ["--corner", ",".join(corners)]
    line += ["--samples", str(samples), "-j", str(jobs), "--out", str(Path(folder) / "sim")]
    return line + (["--schematic"] if schematic else [])


def call(root, line, folder, processes, minutes):
    """Exit status of signoff sim, whose output goes to sim.log in the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return processes.run(line, root, folder / "sim.log", minutes)


def simulate(root, path, benches, folder, corners=None, samples=0, schematic=False, jobs=1, processes=None,
             minutes=SIM_MINUTES):
    """Run signoff sim from the project's root into folder/sim, and read the table back.

    The configuration's path is taken from the root, as signoff takes it."""
    root = Path(root)
    folder = Path(folder).resolve()
    rows_of(root, path, benches)
    line = command(os.path.relpath(root / path, root), benches, folder, corners, samples, schematic, jobs)
    status = call(root, line, folder, processes or Processes(), minutes)
    return read(root, path, benches, folder, corners, samples, schematic, status)
