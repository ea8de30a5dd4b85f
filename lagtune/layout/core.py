"""RF core: the devices that it holds, the part that each plays and its spacings."""

from dataclasses import dataclass

from .geometry import LayoutError
from .variants import RESISTOR_MIN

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

TOPMETAL1_MIN_WIDTH = 1.64
SLIT_FREE_WIDTH = 30.0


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


@dataclass
class Roles:
    """The block's members by the part that each plays, RE by the name of its Q1."""
    inputs: list
    feedback: list
    q1: list
    degeneration: dict
    feedback_resistor: object
    feeds: list
    cascodes: list
    outputs: list
    load: object
    taps: list
    stabiliser: object
    mid_net: str

    @property
    def caps(self):
        return self.inputs + self.feedback


def roles(feet):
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
    return Roles(inputs, feedback, q1, degeneration, feedback_resistor, feeds, cascodes, outputs, load, taps,
                 stabiliser, mid_net)
