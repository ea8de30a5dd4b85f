import re
import tomllib
from collections import Counter

import pytest

from conftest import DESIGN, case, committed, kit_root, run_module, write_point
from lagtune import circuit, design, netlist

# The device table of the architecture
KIT_CELLS = {"npn13G2", "rppd", "rsil", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"}


def emitter_resistor_toggled():
    """The committed point with RE taken out, or put in where it has none, and CIN in three pieces."""
    point = committed()
    if "re" in point:
        del point["re"]
    else:
        point["re"] = {"w": 2.0, "l": 0.5}
    point["cin"]["pieces"] = 3
    return point


def element_lines(body):
    return [line for line in body.splitlines()
            if line.strip() and not line.lstrip().startswith(("*", "."))]


def parse(line):
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[-1], positional[1:-1], params


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


@pytest.fixture(params=["committed", "q1_three", "re_toggled"])
def point_file(request, tmp_path):
    if request.param == "committed":
        return DESIGN
    if request.param == "q1_three":
        return write_point(tmp_path / "point" / "lna.toml", case("lna_q1_three.toml"))
    return write_point(tmp_path / "point" / "lna.toml", emitter_resistor_toggled())


@pytest.fixture
def written(point_file, tmp_path):
    output = tmp_path / "out" / "lna.spice"
    result = run_module("lagtune.netlist", point_file, output)
    assert result.returncode == 0, result.stderr
    return tomllib.loads(point_file.read_text()), output.read_text()


def kit_subcircuits():
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    names = set()
    for library in models.glob("*.lib"):
        names |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", library.read_text(errors="replace")))
    return names


def foreign(body, cells=KIT_CELLS):
    return [line for line in element_lines(body) if line[0].lower() != "x" or parse(line)[1] not in cells]


def multiplied(body):
    return [line for line in body.splitlines() if re.search(r"(^|\s)m\s*=", line, re.IGNORECASE)]


def test_only_kit_subcircuits(written):
    _, body = written
    cells = kit_subcircuits()
    assert KIT_CELLS <= cells
    assert foreign(body, cells) == []


def test_only_the_cells_of_the_architecture(written):
    _, body = written
    assert foreign(body) == []


def test_no_multiplier(written):
    _, body = written
    assert multiplied(body) == []


@pytest.mark.parametrize("line", ["rshunt base VSS 50", "cbypass vref VSS 1p", "vbias base VSS 0.8",
                                  "bsource mid VSS i=1m", "xq1_9 mid base VSS VSS myhbt Nx=10",
                                  "Rfb out fb 320", "xrl VCC out VSS rhigh w=1u l=2u"])
def test_checks_refuse_a_planted_element(line):
    body = netlist.text(design.check(committed()))
    planted = body.replace(".ends lna", f"{line}\n.ends lna")
    assert foreign(planted) == foreign(body) + [line]


def test_checks_refuse_a_planted_multiplier():
    body = netlist.text(design.check(committed()))
    planted = body.replace(" npn13G2 ", " npn13G2 m=2 ", 1)
    assert len(multiplied(planted)) == len(multiplied(body)) + 1


def test_one_subcircuit_with_the_ports(written):
    _, body = written
    assert re.findall(r"^\.subckt\s+(.*)$", body, re.MULTILINE) == ["lna RFIN RFOUT VCC VSS"]
    assert re.findall(r"^\.ends\b", body, re.MULTILINE) == [".ends"]


def test_every_device_of_the_point(written):
    point, body = written
    lines = [parse(line) for line in element_lines(body)]
    names = Counter((name, cell) for name, cell, _, _ in lines)
    assert names == Counter((device.name, device.cell) for device in circuit.devices(point))

    # Q1 and Q2 emitters
    for hbt in ("q1", "q2", "qa", "qb"):
        instances = [(name, params) for name, cell, _, params in lines
                     if re.fullmatch(rf"xq{hbt[1:]}_\d+", name)]
        assert len(instances) == point[hbt]["instances"]
        assert {params["Nx"] for _, params in instances} == {str(point[hbt]["nx"])}

    # MIM pieces
    pieces = sum(point[name]["pieces"] for name in design.CAPACITORS)
    assert sum(cell == "cap_cmim" for _, cell, _, _ in lines) == pieces
    for name in design.CAPACITORS:
        drawn = [params for device, _, _, params in lines if re.fullmatch(rf"x{name}_\d+", device)]
        assert len(drawn) == point[name]["pieces"]
        for params in drawn:
            assert microns(params["w"]) == point[name]["w"]
            assert microns(params["l"]) == point[name]["l"]

    # Resistors sized by their own section, one RE per Q1 instance
    sizes = {name: params for name, cell, _, params in lines if cell in circuit.RESISTOR_CELLS}
    for name, params in sizes.items():
        section = point[re.sub(r"_\d+$", "", name[1:])]
        assert (microns(params["w"]), microns(params["l"])) == (section["w"], section["l"]), name
    assert {f"x{name}" for name in design.RESISTORS} <= {re.sub(r"_\d+$", "", name) for name in sizes}
    emitter = [name for name in sizes if name.startswith("xre_")]
    assert len(emitter) == (point["q1"]["instances"] if "re" in point else 0)

    # MOS
    mos = [cell for _, cell, _, _ in lines if cell.startswith("sg13_hv_")]
    assert len(mos) == sum(device.cell.startswith("sg13_hv_") for device in circuit.devices(point))
    assert len(mos) >= 6


def test_pins_follow_the_kit_order(written):
    point, body = written
    lines = {name: (cell, pins) for name, cell, pins, _ in map(parse, element_lines(body))}
    for device in circuit.devices(point):
        cell, pins = lines[device.name]
        assert len(pins) == len(circuit.TERMINALS[cell])
        assert pins == device.pins()
    for k in range(1, point["q1"]["instances"] + 1):
        assert lines[f"xq1_{k}"][1][:2] == ["mid", "base"]


def test_text_matches_the_module(written, point_file):
    _, body = written
    assert body == netlist.text(design.load(point_file))


# Instance counts of the reference, Q1 and the ΔVBE pair
def test_the_written_netlist_has_the_instance_counts_of_its_point(written):
    point, body = written
    netlist.check_counts(point, body)
    assert netlist.instance_counts(body)["qb"] == point["qb"]["instances"]


def test_a_netlist_with_one_pair_instance_is_refused_for_a_point_that_asks_for_more():
    point = committed()
    assert point["qa"]["instances"] > 1
    body = netlist.text(case("lna_qa_one.toml"))
    assert netlist.instance_counts(body)["qa"] == 1
    with pytest.raises(netlist.NetlistError, match=r"\[qa\] asks for"):
        netlist.check_counts(point, body)


def test_a_missing_reference_is_refused():
    point = committed()
    body = "\n".join(line for line in netlist.text(point).splitlines() if not line.startswith("xqr_"))
    with pytest.raises(netlist.NetlistError, match=r"\[qr\] asks for 1 instances and the netlist has 0"):
        netlist.check_counts(point, body)
