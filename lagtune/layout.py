"""Layout of the LNA: SG13_dev PCells placed in rows and wired with gdstk."""

import argparse
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import circuit, design

GRID = 0.005
KLAYOUT_DIR = Path(__file__).parent / "klayout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Cut, spacing in arrays, enclosure by the metal below and above
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.1, 0.42),
}
CONT, CONT_SPACE, CONT_ENCLOSURE = 0.16, 0.20, 0.07

# Kit cell to PCell, and the PCell limits the generator refuses to pass (R5)
PCELLS = {"npn13G2": "npn13G2", "rppd": "rppd", "rsil": "rsil", "rhigh": "rhigh", "cap_cmim": "cmim",
          "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
RESISTOR_MIN = {"rppd": {"w": 0.5, "l": 0.5}, "rsil": {"w": 0.5, "l": 0.5}, "rhigh": {"w": 0.5, "l": 0.96}}
CMIM_MIN = 1.14
CMIM_MAX_PF = 8.0
CMIM_FF_PER_UM2 = 1.5
MOS_MIN_L = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.40}
MOS_MIN_FINGER_W = 0.30
NPN_NX = (1, 10)

# Placement and routing
DEVICE_GAP = 2.0
GROUP_GAP = 6.0
ROW_TO_CHANNEL = 1.5
TRACK_SPACE = 0.6
TRACK_GAP = 1.0
SPINE_SPACE = 1.0
RING_WIDTH = 0.8
RING_MARGIN = 3.0
RING_INSET = 0.6
RING_CLEAR = 0.5
ACCESS = 0.5
ACCESS_GAP = 0.25
TOPMETAL1_MIN_WIDTH = 1.64
SLIT_FREE_WIDTH = 30.0
RF_NETS = ("RFIN", "base", "mid", "out", "fb", "RFOUT")
POWER_NETS = ("VSS", "VCC")
PORTS = circuit.PORTS


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def um(text):
    text = str(text).strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# Size checks

def check_sizes(devices):
    for device in devices:
        p = device.params
        where = f"{device.name} ({device.cell})"
        if device.cell not in PCELLS:
            raise LayoutError(f"{where}: no PCell for this kit cell")
        if device.cell in RESISTOR_MIN:
            for key, minimum in RESISTOR_MIN[device.cell].items():
                if um(p[key]) < minimum - 1e-9:
                    raise LayoutError(f"{where}: {key} = {p[key]} is under the {device.cell} PCell minimum "
                                      f"of {minimum}u, which the PCell would silently widen")
        elif device.cell == "cap_cmim":
            w, length = um(p["w"]), um(p["l"])
            for key, value in (("w", w), ("l", length)):
                if value < CMIM_MIN - 1e-9:
                    raise LayoutError(f"{where}: {key} = {p[key]} is under the cmim PCell minimum of {CMIM_MIN}u")
            if w * length * CMIM_FF_PER_UM2 / 1000 > CMIM_MAX_PF + 1e-9:
                raise LayoutError(f"{where}: {w * length * CMIM_FF_PER_UM2 / 1000:.2f} pF is over the "
                                  f"cmim PCell's {CMIM_MAX_PF} pF; split it in the design point")
        elif device.cell == "npn13G2":
            nx = p["Nx"]
            if not isinstance(nx, int) or not NPN_NX[0] <= nx <= NPN_NX[1]:
                raise LayoutError(f"{where}: Nx = {nx!r} is outside the PCell's {NPN_NX[0]} to {NPN_NX[1]}")
        else:
            ng = p["ng"]
            if not isinstance(ng, int) or ng < 1:
                raise LayoutError(f"{where}: ng = {ng!r} is not a whole number of at least 1")
            if um(p["l"]) < MOS_MIN_L[device.cell] - 1e-9:
                raise LayoutError(f"{where}: l = {p['l']} is under the PCell Lmin of {MOS_MIN_L[device.cell]}u")
            if um(p["w"]) / ng < MOS_MIN_FINGER_W - 1e-9:
                raise LayoutError(f"{where}: a finger of {um(p['w']) / ng:g}u is under the PCell Wmin "
                                  f"of {MOS_MIN_FINGER_W}u")


# Pin pass

def pcell_params(device):
    p = device.params
    if device.cell == "npn13G2":
        return {"Nx": p["Nx"], "Ny": 1, "le": p["le"], "we": p["we"]}
    if device.cell in RESISTOR_MIN or device.cell == "cap_cmim":
        return {"w": p["w"], "l": p["l"]}
    return {"w": p["w"], "l": p["l"], "ng": p["ng"]}


def variant_key(device):
    params = pcell_params(device)
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{PCELLS[device.cell]}_{text}"


def pin_stamp():
    return hashlib.sha256((KLAYOUT_DIR / "pins.py").read_bytes()).hexdigest()[:12]


def klayout_env():
    env = dict(os.environ)
    root = env.get("PDK_ROOT")
    if not root or not os.path.isdir(f"{root}/ihp-sg13g2"):
        raise LayoutError(f"PDK_ROOT ({root}) holds no ihp-sg13g2 kit")
    env["KLAYOUT_PATH"] = f"{root}/ihp-sg13g2/libs.tech/klayout"
    env["PDK_ROOT"] = root
    env["PDK"] = "ihp-sg13g2"
    return env


def run_klayout(script, **values):
    command = ["klayout", "-zz", "-t", "-r", str(KLAYOUT_DIR / script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]

    # The kit's PCell library writes preprocessed modules under fixed names in the temporary
    # folder and deletes them after loading, so KLayout runs side by side (the fault builds)
    # race on them. Each run gets a temporary folder of its own.
    env = klayout_env()
    with tempfile.TemporaryDirectory(prefix="lagtune-klayout-") as private:
        env["TMPDIR"] = private
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or "Error" in result.stderr or "ERROR" in result.stdout:
        raise LayoutError(f"klayout {script} failed:\n{result.stdout}{result.stderr}")
    return result


def read_pins(devices, pins_dir):
    pins_dir = Path(pins_dir)
    pins_dir.mkdir(parents=True, exist_ok=True)
    stamp = pin_stamp()
    wanted = {}
    for device in devices:
        key = variant_key(device)
        wanted.setdefault(key, device)

    def cached(path):
        if not path.is_file():
            return None
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError:
            return None
        return record if record.get("stamp") == stamp else None

    records = {key: cached(pins_dir / f"{key}.json") for key in wanted}
    missing = [key for key, record in records.items() if record is None]
    if missing:
        request = [{"pcell": PCELLS[wanted[key].cell], "params": pcell_params(wanted[key]),
                    "stamp": stamp, "path": str((pins_dir / f"{key}.json").resolve())} for key in missing]
        with tempfile.NamedTemporaryFile("w", suffix=".json", dir=pins_dir, delete=False) as handle:
            json.dump(request, handle)
        try:
            run_klayout("pins.py", requests=handle.name)
        finally:
            os.unlink(handle.name)
        for key in missing:
            records[key] = cached(pins_dir / f"{key}.json")
            if records[key] is None:
                raise LayoutError(f"the pin pass wrote no record for {key}")
    return records


# Geometry

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @staticmethod
    def of(values):
        return Box(*(snap(v) for v in values))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def grown(self, d):
        return Box(snap(self.x0 - d), snap(self.y0 - d), snap(self.x1 + d), snap(self.y1 + d))

    def rotated(self, turns):
        box = self
        for _ in range(turns % 4):
            box = Box(-box.y1, box.x0, -box.y0, box.x1)
        return box

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other, tolerance=1e-6):
        return (self.x0 - tolerance <= other.x0 and self.y0 - tolerance <= other.y0
                and other.x1 <= self.x1 + tolerance and other.y1 <= self.y1 + tolerance)


