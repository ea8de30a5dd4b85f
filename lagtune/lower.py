"""Mean less three sigma of a figure with a least value, from signoff's mismatch samples."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path


class LowerError(Exception):
    pass


def samples(folder, corner, figure, count):
    """The value that each sample run of a bench's folder printed for the figure, from its run.log."""
    printed = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = []
    for index in range(1, count + 1):
        log = Path(folder) / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise LowerError(f"{log}: no run log")
        found = printed.findall(log.read_text())
        if len(found) != 1:
            raise LowerError(f"{log}: {len(found)} lines '{figure} = ...', not one")
        try:
            value = float(found[0])
        except ValueError:
            raise LowerError(f"{log}: {figure} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise LowerError(f"{log}: {figure} = {value} is not finite")
        values.append(value)
    return values


def lower_side(values):
    """Mean, sample sigma and mean less three sigma."""
    if len(values) < 2:
        raise LowerError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, mean - 3 * sigma


def row(configuration, name):
    """Bench, figure, corner, least value and sample count of a three-sigma row with a min."""
    path = Path(configuration)
    if not path.is_file():
        raise LowerError(f"{path}: no configuration")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LowerError(f"{path}: not TOML: {error}") from None
    found = [spec for spec in table.get("spec", []) if spec.get("name") == name]
    if len(found) != 1:
        raise LowerError(f"{path}: {len(found)} rows named {name}, not one")
    spec = found[0]
    if spec.get("statistic") != "3sigma" or "min" not in spec or "max" in spec:
        raise LowerError(f"{path}: row {name} is not a three-sigma row with a min alone")
    corners = spec.get("corners", [])
    if len(corners) != 1:
        raise LowerError(f"{path}: row {name} names {len(corners)} corners, not one")
    bench, _, figure = str(spec.get("figure", "")).partition(".")
    if not bench or not figure:
        raise LowerError(f"{path}: row {name} has no figure BENCH.NAME")
    return bench, figure, corners[0], float(spec["min"]), int(spec["samples"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.lower")
    parser.add_argument("configuration", help="signoff's configuration, such as signoff/lna.toml")
    parser.add_argument("rows", nargs="+", help="three-sigma rows with a min")
    args = parser.parse_args(argv)
    folder = Path("build/signoff") / Path(args.configuration).stem / "spec"
    missed = 0
    for name in args.rows:
        try:
            bench, figure, corner, least, count = row(args.configuration, name)
            mean, sigma, lower = lower_side(samples(folder / bench, corner, figure, count))
        except LowerError as error:
            print(f"lagtune.lower: {error}", file=sys.stderr)
            return 2
        met = lower >= least
        missed += not met
        print(f"{name}: {bench}.{figure} at {corner}, {count} samples: mean {mean:.4f}, sigma {sigma:.4f}, "
              f"mean less three sigma {lower:.4f} (at least {least:g}): {'met' if met else 'missed'}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
