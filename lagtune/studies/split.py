"""Bias spread of lna split into its sources, by schematic Monte Carlo runs with one part ideal at a time."""

import argparse
import math
import os
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import circuit, design, netlist, revision
from . import runner

ROOT = Path(__file__).resolve().parents[2]
CONFIGURATION = Path("signoff/lna.toml")
SCHEMATIC = 'schematic = "build/netlist/lna.spice"'
CORNER = "tt_27"
FIGURE = "bias_ma"

# A part made ideal has mm_ok=0 on each of its instances, which every kit model reads as
# "no mismatch draw for this instance".
PARTS = {
    "none": ("nothing ideal", lambda device: False),
    "qr": ("the reference QR", lambda device: device.name.startswith("xqr_")),
    "q1": ("the instances of Q1", lambda device: device.name.startswith("xq1_")),
    "pair": ("the ΔVBE pair QA and QB", lambda device: device.name.startswith(("xqa_", "xqb_"))),
    "mos": ("the PMOS mirror and the NMOS cascode",
            lambda device: device.cell.startswith("sg13_hv_") and device.group == "ptat"),
    "core_mirror": ("the PMOS pair and NMOS cascode of the core", lambda device: device.name in ("xp1", "xp2", "xn1")),
    "reference_mirror": ("the PMOS output that feeds QR", lambda device: device.name == "xp3"),
    "servo_reference": ("the PMOS output and NMOS mirror that feed RSET",
                        lambda device: device.name in ("xp5", "xns1", "xns2")),
    "servo_amplifier": ("the servo's pair, load and tail", lambda device: device.name in ("xna", "xnb", "xpa", "xpb", "xnt")),
    "load_and_set": ("RL, RSET and the VBE multiplier, which set the bias",
                     lambda device: device.name in ("xrl", "xrset", "xqvbe", "xrvbe_top", "xrvbe_bottom")),
    "resistors": ("every resistor", lambda device: device.cell in circuit.RESISTOR_CELLS),
    "all": ("every device", lambda device: True),
}

class SplitError(Exception):
    pass


MODES = ("ideal", "alone")


def variant_netlist(point, part, mode="ideal"):
    """The netlist with the part made ideal, or with everything but the part made ideal."""
    devices = circuit.devices(point)
    members = {device.name for device in devices if PARTS[part][1](device)}
    chosen = members if mode == "ideal" else {device.name for device in devices} - members
    lines = []
    for line in netlist.text(point).splitlines():
        name = line.split(" ", 1)[0]
        lines.append(f"{line} mm_ok=0" if name in chosen else line)
    return "\n".join(lines) + "\n", len(members)


def variant_configuration(text, schematic):
    if text.count(SCHEMATIC) != 1:
        raise SplitError(f"{CONFIGURATION}: {text.count(SCHEMATIC)} lines '{SCHEMATIC}', not one")
    return text.replace(SCHEMATIC, f'schematic = "{schematic}"')


def read_samples(folder, samples):
    """The figure of each sample from the logs in its run folder under the bench's folder."""
    values = []
    for index in range(1, samples + 1):
        where = f"{CORNER}_sample_{index}"
        value, reason = runner.read_run("op", where, Path(folder) / where).value(FIGURE)
        if reason is not None:
            raise SplitError(f"{where}: {reason}")
        values.append(value)
    return values


def spread(values):
    """Sample sigma over mean."""
    if len(values) < 2:
        raise SplitError("fewer than two samples")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    if mean <= 0:
        raise SplitError(f"a mean of {mean} has no spread relative to it")
    return math.sqrt(variance) / mean


@dataclass
class Result:
    part: str
    instances: int
    ideal: float | None = None
    alone: float | None = None
    problem: str = ""


def share(baseline, spread_with_part_ideal):
    """Spread that a part adds, as the square root of the variance it removes when ideal."""
    removed = baseline ** 2 - spread_with_part_ideal ** 2
    return math.copysign(math.sqrt(abs(removed)), removed)


