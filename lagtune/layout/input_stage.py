"""Input stage of the RF block: caps, the Q1 row with its RE, base strap, ground planes and base feed."""

import math
from dataclasses import dataclass, field

from .core import (CAP_GAP, COLUMN, HALO, PAD, PLANE_CLEAR, RE_GAP, SLIT_FREE_WIDTH, SLOT, STRAP,
                   TOPMETAL1_MIN_WIDTH, UNIT_GAP)
from .footprints import End, pins_of
from .geometry import GRID, Box, LayoutError, Shape, snap, um
from .routing import cut_array, stack


@dataclass
class Row:
    """Where the Q1 row stands, for the steps that draw over and around it."""
    start: float
    pitch: float
    dy: float
    re_dx: float
    re_box: Box
    bottom: float
    top: float
    x1: float
    plane_y0: float
    tm1_y0: float
    vss_x0: float
    base_column: Box
    vss_column: Box | None = None
    risers: list = field(default_factory=list)
    base_pads: list = field(default_factory=list)


def caps(block):
    # Caps in a row, the top plates of CIN and CF joined by the base strap. The caps hang
    # from one top edge, since the strap runs along it and a shorter cap must still reach it.
    outputs = block.roles.outputs
    x = 0.0
    caps = block.roles.caps
    cap_height = max(foot.box.height for foot in caps + outputs)
    for foot in caps + outputs:
        box = foot.box
        if foot is outputs[0]:
            inset = next(b for t, _, b in pins_of(foot.record, 0) if t == "PLUS").x0 - box.x0
            x = max(x, snap(block.pin(caps[-1], "PLUS").x1 + HALO - inset))
        block.placed(foot, x - box.x0, cap_height - box.y1)
        x = snap(x + box.width + CAP_GAP)
    block.plates = {f.device.name: block.pin(f, "PLUS") for f in caps + outputs}
    block.bottoms = {f.device.name: block.pin(f, "MINUS") for f in caps + outputs}
    block.cap_top = max(b.y1 for b in block.bottoms.values())
    plate_top = max(block.plates[f.device.name].y1 for f in caps)
    block.strap_top = snap(block.cap_top + STRAP)
    block.strap_y0 = snap(plate_top - 4.0)


def cap_bridges(block):
    # Pieces of one cap joined across the gap, bottom plates on Metal5 and the COUT top
    # plates on TopMetal1 along their top edge, as the base strap joins those of CIN and CF
    plates, bottoms, outputs = block.plates, block.bottoms, block.roles.outputs
    for group in (block.roles.inputs, block.roles.feedback, outputs):
        for left, right in zip(group, group[1:]):
            a, b = bottoms[left.device.name], bottoms[right.device.name]
            bridge = Box(a.x1, snap(a.y0 + a.height / 4), b.x0, snap(a.y1 - a.height / 4))
            block.shapes.append(Shape("Metal5", bridge, left.device.nets["MINUS"]))
            block.end(left, "MINUS", "Metal5", Box(snap(a.x1 - 0.5), bridge.y0, a.x1, bridge.y1))
            block.end(right, "MINUS", "Metal5", Box(b.x0, bridge.y0, snap(b.x0 + 0.5), bridge.y1))
            if group is outputs:
                a, b = plates[left.device.name], plates[right.device.name]
                top = min(a.y1, b.y1)
                bridge = Box(a.x1, snap(top - STRAP), b.x0, top)
                block.shapes.append(Shape("TopMetal1", bridge, left.device.nets["PLUS"]))
                block.end(left, "PLUS", "TopMetal1", Box(snap(a.x1 - 0.5), bridge.y0, a.x1, bridge.y1))
                block.end(right, "PLUS", "TopMetal1", Box(b.x0, bridge.y0, snap(b.x0 + 0.5), bridge.y1))


def input_label(block):
    # RFIN is labelled on the bottom plates of the input caps
    inputs = block.roles.inputs
    first = block.bottoms[inputs[0].device.name]
    if len(inputs) > 1:
        second = block.bottoms[inputs[1].device.name]
        spot = ((first.x1 + second.x0) / 2, (first.y0 + first.y1) / 2)
    else:
        spot = ((first.x0 + first.x1) / 2, (first.y0 + first.y1) / 2)
        block.end(inputs[0], "MINUS", "Metal5", first)
    block.labels.append(("RFIN", "Metal5", (snap(spot[0]), snap(spot[1]))))


