"""Output stage of the RF block: RF, the mid strap, Q2, RL, the sense taps, the out strap and RSTAB."""

from .core import COLUMN, DROP, HALO, LANDING, PAD, STRAP, UNIT_GAP
from .footprints import ACCESS_GAP, pins_of
from .geometry import Box, LayoutError, Shape, snap
from .routing import stack


def feedback_resistor(block):
    roles = block.roles
    cf = block.bottoms[roles.feedback[0].device.name]
    block.out_net = roles.outputs[0].device.nets["PLUS"]
    rf_x = snap(max(block.row.x1 + 4.0, block.base_strap.x1 + 4.0, cf.x0 + 1.0) + LANDING / 2)
    if rf_x + LANDING / 2 > cf.x1 - 1.0:
        raise LayoutError("no room for RF over the CF bottom plate right of the Q1 row")
    fb_pad = Box(snap(rf_x - LANDING / 2), snap(cf.y1 + 0.3), snap(rf_x + LANDING / 2), snap(cf.y1 + 0.3 + LANDING))
    fb_net = roles.feedback[0].device.nets["MINUS"]
    block.shapes += stack(fb_pad, "Metal1", "Metal5", fb_net)
    block.shapes.append(Shape("Metal5", Box(fb_pad.x0, snap(cf.y1 - 0.6), fb_pad.x1, fb_pad.y0), fb_net))
    block.end(roles.feedback[0], "MINUS", "Metal5", Box(fb_pad.x0, snap(cf.y1 - 0.6), fb_pad.x1, cf.y1))
    rf = roles.feedback_resistor
    fb_terminal = next(t for t in ("1", "2") if rf.device.nets[t] == "fb")
    out_terminal = "2" if fb_terminal == "1" else "1"
    block.put(rf, 2 if fb_terminal == "2" else 0, fb_terminal, rf_x, snap(fb_pad.y1 - 0.3))
    pin = block.pin(rf, fb_terminal)
    block.shapes.append(Shape("Metal1", Box(pin.x0, fb_pad.y1 - 0.3, pin.x1, pin.y1), fb_net))
    block.end(rf, fb_terminal, "Metal1", pin)

    block.out_y0 = snap(max(block.strap_top + HALO, block.pin(rf, out_terminal).y1 + 0.5))
    block.out_pad = Box(fb_pad.x0, block.out_y0, fb_pad.x1, snap(block.out_y0 + LANDING))
    block.landing(rf, out_terminal, block.out_pad, "TopMetal1")


def mid_strap(block):
    # Mid strap above the row. Its run to the Q2 emitter column crosses the RF out landing,
    # which stays put when the RE row gets shorter, so the strap is lifted clear of it.
    risers, mid_net = block.row.risers, block.roles.mid_net
    mid_y0 = snap(max(block.row.top + 1.0, block.out_pad.y1 + 1.0))
    mid = Box(snap(risers[0].x0), mid_y0, snap(risers[-1].x1), snap(mid_y0 + 4.0))
    block.shapes += stack(mid, "Metal2", "Metal3", mid_net)
    for c in risers:
        block.shapes.append(Shape("Metal1", Box(c.x0, c.y0, c.x1, snap(c.y1 + PAD)), mid_net))
        block.shapes += stack(Box(c.x0, c.y1, c.x1, snap(c.y1 + PAD)), "Metal1", "Metal2", mid_net)
        block.shapes += stack(Box(c.x0, c.y1, c.x1, mid.y0), "Metal2", "Metal3", mid_net)
    block.mid = mid