def text(command, run_name, samples, results):
    baseline = next((result.ideal for result in results if result.part == "none"), None)
    lines = [
        "<!-- Written by lagtune.studies.split (make split); edit the generator, not this file. -->",
        "",
        "# Bias spread by source",
        "",
        f"We ran the op bench on the schematic of {run_name} at {CORNER} with {samples} mismatch samples "
        "for each variant below, through `signoff sim --schematic` with the same seeds. A part is made "
        "ideal by mm_ok=0 on its instances. Each part ran twice, once ideal with every other device drawing "
        "its mismatch, and once alone, with every other device ideal. The spread is sigma over mean of "
        f"{FIGURE}, the current of Q1. The share of a part is the square root of the variance that goes "
        "when it is ideal, and a negative share means that the spread grew, which is sampling noise. "
        f"With {samples} samples a spread is uncertain by about {1 / math.sqrt(2 * (samples - 1)):.0%} of itself, "
        "so a share of a few percent found by that subtraction lies within the noise, and the spread of "
        f"the part alone is the firmer figure. The command was `{command}`.",
        "",
        "| part | instances | spread with the part ideal | share | spread of the part alone |",
        "|---|---|---|---|---|",
    ]
    alone = []
    for result in results:
        if result.problem:
            lines.append(f"| {PARTS[result.part][0]} | {result.instances} | no value: {result.problem} | | |")
            continue
        part_share = ("" if baseline is None or result.part in ("none", "all")
                      else f"{share(baseline, result.ideal):.2%}")
        shown = "" if result.part in ("none", "all") else f"{result.alone:.2%}"
        if result.part not in ("none", "all", "mos", "load_and_set"):
            alone.append(result.alone)
        lines.append(f"| {PARTS[result.part][0]} | {result.instances} | {result.ideal:.2%} | {part_share} | {shown} |")
    if baseline is not None and alone:
        lines += ["", f"The parts alone add up, as the root of their summed squares, to "
                      f"{math.sqrt(sum(a * a for a in alone)):.2%}, against {baseline:.2%} with every device drawing "
                      "its mismatch. The MOS row is left out of that sum, since it holds the two mirror rows after it, "
                      "and so is the row of RL and RSET, which the resistor row holds."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m lagtune.studies.split")
    parser.add_argument("design", help="design point")
    parser.add_argument("out_dir", help="folder for the variant netlists and runs")
    parser.add_argument("report", help="the Markdown report to write")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--parts", nargs="+", choices=list(PARTS), default=list(PARTS))
    args = parser.parse_args(argv)
    command = "python -m lagtune.studies.split " + " ".join(shlex.quote(arg) for arg in argv)

    try:
        point = design.load(args.design)
        configuration_text = (ROOT / CONFIGURATION).read_text()
    except (design.DesignError, OSError) as error:
        print(f"lagtune.studies.split: {error}", file=sys.stderr)
        return 2
    if args.samples < 2:
        print("lagtune.studies.split: at least two samples are needed", file=sys.stderr)
        return 2

    out_dir = Path(args.out_dir)
    run_name = revision.name(ROOT)
    jobs = len(os.sched_getaffinity(0))
    results = []
    for part in args.parts:
        result = None
        for mode in MODES if part not in ("none", "all") else ("ideal",):
            folder = out_dir / f"{part}_{mode}"
            folder.mkdir(parents=True, exist_ok=True)
            variant, instances = variant_netlist(point, part, mode)
            result = result or Result(part, instances)
            (folder / "lna.spice").write_text(variant)
            try:
                configured = variant_configuration(configuration_text, os.path.relpath(folder / "lna.spice", ROOT))
            except SplitError as error:
                print(f"lagtune.studies.split: {error}", file=sys.stderr)
                return 2
            path = runner.configuration_file(folder, "lna", configured)
            try:
                table = runner.simulate(ROOT, path, ["op"], folder, corners=[CORNER], samples=args.samples,
                                        schematic=True, jobs=jobs)
                setattr(result, mode, spread(read_samples(table.folder / "sim" / "spec" / "op", args.samples)))
            except (SplitError, runner.RunnerError) as error:
                result.problem = str(error)
        results.append(result)
        shown = lambda value: "no value" if value is None else f"{value:.2%}"
        print(f"lagtune.studies.split: {part}: {result.instances} instances, spread {shown(result.ideal)} "
              f"with them ideal, {shown(result.alone)} from them alone", flush=True)

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text(command, run_name, args.samples, results))
    missing = [result for result in results if result.problem]
    for result in missing:
        print(f"lagtune.studies.split: {result.part}: {result.problem}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
