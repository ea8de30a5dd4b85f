"""Substrate-tie ring check of the drawn layout, read from the GDS alone."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Largest gap between the centres of neighbouring ring contacts: about three times the kit's
# least contact pitch of 0.34 um, so that a row thinned to every third contact fails.
MAX_CONTACT_GAP_UM = 1.0

# Greatest distance from a Q1 or Q2 instance to the nearest ring contact, since the grounded
# contacts of section 3.4 (the conductive path to ground the substrate) sit beside the devices.
MAX_DEVICE_DISTANCE_UM = 10.0

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1")
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25)}

# The npn13G2 PCell names itself and its terminals in text on this layer, and marks its
# terminals with Metal1 and Metal2 pin shapes.
DEVICE_TEXT = (63, 0)
PIN_LAYERS = ((8, 2), (10, 2))
GROUND = "VSS"
BASE = "base"


class RingError(Exception):
    pass


@dataclass
class Hbt:
    name: str
    box: db.DBox
    terminals: dict = field(default_factory=dict)


@dataclass
class Report:
    rings: int = 0
    breaks: int = 0
    taps: int = 0
    largest_gap_um: float | None = None
    outside: list = field(default_factory=list)
    rf_devices: int = 0
    farthest_um: float | None = None
    farthest_device: str = ""
    ground_nets: set = field(default_factory=set)
    misses: list = field(default_factory=list)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def tie(layout, top):
    """p+ active outside any n-well that holds at least one contact, merged."""
    active, implant, contact = (region(layout, top, name) for name in ("Activ", "pSD", "Cont"))
    if active.is_empty() or implant.is_empty():
        raise RingError("the layout has no p+ active at all (Activ and pSD)")
    if contact.is_empty():
        raise RingError("the layout has no contact layer at all (Cont)")
    plus = (active & implant) - region(layout, top, "NWell")
    plus.merge()
    # The npn13G2 PCell draws its own closed p+ ring without contacts, which must not count.
    return plus.interacting(contact), contact


def hbts(layout, top):
    """Every npn13G2 instance, with the position of each terminal, found from the PCell's text."""
    found = []
    text_layer = layout.find_layer(*DEVICE_TEXT)
    if text_layer is None:
        return found
    iterator = top.begin_shapes_rec(text_layer)
    by_instance = {}
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            trans = iterator.dtrans()
            key = (iterator.cell_index(), str(trans))
            entry = by_instance.setdefault(key, {"trans": trans, "cell": iterator.cell_index(), "texts": {}})
            position = shape.text_dpos
            entry["texts"][shape.text_string] = db.DPoint(position.x, position.y)
        iterator.next()
    for entry in by_instance.values():
        texts = entry["texts"]
        if "npn13G2" not in texts:
            continue
        trans = entry["trans"]
        box = layout.cell(entry["cell"]).dbbox().transformed(trans)
        hbt = Hbt(f"npn13G2 at ({box.center().x:.2f}, {box.center().y:.2f})", box)
        for terminal in ("C", "B", "E"):
            if terminal not in texts:
                raise RingError(f"{hbt.name}: the PCell names no terminal {terminal}")
            hbt.terminals[terminal] = trans * texts[terminal]
        found.append(hbt)
    return found