def q1_row(block):
    # Q1 row, each with its RE on the left; base pads land on the strap
    q1 = block.roles.q1
    block.row = row_frame(block)
    check_plane_room(block.row, block.roles.degeneration[q1[0].device.name])
    for index, foot in enumerate(q1):
        q1_unit(block, index, foot)


def row_frame(block):
    q1 = block.roles.q1
    sample = q1[0]
    q_box = sample.box
    pins = {t: box for t, _, box in pins_of(sample.record, 0)}
    base_pin = pins["b"]
    dy = snap(block.strap_top - PAD - (base_pin.y0 - PAD))
    re_foot = block.roles.degeneration[sample.device.name]
    re_box = Box.of(re_foot.record["bbox"]).rotated(1)
    re_dx = snap(q_box.x0 - RE_GAP - re_box.x1)
    left_reach = snap(q_box.x0 - RE_GAP - re_box.width - 0.75)
    pitch = snap(q_box.x1 - left_reach + UNIT_GAP)
    base_column = Box(1.0, snap(block.cap_top + 1.0), snap(1.0 + COLUMN), block.strap_top)
    vss_x0 = snap(base_column.x1 + UNIT_GAP)
    start = snap(vss_x0 + COLUMN + UNIT_GAP - left_reach)
    row_bottom = snap(dy + q_box.y0)
    row_top = snap(row_bottom + re_box.height)
    plane_y0 = snap(block.strap_top + PLANE_CLEAR)
    tm1_y0 = snap(block.strap_top + HALO)
    row_x1 = snap(start + (len(q1) - 1) * pitch + q_box.x1)
    return Row(start, pitch, dy, re_dx, re_box, row_bottom, row_top, row_x1, plane_y0, tm1_y0, vss_x0, base_column)


def check_plane_room(row, re_foot):
    # The TopMetal1 ground plane runs from HALO above the base strap to the row top, which
    # moves with the RE width. It joins the RE grounds, so it must stay whole.
    room = snap(row.top - row.tm1_y0)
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


def q1_unit(block, index, foot):
    row = block.row
    ox = snap(row.start + index * row.pitch)
    block.placed(foot, ox, row.dy)
    resistor = block.roles.degeneration[foot.device.name]
    resistor.turns = 1
    block.placed(resistor, ox + row.re_dx, row.bottom - row.re_box.y0)
    b, c, e = (block.pin(foot, t) for t in "bce")
    near_terminal = next(t for t in ("1", "2") if resistor.device.nets[t] == foot.device.nets["e"])
    far_terminal = "2" if near_terminal == "1" else "1"
    resistor.turns = 1 if near_terminal == "1" else 3
    resistor.pins = [End(resistor.device.name, t, layer, box) for t, layer, box in pins_of(resistor.record, resistor.turns)]
    block.placed(resistor, ox + row.re_dx, row.bottom - row.re_box.y0)
    near_box, far_box = block.pin(resistor, near_terminal), block.pin(resistor, far_terminal)

    # Base down to the strap
    pad = Box(b.x0, snap(b.y0 - PAD), b.x1, b.y0)
    block.shapes.append(Shape("Metal1", Box(b.x0, pad.y0, b.x1, b.y1), "base"))
    block.shapes += stack(pad, "Metal1", "TopMetal1", "base")
    block.end(foot, "b", "Metal1", b)
    row.base_pads.append(pad)

    # Emitter across to its RE
    plate = Box(near_box.x0, near_box.y0, snap(near_box.x1 + 0.6), near_box.y1)
    emitter = foot.device.nets["e"]
    block.shapes += stack(plate, "Metal1", "Metal2", emitter)
    block.shapes.append(Shape("Metal2", Box(plate.x0, e.y0, e.x1, e.y1), emitter))
    block.shapes.append(Shape("Metal2", Box(plate.x0, snap(e.y0 - 1.0), snap(ox - 1.6), snap(e.y1 + 1.0)), emitter))
    block.end(foot, "e", "Metal2", e)
    block.end(resistor, near_terminal, "Metal1", near_box)

    # RE to the ground planes
    bar = Box(snap(far_box.x0 - 0.75), far_box.y0, far_box.x1, far_box.y1)
    ground = resistor.device.nets[far_terminal]
    block.shapes.append(Shape("Metal1", bar, ground))
    block.shapes += stack(Box(bar.x0, row.plane_y0, bar.x1, bar.y1), "Metal1", "Metal4", ground)
    block.shapes += cut_array(Box(bar.x0, row.plane_y0, snap(bar.x0 + 4.0), row.top), "Metal4", "Metal5", ground)
    block.shapes += cut_array(Box(bar.x0, row.tm1_y0, snap(bar.x0 + 4.0), row.top), "Metal5", "TopMetal1", ground)
    block.end(resistor, far_terminal, "Metal1", far_box)

    # Collector up to the mid strap
    row.risers.append(c)
    block.end(foot, "c", "Metal1", c)


