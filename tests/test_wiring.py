import pytest

from conftest import DESIGN
from lagtune import design, layout, wiring
from lagtune.layout import Box, Shape
from lagtune.wiring import Cuts, Strap, WiringError


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    pins = tmp_path_factory.mktemp("pins")
    return wiring.Wiring(layout.plan(design.load(DESIGN), pins))


# Straps and via arrays against figures worked out in the comments

def test_strap_of_five_squares():
    strap = Strap("Metal2", length=10.0, width=2.0)
    assert strap.squares == pytest.approx(5.0)

    # 5 squares at 0.088 ohm, and at 125 C raised by 3500 ppm/K over 98.15 K
    assert wiring.ohm(strap) == pytest.approx(0.44, rel=1e-9)
    assert wiring.ohm(strap, 125.0) == pytest.approx(0.44 * 1.343525, rel=1e-9)

    # Metal2 and Metal3 side by side halve it, and two carriers double it
    assert wiring.ohm(Strap(("Metal2", "Metal3"), 10.0, 2.0)) == pytest.approx(0.22, rel=1e-9)
    assert wiring.ohm(Strap("TopMetal1", 50.0, 5.0, carriers=2)) == pytest.approx(0.36, rel=1e-9)


def test_via_array_of_a_drawn_pad():
    # A 3.8 by 2 um pad stacked from Metal1 to TopMetal1, as under each Q1 base. Via1 to
    # Via4 fit (3.8 - 0.1 + 0.29) / 0.48 = 8 columns and (2 - 0.1 + 0.29) / 0.48 = 4 rows,
    # TopVia1 fits (3.8 - 0.84 + 0.42) / 0.84 = 4 columns and (2 - 0.84 + 0.42) / 0.84 = 1 row.
    pad = Box(0.0, 0.0, 3.8, 2.0)
    pin = Box(0.0, 2.0, 3.8, 2.24)
    shapes = [Shape("Metal1", pin), Shape("Metal1", Box(0.0, 0.0, 3.8, 2.24))]
    shapes += layout.stack(pad, "Metal1", "TopMetal1", "base")
    path, _ = wiring.stacked(wiring.Drawing(shapes), pin, "TopMetal1", "test pad")

    cuts = [(element.layer, element.count) for element in path if isinstance(element, Cuts)]
    assert cuts == [("Via1", 32), ("Via2", 32), ("Via3", 32), ("Via4", 32), ("TopVia1", 4)]
    assert wiring.ohm(Cuts("Via1", 32)) == pytest.approx(0.28125, rel=1e-9)
    assert wiring.ohm(Cuts("TopVia1", 4)) == pytest.approx(0.55, rel=1e-9)

    # Four arrays of 9/32 ohm, one of 2.2/4 ohm, and Metal1 from the pin's middle to the
    # middle of the Via1 array, 1.12 um at 3.8 um wide
    assert wiring.total(path) == pytest.approx(4 * 9 / 32 + 2.2 / 4 + 0.110 * 1.12 / 3.8, rel=1e-6)


def test_shared_strap_counts_once_for_each_instance_it_carries():
    pieces = wiring.ladder(0.0, [1.0, 2.0, 3.0])
    assert pieces[3.0] == [(0.0, 1.0, 3), (1.0, 2.0, 2), (2.0, 3.0, 1)]
    assert pieces[1.0] == [(0.0, 1.0, 3)]


# Clear errors

@pytest.mark.parametrize("element", [Strap("TopMetal2", 1.0, 1.0), Strap(("Metal2", "Metal9"), 1.0, 1.0)])
def test_layer_missing_from_the_sheet_table(element):
    missing = element.layers[-1]
    with pytest.raises(WiringError, match=f"layer '{missing}' has no sheet resistance"):
        wiring.ohm(element)


def test_cut_missing_from_the_table():
    with pytest.raises(WiringError, match="layer 'TopVia2' has no resistance per cut"):
        wiring.ohm(Cuts("TopVia2", 4))


@pytest.mark.layout
@pytest.mark.parametrize("terminal", ["x", "bn", "B"])
def test_unknown_terminal(core, terminal):
    with pytest.raises(WiringError, match=f"unknown terminal '{terminal}'"):
        core.path("xq1_1", terminal)


@pytest.mark.layout
def test_device_outside_the_core(core):
    with pytest.raises(WiringError, match="xqr_1 is neither a Q1 nor the Q2"):
        core.path("xqr_1", "b")


# The committed layout

@pytest.mark.layout
def test_committed_layout(core):
    stack = 4 * 9 / 32 + 2.2 / 4
    for foot in core.q1:
        name = foot.device.name
        assert core.ohm(name, "b") >= stack
        assert core.ohm(name, "c") > 0
        assert core.path(name, "e") == []
    q2 = core.q2[0].device.name
    assert core.path(q2, "e") == []
    assert 0 < core.ohm(q2, "c") < core.ohm(q2, "b")


# Extracted netlists

NETLIST = """* lna, extracted by Magic
.subckt lna RFIN RFOUT VCC VSS
{body}
.ends
"""


def test_missing_netlist(core, tmp_path):
    with pytest.raises(WiringError, match="no extracted netlist"):
        wiring.read_netlist(tmp_path / "cells.spice", core)


@pytest.mark.parametrize("text", ["%%% not a netlist\n\x00\x01",
                                  ".subckt lna RFIN RFOUT VCC VSS\nX1 mid base e VSS npn13g2 nx=2\n",
                                  NETLIST.format(body="X1 mid base VSS npn13g2 nx=2")])
def test_garbled_netlist(core, tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(WiringError, match=str(path)):
        wiring.read_netlist(path, core)


def test_netlist_without_the_q1_instances(core, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.format(body="Xq2_1 out vcas mid VSS npn13g2 nx=10\nR1 mid VSS 1k"))
    with pytest.raises(WiringError, match="xq1_1 is matched by 0 npn13g2 instances"):
        wiring.read_netlist(path, core)


def test_resistor_goes_between_the_pin_and_the_old_node():
    lines = NETLIST.format(body="X5 mid base emitter_ VSS npn13g2 nx=2\nRw1 emitter_ emitter___emitter0xt0 2").splitlines()
    netlist = wiring.Netlist(lines, [wiring.Instance("X5", ["mid", "base", "emitter_", "VSS"], 2, "xq1_1")])
    text = wiring.wire(netlist, {("xq1_1", "b"): 1.5, ("xq1_1", "c"): 12.0, ("xq1_1", "e"): 0.0})
    assert "X5 wire_X5_c wire_X5_b emitter_ VSS npn13g2 nx=2" in text
    assert "Rwire_X5_c wire_X5_c mid 12" in text
    assert "Rwire_X5_b wire_X5_b base 1.5" in text
    assert "wire_X5_e" not in text