def netlist(layout, top):
    """Connectivity of the metal stack with the layout's labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in STACK:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            index = layout.layer(*LAYERS[name])
        layers[name] = extractor.make_layer(index, name)
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[cut])
        extractor.connect(layers[cut], layers[upper])
    extractor.connect(layers[STACK[-1]])
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        text = extractor.make_text_layer(index, f"{metal}_label")
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    return extractor, layers


def net_name(extractor, layers, metal, point):
    net = extractor.probe_net(layers[metal], point)
    if net is None:
        return None
    return net.expanded_name()


def terminal_net(extractor, layers, hbt, terminal):
    # The emitter pin is on Metal2 and the others on Metal1.
    metal = "Metal2" if terminal == "E" else "Metal1"
    return net_name(extractor, layers, metal, hbt.terminals[terminal])


def rf_devices(extractor, layers, devices):
    """Q1 is every HBT whose base is the net labelled base, and Q2 every other HBT on a Q1 collector."""
    nets = {id(h): {t: terminal_net(extractor, layers, h, t) for t in h.terminals} for h in devices}
    q1 = [h for h in devices if nets[id(h)]["B"] == BASE]
    collectors = {nets[id(h)]["C"] for h in q1} - {None}
    q2 = [h for h in devices if h not in q1 and collectors & set(nets[id(h)].values())]
    return q1, q2


def centre_line(ring):
    """The line halfway between a ring's outer and inner edges, as a closed list of points."""
    hull = list(ring.each_point_hull())
    hole = list(ring.each_point_hole(0))
    perimeter = sum(math.dist((a.x, a.y), (b.x, b.y)) for contour in (hull, hole)
                    for a, b in zip(contour, contour[1:] + contour[:1]))
    width = 2 * ring.area() / perimeter
    return list(db.DPolygon(hole).sized(width / 2).each_point_hull())


def positions(line, centres):
    """Where each contact centre falls along the closed line, as a distance from its first point."""
    edges = list(zip(line, line[1:] + line[:1]))
    lengths = [math.dist((a.x, a.y), (b.x, b.y)) for a, b in edges]
    starts = [sum(lengths[:k]) for k in range(len(lengths))]
    found = []
    for point in centres:
        best = None
        for (a, b), length, start in zip(edges, lengths, starts):
            if length == 0:
                continue
            t = ((point.x - a.x) * (b.x - a.x) + (point.y - a.y) * (b.y - a.y)) / length ** 2
            t = min(max(t, 0.0), 1.0)
            distance = math.dist((point.x, point.y), (a.x + t * (b.x - a.x), a.y + t * (b.y - a.y)))
            if best is None or distance < best[0]:
                best = (distance, start + t * length)
        found.append(best[1])
    return sorted(found), sum(lengths)


def largest_gap(ring, centres):
    """Longest stretch of the ring's centre line between two neighbouring contacts.

    Contacts in rows side by side across the ring fall at the same place along the line, so a
    ring of two rows is judged by its spacing along the ring, as one of a single row is.
    """
    if len(centres) < 2:
        return math.inf
    found, length = positions(centre_line(ring), centres)
    gaps = [b - a for a, b in zip(found, found[1:])]
    return max(gaps + [length - found[-1] + found[0]])


def distance_to_box(point, box):
    dx = max(box.left - point.x, 0.0, point.x - box.right)
    dy = max(box.bottom - point.y, 0.0, point.y - box.top)
    return math.hypot(dx, dy)


