import math

import klayout.db as db
import pytest

from conftest import ROOT
from lagtune import layout as generator
from lagtune import ring

GRID = 0.005
BUILT = ROOT / "build" / "gds" / "lna.gds"
TEXT = (63, 0)


# Small layouts written here: a square ring with contacts on its centre line, and stand-ins for
# the npn13G2 PCell that carry its terminal texts and pins
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")
        self.hbt_cells = {}

    def box(self, name, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*ring.LAYERS[name])
        (cell or self.top).shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        index = self.layout.layer(*ring.LABELS[metal])
        self.top.shapes(index).insert(db.DText(text, x, y))

    def ring(self, x0, y0, x1, y1, width=0.8, pitch=0.36, skip=(), break_at=None):
        """A ring of p+ active with Metal1, contacts every `pitch` along its centre line."""
        for name in ("Activ", "pSD", "Metal1"):
            self.box(name, x0, y0, x1, y0 + width)
            self.box(name, x0, y1 - width, x1, y1)
            self.box(name, x0, y0, x0 + width, y1)
            self.box(name, x1 - width, y0, x1, y1)
        if break_at is not None:
            # A slot of one grid step across the bottom side
            index = self.layout.layer(*ring.LAYERS["Activ"])
            shapes = self.top.shapes(index)
            cut = db.Region(db.DBox(break_at, y0, break_at + GRID, y0 + width).to_itype(self.layout.dbu))
            merged = db.Region(self.top.begin_shapes_rec(index)) - cut
            shapes.clear()
            shapes.insert(merged)
        half = width / 2
        centres = ring_centres(x0 + half, y0 + half, x1 - half, y1 - half, pitch)
        for k, (x, y) in enumerate(centres):
            if k not in skip:
                self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.label("Metal1", "VSS", x0 + half, y0 + half)
        return centres

    def hbt(self, x, y, name="q"):
        """A stand-in npn13G2 of 4 x 3 um at (x, y), its pins named as the PCell names them."""
        cell = self.layout.create_cell(f"npn13G2_{name}")
        self.box("Metal1", 0.5, 2.0, 3.5, 2.4, cell)
        self.box("Metal1", 0.5, 0.6, 3.5, 1.0, cell)
        self.box("Metal2", 0.5, 1.3, 3.5, 1.7, cell)
        self.box("Activ", 0.0, 0.0, 4.0, 0.2, cell)
        texts = cell.shapes(self.layout.layer(*TEXT))
        for text, tx, ty in (("npn13G2", 0.2, 2.8), ("C", 2.0, 2.2), ("B", 2.0, 0.8), ("E", 2.0, 1.5)):
            texts.insert(db.DText(text, tx, ty))
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return db.DBox(x, y, x + 4.0, y + 3.0)

    def rf_pair(self, x, y):
        """Q1 with its base on the net labelled base, and Q2 on its collector."""
        q1 = self.hbt(x, y, "q1")
        q2 = self.hbt(x + 6.0, y, "q2")
        self.box("Metal1", x + 0.5, y + 0.6, x + 3.5, y + 1.0)
        self.label("Metal1", "base", x + 2.0, y + 0.8)
        # Q1's collector up to Metal2 and across to Q2's emitter
        self.box("Via1", x + 1.0, y + 2.1, x + 1.19, y + 2.29)
        self.box("Metal2", x + 0.9, y + 2.0, x + 1.3, y + 2.4)
        self.box("Metal2", x + 0.9, y + 2.0, x + 7.0, y + 2.4)
        self.box("Metal2", x + 6.5, y + 1.3, x + 7.0, y + 2.4)
        return q1, q2

    def write(self, path):
        self.layout.write(str(path))
        return path


def ring_centres(x0, y0, x1, y1, pitch):
    """Points every `pitch` around a rectangle, from its lower left corner, counterclockwise."""
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    points = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        length = math.dist((ax, ay), (bx, by))
        steps = int(round(length / pitch))
        for k in range(steps):
            points.append((round(ax + (bx - ax) * k / steps, 3), round(ay + (by - ay) * k / steps, 3)))
    return points


def closed_case(tmp_path, **options):
    drawing = Drawing()
    drawing.ring(0, 0, 30, 20, **options)
    drawing.rf_pair(8, 8)
    return drawing


def checked(drawing, tmp_path):
    return ring.check(drawing.write(tmp_path / "case.gds"))


# Closure
def test_a_closed_ring_passes(tmp_path):
    report = checked(closed_case(tmp_path), tmp_path)
    assert report.misses == []
    assert report.rings == 1 and report.breaks == 0
    assert report.rf_devices == 2
    assert report.ground_nets == {"VSS"}


def test_a_break_of_one_grid_step_fails(tmp_path):
    report = checked(closed_case(tmp_path, break_at=15.0), tmp_path)
    assert report.rings == 0
    assert report.breaks == 1
    assert "no closed tie ring" in report.misses


