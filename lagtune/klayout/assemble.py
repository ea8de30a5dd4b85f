# SG13_dev PCells at their places, merged with the gdstk wiring, run by klayout -zz
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.read(wiring)
top = layout.cell("lna")
if top is None:
    raise RuntimeError("the wiring has no cell lna")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("library SG13_dev is not loaded; is KLAYOUT_PATH the kit's klayout folder?")

variants = {}
for place in json.loads(open(placements).read()):
    key = (place["pcell"], json.dumps(place["params"], sort_keys=True))
    if key not in variants:
        variants[key] = layout.create_cell(place["pcell"], "SG13_dev", place["params"])
        if variants[key] is None:
            raise RuntimeError(f"no PCell {place['pcell']} in SG13_dev")
    # DTrans(x, y) with two numbers is a rotation code, so the shift goes in a DVector
    trans = pya.DTrans(place["turns"], False, pya.DVector(place["x"], place["y"]))
    top.insert(pya.DCellInstArray(variants[key].cell_index(), trans))

options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
layout.write(output, options)
