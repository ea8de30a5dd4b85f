"""Substrate-tie rings: the ring shape, and the rings around the Q1 row and Q2."""

from .geometry import Box, LayoutError, Shape, bound, snap
from .routing import contacts, stack

RING_WIDTH = 0.8
RING_MARGIN = 3.0
RING_INSET = 0.6
RING_CLEAR = 0.5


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


def row_ring(block):
    # Tie ring around the Q1 row, in the gap above the caps and under the VSS column, which
    # it joins on Metal3
    row = block.row
    ring = Box(snap(row.vss_x0 + RING_INSET), snap(block.cap_top + RING_INSET / 2), snap(row.x1 + 2 * RING_INSET + RING_WIDTH),
               snap(row.top + RING_INSET + RING_WIDTH))
    if ring.y0 + RING_WIDTH + RING_CLEAR > row.bottom:
        raise LayoutError("no room for the tie ring between the input caps and the Q1 row")
    shapes, sides = tie_ring(ring)
    block.shapes += shapes
    block.shapes += stack(Box(sides[0].x0, row.tm1_y0, sides[0].x1, row.top), "Metal1", "Metal3", "VSS")
    block.row_sides = sides


def cascode_ring(block):
    # Tie ring around Q2, joined on Metal2 to the ring of the Q1 row, which reaches VSS
    cascode_box = bound([block.member_box(foot) for foot in block.roles.cascodes])
    shapes, cascode_sides = tie_ring(cascode_box.grown(RING_CLEAR + RING_INSET + RING_WIDTH))
    block.shapes += shapes
    bottom = cascode_sides[2]
    left, right = block.row_sides[1], cascode_sides[0]
    if not (left.y0 <= bottom.y0 and bottom.y1 <= left.y1):
        raise LayoutError("the ring around Q2 has no level in common with the ring of the Q1 row")
    block.shapes.append(Shape("Metal2", Box(left.x0, bottom.y0, right.x1, bottom.y1), "VSS"))
    for end in (Box(left.x0, bottom.y0, left.x1, bottom.y1), Box(right.x0, bottom.y0, right.x1, bottom.y1)):
        block.shapes += stack(end, "Metal1", "Metal2", "VSS")
    block.cascode_sides = cascode_sides
