# Pin shapes of SG13_dev PCell variants, run by klayout -zz
import json

import pya

WANTED = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
          "GatPoly": (5, 0), "Activ": (1, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            box = shape.dbbox().transformed(shapes.dtrans())
            found.append([box.left, box.bottom, box.right, box.top])
        shapes.next()
    return found


def labels(layout, cell):
    index = layout.find_layer(63, 0)
    found = {}
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.dtrans() * shape.text_dpos
            found[shape.text_string] = (point.x, point.y)
        shapes.next()
    return found


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def terminals(kind, layers, texts):
    pins = []

    def add(terminal, layer, box):
        pins.append({"terminal": terminal, "layer": list(WANTED[layer]), "box": box})

    if kind == "npn13G2":
        strips = sorted(layers["Metal1"], key=lambda box: box[1])
        collector, base = strips[-1], strips[0]
        for name, box in (("C", collector), ("B", base)):
            if name in texts and not inside(texts[name], box):
                raise RuntimeError(f"npn13G2: label {name} is not on the strip taken for it")
        add("c", "Metal1", collector)
        add("b", "Metal1", base)
        add("e", "Metal2", max(layers["Metal2"], key=lambda box: (box[2] - box[0]) * (box[3] - box[1])))
    elif kind in ("rppd", "rsil", "rhigh"):
        ends = sorted(layers["Metal1"], key=lambda box: box[1])
        add("1", "Metal1", ends[0])
        add("2", "Metal1", ends[-1])
    elif kind == "cmim":
        add("PLUS", "TopMetal1", layers["TopMetal1"][0])
        add("MINUS", "Metal5", layers["Metal5"][0])
    else:
        # Source and drain strips alternate; LVS swaps them freely
        for index, box in enumerate(sorted(layers["Metal1"], key=lambda box: box[0])):
            add("s" if index % 2 == 0 else "d", "Metal1", box)
        for box in sorted(layers["GatPoly"], key=lambda box: box[0]):
            add("g", "GatPoly", box)
    return pins


def main():
    request = json.loads(open(requests).read())
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("library SG13_dev is not loaded; is KLAYOUT_PATH the kit's klayout folder?")
    for variant in request:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(variant["pcell"], "SG13_dev", variant["params"])
        if cell is None:
            raise RuntimeError(f"no PCell {variant['pcell']} in SG13_dev")
        layers = {name: boxes(layout, cell, layer) for name, layer in WANTED.items()}
        box = cell.dbbox()
        record = {
            "pcell": variant["pcell"],
            "params": variant["params"],
            "stamp": variant["stamp"],
            "bbox": [box.left, box.bottom, box.right, box.top],
            "pins": terminals(variant["pcell"].replace("nmosHV", "mos").replace("pmosHV", "mos"),
                              layers, labels(layout, cell)),
            "layers": {name: shapes for name, shapes in layers.items()
                       if name in ("Activ", "NWell", "ThickGateOx")},
        }
        with open(variant["path"], "w") as handle:
            json.dump(record, handle, indent=1)


main()
