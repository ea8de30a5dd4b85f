# Moving the tie of an HBT terminal in an extracted netlist (issue 31, R30)
import shutil

import pytest

from conftest import CASES, ROOT, committed, merged, run_module, write_point
from lagtune import tie

TIE = CASES / "tie"
ROUTE = TIE / "route"
RL = ("rppd", 1e-6, 10e-6)
RSENSE = ("rppd", 1e-6, 200e-6)


def netlist(name):
    return tie.read(ROUTE / "cells.spice" if name == "route" else TIE / name)


def move(name, target=RL):
    return tie.plan(netlist(name), "Xq2_1", "c", *target)


def run_both(tmp_path, cells_path):
    source = tmp_path / "route"
    shutil.copytree(ROUTE, source)
    shutil.copy(cells_path, source / "cells.spice")
    extracted = tie.read(source / "cells.spice")
    cells = {"extracted": (source / "cells.spice").read_text(),
             "retied": tie.retie(extracted, tie.plan(extracted, "Xq2_1", "c", *RL))}
    folders = tie.prepare(source, tmp_path / "work", cells)
    return {variant: tie.simulate(folder, ("supply_ma", "sense_v")) for variant, folder in folders.items()}


# Hand route

@pytest.mark.parametrize("name", ["route", "sense_first.spice"])
def test_moving_the_tie_to_the_load_raises_the_sensed_node_by_the_route_drop(tmp_path, name):
    # The stand-in Q2 sinks 1 mA through RL, 1 kohm, so RL's end t1 sits at 3.3 - 1.0 = 2.3 V.
    # Tied at t3, the 1 mA also crosses the route of 5 + 15 ohm, and the sense resistor, which
    # carries nothing, reads t3 at 2.3 - 0.020 = 2.280 V. Tied at t1 the route carries nothing
    # and t3 reads 2.300 V, a rise of 20 mV. A tie moved to t2 would give 15 mV.
    source = ROUTE / "cells.spice" if name == "route" else TIE / name
    values = run_both(tmp_path, source)
    assert values["extracted"]["sense_v"] == pytest.approx(2.280, abs=1e-6)
    assert values["retied"]["sense_v"] == pytest.approx(2.300, abs=1e-6)
    assert values["retied"]["sense_v"] - values["extracted"]["sense_v"] == pytest.approx(0.020, abs=1e-6)
    assert values["extracted"]["supply_ma"] == pytest.approx(1.0, abs=1e-6)
    assert values["retied"]["supply_ma"] == pytest.approx(1.0, abs=1e-6)


def test_only_the_tie_line_changes():
    extracted = netlist("route")
    text = tie.retie(extracted, move("route"))
    before = (ROUTE / "cells.spice").read_text().splitlines()
    after = text.splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after)
    assert changed == [("Rw3 out out__a_1_1t3 0.001", "Rw3 out out__a_1_1t1 0.001")]


def test_a_tie_on_a_continued_line_is_moved_whole():
    text = tie.retie(netlist("continued.spice"), move("continued.spice"))
    assert "Rw3 out out__a_1_1t1 0.001" in text.splitlines()
    assert "+ out__a_1_1t3 0.001" not in text


# The tie

def test_the_tie_is_found_with_its_node_and_far_end():
    found = move("route")
    assert (found.instance.name, found.node, found.tie.name, found.old) == ("Xq2_1", "out", "Rw3", "out__a_1_1t3")
    assert (found.device.name, found.pin, found.new) == ("X1", "2", "out__a_1_1t1")


def test_a_missing_tie_fails():
    with pytest.raises(tie.TieError, match="no tie"):
        move("no_tie.spice")


def test_two_ties_fail():
    with pytest.raises(tie.TieError, match="2 candidates for the tie .* Rw3, Rw4"):
        move("two_ties.spice")


def test_a_bare_node_shared_with_another_element_fails():
    with pytest.raises(tie.TieError, match="also holds Cw1"):
        move("shared_node.spice")


def test_a_tie_already_at_the_target_fails():
    with pytest.raises(tie.TieError, match="already ties out at out__a_1_1t1"):
        move("tied_at_target.spice")


def test_an_instance_that_is_not_there_fails():
    with pytest.raises(tie.TieError, match="0 instances named Xq9_1"):
        tie.plan(netlist("route"), "Xq9_1", "c", *RL)


def test_a_terminal_the_cell_does_not_have_fails():
    with pytest.raises(tie.TieError, match="no terminal 's'"):
        tie.plan(netlist("route"), "Xq2_1", "s", *RL)


