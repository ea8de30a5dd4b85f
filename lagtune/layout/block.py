"""RF block: the core drawn as one piece, which the rows then take as one device."""

from . import input_stage, output_stage, rings
from .core import roles
from .footprints import ACCESS, Access, End, pins_of
from .geometry import Box, Shape, bound, snap
from .routing import stack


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
        return bound([self.member_box(foot) for foot in self.members] + [s.box for s in self.shapes])

    def member_box(self, foot):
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
        self.roles = roles(self.members)
        self.leaving = []

        input_stage.caps(self)
        input_stage.cap_bridges(self)
        input_stage.input_label(self)
        input_stage.q1_row(self)
        input_stage.base_strap(self)
        input_stage.ground_planes(self)
        rings.row_ring(self)

        # Output stage right of the row: RF over the CF bottom plate, then Q2, RL and RSTAB
        # over COUT, out on a TopMetal1 strap above the base strap
        output_stage.feedback_resistor(self)
        output_stage.mid_strap(self)
        output_stage.cascode(self)
        rings.cascode_ring(self)
        output_stage.mid_column(self)
        output_stage.load(self)
        output_stage.sense_taps(self)
        output_stage.out_strap(self)
        output_stage.stabiliser(self)

        input_stage.base_feed(self)
        self._leaving_nets()

    def _leaving_nets(self):
        # Nets that leave the block, on Metal3 up to its top edge
        top = snap(max(s.box.y1 for s in self.shapes) + 1.0)
        base_column, vss_column = self.row.base_column, self.row.vss_column
        # Base stays inside unless a device outside the block needs it
        if "base" in self.outside:
            self.leaving.append(("base", base_column.x0, base_column.x1, base_column.y0))
        for net, x0, x1, y0 in [("VSS", vss_column.x0, vss_column.x1, vss_column.y0)] + self.leaving:
            self.shapes.append(Shape("Metal3", Box(x0, y0, x1, top), net))
            self.accesses.append(Access(net, net, "Metal3", Box(x0, snap(top - ACCESS), x1, top)))