def base_strap(block):
    # Base strap from the first plate to the last base pad, and far enough onto the last plate to join it
    caps, plates, base_pads = block.roles.caps, block.plates, block.row.base_pads
    last = plates[caps[-1].device.name]
    strap = Box(plates[caps[0].device.name].x0, block.strap_y0,
                min(last.x1, max(snap(base_pads[-1].x1 + 1.0), snap(last.x0 + 2 * STRAP))), block.strap_top)
    block.shapes.append(Shape("TopMetal1", strap, "base"))
    for foot in caps:
        plate = plates[foot.device.name]
        block.end(foot, "PLUS", "TopMetal1", Box(plate.x0, strap.y0, min(plate.x1, strap.x1), plate.y1))
    block.base_strap = strap

    # Magic ties every Q1 base pin to one point of the base net, which is the RB head
    # unless the net has a label. Label the strap at the middle base pad, so that the
    # head's contact resistance stays on the RB side and out of the input.
    middle = base_pads[len(base_pads) // 2]
    block.labels.append(("base", "TopMetal1", (snap((middle.x0 + middle.x1) / 2), snap((middle.y0 + middle.y1) / 2))))


def ground_planes(block):
    # Ground planes over the row, Metal4 slotted over the mid risers
    row = block.row
    plane = Box(row.vss_x0, row.plane_y0, snap(row.x1 + 0.5), row.top)
    pieces, x = [], plane.x0
    for c in row.risers:
        pieces.append((x, snap(c.x0 - SLOT)))
        x = snap(c.x1 + SLOT)
    block.shapes += [Shape("Metal4", Box(x0, plane.y0, x1, plane.y1), "VSS") for x0, x1 in pieces]

    # Metal5 is slotted as Metal4 is once tall RE rows make it wider than rule Slt.c allows
    # without a slit. Each piece then joins TopMetal1 through the via arrays of its own RE.
    if plane.height > SLIT_FREE_WIDTH:
        block.shapes += [Shape("Metal5", Box(x0, plane.y0, x1, plane.y1), "VSS") for x0, x1 in pieces]
    else:
        block.shapes.append(Shape("Metal5", plane, "VSS"))
    block.shapes.append(Shape("TopMetal1", Box(row.vss_x0, row.tm1_y0, plane.x1, row.top), "VSS"))
    row.vss_column = Box(row.vss_x0, row.tm1_y0, snap(row.vss_x0 + COLUMN), row.top)
    block.shapes += stack(row.vss_column, "Metal3", "TopMetal1", "VSS")
    block.labels.append(("VSS", "TopMetal1", (snap((row.vss_x0 + plane.x1) / 2), snap((row.tm1_y0 + row.top) / 2))))


def base_feed(block):
    # Base feed resistor beside the base column, so that the feed joins the strap there
    base_column = block.row.base_column
    block.shapes += stack(base_column, "Metal3", "TopMetal1", "base")
    for foot in block.roles.feeds:
        base_terminal = next(t for t in ("1", "2") if foot.device.nets[t] == "base")
        other = "2" if base_terminal == "1" else "1"
        foot.turns = 1 if base_terminal == "1" else 3
        foot.pins = [End(foot.device.name, t, layer, box) for t, layer, box in pins_of(foot.record, foot.turns)]
        box = Box.of(foot.record["bbox"]).rotated(foot.turns)
        middle = (base_column.y0 + base_column.y1) / 2
        block.placed(foot, base_column.x0 - UNIT_GAP - box.x1, middle - (box.y0 + box.y1) / 2)
        near, far = block.pin(foot, base_terminal), block.pin(foot, other)
        block.shapes.append(Shape("Metal1", Box(near.x0, near.y0, base_column.x1, near.y1), "base"))
        block.shapes += stack(base_column, "Metal1", "Metal3", "base")
        pad = Box(snap(far.x0 - PAD), snap(middle - PAD / 2), far.x0, snap(middle + PAD / 2))
        feed = foot.device.nets[other]
        block.shapes += [Shape("Metal1", Box(pad.x0, far.y0, far.x1, far.y1), feed)] + stack(pad, "Metal1", "Metal3", feed)
        block.end(foot, base_terminal, "Metal1", near)
        block.end(foot, other, "Metal1", far)
        block.leaving.append((foot.device.nets[other], pad.x0, pad.x1, pad.y0))
