"""Resistance of the drawn wires to Q1 and Q2 that the extracted netlist leaves out."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import design, layout, resistance, revision

# SG13G2 Process Specification Rev. 1.2 (libs.doc/doc/SG13G2_os_process_spec.pdf), section 2.13
# "Resistances, Line Width Deltas, Temperature Coefficients": target sheet resistance in ohm
# per square (RSMET1 to RSMET5, RSTM1) and TC1 in ppm/K (TC1RSMET1 to TC1RSMET5, TC1RSTM1),
# with T0 = 300 K as in its attachment A.af.
SHEET = {
    "Metal1": (0.110, 3400),
    "Metal2": (0.088, 3500),
    "Metal3": (0.088, 3500),
    "Metal4": (0.088, 3500),
    "Metal5": (0.088, 3500),
    "TopMetal1": (0.018, 3700),
}
SHEET_T0 = 26.85

# Same document, section 2.14 "Contact & Via Resistances": target ohm per cut (RVIA1 to RVIA4,
# RTV1). It gives no temperature coefficient for cuts, so they stay at the target.
CUT = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}

TERMINALS = ("c", "b", "e")
EPS = 1e-6

# We count the drawn metal and cuts from each terminal's pin to the point where the extracted
# netlist ties that terminal, which is named here.
ENDS = {
    ("q1", "c"): "the first emitter of Q2, where the mid net starts and Magic ties every Q1 collector",
    ("q1", "b"): "the base label on the TopMetal1 strap, where Magic ties every Q1 base",
    ("q1", "e"): "its own first emitter, where Magic starts the emitter net, so nothing is counted",
    ("q2", "c"): "the TopMetal1 out strap, since the out net has no extracted resistance at all",
    ("q2", "b"): "the next device on the vcas track, since Magic ties the Q2 base to a drain of the PMOS mirror",
    ("q2", "e"): "its own first emitter, where Magic starts the mid net, so nothing is counted",
}

BENCHES = {"sp": ("s21_db", "s11_db"), "noise": ("nf_db",)}
CORNERS = ("tt_27", "slow_fast_125", "ss_125")
VARIANTS = ("extracted", "wired")
MOST_JOBS = 3
SIGNOFF_COMMAND = "signoff sim signoff/lna.toml sp noise --samples 0 --out build/wiring/signoff"


class WiringError(Exception):
    pass


# Sheet and cut figures

@dataclass(frozen=True)
class Strap:
    """A straight piece of wire, carrying the current of `carriers` instances.

    Layers stacked with cuts between them count in parallel.
    """
    layers: tuple
    length: float
    width: float
    carriers: int = 1

    def __post_init__(self):
        if isinstance(self.layers, str):
            object.__setattr__(self, "layers", (self.layers,))

    @property
    def squares(self):
        return self.length / self.width


@dataclass(frozen=True)
class Cuts:
    layer: str
    count: int
    carriers: int = 1


def sheet(layer, temp=SHEET_T0):
    if layer not in SHEET:
        raise WiringError(f"layer {layer!r} has no sheet resistance in the table")
    value, tc1 = SHEET[layer]
    return value * (1 + tc1 * 1e-6 * (temp - SHEET_T0))


def ohm(element, temp=SHEET_T0):
    if isinstance(element, Strap):
        if element.width <= 0 or element.length < 0:
            raise WiringError(f"{element}: a strap needs a positive width and a length")
        conductance = sum(1 / sheet(layer, temp) for layer in element.layers)
        return element.squares / conductance * element.carriers
    if element.layer not in CUT:
        raise WiringError(f"layer {element.layer!r} has no resistance per cut in the table")
    if element.count < 1:
        raise WiringError(f"{element}: a via array needs at least one cut")
    return CUT[element.layer] / element.count * element.carriers


def total(path, temp=SHEET_T0):
    return sum(ohm(element, temp) for element in path)


# Drawn shapes

def overlaps(a, b):
    return a.x0 < b.x1 - EPS and b.x0 < a.x1 - EPS and a.y0 < b.y1 - EPS and b.y0 < a.y1 - EPS


def covers(box, x, y):
    return box.x0 - EPS <= x <= box.x1 + EPS and box.y0 - EPS <= y <= box.y1 + EPS


def centre(boxes):
    return (sum((b.x0 + b.x1) / 2 for b in boxes) / len(boxes),
            sum((b.y0 + b.y1) / 2 for b in boxes) / len(boxes))


class Drawing:
    def __init__(self, shapes):
        self.layers = {}
        for shape in shapes:
            self.layers.setdefault(shape.layer, []).append(shape.box)

    def boxes(self, layer):
        return self.layers.get(layer, [])

    def cuts(self, layer, region):
        return [box for box in self.boxes(layer) if region.contains(box)]

    def at(self, layer, x, y):
        return [box for box in self.boxes(layer) if covers(box, x, y)]

    def run(self, layers, start, end, carriers=1):
        """Straps from start to end along x or y, in pieces of one width each."""
        layers = (layers,) if isinstance(layers, str) else tuple(layers)
        (x0, y0), (x1, y1) = start, end
        if abs(y0 - y1) < EPS:
            along, fixed, low, high = "x", y0, min(x0, x1), max(x0, x1)
        elif abs(x0 - x1) < EPS:
            along, fixed, low, high = "y", x0, min(y0, y1), max(y0, y1)
        else:
            raise WiringError(f"a run from {start} to {end} is neither along x nor along y")
        if high - low < EPS:
            return []

        def span(box):
            return (box.x0, box.x1, box.y1 - box.y0) if along == "x" else (box.y0, box.y1, box.x1 - box.x0)

        pieces = None
        for layer in layers:
            lying = [span(b) for b in self.boxes(layer)
                     if (b.y0 - EPS <= fixed <= b.y1 + EPS if along == "x" else b.x0 - EPS <= fixed <= b.x1 + EPS)]
            edges = sorted({low, high} | {e for a, b, _ in lying for e in (a, b) if low < e < high})
            widths = []
            for a, b in zip(edges, edges[1:]):
                across = [w for s0, s1, w in lying if s0 - EPS <= a and b <= s1 + EPS]
                if not across:
                    raise WiringError(f"no {layer} along {along} from {start} to {end} "
                                      f"between {a:.3f} and {b:.3f}")
                widths.append((b - a, max(across)))
            # The first layer sets the widths; the others only have to be there
            if pieces is None:
                pieces = widths
        return [Strap(layers, length, width, carriers) for length, width in pieces if length > EPS]


def clusters(boxes, gap=1.0):
    """Cut boxes grouped along x where they lie closer than gap."""
    groups = []
    for box in sorted(boxes, key=lambda b: b.x0):
        if groups and box.x0 - groups[-1][-1].x1 <= gap:
            groups[-1].append(box)
        else:
            groups.append([box])
    return groups


def ladder(origin, taps):
    """For each tap on a strap fed at origin: (near, far, carriers) for each piece out to it.

    A piece shared by several instances counts once for each instance whose current it
    carries, which gives every instance the drop that the shared wire gives it when the
    instances carry equal currents, as the parallel Q1 instances do.
    """
    result = {}
    for tap in taps:
        side = [t for t in taps if (t - origin) * (tap - origin) > EPS]
        stops = sorted({abs(t - origin) for t in side if abs(t - origin) <= abs(tap - origin) + EPS})
        sign = 1 if tap >= origin else -1
        pieces, near = [], 0.0
        for stop in stops:
            carriers = sum(1 for t in side if abs(t - origin) >= stop - EPS)
            pieces.append((origin + sign * near, origin + sign * stop, carriers))
            near = stop
        result[tap] = pieces
    return result


def stacked(drawing, pin, top, where):
    """The Metal1 join from a pin to its pad, and the cuts of the pad up to metal `top`."""
    joins = [box for box in drawing.boxes("Metal1") if overlaps(box, pin)
             and (box.y0 < pin.y0 - EPS or box.y1 > pin.y1 + EPS)]
    for join in joins:
        if join.y1 > pin.y1 + EPS:
            pad = layout.Box(join.x0, pin.y1, join.x1, join.y1)
        else:
            pad = layout.Box(join.x0, join.y0, join.x1, pin.y0)
        if drawing.cuts("Via1", pad):
            break
    else:
        raise WiringError(f"{where}: no Metal1 join with Via1 cuts beside the pin {pin}")

    path = []
    first = centre(drawing.cuts("Via1", pad))
    path.append(Strap("Metal1", abs(first[1] - (pin.y0 + pin.y1) / 2), join.x1 - join.x0))
    index = layout.METALS.index("Metal1")
    if top not in layout.METALS[index + 1:]:
        raise WiringError(f"{where}: no via stack from Metal1 to {top!r}")
    exit_point = first
    for below, above in zip(layout.METALS[index:], layout.METALS[index + 1:]):
        via = layout.CUTS[(below, above)][0]
        cuts = drawing.cuts(via, pad)
        if not cuts:
            raise WiringError(f"{where}: no {via} cuts in the pad {pad}")
        path.append(Cuts(via, len(cuts)))
        exit_point = centre(cuts)
        if above == top:
            break
    return path, exit_point


# Paths from the plan

def pin(foot, terminal):
    return next(foot.moved(box) for t, _, box in layout.pins_of(foot.record, foot.turns) if t == terminal)


def first_emitter(foot):
    """Where signoff labels the emitter net: the emitter of least x along the emitter pin."""
    e = pin(foot, "e")
    return e.x0 + (e.x1 - e.x0) / (2 * foot.device.params["Nx"]), (e.y0 + e.y1) / 2


class Wiring:
    def __init__(self, plan):
        self.plan = plan
        self.drawing = Drawing(plan.all_shapes())
        npn = [f for f in plan.block.members if f.device.cell == "npn13G2"]
        self.q1 = sorted((f for f in npn if f.device.nets["b"] == "base"), key=lambda f: f.offset[0])
        collectors = {f.device.nets["c"] for f in self.q1}
        self.q2 = [f for f in npn if f.device.nets["e"] in collectors]
        if not self.q1 or len(self.q2) != 1:
            raise WiringError(f"the RF core has {len(self.q1)} Q1 and {len(self.q2)} Q2 instances; "
                              "the check needs Q1 and one Q2")
        self.role = {f.device.name: "q1" for f in self.q1} | {self.q2[0].device.name: "q2"}
        self.paths = {}
        self._bases()
        self._collectors()
        self._cascode()

    def path(self, device, terminal):
        if terminal not in TERMINALS:
            raise WiringError(f"unknown terminal {terminal!r}: an npn13G2 has c, b and e")
        if device not in self.role:
            raise WiringError(f"{device} is neither a Q1 nor the Q2 instance of the RF core")
        return self.paths.get((device, terminal), [])

    def ohm(self, device, terminal, temp=SHEET_T0):
        return total(self.path(device, terminal), temp)

    def devices(self):
        return [f.device.name for f in self.q1 + self.q2]

    def _bases(self):
        label = next((point for text, layer, point in self.plan.labels if text == "base"), None)
        if label is None:
            raise WiringError("the layout has no base label")
        stacks = {}
        for foot in self.q1:
            where = f"{foot.device.name}.b"
            stacks[foot.device.name] = stacked(self.drawing, pin(foot, "b"), "TopMetal1", where)
        taps = {name: exit_point[0] for name, (_, exit_point) in stacks.items()}
        pieces = ladder(label[0], list(taps.values()))
        for name, (path, _) in stacks.items():
            for near, far, carriers in pieces[taps[name]]:
                path = path + self.drawing.run("TopMetal1", (near, label[1]), (far, label[1]), carriers)
            self.paths[(name, "b")] = path

    def _collectors(self):
        q2 = self.q2[0]
        end_x, end_y = first_emitter(q2)
        risers, mid_y = {}, None
        for foot in self.q1:
            where = f"{foot.device.name}.c"
            path, (x, y) = stacked(self.drawing, pin(foot, "c"), "Metal2", where)
            riser = max(self.drawing.at("Metal2", x, y), key=lambda b: b.y1)
            strap = max(self.drawing.at("Metal2", x, riser.y1 + 0.01), key=lambda b: b.x1 - b.x0)
            mid_y = (strap.y0 + strap.y1) / 2
            path += self.drawing.run(("Metal2", "Metal3"), (x, y), (x, mid_y))
            risers[foot.device.name] = (path, x)

        # The column joins the mid strap to the strip on the level of the Q2 emitter
        columns = [b for b in self.drawing.boxes("Metal2")
                   if b.y0 <= end_y + EPS and b.y1 >= mid_y - EPS and b.x1 <= end_x + EPS]
        if not columns:
            raise WiringError("no Metal2 column from the mid strap down to the Q2 emitter")
        column = min(columns, key=lambda b: end_x - b.x1)
        column_x = (column.x0 + column.x1) / 2
        count = len(self.q1)
        shared = (self.drawing.run(("Metal2", "Metal3"), (column_x, mid_y), (column_x, end_y), count) +
                  self.drawing.run("Metal2", (column_x, end_y), (end_x, end_y), count))

        pieces = ladder(column_x, [x for _, x in risers.values()])
        for name, (path, x) in risers.items():
            for near, far, carriers in pieces[x]:
                path = path + self.drawing.run(("Metal2", "Metal3"), (far, mid_y), (near, mid_y), carriers)
            self.paths[(name, "c")] = path + shared

    def _cascode(self):
        foot = self.q2[0]
        name = foot.device.name
        self.paths[(name, "c")], _ = stacked(self.drawing, pin(foot, "c"), "TopMetal1", f"{name}.c")

        # Base up the Metal3 riser to the vcas track
        path, (x, y) = stacked(self.drawing, pin(foot, "b"), "Metal3", f"{name}.b")
        riser = max(self.drawing.at("Metal3", x, y), key=lambda b: b.y1)
        while True:
            higher = [b for b in self.drawing.at("Metal3", x, riser.y1) if b.y1 > riser.y1 + EPS]
            if not higher:
                break
            riser = max(higher, key=lambda b: b.y1)
        landing = self.drawing.cuts("Via3", riser)
        if not landing:
            raise WiringError(f"{name}.b: no Via3 cuts onto a track at the top of the base riser {riser}")
        track_y = centre(landing)[1]
        path += self.drawing.run("Metal3", (x, y), (x, track_y))
        path.append(Cuts("Via3", len(landing)))

        # Along the track to the nearest cuts of another device
        track = max(self.drawing.at("Metal4", x, track_y), key=lambda b: b.x1 - b.x0)
        others = [group for group in clusters(self.drawing.cuts("Via3", track) + self.drawing.cuts("Via4", track))
                  if not any(cut in landing for cut in group)]
        if not others:
            raise WiringError(f"{name}.b: the vcas track {track} meets no other device")
        junction = min((centre(group)[0] for group in others), key=lambda other: abs(other - x))
        path += self.drawing.run("Metal4", (x, track_y), (junction, track_y))
        self.paths[(name, "b")] = path


# Extracted netlist

@dataclass
class Instance:
    name: str
    nodes: list
    line: int
    device: str = ""


@dataclass
class Netlist:
    lines: list
    instances: list = field(default_factory=list)


EMITTER_ORIGIN = r"__emitter(\d+)x[nt]\d+$"


def read_netlist(path, wiring):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "lna"]]
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(starts) != 1 or not any(k > starts[0] for k in ends):
        raise WiringError(f"{path}: no complete .subckt lna ... .ends")
    body = range(starts[0] + 1, min(k for k in ends if k > starts[0]))

    netlist = Netlist(lines)
    nodes = set()
    for k in body:
        words = lines[k].split()
        if not words or words[0].startswith("*"):
            continue
        fields = [w for w in words[1:] if "=" not in w]
        nodes.update(fields[:-1] if words[0][0] in "Xx" else fields[:2])
        if words[0][0] in "Xx" and fields and fields[-1].lower() == "npn13g2":
            if len(fields) != 5:
                raise WiringError(f"{path}:{k + 1}: an npn13g2 needs c, b, e and bn: {lines[k]}")
            netlist.instances.append(Instance(words[0], fields[:4], k))

    # signoff names each emitter net after the instance's place in the GDS, the plan's order
    order = [place["name"] for place in wiring.plan.placements()]
    for instance in netlist.instances:
        instance.device = _device(instance, nodes, order, wiring)

    matched = [i.device for i in netlist.instances if i.device]
    for device in wiring.devices():
        if matched.count(device) != 1:
            raise WiringError(f"{path}: {device} is matched by {matched.count(device)} npn13g2 instances "
                              "of the extracted netlist, not one")
    return netlist


def _device(instance, nodes, order, wiring):
    if instance.name.lower() in wiring.role:
        return instance.name.lower()
    pattern = re.compile(re.escape(instance.nodes[2]) + EMITTER_ORIGIN)
    places = {int(match.group(1)) for match in map(pattern.match, nodes) if match}
    if len(places) == 1:
        place = places.pop()
        if place < len(order) and order[place] in wiring.role:
            return order[place]
    return ""


def wire(netlist, ohms):
    """The netlist with each counted terminal split from its node by its resistor."""
    lines = list(netlist.lines)
    extra = {}
    for instance in netlist.instances:
        if not instance.device:
            continue
        words = lines[instance.line].split()
        for index, terminal in enumerate(TERMINALS):
            value = ohms.get((instance.device, terminal), 0.0)
            if value <= 0:
                continue
            old = instance.nodes[index]
            new = f"wire_{instance.name}_{terminal}"
            words[1 + index] = new
            extra.setdefault(instance.line, []).append(f"Rwire_{instance.name}_{terminal} {new} {old} {value:.6g}")
        lines[instance.line] = " ".join(words)
    out = []
    for k, line in enumerate(lines):
        out.append(line)
        out += extra.get(k, [])
    return "\n".join(out) + "\n"


# Bench runs

@dataclass
class Run:
    bench: str
    corner: str
    variant: str
    folder: Path
    values: dict = field(default_factory=dict)


def deck_temperature(deck):
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise WiringError("the deck has no .temp line")
    return float(match.group(1))


def single_thread(deck):
    if re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.MULTILINE):
        return deck
    return re.sub(r"^(\s*\.control\s*)$", r"\1\nset num_threads=1", deck, count=1, flags=re.MULTILINE | re.IGNORECASE)


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def simulate(run):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (run.folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error\b(?!\s*=)", log, re.IGNORECASE | re.MULTILINE):
        raise WiringError(f"ngspice failed in {run.folder} (exit {result.returncode}); see run.log there")
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            run.values[match.group(1)] = float(match.group(2))
    missing = [name for name in BENCHES[run.bench] if name not in run.values]
    if missing:
        raise WiringError(f"{run.folder}: ngspice printed no {', '.join(missing)}")
    return run


def prepare(wiring, signoff, runs, corners):
    init = signoff / "spice" / ".spiceinit"
    if not init.is_file():
        raise WiringError(f"{init}: missing; run `{SIGNOFF_COMMAND}` first")
    prepared, ohms_at = [], {}
    for bench in BENCHES:
        for corner in corners:
            source = signoff / "spec" / bench / corner
            deck_path, cells_path = source / "run.sp", source / "cells.spice"
            if not deck_path.is_file():
                raise WiringError(f"{deck_path}: missing; run `{SIGNOFF_COMMAND}` first")
            deck = single_thread(deck_path.read_text())
            if "cells.spice" not in deck:
                raise WiringError(f"{deck_path}: the deck does not include cells.spice")
            temp = deck_temperature(deck)
            ohms = {(device, t): wiring.ohm(device, t, temp) for device in wiring.devices() for t in TERMINALS}
            ohms_at[corner] = (temp, ohms)
            netlist = read_netlist(cells_path, wiring)
            cells = {"extracted": cells_path.read_text(), "wired": wire(netlist, ohms)}
            for variant in VARIANTS:
                folder = runs / bench / corner / variant
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
                shutil.copy(init, folder / ".spiceinit")
                (folder / "run.sp").write_text(deck)
                (folder / "cells.spice").write_text(cells[variant])
                prepared.append(Run(bench, corner, variant, folder))
    return prepared, ohms_at


def run_all(prepared, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(jobs, MOST_JOBS))) as pool:
        return list(pool.map(simulate, prepared))


# Report

ROWS = (("S21", "sp", "s21_db"), ("NF", "noise", "nf_db"), ("S11", "sp", "s11_db"))


def extracted_figures(path, wiring):
    """Ohm from each Q1 emitter to its RE, and from the Q2 base to CCAS, in the extracted netlist."""
    try:
        emitters = [value for name, value, _ in resistance.measure(path) if name.startswith("emitter ")]
    except (StopIteration, ValueError, IndexError) as error:
        raise WiringError(f"{path}: lagtune.resistance cannot read it ({error!r})") from None
    base = next(i.nodes[1] for i in read_netlist(path, wiring).instances if i.device == wiring.q2[0].device.name)
    wires, elements = resistance.read(path)
    plates = [e.nodes[0] for e in elements if e.model == "cap_cmim" and resistance.net(e.nodes[0]) == base]
    if not emitters or not plates:
        raise WiringError(f"{path}: no Q1 emitter resistor or no capacitor on the Q2 base net")
    return sum(emitters) / len(emitters), resistance.Network(wires).between([base], plates)


def report(wiring, runs, ohms_at, figures, command, run_name, runs_folder):
    values = {(r.bench, r.corner, r.variant): r.values for r in runs}
    corners = list(ohms_at)
    temps = sorted({temp for temp, _ in ohms_at.values()})
    q1, q2 = wiring.q1[0].device, wiring.q2[0].device
    emitter_ohm, cascode_ohm = figures
    lines = [f"<!-- Written by `{command}`; run it again to renew this file. -->",
             "# Wiring to Q1 and Q2 outside the extraction", "",
             f"Q1 is {len(wiring.q1)} npn13G2 instances of Nx={q1.params['Nx']} in a row, each with its own RE, "
             f"and Q2 is one npn13G2 of Nx={q2.params['Nx']}. Magic extracts no resistance in the wires to an "
             "npn13G2, so in the extracted netlist each terminal of these devices sits on one node of its net. "
             "We estimate the resistance of the drawn metal and cuts between each terminal and that node from the "
             "shapes of the layout plan, and add it in series to the extracted netlist to see what it moves.", "",
             "## Counted path", "",
             "The path runs from the terminal's pin, through the via stack of its pad and along its straps, to the "
             "point named below. A strap counts as its length over its width in squares, and a via array as the "
             "resistance of one cut over the number of cuts. Metal2 and Metal3 stacked with cuts between them count "
             "in parallel. A strap that several Q1 instances share counts once for each instance whose current it "
             "carries, which gives each instance the drop of the shared wire when all carry the same current.", "",
             "| terminal | the path ends at |", "|---|---|"]
    lines += [f"| {role.upper()} {terminal} | {end} |" for (role, terminal), end in ENDS.items()]
    lines += ["",
              f"The emitter straps are therefore in the extracted netlist already, with {emitter_ohm:.2f} ohm from "
              "each Q1 emitter to its RE. The Q2 base is a special case. The extracted netlist puts it at the mirror "
              f"drain with {cascode_ohm:.1f} ohm of extracted wire to CCAS, where the drawn base reaches CCAS through "
              "the branch counted here and a short piece of track. Its resistor therefore adds to a path that is "
              "already too long.", "",
              "The sheet resistances are the targets of the SG13G2 Process Specification Rev. 1.2, section 2.13 "
              "(Resistances, Line Width Deltas, Temperature Coefficients), raised with its TC1 from 300 K. The cut "
              "resistances are the targets of section 2.14 (Contact & Via Resistances), which gives no temperature "
              "coefficient for them, so they are held.", "",
              "| layer | ohm per square | TC1 (ppm/K) |", "|---|---|---|"]
    lines += [f"| {layer} | {value:g} | {tc1} |" for layer, (value, tc1) in SHEET.items()]
    lines += ["", "| cut | ohm per cut |", "|---|---|"]
    lines += [f"| {layer} | {value:g} |" for layer, value in CUT.items()]

    lines += ["", "## Resistance per terminal", "",
              "The Q1 instances are listed from left to right, and the base label sits on the pad of the middle one. "
              "All figures are in ohm.", ""]
    lines += ["| instance |" + "".join(f" {t}, {temp:g} C |" for temp in temps for t in TERMINALS),
              "|---|" + "---|" * (len(temps) * len(TERMINALS))]
    for device in wiring.devices():
        cells = [f"{wiring.ohm(device, t, temp):.3f}" for temp in temps for t in TERMINALS]
        lines.append(f"| {device} | " + " | ".join(cells) + " |")

    lines += ["", "## Shift of S21, NF and S11", "",
              f"At each corner the sp and noise benches that `{SIGNOFF_COMMAND}` wrote ran twice, once on signoff's "
              "extracted netlist and once with the resistors above added. The runs are in "
              f"{runs_folder}, on {run_name}. S21 is taken at 2.45 GHz, and NF and S11 are the largest in the band, "
              "as the benches print them.", "",
              "| corner | T (C) | row | extracted (dB) | with wiring (dB) | shift (dB) |",
              "|---|---|---|---|---|---|"]
    shifts = {}
    for corner in corners:
        temp = ohms_at[corner][0]
        for row, bench, name in ROWS:
            before = values[(bench, corner, "extracted")][name]
            after = values[(bench, corner, "wired")][name]
            shifts[(corner, row)] = after - before
            lines.append(f"| {corner} | {temp:g} | {row} | {before:.4f} | {after:.4f} | {after - before:+.4f} |")
    worst = max(corners, key=lambda c: abs(shifts[(c, "NF")]))
    nf = shifts[(worst, "NF")]
    verdict = "less than" if abs(nf) < 0.1 else "more than"
    lines += ["", f"The largest NF shift is {nf:+.4f} dB, at {worst}. That is {verdict} the 0.1 dB that issue 13 "
              "expects of the unextracted wiring.", ""]
    return "\n".join(lines), shifts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m lagtune.wiring",
        description="Estimate the wire resistance at each terminal of Q1 and Q2 that extraction leaves out, "
                    "add it to signoff's extracted netlist and run the sp and noise benches with and without it.",
        epilog=f"Run `make` and `{SIGNOFF_COMMAND}` first; that writes the decks per corner. "
               "With --table alone the resistances are printed and nothing is simulated.")
    parser.add_argument("report", nargs="?", default="doc/wiring.md", help="the Markdown report to write")
    parser.add_argument("--design", default="design/lna.toml")
    parser.add_argument("--pins", default="build/pins", help="cache of the PCell pin shapes")
    parser.add_argument("--signoff", default="build/wiring/signoff", help="the folder that signoff sim wrote")
    parser.add_argument("--runs", default="build/wiring/runs", help="one ngspice folder per run goes here")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at once, at most {MOST_JOBS}")
    parser.add_argument("--table", action="store_true", help="print the resistances and stop")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C for --table")
    args = parser.parse_args(argv)

    try:
        wiring = Wiring(layout.plan(design.load(args.design), args.pins))
        if args.table:
            for device in wiring.devices():
                for terminal in TERMINALS:
                    print(f"{device}.{terminal}: {wiring.ohm(device, terminal, args.temp):.3f} ohm at {args.temp:g} C")
            return 0
        corners = [c for c in args.corners.split(",") if c]
        prepared, ohms_at = prepare(wiring, Path(args.signoff), Path(args.runs), corners)
        runs = run_all(prepared, args.jobs)
        figures = extracted_figures(Path(args.signoff) / "spec" / "sp" / corners[0] / "cells.spice", wiring)
    except (design.DesignError, layout.LayoutError, WiringError) as error:
        print(f"lagtune.wiring: {error}", file=sys.stderr)
        return 2

    command = " ".join(["python -m lagtune.wiring"] + (sys.argv[1:] if argv is None else list(argv)))
    text, shifts = report(wiring, runs, ohms_at, figures, command, revision.name(Path.cwd()), args.runs)
    output = Path(args.report)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    for (corner, row), shift in shifts.items():
        print(f"lagtune.wiring: {corner} {row} shift {shift:+.4f} dB")
    print(f"lagtune.wiring: report in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
