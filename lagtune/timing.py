"""CPU time of each bench in a signoff run, from the file times of its run folders."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# Every run that signoff starts writes its command line first and its log last, run.log for a
# deck and command.log for a command bench.
STARTS = {"run.log.cmd": "run.log", "command.log.cmd": "command.log"}


class TimingError(Exception):
    pass


@dataclass
class Bench:
    name: str
    runs: int
    seconds: float

    @property
    def minutes(self):
        return self.seconds / 60

    @property
    def per_run(self):
        return self.seconds / self.runs


def run_seconds(folder):
    """Seconds from the first file that signoff wrote in a run folder to the last that the run wrote."""
    files = [path for path in folder.iterdir() if path.is_file()]
    names = {path.name for path in files}
    started = [name for name in STARTS if name in names]
    if not started:
        raise TimingError(f"{folder}: no {' or '.join(STARTS)}, so this is no run folder of signoff")
    if not all(STARTS[name] in names for name in started):
        raise TimingError(f"{folder}: no {' or '.join(STARTS[name] for name in started)}, so the run did not finish")
    times = [path.stat().st_mtime for path in files]
    return max(times) - min(times)


def benches(spec):
    """Runs and seconds of each bench under a signoff spec folder, one folder a run."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimingError(f"{spec}: no such folder")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimingError(f"{bench}: a bench folder with no run in it")
        seconds = [run_seconds(run) for run in runs]
        found.append(Bench(bench.name, len(runs), math.fsum(seconds)))
    if not found:
        raise TimingError(f"{spec}: no bench folders, so no run to time")
    return found


def table(found):
    """Markdown table of the benches, the costliest first, with the total last."""
    ordered = sorted(found, key=lambda bench: (-bench.seconds, bench.name))
    lines = ["| bench | runs | CPU minutes | one run (s) |", "|---|---|---|---|"]
    for bench in ordered:
        lines.append(f"| {bench.name} | {bench.runs} | {bench.minutes:.1f} | {bench.per_run:.1f} |")
    runs = sum(bench.runs for bench in found)
    minutes = math.fsum(bench.minutes for bench in found)
    lines.append(f"| all | {runs} | {minutes:.1f} | |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.timing", description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/lna/spec",
                        help="the spec folder of a signoff run")
    arguments = parser.parse_args(argv)
    try:
        text = table(benches(arguments.spec))
    except TimingError as error:
        print(f"lagtune.timing: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
