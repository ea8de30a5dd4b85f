"""Writer: the gdstk wiring, the KLayout assembly pass and the command line."""

import argparse
import json
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

from .. import design
from .floorplan import plan
from .geometry import LABEL_DATATYPE, LAYERS, LayoutError
from .variants import run_klayout


def wiring(layout_plan):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("lna")
    for shape in layout_plan.all_shapes():
        layer, datatype = LAYERS[shape.layer]
        box = shape.box
        cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer, datatype=datatype))
    for text, layer, point in layout_plan.labels:
        cell.add(gdstk.Label(text, point, layer=LAYERS[layer][0], texttype=LABEL_DATATYPE))
    return library


def write(layout_plan, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=output.parent, prefix=".lna.") as scratch:
        scratch = Path(scratch)
        wiring(layout_plan).write_gds(scratch / "wiring.gds")
        (scratch / "placements.json").write_text(json.dumps(layout_plan.placements(), indent=1))
        run_klayout("assemble.py", wiring=scratch / "wiring.gds", placements=scratch / "placements.json",
                    output=scratch / "lna.gds")
        shutil.move(scratch / "lna.gds", output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.layout")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--pins", default="build/pins", help="cache of the PCell pin shapes")
    args = parser.parse_args(argv)
    try:
        layout_plan = plan(design.load(args.design), args.pins)
        write(layout_plan, args.output)
    except (design.DesignError, LayoutError) as error:
        print(f"lagtune.layout: {error}", file=sys.stderr)
        return 2
    width, height = layout_plan.size()
    print(f"lagtune.layout: {args.output}, {width:.1f} x {height:.1f} um")
    return 0