# Garbled netlists

@pytest.mark.parametrize("name, message", [("cut_line.spice", "cut_line.spice:8: garbled"),
                                           ("no_ends.spice", "garbled, no complete .subckt lna")])
def test_a_garbled_netlist_fails(name, message):
    with pytest.raises(tie.TieError, match=message):
        netlist(name)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(tie.TieError, match="no extracted netlist"):
        tie.read(tmp_path / "cells.spice")


# Target by size

@pytest.mark.parametrize("name", ["route", "sense_first.spice"])
@pytest.mark.parametrize("target, device, node", [(RL, "X1", "out__a_1_1t1"), (RSENSE, "X2", "out__a_1_1t3")])
def test_the_target_is_found_by_size_in_either_order(name, target, device, node):
    element, _, found = tie.find_pin(netlist(name), *target, "out")
    assert (element.name, found) == (device, node)


def test_two_devices_of_the_same_size_fail():
    with pytest.raises(tie.TieError, match="2 candidates for the rppd of w=1u l=10u"):
        tie.find_pin(netlist("equal_sizes.spice"), *RL, "out")


def test_a_size_just_inside_the_tolerance_is_found_and_one_just_past_is_not():
    element, _, _ = tie.find_pin(netlist("just_inside.spice"), *RL, "out")
    assert element.name == "X1"
    with pytest.raises(tie.TieError, match="no rppd of w=1u l=10u"):
        tie.find_pin(netlist("just_past.spice"), *RL, "out")


def test_the_design_gives_rl_its_drawn_size():
    assert tie.target_size(ROOT / "design" / "lna.toml", "xrl") == (
        "rppd", pytest.approx(committed()["rl"]["w"] * 1e-6), pytest.approx(committed()["rl"]["l"] * 1e-6))


# Runs that cannot give a value

def test_a_value_that_ngspice_does_not_print_fails(tmp_path):
    folders = tie.prepare(ROUTE, tmp_path, {"extracted": (ROUTE / "cells.spice").read_text()})
    with pytest.raises(tie.TieError, match="printed no bias_ma"):
        tie.simulate(folders["extracted"], ("sense_v", "bias_ma"))


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    cells = (ROUTE / "cells.spice").read_text().replace("npn13g2 nx=10", "nosuchcell")
    folders = tie.prepare(ROUTE, tmp_path, {"extracted": cells})
    with pytest.raises(tie.TieError, match="ngspice failed"):
        tie.simulate(folders["extracted"], ("sense_v",))


def test_a_folder_without_a_deck_fails(tmp_path):
    with pytest.raises(tie.TieError, match="not a signoff run folder"):
        tie.prepare(tmp_path, tmp_path / "work", {"extracted": ""})


# Command

def test_the_command_prints_both_variants_of_the_route(tmp_path):
    point = write_point(tmp_path / "lna.toml", merged({"rl": {"w": 1.0, "l": 10.0}}))
    result = run_module("lagtune.tie", ROUTE, "--design", point, "--work", tmp_path / "work",
                        "--values", "supply_ma,sense_v")
    assert result.returncode == 0, result.stderr
    assert "route: Xq2_1.c on out, Rw3 moved from out__a_1_1t3 to out__a_1_1t1" in result.stdout
    assert "| route | 1.0000 | 1.0000 | 2.2800 | 2.3000 |" in result.stdout


def test_the_command_fails_on_a_missing_tie(tmp_path):
    source = tmp_path / "route"
    shutil.copytree(ROUTE, source)
    shutil.copy(TIE / "no_tie.spice", source / "cells.spice")
    point = write_point(tmp_path / "lna.toml", merged({"rl": {"w": 1.0, "l": 10.0}}))
    result = run_module("lagtune.tie", source, "--design", point, "--work", tmp_path / "work")
    assert result.returncode == 2
    assert "lagtune.tie:" in result.stderr and "no tie" in result.stderr
    assert "|" not in result.stdout


def test_the_command_fails_when_a_run_prints_no_value(tmp_path):
    point = write_point(tmp_path / "lna.toml", merged({"rl": {"w": 1.0, "l": 10.0}}))
    result = run_module("lagtune.tie", ROUTE, "--design", point, "--work", tmp_path / "work")
    assert result.returncode == 2
    assert "printed no bias_ma, inject_ua" in result.stderr
    assert "| route | failed | failed | failed | failed | failed | failed |" in result.stdout