# Taps of the bias rows, against pieces of a ring near Q1 and Q2
def tap(drawing, x, y):
    """A lone p+ tie of 1 x 1 um with one contact, its lower left corner at (x, y)."""
    for name in ("Activ", "pSD", "Metal1"):
        drawing.box(name, x, y, x + 1.0, y + 1.0)
    drawing.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)


@pytest.mark.parametrize("clearance, taps, breaks", [(10.1, 1, 0), (9.9, 0, 1)])
def test_a_lone_tie_is_a_tap_only_beyond_the_distance_limit(tmp_path, clearance, taps, breaks):
    drawing = closed_case(tmp_path)
    layout, top = ring.read(drawing.write(tmp_path / "without_tap.gds"))
    highest = max(hbt.box.top for hbt in ring.hbts(layout, top))
    tap(drawing, 9.0, highest + clearance)
    report = checked(drawing, tmp_path)
    assert (report.taps, report.breaks, report.rings) == (taps, breaks, 1)
    assert (report.misses == []) == (breaks == 0)


def test_a_lone_tie_far_from_q1_and_q2_passes(tmp_path):
    drawing = closed_case(tmp_path)
    tap(drawing, 60.0, 5.0)
    report = checked(drawing, tmp_path)
    assert report.misses == [] and report.taps == 1
    assert "taps away from Q1 and Q2: 1" in ring.text(report)


# Contact gaps
def gap_case(tmp_path, gap):
    """One gap of `gap` um between two contacts of the bottom side, the rest at 0.36 um."""
    drawing = Drawing()
    drawing.ring(0, 0, 30, 20, skip=range(0, 10 ** 6))
    half = 0.4
    index = drawing.layout.layer(*ring.LAYERS["Cont"])
    xs = [half + 0.36 * k for k in range(int((15.0 - half) / 0.36) + 1)]
    xs += [round(xs[-1] + gap + 0.36 * k, 3) for k in range(int((29.6 - xs[-1] - gap) / 0.36) + 1)]
    centres = [(x, half) for x in xs]
    centres += [(x, 20 - half) for x in [half + 0.36 * k for k in range(int(29.2 / 0.36) + 1)]]
    centres += [(half, y) for y in [half + 0.36 * k for k in range(1, int(19.2 / 0.36) + 1)]]
    centres += [(30 - half, y) for y in [half + 0.36 * k for k in range(0, int(19.2 / 0.36) + 1)]]
    for x, y in centres:
        drawing.top.shapes(index).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    drawing.rf_pair(8, 8)
    return drawing


def test_a_contact_gap_at_the_limit_passes(tmp_path):
    report = checked(gap_case(tmp_path, ring.MAX_CONTACT_GAP_UM), tmp_path)
    assert report.largest_gap_um == pytest.approx(ring.MAX_CONTACT_GAP_UM, abs=1e-6)
    assert report.misses == []


def test_a_contact_gap_one_grid_step_past_the_limit_fails(tmp_path):
    report = checked(gap_case(tmp_path, ring.MAX_CONTACT_GAP_UM + GRID), tmp_path)
    assert report.largest_gap_um == pytest.approx(ring.MAX_CONTACT_GAP_UM + GRID, abs=1e-6)
    assert any("contact gap" in miss for miss in report.misses)


def test_the_larger_of_two_gaps_is_reported_in_either_order():
    # A 10 um square ring 1 um wide, contacts every 0.36 um on its centre line but for two gaps
    # of 0.8 and 0.9 um on the bottom side, one order and then the other
    square = db.DPolygon(db.DBox(0, 0, 10, 10))
    square.insert_hole(db.DBox(1, 1, 9, 9))
    line = ring_centres(0.5, 0.5, 9.5, 9.5, 0.36)
    rest = [db.DPoint(x, y) for x, y in line if y > 0.5 or x > 6.0]
    for first, second in ((0.8, 0.9), (0.9, 0.8)):
        xs = [0.5, 0.86, 0.86 + first, 1.22 + first, 1.22 + first + second]
        centres = [db.DPoint(x, 0.5) for x in xs] + [db.DPoint(x, 0.5) for x in
                                                       [xs[-1] + 0.36 * k for k in range(1, 20)] if x < 6.0]
        for order in (centres + rest, (centres + rest)[::-1]):
            assert ring.largest_gap(square, order) == pytest.approx(0.9, abs=1e-9)


# Devices inside and near the ring
def test_an_hbt_outside_the_ring_fails(tmp_path):
    drawing = closed_case(tmp_path)
    drawing.hbt(40, 5, "outside")
    report = checked(drawing, tmp_path)
    assert len(report.outside) == 1
    assert any("outside every closed ring" in miss for miss in report.misses)


@pytest.mark.parametrize("extra, passes", [(0.0, True), (GRID, False)])
def test_q1_and_q2_at_the_distance_limit(tmp_path, extra, passes):
    # The bottom side's contacts lie on y = 0.4, every 0.36 um, so a pair of HBTs whose lower
    # edge is at y lies y - 0.4 from the nearest contact. The other sides are farther away.
    drawing = Drawing()
    drawing.ring(0, 0, 60, 40)
    drawing.rf_pair(24.0, 0.4 + ring.MAX_DEVICE_DISTANCE_UM + extra)
    report = checked(drawing, tmp_path)
    assert report.farthest_um == pytest.approx(ring.MAX_DEVICE_DISTANCE_UM + extra, abs=1e-6)
    assert (report.misses == []) == passes


