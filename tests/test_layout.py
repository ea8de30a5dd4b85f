import concurrent.futures
import tomllib

import gdstk
import pytest

from conftest import DESIGN, run_module
from lagtune import circuit, design, layout, resistance


def dump(point):
    lines = [f"{key} = {value!r}".replace("'", '"') for key, value in point.items() if not isinstance(value, dict)]
    for name, section in point.items():
        if isinstance(section, dict):
            lines.append(f"\n[{name}]")
            lines += [f"{key} = {value!r}" for key, value in section.items()]
    return "\n".join(lines) + "\n"


def point(changes=None):
    data = tomllib.loads(DESIGN.read_text())
    for keys, value in (changes or {}).items():
        if len(keys) == 1:
            data[keys[0]] = value
        else:
            data.setdefault(keys[0], {})[keys[1]] = value
    return data


def generate(tmp_path, data):
    source = tmp_path / "lna.toml"
    source.write_text(dump(data))
    output = tmp_path / "gds" / "lna.gds"
    result = run_module("lagtune.layout", source, output, "--pins", tmp_path / "pins")
    return result, output


@pytest.fixture(scope="session")
def pins(tmp_path_factory):
    return tmp_path_factory.mktemp("pins")


# A plan takes 5 to 10 s, so the net tests share each point's plan
@pytest.fixture(scope="session")
def drawn(pins):
    plans = {}

    def draw(changes):
        key = tuple(sorted(changes.items()))
        if key not in plans:
            plans[key] = layout.plan(design.check(point(changes)), pins)
        return plans[key]

    return draw


# Every wire end on a pin (R2)

def reaches(plan):
    pins = {}
    for pin in plan.pins():
        pins.setdefault((pin.device, pin.terminal, pin.layer), []).append(pin.box)
    for end in plan.ends():
        assert end.box.x0 <= end.box.x1 and end.box.y0 <= end.box.y1, \
            f"{end.device}.{end.terminal}: wire end {end.box} on {end.layer} is upside down"
        boxes = pins.get((end.device, end.terminal, end.layer), [])
        assert any(box.contains(end.box) for box in boxes), \
            f"{end.device}.{end.terminal}: wire end {end.box} on {end.layer} lies on no pin of that layer"
    return {(end.device, end.terminal) for end in plan.ends()}


def wired_terminals(device):
    # Substrate terminals are reached through the tie ring, not by a wire
    return {terminal for terminal in circuit.TERMINALS[device.cell]
            if terminal not in ("bn",) and not (device.cell == "sg13_hv_nmos" and terminal == "b")}


@pytest.mark.layout
@pytest.mark.parametrize("changes", [
    {},
    {("q1", "instances"): 3, ("q1", "nx"): 4, ("rf", "w"): 1.0, ("rf", "l"): 6.0,
     ("cin", "pieces"): 3, ("cin", "w"): 30.0, ("cin", "l"): 45.0, ("rl", "w"): 0.6,
     ("pmirror", "ng"): 3, ("pmirror", "l"): 0.4, ("ncascode", "ng"): 4},
], ids=["design_point", "other_sizes"])
def test_every_wire_end_lies_on_a_pin_of_its_layer(drawn, changes):
    plan = drawn(changes)
    reached = reaches(plan)
    for device in plan.devices:
        for terminal in wired_terminals(device):
            assert (device.name, terminal) in reached, f"{device.name}.{terminal} has no wire"


# No two nets meet in the drawn shapes

MARKS = ("pSD", "ThickGateOx")
CUT_METALS = {cut: metals for metals, (cut, *_) in layout.CUTS.items()}


def touching(first, second):
    return (first.x0 <= second.x1 + 1e-6 and second.x0 <= first.x1 + 1e-6
            and first.y0 <= second.y1 + 1e-6 and second.y0 <= first.y1 + 1e-6)


def meetings(shapes, layers):
    found, open_shapes = [], []
    for shape in sorted(shapes, key=lambda shape: shape.box.x0):
        open_shapes = [other for other in open_shapes if other.box.x1 + 1e-6 >= shape.box.x0]
        found += [(other, shape) for other in open_shapes
                  if other.net != shape.net and {other.layer, shape.layer} == layers and touching(other.box, shape.box)]
        open_shapes.append(shape)
    return found


def nets_that_meet(plan):
    nets = {device.name: device.nets for device in plan.devices}
    shapes = [shape for shape in plan.all_shapes() if shape.layer not in MARKS]
    unrecorded = [shape for shape in shapes if shape.net is None]
    assert not unrecorded, f"{len(unrecorded)} drawn shapes have no net, the first {unrecorded[0]}"
    shapes += [layout.Shape(pin.layer, pin.box, nets[pin.device][pin.terminal]) for pin in plan.pins()]

    found = []
    for layer in {shape.layer for shape in shapes}:
        found += meetings([shape for shape in shapes if shape.layer == layer], {layer})
    for cut, metals in CUT_METALS.items():
        for metal in metals:
            found += meetings([shape for shape in shapes if shape.layer in (cut, metal)], {cut, metal})
    return found


