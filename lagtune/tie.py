"""Moving where the extracted netlist ties an HBT terminal, and the op bench on the moved copy."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import circuit, design
from .network import number

KIT = "ihp-sg13g2"
VALUES = ("supply_ma", "bias_ma", "inject_ua")
VARIANTS = ("extracted", "retied")
MOST_JOBS = 2

# Magic writes sizes such as 72.99999u for a drawn 73 um
SIZE_TOLERANCE = 1e-4

ERROR = re.compile(r"^\s*error\b(?!\s*=)|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class TieError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    cell: str = ""
    params: dict = field(default_factory=dict)
    line: int = 0
    last: int = 0
    text: str = ""


@dataclass
class Netlist:
    path: Path
    lines: list
    elements: list


@dataclass
class Move:
    instance: Element
    terminal: str
    node: str
    tie: Element
    old: str
    device: Element
    pin: str
    new: str


def net_of(node):
    return node.split("__", 1)[0].lower()


def same(a, b):
    return a.lower() == b.lower()


# Extracted netlist

def read(path):
    path = Path(path)
    if not path.is_file():
        raise TieError(f"{path}: no extracted netlist")
    lines = path.read_text(errors="replace").splitlines()

    # Logical lines, continuations joined
    logical = []
    for k, raw in enumerate(lines):
        if raw.startswith("+") and logical:
            first, _, text = logical[-1]
            logical[-1] = (first, k, text + " " + raw[1:].strip())
        else:
            logical.append((k, k, raw.strip()))

    starts = [n for n, (_, _, text) in enumerate(logical) if text.lower().split()[:2] == [".subckt", "lna"]]
    ends = [n for n, (_, _, text) in enumerate(logical) if text.lower().startswith(".ends")]
    if len(starts) != 1 or not any(n > starts[0] for n in ends):
        raise TieError(f"{path}: garbled, no complete .subckt lna ... .ends")
    end = min(n for n in ends if n > starts[0])

    elements = []
    for first, last, text in logical[starts[0] + 1:end]:
        if not text or text.startswith(("*", ".")):
            continue
        where = f"{path}:{first + 1}"
        words = text.split()
        if not words[0][0].isalpha():
            raise TieError(f"{where}: garbled line: {text}")
        fields = [w for w in words[1:] if "=" not in w]
        params = {key.lower(): value for key, value in (w.split("=", 1) for w in words[1:] if "=" in w)}
        if words[0][0] in "Xx":
            if len(fields) < 2:
                raise TieError(f"{where}: garbled, an instance needs nodes and a cell: {text}")
            elements.append(Element(words[0], fields[:-1], fields[-1], params, first, last, text))
            continue
        if len(fields) < 3:
            raise TieError(f"{where}: garbled, an element needs two nodes and a value: {text}")
        if words[0][0] in "Rr":
            try:
                value = number(fields[2])
            except ValueError:
                value = -1
            if not value > 0:
                raise TieError(f"{where}: garbled, resistor value {fields[2]!r} is not above zero: {text}")
        elements.append(Element(words[0], fields[:2], "", params, first, last, text))
    return Netlist(path, lines, elements)


def order_of(cell):
    for name, order in circuit.TERMINALS.items():
        if same(name, cell):
            return order
    raise TieError(f"cell {cell!r} has no terminal order in lagtune.circuit")


def find_tie(netlist, instance, terminal):
    matches = [e for e in netlist.elements if same(e.name, instance)]
    if len(matches) != 1:
        raise TieError(f"{netlist.path}: {len(matches)} instances named {instance}, not one")
    hbt = matches[0]
    order = order_of(hbt.cell)
    if len(hbt.nodes) != len(order):
        raise TieError(f"{netlist.path}:{hbt.line + 1}: garbled, {hbt.name} has {len(hbt.nodes)} nodes "
                       f"where {hbt.cell} has {len(order)}")
    if terminal not in order:
        raise TieError(f"{hbt.cell} has no terminal {terminal!r}, only {', '.join(order)}")
    node = hbt.nodes[order.index(terminal)]
    if "__" in node:
        raise TieError(f"{instance}.{terminal} is on the subnode {node}, not on a bare net name with a tie")

    on_node = [e for e in netlist.elements if e is not hbt and any(same(n, node) for n in e.nodes)]
    ties = [e for e in on_node if e.name[0] in "Rr"]
    others = [e.name for e in on_node if e not in ties]
    if others:
        raise TieError(f"{node} also holds {', '.join(others)}, which a moved tie would move too")
    if not ties:
        raise TieError(f"{netlist.path}: no tie, no resistor joins {instance}.{terminal} on {node} to its net")
    if len(ties) > 1:
        raise TieError(f"{netlist.path}: {len(ties)} candidates for the tie of {instance}.{terminal} on {node}: "
                       f"{', '.join(e.name for e in ties)}")

    tie = ties[0]
    old = next((n for n in tie.nodes if not same(n, node)), node)
    if same(old, node) or net_of(old) != node.lower():
        raise TieError(f"{tie.name} joins {node} to {old}, not to a subnode of net {node}")
    return hbt, node, tie, old


def find_pin(netlist, cell, width, length, net):
    """The one terminal on a subnode of net of the one cell of that width and length."""
    candidates = []
    for element in netlist.elements:
        if not same(element.cell, cell):
            continue
        try:
            size = number(element.params["w"]), number(element.params["l"])
        except (KeyError, ValueError):
            raise TieError(f"{netlist.path}:{element.line + 1}: garbled, {element.name} has no w and l") from None
        if not all(abs(drawn - wanted) <= SIZE_TOLERANCE * wanted for drawn, wanted in zip(size, (width, length))):
            continue
        order = order_of(cell)
        for index, node in enumerate(element.nodes):
            if net_of(node) == net.lower() and not same(node, net):
                candidates.append((element, order[index] if index < len(order) else str(index + 1), node))

    wanted = f"{cell} of w={width * 1e6:g}u l={length * 1e6:g}u on a subnode of net {net}"
    if not candidates:
        raise TieError(f"{netlist.path}: no {wanted}")
    if len(candidates) > 1:
        found = ", ".join(f"{e.name}.{pin} ({node})" for e, pin, node in candidates)
        raise TieError(f"{netlist.path}: {len(candidates)} candidates for the {wanted}: {found}")
    return candidates[0]


def plan(netlist, instance, terminal, cell, width, length):
    hbt, node, tie, old = find_tie(netlist, instance, terminal)
    device, pin, new = find_pin(netlist, cell, width, length, net_of(node))
    if same(new, old):
        raise TieError(f"{tie.name} already ties {node} at {old}, the terminal {device.name}.{pin}")
    return Move(hbt, terminal, node, tie, old, device, pin, new)


def retie(netlist, move):
    """The netlist's text with the tie's far end on the new subnode."""
    words = move.tie.text.split()
    index = next(k for k, word in enumerate(words) if k > 0 and same(word, move.old))
    words[index] = move.new
    out = list(netlist.lines)
    out[move.tie.line:move.tie.last + 1] = [" ".join(words)]
    return "\n".join(out) + "\n"


# Op runs

def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TieError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise TieError(f"{path}: missing, so there is no {KIT} kit to run on")
    return path


def single_thread(deck):
    lines = deck.splitlines()
    out = lines[:1]
    if not re.search(r"^\s*\.option.*\bseed\s*=", deck, re.IGNORECASE | re.MULTILINE):
        out.append(".option seed=1")
    for line in lines[1:]:
        out.append(line)
        if line.strip().lower() == ".control":
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


def prepare(source, work, cells):
    """One folder per variant: a copy of the run folder with the kit's .spiceinit and the given cells."""
    source = Path(source)
    deck_path = source / "run.sp"
    if not deck_path.is_file():
        raise TieError(f"{deck_path}: missing, not a signoff run folder")
    deck = deck_path.read_text()
    if not re.search(r"^\s*\.include\s+cells\.spice\s*$", deck, re.IGNORECASE | re.MULTILINE):
        raise TieError(f"{deck_path}: the deck does not include cells.spice")
    init = spiceinit()

    folders = {}
    for variant, text in cells.items():
        folder = Path(work) / source.name / variant
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(source, folder)
        shutil.copy(init, folder / ".spiceinit")
        (folder / "run.sp").write_text(single_thread(deck))
        (folder / "cells.spice").write_text(text)
        folders[variant] = folder
    return folders