def bound(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


@dataclass
class Shape:
    layer: str
    box: Box
    net: str | None = None


@dataclass
class Access:
    """Where a terminal's wire leaves the device towards the channel."""
    terminal: str
    net: str
    layer: str
    box: Box


@dataclass
class End:
    device: str
    terminal: str
    layer: str
    box: Box


@dataclass
class Footprint:
    """A device drawn in its own frame: PCell turned by `turns`, our shapes around it."""
    device: circuit.Device
    record: dict
    turns: int
    shapes: list = field(default_factory=list)
    accesses: list = field(default_factory=list)
    ends: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    offset: tuple = (0.0, 0.0)

    @property
    def group(self):
        return self.device.group

    @property
    def box(self):
        pcell = Box.of(self.record["bbox"]).rotated(self.turns)
        return bound([pcell] + [shape.box for shape in self.shapes])

    def moved(self, box):
        return box.moved(*self.offset)


def via_array(box, cut, space, margin):
    inner_x0, inner_x1 = box.x0 + margin, box.x1 - margin
    inner_y0, inner_y1 = box.y0 + margin, box.y1 - margin
    cuts = []
    counts = []
    for low, high in ((inner_x0, inner_x1), (inner_y0, inner_y1)):
        count = int(math.floor((high - low + space) / (cut + space) + 1e-6))
        if count < 1:
            raise LayoutError(f"no room for a {cut} um cut in {box}")
        used = count * cut + (count - 1) * space
        counts.append((snap_down(low + (high - low - used) / 2), count))
    (x_start, nx), (y_start, ny) = counts
    for i in range(nx):
        for j in range(ny):
            x = snap(x_start + i * (cut + space))
            y = snap(y_start + j * (cut + space))
            cuts.append(Box(x, y, snap(x + cut), snap(y + cut)))
    return cuts


def stack(box, lower, upper, net):
    """Pads and via arrays of `net` from metal `lower` up to metal `upper` inside `box`."""
    shapes = []
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        below, above = METALS[index], METALS[index + 1]
        name, cut, space, enclosure_below, enclosure_above = CUTS[(below, above)]
        margin = max(enclosure_below, enclosure_above)
        shapes += [Shape(name, cut_box, net) for cut_box in via_array(box, cut, space, margin)]
        shapes.append(Shape(below, box, net))
        shapes.append(Shape(above, box, net))
    return shapes


def contacts(box, net):
    return [Shape("Cont", cut, net) for cut in via_array(box, CONT, CONT_SPACE, CONT_ENCLOSURE)]


def tie_ring(outer):
    """A substrate-tie ring of p+ active, contacts and Metal1 inside `outer`, and its four sides."""
    inner = outer.grown(-RING_WIDTH)
    sides = [Box(outer.x0, outer.y0, inner.x0, outer.y1), Box(inner.x1, outer.y0, outer.x1, outer.y1),
             Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1)]
    shapes = []
    for side in sides:
        shapes += [Shape("Activ", side, "VSS"), Shape("Metal1", side, "VSS"), Shape("pSD", side.grown(0.1))]
    shapes += contacts(sides[2], "VSS") + contacts(sides[3], "VSS")
    for side in sides[:2]:
        shapes += contacts(Box(side.x0, inner.y0, side.x1, inner.y1), "VSS")
    return shapes, sides


def slots(x0, x1, count, gap, weights=None):
    weights = weights or [1] * count
    room = x1 - x0 - gap * (count - 1)
    widths = [snap_down(room * weight / sum(weights)) for weight in weights]
    result, x = [], x0
    for width in widths:
        result.append((snap(x), snap(x + width)))
        x += width + gap
    return result


# Device access

LAYER_NAMES = {number: name for name, number in LAYERS.items()}


def pins_of(record, turns):
    return [(pin["terminal"], LAYER_NAMES[tuple(pin["layer"])], Box.of(pin["box"]).rotated(turns))
            for pin in record["pins"]]


def up_access(foot, terminal, layer, pin, slot, above):
    """A pad above or below a pin strip, joined to it on the pin's layer and stacked to Metal3."""
    x0, x1 = slot
    if above:
        pad = Box(x0, snap(pin.y1 + ACCESS_GAP), x1, snap(pin.y1 + ACCESS_GAP + ACCESS))
        strap = Box(x0, pin.y0, x1, pad.y1)
    else:
        pad = Box(x0, snap(pin.y0 - ACCESS_GAP - ACCESS), x1, snap(pin.y0 - ACCESS_GAP))
        strap = Box(x0, pad.y0, x1, pin.y1)
    net = foot.device.nets[terminal]
    foot.shapes.append(Shape(layer, strap, net))
    foot.shapes += stack(pad, layer, "Metal3", net)
    foot.accesses.append(Access(terminal, net, "Metal3", pad))
    foot.ends.append(End(foot.device.name, terminal, layer, Box(x0, pin.y0, x1, pin.y1)))


def side_access(foot, terminal, layer, pin, right):
    if right:
        pad = Box(snap(pin.x1 + ACCESS_GAP), pin.y0, snap(pin.x1 + ACCESS_GAP + ACCESS), pin.y1)
        strap = Box(pin.x0, pin.y0, pad.x1, pin.y1)
    else:
        pad = Box(snap(pin.x0 - ACCESS_GAP - ACCESS), pin.y0, snap(pin.x0 - ACCESS_GAP), pin.y1)
        strap = Box(pad.x0, pin.y0, pin.x1, pin.y1)
    net = foot.device.nets[terminal]
    if pad.height < 0.38:
        grow = snap((0.38 - pad.height) / 2 + GRID)
        pad = Box(pad.x0, pad.y0 - grow, pad.x1, pad.y1 + grow)
        foot.shapes.append(Shape(layer, pad, net))
    foot.shapes.append(Shape(layer, strap, net))
    foot.shapes += stack(pad, layer, "Metal3", net)
    foot.accesses.append(Access(terminal, net, "Metal3", pad))
    foot.ends.append(End(foot.device.name, terminal, layer, pin))


def npn_access(foot):
    pins = {terminal: box for terminal, _, box in pins_of(foot.record, 0)}
    c, b, e = pins["c"], pins["b"], pins["e"]
    x0, x1 = max(c.x0, b.x0, e.x0), min(c.x1, b.x1, e.x1)
    gap = 0.35
    side = max(0.38, snap_down((x1 - x0 - 2 * gap) / 4))
    middle = snap(x1 - x0 - 2 * gap - 2 * side)
    if middle < 0.38:
        raise LayoutError(f"{foot.device.name}: npn13G2 strips too short for three wires")
    (cx, ex, bx) = slots(x0, x1, 3, gap, [side, middle, side])
    up_access(foot, "c", "Metal1", c, cx, above=True)
    up_access(foot, "b", "Metal1", b, bx, above=False)
    pad = Box(ex[0], snap(e.y0 + 0.1), ex[1], snap(e.y1 - 0.1))
    foot.shapes += stack(pad, "Metal2", "Metal3", foot.device.nets["e"])
    foot.accesses.append(Access("e", foot.device.nets["e"], "Metal3", pad))
    foot.ends.append(End(foot.device.name, "e", "Metal2", pad))


def resistor_turns(record):
    pins = [Box.of(pin["box"]) for pin in record["pins"]]
    return 0 if min(pin.width for pin in pins) >= 1.2 else 1


def resistor_access(foot):
    pins = sorted(pins_of(foot.record, foot.turns), key=lambda pin: (pin[2].x0, pin[2].y0))
    if foot.turns == 0:
        (t1, layer1, p1), (t2, layer2, p2) = sorted(pins, key=lambda pin: pin[2].y0)
        left, right = slots(max(p1.x0, p2.x0), min(p1.x1, p2.x1), 2, 0.4)
        up_access(foot, t1, layer1, p1, left, above=False)
        up_access(foot, t2, layer2, p2, right, above=True)
    else:
        (t1, layer1, p1), (t2, layer2, p2) = pins
        side_access(foot, t1, layer1, p1, right=False)
        side_access(foot, t2, layer2, p2, right=True)


