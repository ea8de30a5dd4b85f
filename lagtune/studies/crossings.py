"""Crossings study: signoff sim at the crossed corners, and its report."""

import argparse
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import configuration, revision
from . import runner

SPECIFICATION = "specification"
PROJECT = "project"
CROSSING = "crossing"
LAYER = "layer"
SUPPLY = "supply"

KINDS = {
    SPECIFICATION: "specification",
    PROJECT: "project corner",
    CROSSING: "crossing",
    LAYER: "resistor-layer crossing",
    SUPPLY: "supply case",
}

# The kit's resistor corners, as signoff selects them by a corner's res
RESISTOR_CORNERS = Path("libs.tech") / "ngspice" / "models" / "cornerRES.lib"
SECTIONS = ("typ", "bcs", "wcs")
SHEET_PREFIX = "rsh_"
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)
SHEET = re.compile(r"^\s*\.param\s+(rsh_\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class ReportError(Exception):
    pass


@dataclass
class Corner:
    name: str
    kind: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    sheets: dict = field(default_factory=dict)

    def sheet_params(self):
        return {key: value for key, value in self.params.items() if key.lower().startswith(SHEET_PREFIX)}


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    values: dict = field(default_factory=dict)
    reasons: dict = field(default_factory=dict)

    def margin(self, value):
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


# The kit's sheets
def resistor_corners(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReportError("PDK_ROOT is not set, so the kit's resistor sheets cannot be read")
    return Path(root) / kit / RESISTOR_CORNERS


def read_sheets(path):
    """Each rsh_* sheet that the kit's resistor corners set, with its value in each section."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file, so the kit's resistor sheets cannot be read")
    sections = {}
    current = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = LIBRARY.match(line)
        if match:
            current = match.group(1).lower()
            continue
        if LIBRARY_END.match(line):
            current = None
            continue
        match = SHEET.match(line)
        if not match or current not in {f"res_{section}" for section in SECTIONS}:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        sections.setdefault(current[len("res_"):], {})[name] = value

    missing = [f"res_{section}" for section in SECTIONS if not sections.get(section)]
    if missing:
        raise ReportError(f"{path}: no rsh_* sheet in {_listed(missing)}")
    names = list(sections[SECTIONS[0]])
    if any(sorted(sections[section]) != sorted(names) for section in SECTIONS):
        raise ReportError(f"{path}: res_typ, res_bcs and res_wcs set different sheets")
    return {name: {section: sections[section][name] for section in SECTIONS} for name in names}


def set_sheets(corner, sheets, kit):
    """Check a corner's rsh_* params against the kit's sheets, and give it the sheets that it runs at."""
    own = corner.sheet_params()
    if not own:
        return
    where = f"corner {corner.name}"
    if corner.res not in SECTIONS:
        raise ReportError(f"{where}: res {corner.res!r} is not a section of the kit's resistor corners "
                          f"({_listed(SECTIONS)})")
    for key, value in own.items():
        sheet = key.lower()
        if sheet not in sheets:
            raise ReportError(f"{where}: {key} is not a sheet of {kit}, whose cornerRES.lib sets "
                              f"{_listed(sheets)}")

        # TOML reads true as a bool, which Python would take for the number 1.
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ReportError(f"{where}: {key} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{where}: {key} = {value} is not finite")
        least, greatest = min(sheets[sheet].values()), max(sheets[sheet].values())
        if not least <= value <= greatest:
            raise ReportError(f"{where}: {key} = {value:g} lies outside the kit's corners of {sheet}, "
                              f"{least:g} to {greatest:g}")
    given = {key.lower(): float(value) for key, value in own.items()}
    corner.sheets = {sheet: given.get(sheet, values[corner.res]) for sheet, values in sheets.items()}


# Configuration
def _corner(table, kind, where):
    try:
        name = table["name"]
        vdd = float(table["vdd"])
        temp = float(table["temp"])
    except (KeyError, TypeError, ValueError):
        raise ReportError(f"{where}: a corner without a name, vdd and temp: {table}") from None
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise ReportError(f"{where}: corner {name}: params {params!r} is not a table")
    return Corner(name, kind, table.get("process", "tt"), table.get("hbt", "typ"),
                  table.get("res", "typ"), table.get("cap", "typ"), vdd, temp, dict(params))


def read_configuration(path, benches, root=None):
    """Corners by kind, and the nominal rows whose figures the given benches print."""
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    try:
        files = configuration.chain(path.resolve(), root)
    except configuration.ConfigurationError as error:
        raise ReportError(str(error)) from None

    corners = []
    rows = []
    kit = None
    for number, (name, data) in enumerate(files):
        kit = data.get("kit", kit)
        own = number == len(files) - 1
        if own:
            kind = CROSSING
        elif name.name.endswith(".limits.toml"):
            kind = SPECIFICATION
        else:
            kind = PROJECT
        for table in data.get("corner", []):
            corners.append(_corner(table, kind, name))
        for table in data.get("spec", []):
            bench = str(table.get("figure", "")).split(".")[0]
            if bench not in benches or "samples" in table or "corners" in table:
                continue
            if "min" not in table and "max" not in table:
                continue
            rows.append(Row(table["name"], table["figure"], table.get("min"), table.get("max"),
                            table.get("unit", ""), bool(table.get("stretch", False))))

    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ReportError(f"{path}: corners defined twice: {', '.join(repeated)}")
    if not any(corner.kind == CROSSING for corner in corners):
        raise ReportError(f"{path}: lists no corner of its own")
    if not any(corner.kind == SPECIFICATION for corner in corners):
        raise ReportError(f"{path}: includes no specification corners (*.limits.toml)")
    if not rows:
        raise ReportError(f"{path}: no nominal row is printed by {', '.join(benches)}")

    # Sheets of the kit's resistor corners, read only where a corner sets one
    moved = [corner for corner in corners if corner.sheet_params()]
    if moved:
        if not isinstance(kit, str) or not kit:
            raise ReportError(f"{path}: names no kit, so the sheets of corner {moved[0].name} cannot be checked")
        sheets = read_sheets(resistor_corners(kit))
        for corner in moved:
            set_sheets(corner, sheets, kit)

    # A crossing at a supply that no specification corner has is printed and binds nothing.
    supplies = {corner.vdd for corner in corners if corner.kind == SPECIFICATION}
    for corner in corners:
        if corner.kind == CROSSING and corner.vdd not in supplies:
            corner.kind = SUPPLY
        elif corner.kind == CROSSING and corner.sheets:
            corner.kind = LAYER
    return corners, rows


# Values
def fill(table, corners, rows):
    """Each row's value at each corner from the run's table, and the reason where it has none."""
    for row in rows:
        for corner in corners:
            value, reason = table.result(row.name, corner.name)
            row.values[corner.name] = value
            if reason:
                row.reasons[corner.name] = reason
    if all(value is None for row in rows for value in row.values.values()):
        raise ReportError(f"{runner.shown(table.folder)}: no value of any row that the study reads")


# Judgement
def _worst(row, corners):
    """The value of least margin and its corner, the first of equals; None where no corner has a value."""
    best = None
    for corner in corners:
        value = row.values.get(corner.name)
        if value is None:
            continue
        if best is None or row.margin(value) < row.margin(best[0]):
            best = (value, corner.name)
    return best


def findings(corners, rows):
    """Misses of binding rows, missing values, and crossings worse than every sign-off corner."""
    signed = [corner for corner in corners if corner.kind in (SPECIFICATION, PROJECT)]
    found = []
    for row in rows:
        for corner in corners:
            value = row.values.get(corner.name)
            if value is None:
                found.append(f"{row.name} has no value at {corner.name}: {row.reasons.get(corner.name)}")
                continue
            if row.stretch or corner.kind == SUPPLY:
                continue
            if row.margin(value) < 0:
                found.append(f"{row.name} misses at {corner.name}: {value:.4g} against {row.limit()}")

        if row.stretch:
            continue
        reference = _worst(row, signed)
        for corner in corners:
            value = row.values.get(corner.name)
            if corner.kind not in (CROSSING, LAYER) or value is None or reference is None:
                continue
            if row.margin(value) < row.margin(reference[0]):
                found.append(f"{row.name} at {corner.name} ({value:.4g}) is worse than every sign-off corner "
                             f"({reference[0]:.4g} at {reference[1]}); keep the crossing as a corner")
    return found


# Report
def _cell(value):
    return "no value" if value is None else f"{value:.4g}"


def _listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _sheets(corner):
    return ", ".join(f"{name[len(SHEET_PREFIX):]} {value:g}" for name, value in corner.sheets.items())


def text(command, corners, rows, found, run, benches):
    lines = [f"<!-- Written by {command}; make crossings writes it again. -->",
             "# Crossings of lna", "",
             "The specification's corners move the MOS, HBT, resistor and MIM models together. "
             "The crossings below move them apart, within the kit's corners, and change the supply by 10% "
             "at the extreme corners. A crossing that is worse than every sign-off corner for a binding row "
             "must be kept as a project corner in `signoff/lna.toml`.", "",
             f"The figures come from `make crossings` on {run}, which ran `signoff sim` with the "
             f"{_listed(benches)} benches on the extracted netlist at every corner.", "",
             "The supply cases are printed and bind nothing, because the specification fixes VCC at "
             f"{', '.join(sorted({f'{c.vdd:g}' for c in corners if c.kind == SPECIFICATION}))} V.", ""]
    if any(corner.kind == LAYER for corner in corners):
        lines += ["The kit's resistor corners move all of its sheets together. A resistor-layer crossing "
                  "moves them apart. It runs at the res section in its row, and its params set other sheets "
                  "after that section. The sheets column gives every sheet that such a case ran at, and is "
                  "empty where a case kept its section's sheets. Resistor-layer crossings bind like the other "
                  "crossings.", ""]
    lines += ["## Cases", ""]

    header = ["case", "kind", "MOS", "HBT", "res", "cap", "sheets (ohm/sq)", "T (C)", "VCC (V)"]
    header += [row.name for row in rows]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    for corner in corners:
        cells = [corner.name, KINDS[corner.kind], corner.process, corner.hbt, corner.res, corner.cap,
                 _sheets(corner), f"{corner.temp:g}", f"{corner.vdd:g}"]
        cells += [_cell(row.values.get(corner.name)) for row in rows]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Worst case of each row", "",
              "| row | limit | specification | sign-off corners | crossings | resistor-layer crossings | "
              "supply cases |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        cells = [row.name + (" (stretch)" if row.stretch else ""), row.limit()]
        for kinds in ((SPECIFICATION,), (SPECIFICATION, PROJECT), (CROSSING,), (LAYER,), (SUPPLY,)):
            worst = _worst(row, [corner for corner in corners if corner.kind in kinds])
            cells.append("no value" if worst is None else f"{worst[0]:.4g} at {worst[1]}")
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "## Findings", ""]
    lines += [f"- {item}" for item in found] or ["None. Every binding row holds at every crossing, "
                                                 "and no crossing is worse than the sign-off corners."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m lagtune.studies.crossings")
    parser.add_argument("configuration", help="signoff/crossings.toml")
    parser.add_argument("out_dir", help="run folder for signoff sim")
    parser.add_argument("report", help="the Markdown report to write")
    parser.add_argument("--benches", nargs="+", default=["op", "sp", "noise"], help="the benches to run")
    args = parser.parse_args(argv)
    command = "python -m lagtune.studies.crossings " + " ".join(shlex.quote(arg) for arg in argv)
    path = Path(args.configuration).resolve()
    root = path.parent.parent

    try:
        corners, rows = read_configuration(path, args.benches, root)
        table = runner.simulate(root, path, args.benches, args.out_dir, jobs=len(os.sched_getaffinity(0)))
        fill(table, corners, rows)
    except (ReportError, runner.RunnerError) as error:
        print(f"lagtune.studies.crossings: {error}", file=sys.stderr)
        return 2

    found = findings(corners, rows)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text(command, corners, rows, found, revision.name(root), args.benches))
    for item in found:
        print(f"lagtune.studies.crossings: {item}", file=sys.stderr)
    print(f"lagtune.studies.crossings: {len(found)} findings; report in {report}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