# The design point and points of the layout study that the generator once drew wrong. At RE
# 13 um the mid strap's run to the Q2 emitter column fell onto the RF out landing. CF or CIN
# 35 um long left its top plates under the base strap, and a second COUT piece was joined to
# nothing.
DRAWN_POINTS = {
    "design_point": {},
    "re_13": {("re", "w"): 13.0},
    "re_39": {("re", "w"): 39.0},
    "cf_l_35": {("cf", "l"): 35.0},
    "cin_l_35": {("cin", "l"): 35.0},
    "cout_2_pieces": {("cout", "pieces"): 2},
}


@pytest.mark.layout
@pytest.mark.parametrize("name", list(DRAWN_POINTS))
def test_no_shapes_of_two_nets_meet(drawn, name):
    plan = drawn(DRAWN_POINTS[name])
    found = nets_that_meet(plan)
    assert not found, "\n".join(f"{first.net} on {first.layer} {first.box} meets {second.net} on {second.layer} {second.box}"
                                 for first, second in found[:8])


# Each net is one piece in the drawn shapes

# Wells are left out, since a well is reached through its tie and is drawn only around it
WIRES = ("Activ", "GatPoly") + layout.METALS
CUT_LAYERS = dict(CUT_METALS, Cont=("Activ", "GatPoly", "Metal1"))


def overlapping(first, second):
    return (min(first.x1, second.x1) - max(first.x0, second.x0) > 1e-6
            and min(first.y1, second.y1) - max(first.y0, second.y0) > 1e-6)


def joined(first, second):
    if first.layer == second.layer:
        # Abutting shapes merge, shapes that meet at a corner alone do not
        x = min(first.box.x1, second.box.x1) - max(first.box.x0, second.box.x0)
        y = min(first.box.y1, second.box.y1) - max(first.box.y0, second.box.y0)
        return x > -1e-6 and y > -1e-6 and max(x, y) > 1e-6
    if second.layer in CUT_LAYERS.get(first.layer, ()) or first.layer in CUT_LAYERS.get(second.layer, ()):
        return overlapping(first.box, second.box)
    return False


def pieces(members):
    """Groups of (shape, name) that the drawn shapes join, each a list."""
    parent = list(range(len(members)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(members)), key=lambda index: members[index][0].box.x0)
    reaching = []
    for index in order:
        shape = members[index][0]
        reaching = [other for other in reaching if members[other][0].box.x1 + 1e-6 >= shape.box.x0]
        for other in reaching:
            if joined(members[other][0], shape):
                parent[root(index)] = root(other)
        reaching.append(index)

    groups = {}
    for index, member in enumerate(members):
        groups.setdefault(root(index), []).append(member)
    return sorted(groups.values(), key=len, reverse=True)


def split_nets(plan):
    """Nets whose drawn shapes and device pins fall apart, with every piece but the largest."""
    nets = {device.name: device.nets for device in plan.devices}
    members = {}
    for shape in plan.all_shapes():
        if shape.layer in WIRES or shape.layer in CUT_LAYERS:
            members.setdefault(shape.net, []).append((shape, None))
    for pin in plan.pins():
        net = nets[pin.device][pin.terminal]
        members.setdefault(net, []).append((layout.Shape(pin.layer, pin.box, net), f"{pin.device}.{pin.terminal}"))
    return {net: found[1:] for net, found in ((net, pieces(group)) for net, group in members.items()) if len(found) > 1}


def described(piece):
    named = sorted({name for _, name in piece if name})
    if named:
        return ", ".join(named)
    shape = piece[0][0]
    return f"{len(piece)} shapes from {shape.layer} {shape.box}"


@pytest.mark.layout
@pytest.mark.parametrize("name", ["design_point", "cf_l_35", "cin_l_35", "cout_2_pieces"])
def test_each_net_is_one_piece(drawn, name):
    plan = drawn(DRAWN_POINTS[name])
    split = split_nets(plan)
    assert not split, "\n".join(f"{net}: cut off {described(piece)}" for net, rest in split.items() for piece in rest)

    # Each label on a shape of its own net and layer
    shapes = list(plan.all_shapes())
    for text, layer, (x, y) in plan.labels:
        assert any(shape.net == text and shape.layer == layer and shape.box.contains(layout.Box(x, y, x, y))
                   for shape in shapes), f"label {text} at ({x}, {y}) lies on no {layer} shape of its net"