def mos_access(foot):
    pins = pins_of(foot.record, 0)
    strips = sorted([(t, box) for t, layer, box in pins if layer == "Metal1"], key=lambda item: item[1].x0)
    gates = sorted([box for t, layer, box in pins if layer == "GatPoly"], key=lambda box: box.x0)
    activ = max((Box.of(box) for box in foot.record["layers"]["Activ"]), key=lambda box: box.width * box.height)
    pcell = Box.of(foot.record["bbox"])
    top = max(gate.y1 for gate in gates)
    bottom = min(gate.y0 for gate in gates)

    # Source and drain strips, each to its own pad above the gates
    for terminal, strip in strips:
        middle = (strip.x0 + strip.x1) / 2
        pad = Box(snap(middle - 0.19), snap(top + 0.3), snap(middle + 0.19), snap(top + 0.3 + ACCESS))
        net = foot.device.nets[terminal]
        foot.shapes.append(Shape("Metal1", Box(strip.x0, strip.y0, strip.x1, pad.y0 + 0.1), net))
        foot.shapes += stack(pad, "Metal1", "Metal3", net)
        foot.accesses.append(Access(terminal, net, "Metal3", pad))
        foot.ends.append(End(foot.device.name, terminal, "Metal1", strip))

    # Gate strap under the fingers, contacted left of the device
    contact = Box(snap(pcell.x0 - 1.0), snap(bottom - 0.5), snap(pcell.x0 - 0.5), bottom)
    strap = Box(contact.x0, contact.y0, gates[-1].x1, bottom)
    gate_net = foot.device.nets["g"]
    foot.shapes.append(Shape("GatPoly", strap, gate_net))
    for gate in gates:
        foot.ends.append(End(foot.device.name, "g", "GatPoly", Box(gate.x0, gate.y0, gate.x1, gate.y0)))
    foot.shapes += contacts(contact, gate_net)
    foot.shapes += stack(contact, "Metal1", "Metal3", gate_net)
    foot.accesses.append(Access("g", gate_net, "Metal3", contact))
    marks = [strap.grown(0.4), Box.of(foot.record["layers"]["ThickGateOx"][0])]

    # Body tie along the right side and under the gate strap, so that no diffusion of a long or
    # many-fingered device is far from a tie: n+ in the PMOS's own well (LU.a), and p+ beside the
    # NMOS, since a row can hold an NMOS farther than LU.b allows from the block's ring
    pmos = foot.device.cell == "sg13_hv_pmos"
    body = foot.device.nets["b"]
    side = Box(snap(activ.x1 + 0.7), snap(strap.y0 - 0.6 - 0.78), snap(activ.x1 + 0.7 + 0.78),
               snap(activ.y0 + max(activ.height, 0.78)))
    under = Box(activ.x0, side.y0, side.x1, snap(side.y0 + 0.78))
    for tie in (side, under):
        foot.shapes += [Shape("Activ", tie, body), Shape("Metal1", tie, body)] + ([] if pmos else [Shape("pSD", tie.grown(0.1))])
    foot.shapes += contacts(under, body) + contacts(Box(side.x0, snap(under.y1 + 0.13), side.x1, side.y1), body)
    pad = Box(side.x0, snap(top + 0.3), side.x1, snap(top + 0.3 + ACCESS))
    foot.shapes.append(Shape("Metal1", Box(side.x0, side.y0, side.x1, pad.y1), body))
    foot.shapes += stack(pad, "Metal1", "Metal3", body)
    foot.accesses.append(Access("b", body, "Metal3", pad))
    foot.pins.append(End(foot.device.name, "b", "Metal1", side))
    foot.ends.append(End(foot.device.name, "b", "Metal1", side))
    if pmos:
        well = bound([Box.of(box) for box in foot.record["layers"]["NWell"]] + [side.grown(0.7), under.grown(0.7)])
        foot.shapes.append(Shape("NWell", well, body))
        marks.append(well)
    else:
        marks += [side.grown(0.3), under.grown(0.3)]
    foot.shapes.append(Shape("ThickGateOx", bound(marks).grown(0.05)))


def cmim_access(foot):
    pins = {terminal: box for terminal, _, box in pins_of(foot.record, 0)}
    top, bottom = pins["PLUS"], pins["MINUS"]
    width = min(10.0, max(1.7, snap_down((bottom.width - 2.0) / 4)))
    plus = Box(snap(top.x0 + 0.5), top.y0, snap(top.x0 + 0.5 + width), snap(top.y0 + 1.0))
    minus = Box(snap(bottom.x1 - 0.5 - width), bottom.y0, snap(bottom.x1 - 0.5), snap(bottom.y0 + 1.0))
    foot.accesses.append(Access("PLUS", foot.device.nets["PLUS"], "TopMetal1", plus))
    foot.accesses.append(Access("MINUS", foot.device.nets["MINUS"], "Metal5", minus))
    foot.ends.append(End(foot.device.name, "PLUS", "TopMetal1", plus))
    foot.ends.append(End(foot.device.name, "MINUS", "Metal5", minus))


def footprint(device, record):
    turns = resistor_turns(record) if device.cell in RESISTOR_MIN else 0
    foot = Footprint(device, record, turns)
    if device.cell == "npn13G2":
        npn_access(foot)
    elif device.cell in RESISTOR_MIN:
        resistor_access(foot)
    elif device.cell == "cap_cmim":
        cmim_access(foot)
    else:
        mos_access(foot)
    for terminal, layer, box in pins_of(record, turns):
        foot.pins.append(End(device.name, terminal, layer, box))
    return foot


# RF core

CAP_GAP = 3.0
STRAP = 4.0
UNIT_GAP = 2.0
RE_GAP = 1.5
PAD = 2.0
COLUMN = 3.0
LANDING = 4.0

# Magic's side-wall halo is 8 um. Out metal and the TopMetal1 ground plane keep this far
# from base metal, and the Metal4 and Metal5 planes PLANE_CLEAR above the base strap,
# since every fF from base to ground costs S11 at the top of the band.
HALO = 9.0
PLANE_CLEAR = 3.0
SLOT = 1.0
DROP = 16.0


