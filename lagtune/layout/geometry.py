"""Grid, layers and boxes that every step of the layout draws with."""

import math
from dataclasses import dataclass

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# Cut, spacing in arrays, enclosure by the metal below and above
CUTS = {
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.1, 0.42),
}
CONT, CONT_SPACE, CONT_ENCLOSURE = 0.16, 0.20, 0.07


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def um(text):
    text = str(text).strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# Boxes

@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @staticmethod
    def of(values):
        return Box(*(snap(v) for v in values))

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def grown(self, d):
        return Box(snap(self.x0 - d), snap(self.y0 - d), snap(self.x1 + d), snap(self.y1 + d))

    def rotated(self, turns):
        box = self
        for _ in range(turns % 4):
            box = Box(-box.y1, box.x0, -box.y0, box.x1)
        return box

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other, tolerance=1e-6):
        return (self.x0 - tolerance <= other.x0 and self.y0 - tolerance <= other.y0
                and other.x1 <= self.x1 + tolerance and other.y1 <= self.y1 + tolerance)


def bound(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


@dataclass
class Shape:
    layer: str
    box: Box
    net: str | None = None