def simulate(folder, names):
    # The shell's PDK may name another kit, and the .spiceinit expands $PDK
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "run.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise TieError(f"ngspice failed in {folder} (exit {result.returncode}), see run.log there")

    values = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise TieError(f"{folder}: ngspice printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# Command

def target_size(design_path, name):
    devices = [d for d in circuit.devices(design.load(design_path)) if same(d.name, name)]
    if len(devices) != 1 or "w" not in devices[0].params:
        raise TieError(f"{design_path}: no device {name} with a width and length")
    device = devices[0]
    return device.cell, number(device.params["w"]), number(device.params["l"])


def describe(corner, move):
    return (f"{corner}: {move.instance.name}.{move.terminal} on {move.node}, {move.tie.name} moved from "
            f"{move.old} to {move.new}, the terminal {move.device.name}.{move.pin} of the {move.device.cell} "
            f"of w={move.device.params['w']} l={move.device.params['l']}")


def table(results, names):
    head = ["corner"] + [f"{name} {variant}" for name in names for variant in VARIANTS]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, values in results.items():
        cells = [f"{values[v][name]:.4f}" if values.get(v) else "failed" for name in names for v in VARIANTS]
        rows.append("| " + " | ".join([corner] + cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagtune.tie",
        description="Move the tie of an HBT terminal in signoff's extracted netlist to the subnode of a "
                    "device's terminal, and run the deck of each signoff run folder on both netlists.")
    parser.add_argument("folders", nargs="+", help="signoff run folders, each with run.sp and cells.spice")
    parser.add_argument("--instance", default="Xq2_1", help="the HBT instance in the extracted netlist")
    parser.add_argument("--terminal", default="c", help="its terminal, in the kit's order c, b, e, bn")
    parser.add_argument("--target", default="xrl", help="the device of lagtune.circuit whose size finds the subnode")
    parser.add_argument("--design", default="design/lna.toml")
    parser.add_argument("--work", default="build/tie", help="one ngspice folder per run goes here")
    parser.add_argument("--values", default=",".join(VALUES), help="printed values, with commas between them")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at once, at most {MOST_JOBS}")
    args = parser.parse_args(argv)
    names = [name for name in args.values.split(",") if name]

    try:
        cell, width, length = target_size(args.design, args.target)
        runs = []
        for source in map(Path, args.folders):
            netlist = read(source / "cells.spice")
            move = plan(netlist, args.instance, args.terminal, cell, width, length)
            print(describe(source.name, move))
            cells = {"extracted": (source / "cells.spice").read_text(), "retied": retie(netlist, move)}
            runs += [(source.name, variant, folder) for variant, folder in prepare(source, args.work, cells).items()]
    except (design.DesignError, TieError) as error:
        print(f"lagtune.tie: {error}", file=sys.stderr)
        return 2

    results = {corner: {} for corner, _, _ in runs}
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(args.jobs, MOST_JOBS))) as pool:
        futures = {pool.submit(simulate, folder, names): (corner, variant) for corner, variant, folder in runs}
        for future in concurrent.futures.as_completed(futures):
            corner, variant = futures[future]
            try:
                results[corner][variant] = future.result()
            except TieError as error:
                print(f"lagtune.tie: {error}", file=sys.stderr)
                failed = True

    print(table(results, names))
    return 2 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
