"""Routing: via stacks, and the channels of tracks and spines that join the rows."""

import math
from dataclasses import dataclass

from .geometry import CONT, CONT_ENCLOSURE, CONT_SPACE, CUTS, METALS, Box, LayoutError, Shape, snap, snap_down
from .placement import DEVICE_GAP, POWER_NETS, RF_NETS

ROW_TO_CHANNEL = 1.5
TRACK_SPACE = 0.6
TRACK_GAP = 1.0
SPINE_SPACE = 1.0


# Vias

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


def cut_array(box, lower, upper, net):
    name, cut, space, below, above = CUTS[(lower, upper)]
    return [Shape(name, c, net) for c in via_array(box, cut, space, max(below, above))]


# Channels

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


def spines(channels, boxes):
    """Nets in more than one channel meet on a spine beside the rows, on their nearer side."""
    where = {}
    for index, channel in enumerate(channels):
        for foot in channel["lower"] + channel["upper"]:
            for access in foot.accesses:
                box = foot.moved(access.box)
                where.setdefault(access.net, []).append((index, (box.x0 + box.x1) / 2))
    left, right = min(b.x0 for b in boxes), max(b.x1 for b in boxes)
    middle = (left + right) / 2
    found = {}
    x_left, x_right = snap(left - 2.0), snap(right + 2.0)
    for net in sorted(where):
        if len({index for index, _ in where[net]}) < 2:
            continue
        width = track_height(net)
        if sum(x for _, x in where[net]) / len(where[net]) < middle:
            found[net] = (snap(x_left - width), x_left)
            x_left = snap(x_left - width - SPINE_SPACE)
        else:
            found[net] = (x_right, snap(x_right + width))
            x_right = snap(x_right + width + SPINE_SPACE)
    return found


def stack_rows(channels, spines):
    y = 0.0
    for channel in channels:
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
            if net in spines:
                s0, s1 = spines[net]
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


def channel_wires(channels, spines):
    """Wires from the rows to their tracks, the tracks themselves and the spines that join them."""
    shapes = []
    for channel in channels:
        tracks = {t.net: t.box for t in channel["tracks"]}
        for foot in channel["lower"]:
            for access in foot.accesses:
                track = tracks[access.net]
                pad = foot.moved(access.box)
                shapes.append(Shape("Metal3", Box(pad.x0, pad.y0, pad.x1, track.y1), access.net))
                shapes += cut_array(Box(pad.x0, track.y0, pad.x1, track.y1), "Metal3", "Metal4", access.net)
        for foot in channel["upper"]:
            for access in foot.accesses:
                shapes += land(access.layer, foot.moved(access.box), tracks[access.net], access.net)
        for track in channel["tracks"]:
            if track.net != "VSS":
                shapes.append(Shape("Metal4", track.box, track.net))
            if track.net in spines:
                x0, x1 = spines[track.net]
                shapes += cut_array(Box(x0, track.box.y0, x1, track.box.y1), "Metal3", "Metal4", track.net)
    for net, (x0, x1) in spines.items():
        boxes = [t.box for c in channels for t in c["tracks"] if t.net == net]
        shapes.append(Shape("Metal3", Box(x0, min(b.y0 for b in boxes), x1, max(b.y1 for b in boxes)), net))
    return shapes


def land(layer, stub, track, net):
    """A wire of an upper row down onto its track, from a Metal5 or a TopMetal1 stub."""
    if layer == "Metal5":
        return ([Shape("Metal5", Box(stub.x0, track.y0, stub.x1, stub.y1), net)] +
                cut_array(Box(stub.x0, track.y0, stub.x1, track.y1), "Metal4", "Metal5", net))
    middle = (track.y0 + track.y1) / 2
    via_row = Box(snap(stub.x0 + 0.42), snap(middle - 0.21), snap(stub.x1 - 0.42), snap(middle + 0.21))
    pad = Box(snap(stub.x0 + 0.3), min(track.y0, snap(via_row.y0 - 0.1)),
              snap(stub.x1 - 0.3), max(track.y1, snap(via_row.y1 + 0.1)))
    shapes = [Shape("TopMetal1", Box(stub.x0, snap(via_row.y0 - 0.42), stub.x1, stub.y1), net), Shape("Metal5", pad, net)]
    shapes += [Shape("TopVia1", cut, net) for cut in via_array(via_row, 0.42, 0.42, 0.0)]
    shapes += cut_array(Box(pad.x0, track.y0, pad.x1, track.y1), "Metal4", "Metal5", net)
    return shapes