# Inputs that must stop the check
def test_a_layout_with_no_p_plus_active_stops(tmp_path):
    drawing = Drawing()
    drawing.box("Cont", 0, 0, 0.16, 0.16)
    drawing.box("Metal1", 0, 0, 1, 1)
    with pytest.raises(ring.RingError, match="no p\\+ active"):
        checked(drawing, tmp_path)


def test_a_layout_with_no_contact_layer_stops(tmp_path):
    drawing = Drawing()
    for name in ("Activ", "pSD", "Metal1"):
        drawing.box(name, 0, 0, 10, 1)
    with pytest.raises(ring.RingError, match="no contact layer"):
        checked(drawing, tmp_path)


def test_a_missing_layout_stops(tmp_path):
    with pytest.raises(ring.RingError, match="no layout"):
        ring.check(tmp_path / "absent.gds")


def test_a_garbled_layout_stops(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    with pytest.raises(ring.RingError, match="not a readable GDS"):
        ring.check(path)


def test_the_command_exits_non_zero_on_a_miss_and_on_an_error(tmp_path):
    drawing = closed_case(tmp_path, break_at=15.0)
    assert ring.main([str(drawing.write(tmp_path / "broken.gds"))]) == 1
    assert ring.main([str(tmp_path / "absent.gds")]) == 2


# The kit's own PCell and the drawn block
@pytest.mark.layout
def test_a_real_npn13g2_without_a_tie_fails_closure(tmp_path):
    """Review R23: the PCell's own closed p+ ring has no contacts and must not count."""
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make first")
    source = db.Layout()
    source.read(str(BUILT))
    pcell = next(cell for cell in source.each_cell() if cell.name == "npn13G2")
    target = db.Layout()
    target.dbu = source.dbu
    top = target.create_cell("top")
    copy = target.create_cell("npn13G2")
    copy.copy_tree(pcell)
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans()))
    # A contact somewhere, so that the check reaches its closure test
    target.cell(top.cell_index()).shapes(target.layer(6, 0)).insert(db.DBox(40, 40, 40.16, 40.16))
    path = tmp_path / "pcell.gds"
    target.write(str(path))
    report = ring.check(path)
    assert report.rings == 0
    assert "no closed tie ring" in report.misses
    assert report.outside


@pytest.mark.layout
def test_the_drawn_rings_against_the_generators_pitch():
    """The largest gap of the built layout, against one worked from the contact size, spacing
    and enclosure of lagtune.layout and the length of each side of each drawn ring."""
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make first")
    report = ring.check(BUILT)
    assert report.misses == []

    c, s, e, w = generator.CONT, generator.CONT_SPACE, generator.CONT_ENCLOSURE, generator.RING_WIDTH

    def along(a, b):
        # n = floor((L - 2 e + s) / (c + s)) contacts, centred on the side, each edge on the grid
        length = b - a
        n = math.floor((length - 2 * e + s) / (c + s) + 1e-9)
        used = n * c + (n - 1) * s
        first = math.floor((a + e + (length - 2 * e - used) / 2) / GRID + 1e-9) * GRID
        return [first + c / 2 + k * (c + s) for k in range(n)]

    def rectangle_position(x0, y0, x1, y1, x, y):
        # Distance along the rectangle x0..x1, y0..y1 from its lower left corner, counterclockwise,
        # to the point of it nearest (x, y)
        candidates = [
            (abs(y - y0), min(max(x, x0), x1) - x0),
            (abs(x - x1), (x1 - x0) + min(max(y, y0), y1) - y0),
            (abs(y - y1), (x1 - x0) + (y1 - y0) + x1 - min(max(x, x0), x1)),
            (abs(x - x0), 2 * (x1 - x0) + (y1 - y0) + y1 - min(max(y, y0), y1)),
        ]
        return min(candidates)[1]

    layout, top = ring.read(BUILT)
    ties, _ = ring.tie(layout, top)
    worked = []
    for polygon in ties.each():
        if not polygon.holes():
            continue
        box = polygon.bbox().to_dtype(layout.dbu)
        x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
        centres = [(x, y) for x in along(x0, x1) for y in along(y0, y0 + w) + along(y1 - w, y1)]
        centres += [(x, y) for x in along(x0, x0 + w) + along(x1 - w, x1) for y in along(y0 + w, y1 - w)]
        h = w / 2
        found = sorted(rectangle_position(x0 + h, y0 + h, x1 - h, y1 - h, x, y) for x, y in centres)
        perimeter = 2 * ((x1 - x0) + (y1 - y0)) - 4 * w
        worked.append(max([b - a for a, b in zip(found, found[1:])] + [perimeter - found[-1] + found[0]]))
    assert len(worked) == report.rings == 3
    assert report.largest_gap_um == pytest.approx(max(worked), abs=1e-6)
