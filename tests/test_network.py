import pytest

from conftest import CASES, run_module
from lagtune import network

NETWORK = CASES / "network"


def summary_of(name, net="VSS"):
    return network.summarise(network.read(NETWORK / name), net)


# Hand network

def test_each_node_of_the_hand_network_has_its_hand_resistance():
    resistance = summary_of("hand.spice").resistance
    # 10 ohm against 10 + 30 ohm, and 10 + 10 ohm against 30 ohm
    assert resistance["VSS__middle"] == pytest.approx(8.0, rel=1e-9)
    assert resistance["VSS__far"] == pytest.approx(12.0, rel=1e-9)
    assert resistance["VSS"] == 0.0


def test_the_hand_network_is_counted_and_spread():
    summary = summary_of("hand.spice")
    assert (summary.resistors, summary.nodes, summary.above_kilohm, summary.above_megohm) == (3, 3, 0, 0)
    median, percentile, largest, node = summary.spread()
    assert median == pytest.approx(10.0, rel=1e-9)
    assert percentile == pytest.approx(11.6, rel=1e-9)
    assert (largest, node) == (pytest.approx(12.0, rel=1e-9), "VSS__far")


def test_the_command_prints_the_hand_figures_and_the_pin_on_the_largest():
    result = run_module("lagtune.network", NETWORK / "hand.spice", "VSS")
    assert result.returncode == 0, result.stderr
    assert "resistors 3\n" in result.stdout
    assert "nodes 3\n" in result.stdout
    assert "median 10 ohm" in result.stdout
    assert "largest 12 ohm at VSS__far: X0.2 (rppd_like)" in result.stdout


def test_another_net_of_the_hand_file_is_counted_alone():
    summary = summary_of("hand.spice", "A")
    assert (summary.resistors, summary.nodes) == (1, 2)
    assert summary.resistance["A__x"] == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("name", ["largest_first.spice", "largest_last.spice"])
def test_the_largest_is_found_in_either_order(name):
    median, percentile, largest, node = summary_of(name).spread()
    assert (largest, node) == (pytest.approx(40.0, rel=1e-9), "VSS__large")
    assert median == pytest.approx(25.0, rel=1e-9)


def test_values_are_counted_against_1_kohm_and_1_mohm_with_their_suffixes():
    summary = summary_of("kilohm.spice")
    assert (summary.resistors, summary.nodes, summary.above_kilohm, summary.above_megohm) == (4, 3, 3, 2)


def test_a_net_with_no_resistors_prints_zero_and_passes():
    result = run_module("lagtune.network", NETWORK / "no_resistors.spice", "VSS")
    assert result.returncode == 0, result.stderr
    assert "resistors 0\n" in result.stdout
    assert "nodes 0\n" in result.stdout
    assert "no node besides the port" in result.stdout


# Refusals

@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such file"),
    ("empty.spice", "empty netlist"),
    ("few_fields.spice", "too few fields"),
    ("bad_value.spice", "is no number: ten"),
    ("cut_off.spice", "no resistor path joins VSS__far, VSS__island to the port VSS"),
    ("stray_pin.spice", "no resistor joins VSS__alone to the port VSS"),
])
def test_a_bad_input_fails_with_its_reason(name, message):
    result = run_module("lagtune.network", NETWORK / name, "VSS")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_the_spread_over_pinned_nodes_leaves_out_a_node_without_pins():
    result = run_module("lagtune.network", NETWORK / "hand.spice", "VSS", "--pins")
    assert result.returncode == 0, result.stderr
    # VSS__middle holds no pin, so VSS__far at 12 ohm stands alone
    assert "over nodes with a device pin, median 12 ohm" in result.stdout
    assert "over nodes with a device pin, largest 12 ohm at VSS__far" in result.stdout