class Block:
    """The RF core drawn as one piece: input caps under a base strap, Q1 and RE beside one another."""

    group = "core"

    def __init__(self, feet, outside=()):
        self.members = feet
        self.outside = set(outside)
        self.shapes, self.accesses, self.labels = [], [], []
        self.offset = (0.0, 0.0)
        self.local = {}
        self._draw()

    @property
    def box(self):
        return bound([self._member_box(foot) for foot in self.members] + [s.box for s in self.shapes])

    def _member_box(self, foot):
        return foot.box.moved(*self.local[foot.device.name])

    def moved(self, box):
        return box.moved(*self.offset)

    def settle(self):
        for foot in self.members:
            dx, dy = self.local[foot.device.name]
            foot.offset = (snap(dx + self.offset[0]), snap(dy + self.offset[1]))

    def placed(self, foot, dx, dy):
        self.local[foot.device.name] = (snap(dx), snap(dy))

    def pin(self, foot, terminal):
        dx, dy = self.local[foot.device.name]
        return next(box.moved(dx, dy) for t, _, box in pins_of(foot.record, foot.turns) if t == terminal)

    def end(self, foot, terminal, layer, box):
        dx, dy = self.local[foot.device.name]
        foot.ends.append(End(foot.device.name, terminal, layer, box.moved(-dx, -dy)))

    def put(self, foot, turns, terminal, x, y):
        """Place a member turned by `turns` with the pin of `terminal` centred on x and starting at y."""
        foot.turns = turns
        foot.pins = [End(foot.device.name, t, layer, box) for t, layer, box in pins_of(foot.record, turns)]
        pin = next(box for t, _, box in pins_of(foot.record, turns) if t == terminal)
        self.placed(foot, x - (pin.x0 + pin.x1) / 2, y - pin.y0)

    def landing(self, foot, terminal, pad, layer):
        pin = self.pin(foot, terminal)
        if pad.y0 >= pin.y1:
            join = Box(pin.x0, pin.y0, pin.x1, snap(pad.y0 + 0.5))
        else:
            join = Box(pin.x0, snap(pad.y1 - 0.5), pin.x1, pin.y1)
        net = foot.device.nets[terminal]
        self.shapes.append(Shape("Metal1", join, net))
        self.shapes += stack(pad, "Metal1", layer, net)
        self.end(foot, terminal, "Metal1", pin)

    def _draw(self):
        feet = self.members
        kind = lambda foot, *nets: foot.device.cell == "cap_cmim" and \
            (foot.device.nets["PLUS"], foot.device.nets["MINUS"]) == nets
        inputs = [f for f in feet if kind(f, "base", "RFIN")]
        feedback = [f for f in feet if kind(f, "base", "fb")]
        q1 = [f for f in feet if f.device.cell == "npn13G2" and f.device.nets["b"] == "base"]
        emitters = {f.device.nets["e"]: f for f in q1}
        degeneration = {}
        for foot in feet:
            if foot.device.cell in RESISTOR_MIN:
                shared = set(foot.device.nets.values()) & set(emitters)
                if shared:
                    degeneration[emitters[shared.pop()].device.name] = foot
        feedback_resistor = next(f for f in feet if f.device.cell in RESISTOR_MIN
                                 and {f.device.nets["1"], f.device.nets["2"]} == {"out", "fb"})
        feeds = [f for f in feet if f.device.cell in RESISTOR_MIN and "base" in f.device.nets.values()]
        cascodes = [f for f in feet if f.device.cell == "npn13G2" and f not in q1]
        collector = cascodes[0].device.nets["c"]
        outputs = [f for f in feet if f.device.cell == "cap_cmim" and f.device.nets["PLUS"] == collector]
        load = next(f for f in feet if f.device.cell in RESISTOR_MIN and f is not feedback_resistor
                    and {f.device.nets["1"], f.device.nets["2"]} == {collector, "VCC"})
        taps = [f for f in feet if f.device.cell in RESISTOR_MIN and f not in (feedback_resistor, load)
                and collector in f.device.nets.values()]
        stabiliser = next(f for f in feet if f.device.cell in RESISTOR_MIN
                          and outputs[0].device.nets["MINUS"] in f.device.nets.values())
        mid_net = cascodes[0].device.nets["e"]

        # Caps in a row, the top plates of CIN and CF joined by the base strap. The caps hang
        # from one top edge, since the strap runs along it and a shorter cap must still reach it.
        x = 0.0
        caps = inputs + feedback
        cap_height = max(foot.box.height for foot in caps + outputs)
        for foot in caps + outputs:
            box = foot.box
            if foot is outputs[0]:
                inset = next(b for t, _, b in pins_of(foot.record, 0) if t == "PLUS").x0 - box.x0
                x = max(x, snap(self.pin(caps[-1], "PLUS").x1 + HALO - inset))
            self.placed(foot, x - box.x0, cap_height - box.y1)
            x = snap(x + box.width + CAP_GAP)
        plates = {f.device.name: self.pin(f, "PLUS") for f in caps + outputs}
        bottoms = {f.device.name: self.pin(f, "MINUS") for f in caps + outputs}
        cap_top = max(b.y1 for b in bottoms.values())
        plate_top = max(plates[f.device.name].y1 for f in caps)
        strap_top = snap(cap_top + STRAP)
        strap_y0 = snap(plate_top - 4.0)

        # Pieces of one cap joined across the gap, bottom plates on Metal5 and the COUT top
        # plates on TopMetal1 along their top edge, as the base strap joins those of CIN and CF
        for group in (inputs, feedback, outputs):
            for left, right in zip(group, group[1:]):
                a, b = bottoms[left.device.name], bottoms[right.device.name]
                bridge = Box(a.x1, snap(a.y0 + a.height / 4), b.x0, snap(a.y1 - a.height / 4))
                self.shapes.append(Shape("Metal5", bridge, left.device.nets["MINUS"]))
                self.end(left, "MINUS", "Metal5", Box(snap(a.x1 - 0.5), bridge.y0, a.x1, bridge.y1))
                self.end(right, "MINUS", "Metal5", Box(b.x0, bridge.y0, snap(b.x0 + 0.5), bridge.y1))
                if group is outputs:
                    a, b = plates[left.device.name], plates[right.device.name]
                    top = min(a.y1, b.y1)
                    bridge = Box(a.x1, snap(top - STRAP), b.x0, top)
                    self.shapes.append(Shape("TopMetal1", bridge, left.device.nets["PLUS"]))
                    self.end(left, "PLUS", "TopMetal1", Box(snap(a.x1 - 0.5), bridge.y0, a.x1, bridge.y1))
                    self.end(right, "PLUS", "TopMetal1", Box(b.x0, bridge.y0, snap(b.x0 + 0.5), bridge.y1))

        # RFIN is labelled on the bottom plates of the input caps
        first = bottoms[inputs[0].device.name]
        if len(inputs) > 1:
            second = bottoms[inputs[1].device.name]
            spot = ((first.x1 + second.x0) / 2, (first.y0 + first.y1) / 2)
        else:
            spot = ((first.x0 + first.x1) / 2, (first.y0 + first.y1) / 2)
            self.end(inputs[0], "MINUS", "Metal5", first)
        self.labels.append(("RFIN", "Metal5", (snap(spot[0]), snap(spot[1]))))

        # Q1 row, each with its RE on the left; base pads land on the strap
        sample = q1[0]
        q_box = sample.box
        pins = {t: box for t, _, box in pins_of(sample.record, 0)}
        base_pin = pins["b"]
        dy = snap(strap_top - PAD - (base_pin.y0 - PAD))
        re_foot = degeneration[sample.device.name]
        re_box = Box.of(re_foot.record["bbox"]).rotated(1)
        re_pins = {t: box for t, _, box in pins_of(re_foot.record, 1)}
        re_dx = snap(q_box.x0 - RE_GAP - re_box.x1)
        left_reach = snap(q_box.x0 - RE_GAP - re_box.width - 0.75)
        pitch = snap(q_box.x1 - left_reach + UNIT_GAP)
        base_column = Box(1.0, snap(cap_top + 1.0), snap(1.0 + COLUMN), strap_top)
        vss_x0 = snap(base_column.x1 + UNIT_GAP)
        start = snap(vss_x0 + COLUMN + UNIT_GAP - left_reach)
        row_bottom = snap(dy + q_box.y0)
        row_top = snap(row_bottom + re_box.height)
        plane_y0 = snap(strap_top + PLANE_CLEAR)
        tm1_y0 = snap(strap_top + HALO)

        # The TopMetal1 ground plane runs from HALO above the base strap to the row top, which
        # moves with the RE width. It joins the RE grounds, so it must stay whole.
        room = snap(row_top - tm1_y0)
        w = um(re_foot.device.params["w"])
        if room < TOPMETAL1_MIN_WIDTH - 1e-6:
            least = round(math.ceil((w + TOPMETAL1_MIN_WIDTH - room) / GRID - 1e-6) * GRID, 3)
            raise LayoutError(f"with RE w = {w:g}u the Q1 row ends {room:.2f} um above the foot of its TopMetal1 "
                              f"ground plane, less than the {TOPMETAL1_MIN_WIDTH} um minimum width of TopMetal1. "
                              f"RE needs w of at least {least:g}u.")
        if room > SLIT_FREE_WIDTH + 1e-6:
            most = round(math.floor((w + SLIT_FREE_WIDTH - room) / GRID + 1e-6) * GRID, 3)
            raise LayoutError(f"with RE w = {w:g}u the TopMetal1 ground plane over the Q1 row is {room:.2f} um tall, "
                              f"over the {SLIT_FREE_WIDTH:g} um that rule Slt.c allows without a slit. "
                              f"RE needs w of at most {most:g}u.")

        risers, base_pads = [], []
        for index, foot in enumerate(q1):
            ox = snap(start + index * pitch)
            self.placed(foot, ox, dy)
            resistor = degeneration[foot.device.name]
            resistor.turns = 1
            self.placed(resistor, ox + re_dx, row_bottom - re_box.y0)
            b, c, e = (self.pin(foot, t) for t in "bce")
            near_terminal = next(t for t in ("1", "2") if resistor.device.nets[t] == foot.device.nets["e"])
            far_terminal = "2" if near_terminal == "1" else "1"
            resistor.turns = 1 if near_terminal == "1" else 3
            resistor.pins = [End(resistor.device.name, t, layer, box) for t, layer, box in pins_of(resistor.record, resistor.turns)]
            self.placed(resistor, ox + re_dx, row_bottom - re_box.y0)
            near_box, far_box = self.pin(resistor, near_terminal), self.pin(resistor, far_terminal)

            # Base down to the strap
            pad = Box(b.x0, snap(b.y0 - PAD), b.x1, b.y0)
            self.shapes.append(Shape("Metal1", Box(b.x0, pad.y0, b.x1, b.y1), "base"))
            self.shapes += stack(pad, "Metal1", "TopMetal1", "base")
            self.end(foot, "b", "Metal1", b)
            base_pads.append(pad)

            # Emitter across to its RE
            plate = Box(near_box.x0, near_box.y0, snap(near_box.x1 + 0.6), near_box.y1)
            emitter = foot.device.nets["e"]
            self.shapes += stack(plate, "Metal1", "Metal2", emitter)
            self.shapes.append(Shape("Metal2", Box(plate.x0, e.y0, e.x1, e.y1), emitter))
            self.shapes.append(Shape("Metal2", Box(plate.x0, snap(e.y0 - 1.0), snap(ox - 1.6), snap(e.y1 + 1.0)), emitter))
            self.end(foot, "e", "Metal2", e)
            self.end(resistor, near_terminal, "Metal1", near_box)

            # RE to the ground planes
            bar = Box(snap(far_box.x0 - 0.75), far_box.y0, far_box.x1, far_box.y1)
            ground = resistor.device.nets[far_terminal]
            self.shapes.append(Shape("Metal1", bar, ground))
            self.shapes += stack(Box(bar.x0, plane_y0, bar.x1, bar.y1), "Metal1", "Metal4", ground)
            self.shapes += cut_array(Box(bar.x0, plane_y0, snap(bar.x0 + 4.0), row_top), "Metal4", "Metal5", ground)
            self.shapes += cut_array(Box(bar.x0, tm1_y0, snap(bar.x0 + 4.0), row_top), "Metal5", "TopMetal1", ground)
            self.end(resistor, far_terminal, "Metal1", far_box)

            # Collector up to the mid strap
            risers.append(c)
            self.end(foot, "c", "Metal1", c)
        row_x1 = snap(start + (len(q1) - 1) * pitch + q_box.x1)

        # Base strap from the first plate to the last base pad, and far enough onto the last plate to join it
        last = plates[caps[-1].device.name]
        strap = Box(plates[caps[0].device.name].x0, strap_y0,
                    min(last.x1, max(snap(base_pads[-1].x1 + 1.0), snap(last.x0 + 2 * STRAP))), strap_top)
        self.shapes.append(Shape("TopMetal1", strap, "base"))
        for foot in caps:
            plate = plates[foot.device.name]
            self.end(foot, "PLUS", "TopMetal1", Box(plate.x0, strap.y0, min(plate.x1, strap.x1), plate.y1))

        # Magic ties every Q1 base pin to one point of the base net, which is the RB head
        # unless the net has a label. Label the strap at the middle base pad, so that the
        # head's contact resistance stays on the RB side and out of the input.
        middle = base_pads[len(base_pads) // 2]
        self.labels.append(("base", "TopMetal1", (snap((middle.x0 + middle.x1) / 2), snap((middle.y0 + middle.y1) / 2))))

        # Ground planes over the row, Metal4 slotted over the mid risers
        plane = Box(vss_x0, plane_y0, snap(row_x1 + 0.5), row_top)
        pieces, x = [], plane.x0
        for c in risers:
            pieces.append((x, snap(c.x0 - SLOT)))
            x = snap(c.x1 + SLOT)
        self.shapes += [Shape("Metal4", Box(x0, plane.y0, x1, plane.y1), "VSS") for x0, x1 in pieces]

        # Metal5 is slotted as Metal4 is once tall RE rows make it wider than rule Slt.c allows
        # without a slit. Each piece then joins TopMetal1 through the via arrays of its own RE.
        if plane.height > SLIT_FREE_WIDTH:
            self.shapes += [Shape("Metal5", Box(x0, plane.y0, x1, plane.y1), "VSS") for x0, x1 in pieces]
        else:
            self.shapes.append(Shape("Metal5", plane, "VSS"))
        self.shapes.append(Shape("TopMetal1", Box(vss_x0, tm1_y0, plane.x1, row_top), "VSS"))
        vss_column = Box(vss_x0, tm1_y0, snap(vss_x0 + COLUMN), row_top)
        self.shapes += stack(vss_column, "Metal3", "TopMetal1", "VSS")
        self.labels.append(("VSS", "TopMetal1", (snap((vss_x0 + plane.x1) / 2), snap((tm1_y0 + row_top) / 2))))

        # Tie ring around the Q1 row, in the gap above the caps and under the VSS column, which
        # it joins on Metal3
        row_ring = Box(snap(vss_x0 + RING_INSET), snap(cap_top + RING_INSET / 2), snap(row_x1 + 2 * RING_INSET + RING_WIDTH),
                       snap(row_top + RING_INSET + RING_WIDTH))
        if row_ring.y0 + RING_WIDTH + RING_CLEAR > row_bottom:
            raise LayoutError("no room for the tie ring between the input caps and the Q1 row")
        shapes, row_sides = tie_ring(row_ring)
        self.shapes += shapes
        self.shapes += stack(Box(row_sides[0].x0, tm1_y0, row_sides[0].x1, row_top), "Metal1", "Metal3", "VSS")

        leaving = []

        # Output stage right of the row: RF over the CF bottom plate, then Q2, RL and RSTAB
        # over COUT, out on a TopMetal1 strap above the base strap
        cf = bottoms[feedback[0].device.name]
        out_plate = self.pin(outputs[0], "PLUS")
        out_net = outputs[0].device.nets["PLUS"]
        rf_x = snap(max(row_x1 + 4.0, strap.x1 + 4.0, cf.x0 + 1.0) + LANDING / 2)
        if rf_x + LANDING / 2 > cf.x1 - 1.0:
            raise LayoutError("no room for RF over the CF bottom plate right of the Q1 row")
        fb_pad = Box(snap(rf_x - LANDING / 2), snap(cf.y1 + 0.3), snap(rf_x + LANDING / 2), snap(cf.y1 + 0.3 + LANDING))
        fb_net = feedback[0].device.nets["MINUS"]
        self.shapes += stack(fb_pad, "Metal1", "Metal5", fb_net)
        self.shapes.append(Shape("Metal5", Box(fb_pad.x0, snap(cf.y1 - 0.6), fb_pad.x1, fb_pad.y0), fb_net))
        self.end(feedback[0], "MINUS", "Metal5", Box(fb_pad.x0, snap(cf.y1 - 0.6), fb_pad.x1, cf.y1))
        rf = feedback_resistor
        fb_terminal = next(t for t in ("1", "2") if rf.device.nets[t] == "fb")
        out_terminal = "2" if fb_terminal == "1" else "1"
        self.put(rf, 2 if fb_terminal == "2" else 0, fb_terminal, rf_x, snap(fb_pad.y1 - 0.3))
        pin = self.pin(rf, fb_terminal)
        self.shapes.append(Shape("Metal1", Box(pin.x0, fb_pad.y1 - 0.3, pin.x1, pin.y1), fb_net))
        self.end(rf, fb_terminal, "Metal1", pin)

        out_y0 = snap(max(strap_top + HALO, self.pin(rf, out_terminal).y1 + 0.5))
        out_pad = Box(fb_pad.x0, out_y0, fb_pad.x1, snap(out_y0 + LANDING))
        self.landing(rf, out_terminal, out_pad, "TopMetal1")

        # Mid strap above the row. Its run to the Q2 emitter column crosses the RF out landing,
        # which stays put when the RE row gets shorter, so the strap is lifted clear of it.
        mid_y0 = snap(max(row_top + 1.0, out_pad.y1 + 1.0))
        mid = Box(snap(risers[0].x0), mid_y0, snap(risers[-1].x1), snap(mid_y0 + 4.0))
        self.shapes += stack(mid, "Metal2", "Metal3", mid_net)
        for c in risers:
            self.shapes.append(Shape("Metal1", Box(c.x0, c.y0, c.x1, snap(c.y1 + PAD)), mid_net))
            self.shapes += stack(Box(c.x0, c.y1, c.x1, snap(c.y1 + PAD)), "Metal1", "Metal2", mid_net)
            self.shapes += stack(Box(c.x0, c.y1, c.x1, mid.y0), "Metal2", "Metal3", mid_net)

        # Q2 on the out strap, its emitter across to a mid column
        column = Box(snap(out_pad.x1 + 1.0), 0.0, snap(out_pad.x1 + 1.0 + COLUMN), 0.0)
        x = snap(column.x1 + 1.0)
        emitters = []
        for foot in cascodes:
            box = Box.of(foot.record["bbox"]).rotated(2)
            collector = next(b for t, _, b in pins_of(foot.record, 2) if t == "c")
            self.put(foot, 2, "c", x - box.x0 + (collector.x0 + collector.x1) / 2, snap(out_y0 + PAD))
            c, b, e = (self.pin(foot, t) for t in "cbe")
            pad = Box(c.x0, out_y0, c.x1, c.y0)
            self.shapes += [Shape("Metal1", Box(c.x0, pad.y0, c.x1, c.y1), out_net)] + stack(pad, "Metal1", "TopMetal1", out_net)
            self.end(foot, "c", "Metal1", c)
            self.end(foot, "e", "Metal2", e)
            emitters.append(e)
            base_pad = Box(snap(b.x1 - COLUMN), snap(b.y1 + ACCESS_GAP), b.x1, snap(b.y1 + ACCESS_GAP + PAD))
            cascode_base = foot.device.nets["b"]
            self.shapes += ([Shape("Metal1", Box(base_pad.x0, b.y0, base_pad.x1, base_pad.y1), cascode_base)] +
                            stack(base_pad, "Metal1", "Metal3", cascode_base))
            self.end(foot, "b", "Metal1", Box(base_pad.x0, b.y0, base_pad.x1, b.y1))
            leaving.append((foot.device.nets["b"], base_pad.x0, base_pad.x1, base_pad.y0))
            x = snap(x + box.width + UNIT_GAP)

        # Tie ring around Q2, joined on Metal2 to the ring of the Q1 row, which reaches VSS
        cascode_box = bound([self._member_box(foot) for foot in cascodes])
        shapes, cascode_sides = tie_ring(cascode_box.grown(RING_CLEAR + RING_INSET + RING_WIDTH))
        self.shapes += shapes
        bottom = cascode_sides[2]
        left, right = row_sides[1], cascode_sides[0]
        if not (left.y0 <= bottom.y0 and bottom.y1 <= left.y1):
            raise LayoutError("the ring around Q2 has no level in common with the ring of the Q1 row")
        self.shapes.append(Shape("Metal2", Box(left.x0, bottom.y0, right.x1, bottom.y1), "VSS"))
        for end in (Box(left.x0, bottom.y0, left.x1, bottom.y1), Box(right.x0, bottom.y0, right.x1, bottom.y1)):
            self.shapes += stack(end, "Metal1", "Metal2", "VSS")
        x = max(x, snap(cascode_sides[1].x1 + UNIT_GAP))
        e = emitters[0]
        self.shapes.append(Shape("Metal2", Box(column.x0, e.y0, max(f.x1 for f in emitters), e.y1), mid_net))
        column = Box(column.x0, e.y0, column.x1, mid.y1)
        self.shapes += stack(column, "Metal2", "Metal3", mid_net)
        self.shapes += [Shape(layer, Box(mid.x1, mid.y0, column.x1, mid.y1), mid_net) for layer in ("Metal2", "Metal3")]

        # RL from the out strap up to VCC
        load_x = snap(x + LANDING / 2)
        load_out = next(t for t in ("1", "2") if load.device.nets[t] == out_net)
        load_far = "2" if load_out == "1" else "1"
        self.put(load, 2 if load_out == "2" else 0, load_out, load_x, snap(out_y0 + LANDING + 0.5))
        load_pad = Box(snap(load_x - LANDING / 2), out_y0, snap(load_x + LANDING / 2), snap(out_y0 + LANDING))
        self.landing(load, load_out, load_pad, "TopMetal1")
        far = self.pin(load, load_far)
        supply_pad = Box(snap(load_x - COLUMN / 2), snap(far.y1 + 0.5), snap(load_x + COLUMN / 2), snap(far.y1 + 0.5 + PAD))
        self.landing(load, load_far, supply_pad, "Metal3")
        leaving.append((load.device.nets[load_far], supply_pad.x0, supply_pad.x1, supply_pad.y0))

        # Sense taps right of RL, lying along the out strap, each leaving on Metal3 from its far end
        strap_x1 = load_pad.x1
        for foot in taps:
            near_terminal = next(t for t in ("1", "2") if foot.device.nets[t] == out_net)
            far_terminal = "2" if near_terminal == "1" else "1"
            tap_x = snap(strap_x1 + UNIT_GAP + LANDING / 2)
            self.put(foot, 3 if near_terminal == "1" else 1, near_terminal, tap_x, snap(out_y0 + LANDING + 0.5))
            near = self.pin(foot, near_terminal)
            tap_x = snap((near.x0 + near.x1) / 2)
            tap_pad = Box(snap(tap_x - LANDING / 2), out_y0, snap(tap_x + LANDING / 2), snap(out_y0 + LANDING))
            self.landing(foot, near_terminal, tap_pad, "TopMetal1")
            far = self.pin(foot, far_terminal)
            pad = Box(far.x1, far.y0, snap(far.x1 + PAD), snap(far.y0 + PAD))
            far_net = foot.device.nets[far_terminal]
            self.shapes += [Shape("Metal1", Box(far.x0, far.y0, pad.x1, far.y1), far_net)] + stack(pad, "Metal1", "Metal3", far_net)
            self.end(foot, far_terminal, "Metal1", far)
            leaving.append((foot.device.nets[far_terminal], pad.x0, pad.x1, pad.y0))
            strap_x1 = max(tap_pad.x1, pad.x1)

        # Out strap, down onto the COUT top plate
        drop = Box(out_plate.x0, snap(out_plate.y1 - STRAP), snap(min(out_plate.x1, out_plate.x0 + DROP)), out_y0)
        strap_out = Box(out_pad.x0, out_y0, max(strap_x1, drop.x1), out_pad.y1)
        self.shapes += [Shape("TopMetal1", strap_out, out_net), Shape("TopMetal1", drop, out_net)]
        self.end(outputs[0], "PLUS", "TopMetal1", Box(drop.x0, drop.y0, drop.x1, out_plate.y1))

        # RSTAB from the COUT bottom plate, where RFOUT is labelled, up to VSS
        cout = bottoms[outputs[0].device.name]
        stab_x = snap(max(strap_x1 + 1.0 + LANDING / 2, cout.x0 + 1.0 + LANDING / 2))
        rfout_pad = Box(snap(stab_x - LANDING / 2), snap(cout.y1 + 0.3), snap(stab_x + LANDING / 2), snap(cout.y1 + 0.3 + LANDING))
        rfout = outputs[0].device.nets["MINUS"]
        self.shapes += stack(rfout_pad, "Metal1", "Metal5", rfout)
        self.shapes.append(Shape("Metal5", Box(rfout_pad.x0, snap(cout.y1 - 0.6), rfout_pad.x1, rfout_pad.y0), rfout))
        self.end(outputs[0], "MINUS", "Metal5", Box(rfout_pad.x0, snap(cout.y1 - 0.6), rfout_pad.x1, cout.y1))
        stab_near = next(t for t in ("1", "2") if stabiliser.device.nets[t] == rfout)
        stab_far = "2" if stab_near == "1" else "1"
        self.put(stabiliser, 2 if stab_near == "2" else 0, stab_near, stab_x, snap(rfout_pad.y1 - 0.3))
        pin = self.pin(stabiliser, stab_near)
        self.shapes.append(Shape("Metal1", Box(pin.x0, rfout_pad.y1 - 0.3, pin.x1, pin.y1), rfout))
        self.end(stabiliser, stab_near, "Metal1", pin)
        far = self.pin(stabiliser, stab_far)
        ground_pad = Box(snap(stab_x - COLUMN / 2), snap(far.y1 + 0.5), snap(stab_x + COLUMN / 2), snap(far.y1 + 0.5 + PAD))
        self.landing(stabiliser, stab_far, ground_pad, "Metal3")
        leaving.append((stabiliser.device.nets[stab_far], ground_pad.x0, ground_pad.x1, ground_pad.y0))
        self.labels.append((rfout, "Metal5", (snap(stab_x), snap((rfout_pad.y0 + rfout_pad.y1) / 2))))

        # Base feed resistor beside the base column, so that the feed joins the strap there
        self.shapes += stack(base_column, "Metal3", "TopMetal1", "base")
        for foot in feeds:
            base_terminal = next(t for t in ("1", "2") if foot.device.nets[t] == "base")
            other = "2" if base_terminal == "1" else "1"
            foot.turns = 1 if base_terminal == "1" else 3
            foot.pins = [End(foot.device.name, t, layer, box) for t, layer, box in pins_of(foot.record, foot.turns)]
            box = Box.of(foot.record["bbox"]).rotated(foot.turns)
            middle = (base_column.y0 + base_column.y1) / 2
            self.placed(foot, base_column.x0 - UNIT_GAP - box.x1, middle - (box.y0 + box.y1) / 2)
            near, far = self.pin(foot, base_terminal), self.pin(foot, other)
            self.shapes.append(Shape("Metal1", Box(near.x0, near.y0, base_column.x1, near.y1), "base"))
            self.shapes += stack(base_column, "Metal1", "Metal3", "base")
            pad = Box(snap(far.x0 - PAD), snap(middle - PAD / 2), far.x0, snap(middle + PAD / 2))
            feed = foot.device.nets[other]
            self.shapes += [Shape("Metal1", Box(pad.x0, far.y0, far.x1, far.y1), feed)] + stack(pad, "Metal1", "Metal3", feed)
            self.end(foot, base_terminal, "Metal1", near)
            self.end(foot, other, "Metal1", far)
            leaving.append((foot.device.nets[other], pad.x0, pad.x1, pad.y0))

        # Nets that leave the block, on Metal3 up to its top edge
        top = snap(max(s.box.y1 for s in self.shapes) + 1.0)
        # Base stays inside unless a device outside the block needs it
        if "base" in self.outside:
            leaving.append(("base", base_column.x0, base_column.x1, base_column.y0))
        for net, x0, x1, y0 in [("VSS", vss_column.x0, vss_column.x1, vss_column.y0)] + leaving:
            self.shapes.append(Shape("Metal3", Box(x0, y0, x1, top), net))
            self.accesses.append(Access(net, net, "Metal3", Box(x0, snap(top - ACCESS), x1, top)))


def cut_array(box, lower, upper, net):
    name, cut, space, below, above = CUTS[(lower, upper)]
    return [Shape(name, c, net) for c in via_array(box, cut, space, max(below, above))]


def bare(device, record):
    foot = Footprint(device, record, 0)
    foot.pins = [End(device.name, t, layer, box) for t, layer, box in pins_of(record, 0)]
    return foot


def block_devices(devices):
    q1 = [d for d in devices if d.cell == "npn13G2" and d.nets["b"] == "base"]
    emitters = {d.nets["e"] for d in q1} - {"VSS"}
    chosen = {d.name for d in q1}
    collectors = {d.nets["c"] for d in q1}
    q2 = [d for d in devices if d.cell == "npn13G2" and d.nets["e"] in collectors]
    if not q2:
        raise LayoutError("the RF core needs a cascode on the Q1 collectors")
    chosen |= {d.name for d in q2}
    out = q2[0].nets["c"]
    outputs = {d.nets["MINUS"] for d in devices if d.cell == "cap_cmim" and d.nets["PLUS"] == out}
    for device in devices:
        if device.cell == "cap_cmim" and device.nets["PLUS"] in ("base", out):
            chosen.add(device.name)
        elif device.cell in RESISTOR_MIN:
            ends = {device.nets["1"], device.nets["2"]}
            if ends & emitters or out in ends or "base" in ends or ends & outputs:
                chosen.add(device.name)
    degenerated = {n for d in devices if d.name in chosen and d.cell in RESISTOR_MIN
                   for n in (d.nets["1"], d.nets["2"])}
    if not q1 or len(emitters) < len(q1) or not emitters <= degenerated:
        raise LayoutError("the RF core needs one emitter resistor for each Q1 instance")
    return chosen


# Placement

def sequences(devices):
    """Devices for the lower rows and caps for the upper rows, the RF core first in each."""
    core = [d for d in devices if d.group == "core" or set(d.nets.values()) & set(RF_NETS)]
    rest = [d for d in devices if d not in core]
    chain = {net: index for index, net in enumerate(RF_NETS)}

    def score(device, seen=()):
        touched = [chain[net] for net in device.nets.values() if net in chain]
        if touched:
            return sum(touched) / len(touched)
        for other in core:
            shared = set(other.nets.values()) & set(device.nets.values()) - set(POWER_NETS)
            if other is not device and other not in seen and shared:
                return score(other, seen + (device,))
        return len(chain)

    position = {d.name: index for index, d in enumerate(devices)}
    groups = ["bias", "servo", "ptat", "startup"]
    core = sorted(core, key=lambda d: (score(d), position[d.name]))
    rest.sort(key=lambda d: (groups.index(d.group) if d.group in groups else len(groups), position[d.name]))
    split = lambda group, caps: [d for d in group if (d.cell == "cap_cmim") == caps]
    lower = split(core, False)

    # The cascode and the load sit in the middle of the input devices, so that mid,
    # out and fb stay short when Q1 has many instances
    inputs = [d for d in lower if {"base", "mid"} <= set(d.nets.values())]
    if inputs:
        key = score(inputs[0])
        group = [d for d in lower if score(d) == key]
        cut = next(index for index in range(len(group) // 2, len(group) + 1)
                   if index == len(group) or "base" in group[index].nets.values())
        lower = ([d for d in lower if score(d) < key] + group[:cut] +
                 [d for d in lower if score(d) > key] + group[cut:])
    return lower, split(core, True), split(rest, False), split(rest, True)


def gap(left, right):
    return GROUP_GAP if left.group != right.group else DEVICE_GAP


def run_width(feet):
    return sum(f.box.width for f in feet) + sum(gap(a, b) for a, b in zip(feet, feet[1:]))


def take(feet, width, least):
    count = max(least, 1 if feet else 0)
    while count < len(feet) and run_width(feet[:count + 1]) <= width:
        count += 1
    return count


def place_row(feet, y_edge, facing_up):
    x = 0.0
    for index, foot in enumerate(feet):
        box = foot.box
        if index:
            x += gap(feet[index - 1], foot)
        dx = snap(x - box.x0)
        dy = snap(y_edge - box.y1) if facing_up else snap(y_edge - box.y0)
        foot.offset = (dx, dy)
        x = box.x1 + dx


# Routing

@dataclass
class Track:
    net: str
    box: Box


def track_height(net):
    if net in POWER_NETS:
        return 2.0
    if net in RF_NETS:
        return 1.5
    return 0.8


def pack_tracks(spans, order):
    """Nets whose spans do not overlap share a line of the channel."""
    lines = []
    for net in sorted(spans, key=order):
        x0, x1 = spans[net]
        for line in lines:
            if all(x1 + TRACK_GAP <= a or b + TRACK_GAP <= x0 for a, b in line["spans"]):
                break
        else:
            line = {"nets": [], "spans": []}
            lines.append(line)
        line["nets"].append(net)
        line["spans"].append((x0, x1))
    return [line["nets"] for line in lines]


class Plan:
    def __init__(self, devices, records):
        self.devices = devices
        members = block_devices(devices)
        self.feet = {d.name: (bare if d.name in members else footprint)(d, records[variant_key(d)]) for d in devices}
        outside = {net for d in devices if d.name not in members for net in d.nets.values()}
        self.block = Block([self.feet[d.name] for d in devices if d.name in members], outside)
        self.labels = []
        self.sequences = [[self.feet[d.name] for d in part]
                          for part in sequences([d for d in devices if d.name not in members])]
        self.sequences[0].insert(0, self.block)
        core_lower, core_upper, rest_lower, rest_upper = self.sequences
        narrowest = max([run_width(core_lower), run_width(core_upper)] +
                        [f.box.width for f in rest_lower + rest_upper])
        best = None
        for factor in (1.0, 1.1, 1.25, 1.4, 1.6, 1.8, 2.0, 2.5, 3.0):
            self._arrange(snap(narrowest * factor))
            area = self._bound().width * self._bound().height
            if best is None or area < best[0] - 1e-6:
                best = (area, snap(narrowest * factor))
        self.row_width = best[1]
        self._arrange(self.row_width)
        self._ring()
        self._label()

    def _bound(self):
        return bound(list(self.moved_boxes()) + [s.box for s in self.shapes])

    def _arrange(self, width):
        self.shapes = []
        self.channels = []
        core_lower, core_upper, rest_lower, rest_upper = self.sequences
        lower, upper = core_lower + rest_lower, core_upper + rest_upper
        least_lower, least_upper = len(core_lower), len(core_upper)
        while lower or upper:
            below = take(lower, width, least_lower)
            above = take(upper, width, least_upper)
            self.channels.append({"lower": lower[:below], "upper": upper[:above]})
            lower, upper = lower[below:], upper[above:]
            least_lower = least_upper = 0
        for channel in self.channels:
            place_row(channel["lower"], 0.0, facing_up=True)
            place_row(channel["upper"], 0.0, facing_up=False)
        self.block.settle()
        self._spines()
        self._stack_rows()
        self.block.settle()
        self.shapes += [Shape(shape.layer, self.block.moved(shape.box), shape.net) for shape in self.block.shapes]
        self._draw()

    def _spines(self):
        """Nets in more than one channel meet on a spine beside the rows, on their nearer side."""
        where = {}
        for index, channel in enumerate(self.channels):
            for foot in channel["lower"] + channel["upper"]:
                for access in foot.accesses:
                    box = foot.moved(access.box)
                    where.setdefault(access.net, []).append((index, (box.x0 + box.x1) / 2))
        boxes = list(self.moved_boxes())
        left, right = min(b.x0 for b in boxes), max(b.x1 for b in boxes)
        middle = (left + right) / 2
        self.spines = {}
        x_left, x_right = snap(left - 2.0), snap(right + 2.0)
        for net in sorted(where):
            if len({index for index, _ in where[net]}) < 2:
                continue
            width = track_height(net)
            if sum(x for _, x in where[net]) / len(where[net]) < middle:
                self.spines[net] = (snap(x_left - width), x_left)
                x_left = snap(x_left - width - SPINE_SPACE)
            else:
                self.spines[net] = (x_right, snap(x_right + width))
                x_right = snap(x_right + width + SPINE_SPACE)

    def _stack_rows(self):
        y = 0.0
        for channel in self.channels:
            lower, upper = channel["lower"], channel["upper"]
            height = max([f.box.height for f in lower] or [0.0])
            for foot in lower:
                foot.offset = (foot.offset[0], snap(foot.offset[1] + y + height))
            spans, count = {}, {}
            for side, feet in ((0, lower), (1, upper)):
                for foot in feet:
                    for access in foot.accesses:
                        box = foot.moved(access.box)
                        x0, x1 = spans.get(access.net, (box.x0, box.x1))
                        spans[access.net] = (min(x0, box.x0), max(x1, box.x1))
                        below, above = count.get(access.net, (0, 0))
                        count[access.net] = (below + (side == 0), above + (side == 1))
            for net, (x0, x1) in spans.items():
                if net in self.spines:
                    s0, s1 = self.spines[net]
                    spans[net] = (min(x0, s0), max(x1, s1))
            # VSS runs out to the tie ring on both sides, so it takes a whole line
            if "VSS" in spans:
                spans["VSS"] = (-1e6, 1e6)

            # Nets of the caps alone go above the rest, next to the caps
            order = lambda net: (count[net][1] / sum(count[net]), net not in POWER_NETS, net)
            upper_only = {net for net in spans if count[net][0] == 0}
            lines = (pack_tracks({n: v for n, v in spans.items() if n not in upper_only}, order) +
                     pack_tracks({n: v for n, v in spans.items() if n in upper_only}, order))
            tracks, top = [], snap(y + height + ROW_TO_CHANNEL)
            for line in lines:
                line_height = max(track_height(net) for net in line)
                for net in line:
                    x0, x1 = spans[net]
                    tracks.append(Track(net, Box(snap(x0), top, snap(x1), snap(top + track_height(net)))))
                top = snap(top + line_height + TRACK_SPACE)
            channel["tracks"] = tracks
            upper_y = snap(top - TRACK_SPACE + ROW_TO_CHANNEL)
            for foot in upper:
                foot.offset = (foot.offset[0], snap(foot.offset[1] + upper_y))
            upper_height = max([f.box.height for f in upper] or [0.0])
            y = snap(upper_y + upper_height + 2 * DEVICE_GAP)

    def _draw(self):
        for channel in self.channels:
            tracks = {t.net: t.box for t in channel["tracks"]}
            for foot in channel["lower"]:
                for access in foot.accesses:
                    track = tracks[access.net]
                    pad = foot.moved(access.box)
                    self.shapes.append(Shape("Metal3", Box(pad.x0, pad.y0, pad.x1, track.y1), access.net))
                    self.shapes += cut_array(Box(pad.x0, track.y0, pad.x1, track.y1), "Metal3", "Metal4", access.net)
            for foot in channel["upper"]:
                for access in foot.accesses:
                    self._land(access.layer, foot.moved(access.box), tracks[access.net], access.net)
            for track in channel["tracks"]:
                if track.net != "VSS":
                    self.shapes.append(Shape("Metal4", track.box, track.net))
                if track.net in self.spines:
                    x0, x1 = self.spines[track.net]
                    self.shapes += cut_array(Box(x0, track.box.y0, x1, track.box.y1), "Metal3", "Metal4", track.net)
        for net, (x0, x1) in self.spines.items():
            boxes = [t.box for c in self.channels for t in c["tracks"] if t.net == net]
            self.shapes.append(Shape("Metal3", Box(x0, min(b.y0 for b in boxes), x1, max(b.y1 for b in boxes)), net))

    def _land(self, layer, stub, track, net):
        if layer == "Metal5":
            self.shapes.append(Shape("Metal5", Box(stub.x0, track.y0, stub.x1, stub.y1), net))
            self.shapes += cut_array(Box(stub.x0, track.y0, stub.x1, track.y1), "Metal4", "Metal5", net)
            return
        middle = (track.y0 + track.y1) / 2
        via_row = Box(snap(stub.x0 + 0.42), snap(middle - 0.21), snap(stub.x1 - 0.42), snap(middle + 0.21))
        pad = Box(snap(stub.x0 + 0.3), min(track.y0, snap(via_row.y0 - 0.1)),
                  snap(stub.x1 - 0.3), max(track.y1, snap(via_row.y1 + 0.1)))
        self.shapes.append(Shape("TopMetal1", Box(stub.x0, snap(via_row.y0 - 0.42), stub.x1, stub.y1), net))
        self.shapes.append(Shape("Metal5", pad, net))
        self.shapes += [Shape("TopVia1", cut, net) for cut in via_array(via_row, 0.42, 0.42, 0.0)]
        self.shapes += cut_array(Box(pad.x0, track.y0, pad.x1, track.y1), "Metal4", "Metal5", net)

    def moved_boxes(self):
        for foot in self.feet.values():
            yield foot.moved(foot.box)

    def _ring(self):
        boxes = list(self.moved_boxes()) + [s.box for s in self.shapes]
        inner = bound(boxes).grown(RING_MARGIN)
        outer = inner.grown(RING_WIDTH)
        shapes, sides = tie_ring(outer)
        self.shapes += shapes
        self.ring = (inner, outer)

        # Each VSS track reaches the ring on both sides
        for channel in self.channels:
            for track in channel["tracks"]:
                if track.net != "VSS":
                    continue
                track.box = Box(outer.x0, track.box.y0, outer.x1, track.box.y1)
                self.shapes.append(Shape("Metal4", track.box, "VSS"))
                for side in sides[:2]:
                    self.shapes += stack(Box(side.x0, track.box.y0, side.x1, track.box.y1), "Metal1", "Metal4", "VSS")

    def _label(self):
        for port, layer, (x, y) in self.block.labels:
            self.labels.append((port, layer, (snap(x + self.block.offset[0]), snap(y + self.block.offset[1]))))
        for port in PORTS:
            if any(label[0] == port for label in self.labels):
                continue
            for channel in self.channels:
                track = next((t for t in channel["tracks"] if t.net == port), None)
                if track is not None:
                    box = track.box
                    self.labels.append((port, "Metal4", (snap((box.x0 + box.x1) / 2), snap((box.y0 + box.y1) / 2))))
                    break
            else:
                raise LayoutError(f"port {port} has no wire to be labelled on")

    # Views for the tests and the assembly pass

    def ends(self):
        return [End(e.device, e.terminal, e.layer, self.feet[e.device].moved(e.box))
                for foot in self.feet.values() for e in foot.ends]

    def pins(self):
        return [End(p.device, p.terminal, p.layer, self.feet[p.device].moved(p.box))
                for foot in self.feet.values() for p in foot.pins]

    def placements(self):
        return [{"name": foot.device.name, "pcell": PCELLS[foot.device.cell], "params": pcell_params(foot.device),
                 "turns": foot.turns, "x": foot.offset[0], "y": foot.offset[1]} for foot in self.feet.values()]

    def all_shapes(self):
        for foot in self.feet.values():
            for shape in foot.shapes:
                yield Shape(shape.layer, foot.moved(shape.box), shape.net)
        yield from self.shapes

    def size(self):
        inner, outer = self.ring
        return outer.width, outer.height

    def wiring(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell("lna")
        for shape in self.all_shapes():
            layer, datatype = LAYERS[shape.layer]
            box = shape.box
            cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer, datatype=datatype))
        for text, layer, point in self.labels:
            cell.add(gdstk.Label(text, point, layer=LAYERS[layer][0], texttype=LABEL_DATATYPE))
        return library


def plan(point, pins_dir="build/pins"):
    devices = circuit.devices(point)
    check_sizes(devices)
    return Plan(devices, read_pins(devices, pins_dir))


def write(layout_plan, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output.parent, prefix=".lna.") as scratch:
        scratch = Path(scratch)
        layout_plan.wiring().write_gds(scratch / "wiring.gds")
        (scratch / "placements.json").write_text(json.dumps(layout_plan.placements(), indent=1))
        run_klayout("assemble.py", wiring=scratch / "wiring.gds", placements=scratch / "placements.json",
                    output=scratch / "lna.gds")
        shutil.move(scratch / "lna.gds", output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.layout")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--pins", default="build/pins", help="cache of the PCell pin shapes")
    args = parser.parse_args(argv)
    try:
        layout_plan = plan(design.load(args.design), args.pins)
        write(layout_plan, args.output)
    except (design.DesignError, LayoutError) as error:
        print(f"lagtune.layout: {error}", file=sys.stderr)
        return 2
    width, height = layout_plan.size()
    print(f"lagtune.layout: {args.output}, {width:.1f} x {height:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
