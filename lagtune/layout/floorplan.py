"""Floor plan: the RF block and the bias rows, wired through channels inside one tie ring."""

from .. import circuit
from .block import Block
from .core import block_devices
from .footprints import End, bare, footprint
from .geometry import Box, LayoutError, Shape, bound, snap
from .placement import rows, run_width, sequences
from .rings import RING_MARGIN, RING_WIDTH, tie_ring
from .routing import channel_wires, spines, stack, stack_rows
from .variants import PCELLS, check_sizes, pcell_params, read_pins, variant_key

PORTS = circuit.PORTS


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
        self.channels = rows(self.sequences, width)
        self.block.settle()
        self.spines = spines(self.channels, list(self.moved_boxes()))
        stack_rows(self.channels, self.spines)
        self.block.settle()
        self.shapes += [Shape(shape.layer, self.block.moved(shape.box), shape.net) for shape in self.block.shapes]
        self.shapes += channel_wires(self.channels, self.spines)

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


def plan(point, pins_dir="build/pins"):
    devices = circuit.devices(point)
    check_sizes(devices)
    return Plan(devices, read_pins(devices, pins_dir))