def cascode(block):
    # Q2 on the out strap, its emitter across to a mid column
    out_y0, out_net = block.out_y0, block.out_net
    column = Box(snap(block.out_pad.x1 + 1.0), 0.0, snap(block.out_pad.x1 + 1.0 + COLUMN), 0.0)
    x = snap(column.x1 + 1.0)
    emitters = []
    for foot in block.roles.cascodes:
        box = Box.of(foot.record["bbox"]).rotated(2)
        collector = next(b for t, _, b in pins_of(foot.record, 2) if t == "c")
        block.put(foot, 2, "c", x - box.x0 + (collector.x0 + collector.x1) / 2, snap(out_y0 + PAD))
        c, b, e = (block.pin(foot, t) for t in "cbe")
        pad = Box(c.x0, out_y0, c.x1, c.y0)
        block.shapes += [Shape("Metal1", Box(c.x0, pad.y0, c.x1, c.y1), out_net)] + stack(pad, "Metal1", "TopMetal1", out_net)
        block.end(foot, "c", "Metal1", c)
        block.end(foot, "e", "Metal2", e)
        emitters.append(e)
        base_pad = Box(snap(b.x1 - COLUMN), snap(b.y1 + ACCESS_GAP), b.x1, snap(b.y1 + ACCESS_GAP + PAD))
        cascode_base = foot.device.nets["b"]
        block.shapes += ([Shape("Metal1", Box(base_pad.x0, b.y0, base_pad.x1, base_pad.y1), cascode_base)] +
                         stack(base_pad, "Metal1", "Metal3", cascode_base))
        block.end(foot, "b", "Metal1", Box(base_pad.x0, b.y0, base_pad.x1, b.y1))
        block.leaving.append((foot.device.nets["b"], base_pad.x0, base_pad.x1, base_pad.y0))
        x = snap(x + box.width + UNIT_GAP)
    block.mid_column, block.cascode_emitters, block.cascode_x1 = column, emitters, x


def mid_column(block):
    # Q2 emitters to the mid column, and the column onto the mid strap
    emitters, column, mid, mid_net = block.cascode_emitters, block.mid_column, block.mid, block.roles.mid_net
    e = emitters[0]
    block.shapes.append(Shape("Metal2", Box(column.x0, e.y0, max(f.x1 for f in emitters), e.y1), mid_net))
    column = Box(column.x0, e.y0, column.x1, mid.y1)
    block.shapes += stack(column, "Metal2", "Metal3", mid_net)
    block.shapes += [Shape(layer, Box(mid.x1, mid.y0, column.x1, mid.y1), mid_net) for layer in ("Metal2", "Metal3")]


def load(block):
    # RL from the out strap up to VCC
    load, out_y0, out_net = block.roles.load, block.out_y0, block.out_net
    x = max(block.cascode_x1, snap(block.cascode_sides[1].x1 + UNIT_GAP))
    load_x = snap(x + LANDING / 2)
    load_out = next(t for t in ("1", "2") if load.device.nets[t] == out_net)
    load_far = "2" if load_out == "1" else "1"
    block.put(load, 2 if load_out == "2" else 0, load_out, load_x, snap(out_y0 + LANDING + 0.5))
    load_pad = Box(snap(load_x - LANDING / 2), out_y0, snap(load_x + LANDING / 2), snap(out_y0 + LANDING))
    block.landing(load, load_out, load_pad, "TopMetal1")
    far = block.pin(load, load_far)
    supply_pad = Box(snap(load_x - COLUMN / 2), snap(far.y1 + 0.5), snap(load_x + COLUMN / 2), snap(far.y1 + 0.5 + PAD))
    block.landing(load, load_far, supply_pad, "Metal3")
    block.leaving.append((load.device.nets[load_far], supply_pad.x0, supply_pad.x1, supply_pad.y0))
    block.out_x1 = load_pad.x1


