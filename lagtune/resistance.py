"""Effective wire resistance of the RF nets, from the extracted netlist."""

import argparse
import sys
from dataclasses import dataclass

import numpy

from .circuit import RESISTOR_CELLS

# Budgets in ohm. The feed row is in series with the bias resistor, not with the input;
# most of it is the contact bar of the resistor's narrow head.
BUDGETS = {"base": 3.0, "rfin": 2.0, "emitter": 1.0, "degeneration": 1.0,
           "mid": 2.0, "out": 2.0, "fb": 2.0, "rfout": 2.0, "feed": 10.0}


@dataclass
class Element:
    name: str
    nodes: list
    model: str


def net(node):
    return node.split("__")[0]


def read(path):
    wires, elements = [], []
    for line in open(path):
        words = line.split()
        if not words or words[0][0] not in "RrXx":
            continue
        if words[0][0] in "Rr":
            a, b, value = words[1], words[2], float(words[3])
            if "0" not in (a, b):
                wires.append((a, b, value))
            continue
        fields = [word for word in words[1:] if "=" not in word]
        elements.append(Element(words[0], fields[:-1], fields[-1].lower()))
    return wires, elements


class Network:
    def __init__(self, wires):
        self.links = {}
        for a, b, ohm in wires:
            if a == b:
                continue
            siemens = 1.0 / max(ohm, 1e-6)
            for x, y in ((a, b), (b, a)):
                self.links.setdefault(x, {})
                self.links[x][y] = self.links[x].get(y, 0.0) + siemens

    def reach(self, start):
        seen, todo = {start}, [start]
        while todo:
            for other in self.links.get(todo.pop(), {}):
                if other not in seen:
                    seen.add(other)
                    todo.append(other)
        return seen

    def between(self, one, other):
        """Ohm between two groups of nodes, each group shorted."""
        one, other = set(one), set(other)
        if one & other:
            return 0.0
        component = set().union(*(self.reach(node) for node in one))
        if not component & other:
            return float("inf")
        component |= set().union(*(self.reach(node) for node in other))
        merged = lambda node: "A" if node in one else "B" if node in other else node
        names = sorted({merged(node) for node in component} - {"B"})
        index = {name: k for k, name in enumerate(names)}
        matrix = numpy.zeros((len(names), len(names)))
        for a in component:
            for b, siemens in self.links.get(a, {}).items():
                ma, mb = merged(a), merged(b)
                if ma == mb or ma == "B":
                    continue
                matrix[index[ma], index[ma]] += siemens
                if mb != "B":
                    matrix[index[ma], index[mb]] -= siemens
        current = numpy.zeros(len(names))
        current[index["A"]] = 1.0
        return float(numpy.linalg.solve(matrix, current)[index["A"]])


def measure(path):
    """(name, ohm, budget) for each RF path of the extracted lna."""
    wires, elements = read(path)
    network = Network(wires)
    hbts = [e for e in elements if e.model.startswith("npn13g2")]
    caps = [e for e in elements if e.model == "cap_cmim"]
    resistors = [e for e in elements if e.model in RESISTOR_CELLS]
    q1 = [e for e in hbts if net(e.nodes[1]) == "base"]
    q2 = [e for e in hbts if net(e.nodes[2]) == "mid"]
    cin = [e for e in caps if net(e.nodes[0]) == "base" and net(e.nodes[1]) == "RFIN"]
    cf = [e for e in caps if net(e.nodes[0]) == "base" and net(e.nodes[1]) == "fb"]
    cout = [e for e in caps if net(e.nodes[0]) == "out" and net(e.nodes[1]) == "RFOUT"]

    def resistor(nets):
        return next(e for e in resistors if {net(n) for n in e.nodes[:2]} == nets)

    def end(element, name):
        return next(n for n in element.nodes[:2] if net(n) == name)

    rl, rf = resistor({"VCC", "out"}), resistor({"out", "fb"})
    rows = []
    for q in q1:
        rows.append((f"base {q.name} to CIN top", network.between([q.nodes[1]], [c.nodes[0] for c in cin]), "base"))
    rows.append(("RFIN to CIN bottom", network.between(["RFIN"], [c.nodes[1] for c in cin]), "rfin"))
    for feed in [e for e in resistors if "base" in {net(n) for n in e.nodes[:2]}]:
        rows.append((f"{feed.name} head to CIN top", network.between([end(feed, "base")], [c.nodes[0] for c in cin]), "feed"))
    for q in q1:
        reached = network.reach(q.nodes[2])
        re = next(e for e in resistors if set(e.nodes[:2]) & reached)
        near = next(n for n in re.nodes[:2] if n in reached)
        far = next(n for n in re.nodes[:2] if n != near)
        rows.append((f"emitter {q.name} to RE", network.between([q.nodes[2]], [near]), "emitter"))
        rows.append((f"RE of {q.name} to VSS", network.between([far], ["VSS"]), "degeneration"))
    emitters = [q.nodes[2] for q in q2]
    for q in q1:
        rows.append((f"mid {q.name} to Q2", network.between([q.nodes[0]], emitters), "mid"))
    collectors = [q.nodes[0] for q in q2]
    for name, nodes in (("RL", [end(rl, "out")]), ("RF", [end(rf, "out")]), ("COUT", [c.nodes[0] for c in cout])):
        rows.append((f"out Q2 to {name}", network.between(collectors, nodes), "out"))
    rows.append(("fb RF to CF bottom", network.between([end(rf, "fb")], [c.nodes[1] for c in cf]), "fb"))
    rows.append(("RFOUT to COUT bottom", network.between(["RFOUT"], [c.nodes[1] for c in cout]), "rfout"))
    return [(name, ohm, BUDGETS[kind]) for name, ohm, kind in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.resistance")
    parser.add_argument("extracted", nargs="?", default="build/extracted/lna.spice")
    args = parser.parse_args(argv)
    rows = measure(args.extracted)
    for name, ohm, budget in rows:
        print(f"{name:32s} {ohm:8.3f} ohm  {'ok' if ohm <= budget else 'over'} (budget {budget:g})")
    return 0 if all(ohm <= budget for _, ohm, budget in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
