"""Figures of two signoff runs compared run by run, to the digits that the README gives."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .measure import PRINTED

# The last digit that the README gives for each figure it quotes. A figure agrees when the two
# runs differ by at most half of it. Figures that the README does not quote are listed and not judged.
DIGITS = {
    "op.supply_ma": 0.01,
    "op.vce_max_v": 0.01,
    "sp.s21_db": 0.01,
    "sp.s11_db": 0.1,
    "sp.s22_db": 0.01,
    "sp.k_min": 0.001,
    "sp.delta_max": 0.001,
    "band.s21_db": 0.01,
    "band.s11_db": 0.01,
    "noise.nf_db": 0.01,
    "twotone.iip3_dbm": 0.01,
    "twotone.fom": 0.01,
    "startup.bias_error_pct": 0.0001,
    "startup.startup_pct": 0.01,
    "restart.bias_error_pct": 0.0001,
    "supply_step.step_error_pct": 0.0001,
    "loop.loop_gain_db": 0.1,
    "loop.crossover_khz": 1.0,
    "loop.phase_margin_deg": 0.1,
}

LOGS = ("run.log", "post.log", "command.log")


class CompareError(Exception):
    pass


@dataclass
class Figure:
    name: str
    digit: float | None
    runs: int = 0
    largest: float = 0.0
    where: str = ""
    misses: list = field(default_factory=list)

    @property
    def judged(self):
        return self.digit is not None

    @property
    def agrees(self):
        return not self.misses


def printed(folder):
    """The figures that a run folder's logs print as 'name = number'; a name printed twice keeps its last value."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise CompareError(f"{folder}: no {' or '.join(LOGS)}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise CompareError(f"{log}: {line.strip()!r} is no number") from None
            figures[match.group(1)] = value
    return figures


def runs(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise CompareError(f"{spec}: no such folder")
    found = {f"{bench.name}/{run.name}": run
             for bench in sorted(spec.iterdir()) if bench.is_dir()
             for run in sorted(bench.iterdir()) if run.is_dir()}
    if not found:
        raise CompareError(f"{spec}: no run folders")
    return found


def compare(first, second, digits=DIGITS):
    """Every figure of every run that both spec folders hold, with its largest difference."""
    left, right = runs(first), runs(second)
    only = sorted(set(left) ^ set(right))
    if only:
        raise CompareError(f"runs in one folder only: {', '.join(only)}")

    figures = {}
    for key in sorted(left):
        bench = key.split("/")[0]
        values, others = printed(left[key]), printed(right[key])
        if set(values) != set(others):
            missing = sorted(set(values) ^ set(others))
            raise CompareError(f"{key}: printed in one run only: {', '.join(missing)}")
        for name, value in values.items():
            full = f"{bench}.{name}"
            figure = figures.setdefault(full, Figure(full, digits.get(full)))
            other = others[name]
            if not (math.isfinite(value) and math.isfinite(other)):
                raise CompareError(f"{key}: {name} is {value} and {other}")
            difference = abs(value - other)
            figure.runs += 1
            if figure.runs == 1 or difference > figure.largest:
                figure.largest, figure.where = difference, key
            if figure.judged and difference > figure.digit / 2 * (1 + 1e-9):
                figure.misses.append(f"{key}: {value:.6g} against {other:.6g}")
    if not figures:
        raise CompareError("no figure printed in any run")
    return figures


def table(figures):
    lines = ["| figure | README digit | runs | largest difference | at | agrees |",
             "|---|---|---|---|---|---|"]
    for figure in sorted(figures.values(), key=lambda item: (not item.judged, item.name)):
        digit = f"{figure.digit:g}" if figure.judged else "not quoted"
        verdict = ("yes" if figure.agrees else "no") if figure.judged else "not judged"
        lines.append(f"| {figure.name} | {digit} | {figure.runs} | {figure.largest:.3g} | {figure.where} | {verdict} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.compare", description=__doc__)
    parser.add_argument("first", help="spec folder of one signoff run")
    parser.add_argument("second", help="spec folder of the other")
    arguments = parser.parse_args(argv)
    try:
        figures = compare(arguments.first, arguments.second)
    except CompareError as error:
        print(f"lagtune.compare: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(figures))
    misses = [miss for figure in figures.values() for miss in figure.misses]
    for miss in misses:
        print(f"differs: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