def sense_taps(block):
    # Sense taps right of RL, lying along the out strap, each leaving on Metal3 from its far end
    out_y0, out_net = block.out_y0, block.out_net
    strap_x1 = block.out_x1
    for foot in block.roles.taps:
        near_terminal = next(t for t in ("1", "2") if foot.device.nets[t] == out_net)
        far_terminal = "2" if near_terminal == "1" else "1"
        tap_x = snap(strap_x1 + UNIT_GAP + LANDING / 2)
        block.put(foot, 3 if near_terminal == "1" else 1, near_terminal, tap_x, snap(out_y0 + LANDING + 0.5))
        near = block.pin(foot, near_terminal)
        tap_x = snap((near.x0 + near.x1) / 2)
        tap_pad = Box(snap(tap_x - LANDING / 2), out_y0, snap(tap_x + LANDING / 2), snap(out_y0 + LANDING))
        block.landing(foot, near_terminal, tap_pad, "TopMetal1")
        far = block.pin(foot, far_terminal)
        pad = Box(far.x1, far.y0, snap(far.x1 + PAD), snap(far.y0 + PAD))
        far_net = foot.device.nets[far_terminal]
        block.shapes += [Shape("Metal1", Box(far.x0, far.y0, pad.x1, far.y1), far_net)] + stack(pad, "Metal1", "Metal3", far_net)
        block.end(foot, far_terminal, "Metal1", far)
        block.leaving.append((foot.device.nets[far_terminal], pad.x0, pad.x1, pad.y0))
        strap_x1 = max(tap_pad.x1, pad.x1)
    block.out_x1 = strap_x1


def out_strap(block):
    # Out strap, down onto the COUT top plate
    output, out_y0, out_pad, out_net = block.roles.outputs[0], block.out_y0, block.out_pad, block.out_net
    out_plate = block.pin(output, "PLUS")
    drop = Box(out_plate.x0, snap(out_plate.y1 - STRAP), snap(min(out_plate.x1, out_plate.x0 + DROP)), out_y0)
    strap_out = Box(out_pad.x0, out_y0, max(block.out_x1, drop.x1), out_pad.y1)
    block.shapes += [Shape("TopMetal1", strap_out, out_net), Shape("TopMetal1", drop, out_net)]
    block.end(output, "PLUS", "TopMetal1", Box(drop.x0, drop.y0, drop.x1, out_plate.y1))


def stabiliser(block):
    # RSTAB from the COUT bottom plate, where RFOUT is labelled, up to VSS
    output, stabiliser = block.roles.outputs[0], block.roles.stabiliser
    cout = block.bottoms[output.device.name]
    stab_x = snap(max(block.out_x1 + 1.0 + LANDING / 2, cout.x0 + 1.0 + LANDING / 2))
    rfout_pad = Box(snap(stab_x - LANDING / 2), snap(cout.y1 + 0.3), snap(stab_x + LANDING / 2), snap(cout.y1 + 0.3 + LANDING))
    rfout = output.device.nets["MINUS"]
    block.shapes += stack(rfout_pad, "Metal1", "Metal5", rfout)
    block.shapes.append(Shape("Metal5", Box(rfout_pad.x0, snap(cout.y1 - 0.6), rfout_pad.x1, rfout_pad.y0), rfout))
    block.end(output, "MINUS", "Metal5", Box(rfout_pad.x0, snap(cout.y1 - 0.6), rfout_pad.x1, cout.y1))
    stab_near = next(t for t in ("1", "2") if stabiliser.device.nets[t] == rfout)
    stab_far = "2" if stab_near == "1" else "1"
    block.put(stabiliser, 2 if stab_near == "2" else 0, stab_near, stab_x, snap(rfout_pad.y1 - 0.3))
    pin = block.pin(stabiliser, stab_near)
    block.shapes.append(Shape("Metal1", Box(pin.x0, rfout_pad.y1 - 0.3, pin.x1, pin.y1), rfout))
    block.end(stabiliser, stab_near, "Metal1", pin)
    far = block.pin(stabiliser, stab_far)
    ground_pad = Box(snap(stab_x - COLUMN / 2), snap(far.y1 + 0.5), snap(stab_x + COLUMN / 2), snap(far.y1 + 0.5 + PAD))
    block.landing(stabiliser, stab_far, ground_pad, "Metal3")
    block.leaving.append((stabiliser.device.nets[stab_far], ground_pad.x0, ground_pad.x1, ground_pad.y0))
    block.labels.append((rfout, "Metal5", (snap(stab_x), snap((rfout_pad.y0 + rfout_pad.y1) / 2))))
