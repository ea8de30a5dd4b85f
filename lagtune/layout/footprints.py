"""Footprints: each device in its own frame, with the wires that lead off its pins."""

from dataclasses import dataclass, field

from .. import circuit
from .geometry import GRID, LAYERS, Box, LayoutError, Shape, bound, snap, snap_down
from .routing import contacts, stack
from .variants import RESISTOR_MIN

ACCESS = 0.5
ACCESS_GAP = 0.25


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


def bare(device, record):
    foot = Footprint(device, record, 0)
    foot.pins = [End(device.name, t, layer, box) for t, layer, box in pins_of(record, 0)]
    return foot