@pytest.mark.layout
@pytest.mark.parametrize("width, message", [
    (12.0, r"RE needs w of at least 12\.31u"),
    (41.0, r"RE needs w of at most 40\.67u"),
], ids=["re_12", "re_41"])
def test_re_outside_the_ground_plane_limits_is_refused(pins, width, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.plan(design.check(point({("re", "w"): width})), pins)


# Sizes under a PCell minimum (R5)

def test_resistor_at_049_is_refused():
    resistor = circuit.Device("xr", "rppd", {"1": "a", "2": "b", "bn": "VSS"}, {"w": "0.49u", "l": "4u"})
    with pytest.raises(layout.LayoutError, match="under the rppd PCell minimum"):
        layout.check_sizes([resistor])


def test_resistor_at_049_writes_nothing(tmp_path):
    result, output = generate(tmp_path, point({("rb", "w"): 0.49}))
    assert result.returncode != 0
    assert "0.49" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("changes, message", [
    ({("cref", "w"): 1.0}, "1.0"),
    ({("cin", "w"): 75.0, ("cin", "l"): 75.0}, "pF"),
    ({("pmirror", "l"): 0.35}, "0.35"),
    ({("ncascode", "l"): 0.4}, "0.4"),
    ({("q1", "nx"): 11}, "11"),
    ({("rptat", "l"): 0.45}, "0.45"),
    ({("kit",): "nokit"}, "nokit"),
], ids=["cmim_narrow", "cmim_over_8pf", "pmos_short", "nmos_short", "npn_nx_11", "rppd_short", "nokit"])
def test_size_under_a_minimum_writes_nothing(tmp_path, changes, message):
    result, output = generate(tmp_path, point(changes))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("cell, params, message", [
    ("cap_cmim", {"w": "1.13u", "l": "10u"}, "cmim PCell minimum"),
    ("sg13_hv_pmos", {"w": "1u", "l": "0.39u", "ng": 1}, "Lmin"),
    ("sg13_hv_nmos", {"w": "0.5u", "l": "1u", "ng": 2}, "Wmin"),
    ("npn13G2", {"Nx": 0, "le": "0.9u", "we": "0.07u"}, "Nx"),
    ("rhigh", {"w": "2u", "l": "0.95u"}, "l = 0.95u is under the rhigh PCell minimum of 0.96u"),
    ("rhigh", {"w": "0.49u", "l": "20u"}, "w = 0.49u is under the rhigh PCell minimum of 0.5u"),
])
def test_layout_checks_each_device(cell, params, message):
    nets = {terminal: "n" for terminal in circuit.TERMINALS[cell]}
    with pytest.raises(layout.LayoutError, match=message):
        layout.check_sizes([circuit.Device("x1", cell, nets, params)])


# The written cell

@pytest.mark.layout
def test_gds_has_top_cell_and_labels_on_ports_and_nets(tmp_path):
    result, output = generate(tmp_path, point())
    assert result.returncode == 0, result.stderr
    library = gdstk.read_gds(output)
    top = [cell for cell in library.top_level()]
    assert [cell.name for cell in top] == ["lna"]
    labels = {label.text: (label.layer, label.texttype) for label in top[0].labels}
    nets = {net for device in circuit.devices(design.load(DESIGN)) for net in device.nets.values()}
    assert set(circuit.PORTS) <= set(labels) <= nets
    assert all(texttype == layout.LABEL_DATATYPE for _, texttype in labels.values())
    assert len(top[0].references) == len(circuit.devices(design.load(DESIGN)))


# Effective resistance over the extracted wires

def test_effective_resistance_of_parallel_paths():
    network = resistance.Network([("a", "b", 2.0), ("b", "c", 2.0), ("a", "c", 4.0), ("c", "d", 1.0)])
    assert network.between(["a"], ["c"]) == pytest.approx(2.0)
    assert network.between(["a"], ["d"]) == pytest.approx(3.0)
    assert network.between(["a", "b"], ["c"]) == pytest.approx(4.0 / 3.0)
    assert network.between(["a"], ["x"]) == float("inf")


# KLayout runs side by side, as in the fault builds

@pytest.mark.layout
def test_pin_passes_side_by_side(tmp_path):
    # Before each run had its own TMPDIR, at least one of four such passes failed in five of six trials
    # on the kit's preprocessed module files.
    devices = circuit.devices(design.check(point()))
    folders = [tmp_path / f"pins{number}" for number in range(4)]
    with concurrent.futures.ThreadPoolExecutor(len(folders)) as pool:
        records = list(pool.map(lambda folder: layout.read_pins(devices, folder), folders))
    assert all(len(found) == len(records[0]) > 0 for found in records)
