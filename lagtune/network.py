"""Size of one net's resistor network in an extracted netlist, and each node's resistance to the port."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

TERMINALS = {
    "npn13g2": ("c", "b", "e", "s"),
    "rppd": ("1", "2", "bn"), "rsil": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("PLUS", "MINUS"),
    "sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KILOHM, MEGOHM = 1e3, 1e6


class NetworkError(Exception):
    pass


@dataclass
class Netlist:
    resistors: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)


@dataclass
class Summary:
    net: str
    resistors: int
    nodes: int
    above_kilohm: int
    above_megohm: int
    resistance: dict
    pins: dict

    def spread(self, pinned=False):
        """Median, 90th percentile and the largest node, over the nodes other than the port."""
        others = sorted((ohm, node) for node, ohm in self.resistance.items()
                        if node != self.net and (self.pins.get(node) or not pinned))
        if not others:
            return None
        values = numpy.array([ohm for ohm, _ in others])
        largest, node = others[-1]
        return float(numpy.median(values)), float(numpy.percentile(values, 90)), largest, node


def number(text):
    word = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if word.endswith(suffix):
            return float(word[:-len(suffix)]) * SCALES[suffix]
    return float(word)


def lines(path):
    """Logical lines of a SPICE file, with continuations joined and comments dropped."""
    joined = []
    for index, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((index, text))
    return joined


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetworkError(f"{path}: no such file")
    content = lines(path)
    if not content:
        raise NetworkError(f"{path}: empty netlist")
    netlist = Netlist()
    for line_number, text in content:
        words = text.split()
        head = words[0][0].lower()
        if head == "r":
            if len(words) < 4:
                raise NetworkError(f"{path}:{line_number}: resistor line with too few fields: {text}")
            try:
                ohm = number(words[3])
            except ValueError:
                raise NetworkError(f"{path}:{line_number}: resistor value is no number: {words[3]}") from None
            if not ohm > 0:
                raise NetworkError(f"{path}:{line_number}: resistor value must be above zero: {words[3]}")
            netlist.resistors.append((words[1], words[2], ohm))
        elif head == "x":
            fields = [word for word in words[1:] if "=" not in word]
            cell = fields[-1].lower()
            terminals = TERMINALS.get(cell, ())
            for index, node in enumerate(fields[:-1]):
                terminal = terminals[index] if index < len(terminals) else str(index + 1)
                netlist.pins.setdefault(node, []).append(f"{words[0]}.{terminal} ({cell})")
    return netlist


def piece_of(node, net):
    return node == net or node.startswith(net + "__")


def summarise(netlist, net):
    own = [(a, b, ohm) for a, b, ohm in netlist.resistors if piece_of(a, net) and piece_of(b, net) and a != b]
    pins = {node: names for node, names in netlist.pins.items() if piece_of(node, net)}
    nodes = sorted({node for a, b, _ in own for node in (a, b)})
    strays = sorted(node for node in pins if node != net and node not in nodes)
    if strays:
        raise NetworkError(f"{net}: no resistor joins {', '.join(strays)} to the port {net}")
    if not own:
        return Summary(net, 0, 0, 0, 0, {}, pins)
    if net not in nodes:
        raise NetworkError(f"{net}: no resistor path joins {len(nodes)} nodes to the port {net}")

    # Conductance matrix, port as ground
    index = {node: position for position, node in enumerate(n for n in nodes if n != net)}
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, ohm in own:
        siemens = 1.0 / ohm
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += siemens
                if y in index:
                    matrix[index[x], index[y]] -= siemens

    # Nodes cut off from the port leave a singular block, found by a walk rather than by the solver
    links = {}
    for a, b, _ in own:
        links.setdefault(a, set()).add(b)
        links.setdefault(b, set()).add(a)
    seen, todo = {net}, [net]
    while todo:
        for other in links[todo.pop()] - seen:
            seen.add(other)
            todo.append(other)
    cut = sorted(set(nodes) - seen)
    if cut:
        raise NetworkError(f"{net}: no resistor path joins {', '.join(cut)} to the port {net}")

    # Resistance to the port from the inverse's diagonal
    inverse = numpy.linalg.inv(matrix) if index else numpy.zeros((0, 0))
    resistance = {net: 0.0}
    resistance.update({node: float(inverse[position, position]) for node, position in index.items()})
    return Summary(net, len(own), len(nodes), sum(ohm > KILOHM for *_, ohm in own),
                   sum(ohm > MEGOHM for *_, ohm in own), resistance, pins)


def ohms(value):
    return f"{value:.4g} ohm"


def report(summary, every=False, pinned=False):
    rows = [f"net {summary.net}",
            f"resistors {summary.resistors}",
            f"nodes {summary.nodes}",
            f"above 1 kohm {summary.above_kilohm}",
            f"above 1 Mohm {summary.above_megohm}"]
    spread = summary.spread(pinned)
    if spread is None:
        rows.append(f"resistance to {summary.net}: no node besides the port")
        return "\n".join(rows)
    median, percentile, largest, node = spread
    over = " over nodes with a device pin" if pinned else ""
    rows += [f"resistance to {summary.net}{over}, median {ohms(median)}",
             f"resistance to {summary.net}{over}, 90th percentile {ohms(percentile)}",
             f"resistance to {summary.net}{over}, largest {ohms(largest)} at {node}: "
             f"{', '.join(summary.pins.get(node, [])) or 'no device pin'}"]
    if every:
        rows.append("")
        for node, ohm in sorted(summary.resistance.items(), key=lambda item: (item[1], item[0])):
            rows.append(f"{ohm:12.4g}  {node}  {', '.join(summary.pins.get(node, []))}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.network")
    parser.add_argument("netlist")
    parser.add_argument("net")
    parser.add_argument("--nodes", action="store_true", help="list every node with its resistance and pins")
    parser.add_argument("--pins", action="store_true", help="spread over the nodes that hold a device pin")
    args = parser.parse_args(argv)
    try:
        summary = summarise(read(args.netlist), args.net)
    except NetworkError as error:
        print(f"lagtune.network: {error}", file=sys.stderr)
        return 2
    print(report(summary, args.nodes, args.pins))
    return 0


if __name__ == "__main__":
    sys.exit(main())