def check(path):
    layout, top = read(path)
    dbu = layout.dbu
    ties, contact = tie(layout, top)
    report = Report()

    closed = [polygon for polygon in ties.each() if polygon.holes() >= 1]
    report.rings = len(closed)
    extractor, layers = netlist(layout, top)
    devices = hbts(layout, top)
    q1, q2 = rf_devices(extractor, layers, devices)

    # A piece without a hole is a break where it comes near Q1 or Q2, and a tap of the bias
    # rows elsewhere. A ring cut twice far from both would read as two taps.
    reach = MAX_DEVICE_DISTANCE_UM / dbu
    for polygon in ties.each():
        if polygon.holes():
            continue
        near = polygon.bbox().enlarged(reach, reach)
        if any(near.overlaps(hbt.box.to_itype(dbu)) for hbt in q1 + q2):
            report.breaks += 1
        else:
            report.taps += 1
    if not closed:
        report.misses.append("no closed tie ring")
    for polygon in ties.each():
        if polygon.holes() > 1:
            report.misses.append(f"a tie polygon with {polygon.holes()} holes, not one")
    if report.breaks:
        report.misses.append(f"{report.breaks} break{'s' if report.breaks > 1 else ''} in the tie")

    # Contacts of each ring, in order around it
    all_centres = []
    gaps = []
    for polygon in closed:
        inside = contact & db.Region(polygon)
        centres = [box.center().to_dtype(dbu) for box in (p.bbox() for p in inside.each())]
        all_centres += centres
        gaps.append(largest_gap(polygon.to_dtype(dbu), centres))
    if gaps:
        report.largest_gap_um = max(gaps)
        if report.largest_gap_um > MAX_CONTACT_GAP_UM:
            report.misses.append(f"a contact gap of {report.largest_gap_um:.3f} um, more than {MAX_CONTACT_GAP_UM} um")

    # Every ring's Metal1 on VSS, seen at its contacts
    for centre in all_centres:
        report.ground_nets.add(net_name(extractor, layers, "Metal1", centre))
    if all_centres and report.ground_nets != {GROUND}:
        names = ", ".join(sorted(str(name) for name in report.ground_nets))
        report.misses.append(f"the ring contacts reach the nets {names}, not {GROUND} alone")

    # Every npn13G2 inside a closed ring
    if not devices:
        report.misses.append("no npn13G2 instance in the layout")
    holes = [db.Polygon(list(polygon.each_point_hole(0))).to_dtype(dbu) for polygon in closed]
    for hbt in devices:
        if not any(_inside(hole, hbt.box) for hole in holes):
            report.outside.append(hbt.name)
    if report.outside:
        report.misses.append(f"{len(report.outside)} npn13G2 outside every closed ring: {', '.join(report.outside)}")

    # Q1 and Q2 near a ring contact
    report.rf_devices = len(q1) + len(q2)
    if not q1 or not q2:
        report.misses.append(f"Q1 and Q2 not found: {len(q1)} HBTs on the base net and {len(q2)} on their collectors")
    for hbt in q1 + q2:
        nearest = min((distance_to_box(centre, hbt.box) for centre in all_centres), default=math.inf)
        if report.farthest_um is None or nearest > report.farthest_um:
            report.farthest_um, report.farthest_device = nearest, hbt.name
    if report.farthest_um is not None and math.isinf(report.farthest_um):
        report.misses.append("Q1 and Q2 have no ring contact to be near")
    elif report.farthest_um is not None and report.farthest_um > MAX_DEVICE_DISTANCE_UM:
        report.misses.append(f"{report.farthest_device} lies {report.farthest_um:.2f} um from the nearest ring "
                             f"contact, more than {MAX_DEVICE_DISTANCE_UM} um")
    return report


def _inside(hole, box):
    """The box lies wholly inside the hole polygon."""
    outline = db.DPolygon(box)
    return all(hole.inside(point) for point in outline.each_point_hull())


def text(report):
    lines = [
        f"closed rings: {report.rings}",
        f"breaks: {report.breaks}",
        f"taps away from Q1 and Q2: {report.taps}",
        "largest contact gap: " + ("none" if report.largest_gap_um is None else f"{report.largest_gap_um:.3f} um")
        + f" (at most {MAX_CONTACT_GAP_UM} um)",
        f"npn13G2 outside every closed ring: {len(report.outside)}",
        f"Q1 and Q2 instances: {report.rf_devices}",
        "farthest Q1 or Q2 from a ring contact: "
        + ("none" if report.farthest_um is None else f"{report.farthest_um:.2f} um, {report.farthest_device}")
        + f" (at most {MAX_DEVICE_DISTANCE_UM} um)",
        "ring contacts on: " + (", ".join(sorted(str(name) for name in report.ground_nets)) or "none"),
    ]
    lines += [f"miss: {miss}" for miss in report.misses]
    lines.append("ring: " + ("met" if not report.misses else "missed"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.ring")
    parser.add_argument("gds", nargs="?", default="build/gds/lna.gds")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds)
    except RingError as error:
        print(f"lagtune.ring: {error}", file=sys.stderr)
        return 2
    print(text(report))
    return 1 if report.misses else 0


if __name__ == "__main__":
    sys.exit(main())
