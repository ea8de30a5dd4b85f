import csv
import tomllib

import pytest

from conftest import CASES, ROOT, committed, kit_root, ngspice, run_module, single_thread
from lagtune import bias, circuit

BIAS = CASES / "bias"
OLD_POINT = BIAS / "lna_70c4eed.toml"
RUNS = ROOT / "tests" / "fixtures" / "bias"


@pytest.fixture(scope="module")
def kit():
    return bias.read_kit()


@pytest.fixture(scope="module")
def old():
    return tomllib.loads(OLD_POINT.read_text())


@pytest.fixture(scope="module")
def new():
    return committed()


# Kit files
def test_the_sections_hold_the_kit_sheets(kit):
    assert kit.sheets == ["rsh_rppd", "rsh_rhigh", "rsh_rsil"]
    assert kit.sections["typ"] == {"rsh_rppd": 260.0, "rsh_rhigh": 1360.0, "rsh_rsil": 7.0}
    assert kit.sections["wcs"]["rsh_rhigh"] > kit.sections["typ"]["rsh_rhigh"] > kit.sections["bcs"]["rsh_rhigh"]


@pytest.mark.parametrize("res, temp", [("wcs", -40), ("bcs", 125)])
def test_resistances_agree_with_ngspice_on_the_kit(tmp_path, kit, res, temp):
    sizes = {"rppd": (0.5, 20.6), "rhigh": (2.0, 26.0), "rsil": (0.5, 21.5)}
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = ["* resistors of the kit", f".lib {models / 'cornerRES.lib'} res_{res}", f".temp {temp}"]
    for cell, (w, length) in sizes.items():
        lines += [f"i{cell} 0 n{cell} dc 1u", f"x{cell} n{cell} 0 0 {cell} w={w}u l={length}u"]
    lines += [".control", "op"]
    for cell in sizes:
        lines += [f"let r_{cell} = v(n{cell}) / 1u", f"print r_{cell}"]
    lines += [".endc", ".end"]
    printed = ngspice(tmp_path, single_thread("\n".join(lines)))

    point = bias.corner("check", temp, kit, res)
    for cell, (w, length) in sizes.items():
        simulated = printed[f"r_{cell}"]
        model = kit.cells[cell].resistance(w, length, point.sheets[kit.cells[cell].sheet], temp)
        assert model == pytest.approx(simulated, rel=1e-5), cell


def test_a_section_without_rsh_rppd_fails(kit):
    with pytest.raises(bias.BiasError, match="res_bcs gives no rsh_rppd"):
        bias.read_sections(BIAS / "cornerRES_garbled.lib", kit.sheets)


def test_a_cell_without_its_heads_fails():
    with pytest.raises(bias.BiasError, match="rsil: no rzspec"):
        bias.read_cells(BIAS / "resistors_garbled.lib")


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no such model file"):
        bias.read_kit(tmp_path / "cornerRES.lib", tmp_path / "resistors_mod.lib")


# Corners
def test_a_corner_missing_a_sheet_that_the_design_needs_fails(kit, old, new):
    partial = bias.corner("partial", -40, kit, sheets={"rsh_rppd": 286, "rsh_rhigh": 1360})
    with pytest.raises(bias.BiasError, match=r"partial gives no rsh_rsil, which \[rptat_sil\]"):
        bias.predict(old, partial, kit=kit)

    # The new point is all rppd, so rsh_rppd alone is enough for it
    assert bias.predict(new, bias.corner("rppd", 27, kit, sheets={"rsh_rppd": 260}), kit=kit) == pytest.approx(1)


def test_an_unknown_sheet_or_section_fails(kit):
    with pytest.raises(bias.BiasError, match="rsh_rpoly is not a sheet of the kit"):
        bias.corner("unknown", 27, kit, "typ", {"rsh_rpoly": 300})
    with pytest.raises(bias.BiasError, match="res 'xcs' is not one of"):
        bias.corner("unknown", 27, kit, "xcs")


def test_the_signoff_corners_and_the_crossings(kit):
    corners = bias.signoff_corners(ROOT / "signoff" / "lna.toml", kit)
    assert len(corners) == 12
    assert [item.name for item in corners[-3:]] == ["slow_fast_125", "fast_slow_m40", "rppd_slow_at_slow_fast_125"]
    assert corners[0].sheets == kit.sections["typ"]

    crossed = bias.crossings(corners, kit)
    assert len(crossed) == 6
    assert {item.temp for item in crossed} == {-40}
    for item in crossed:
        assert sorted(item.sheets.values()) != sorted(kit.sections["wcs"].values())
        assert sorted(item.sheets.values()) != sorted(kit.sections["bcs"].values())


def test_crossings_need_the_crossed_corner(kit):
    with pytest.raises(bias.BiasError, match="no corner fast_slow_m40"):
        bias.crossings([bias.reference(kit)], kit)


# Model against the hand figure on the old point
def test_rhigh_moves_the_old_bias_as_rset_composition_gives(kit, old, capsys):
    # RSET of the old point is an rppd of 1 by 46.5 um and an rhigh of 2 by 26 um. The kit widens
    # rppd by 0.012 um and narrows rhigh by 0.08 um, and each head is rzspec/w: 35 ohm for
    # the rppd, 40 ohm for the rhigh. At -40 C, 67 K under tnom:
    #   rppd body   1 + 170e-6 * (-67) + 0.4e-6 * 67^2  = 0.990406
    #   rppd heads  1 - 950e-6 * (-67)                  = 1.063650
    #   rhigh       1 + 2300e-6 * 67 + 2.1e-6 * 67^2    = 1.163527, body and heads alike
    # With rsh_rppd at 286 (wcs):
    #   rppd part   286 * 46.5 / 1.012 * 0.990406 + 70 * 1.06365          = 13089.7 ohm
    #   rhigh part  rsh_rhigh * 26 / 1.92 * 1.163527 + 80 * 1.163527
    #               = 26878.4 at 1700, 21521.4 at 1360 and 16164.3 at 1020 ohm
    #   RSET        39968.1, 34611.1 and 29254.0 ohm
    # Nothing else in the bias holds rhigh, so the bias goes as RSET: 0.86597 at 1360 and 0.73193 at 1020.
    hand = {1360: 0.86597, 1020: 0.73193}
    measured = {1700: 6.12, 1360: 5.31, 1020: 4.50}

    corners = {sheet: bias.corner(f"fast_slow_m40 rhigh {sheet}", -40, kit, "wcs", {"rsh_rhigh": sheet})
               for sheet in measured}
    assert corners[1700].sheets == kit.sections["wcs"]
    values = {sheet: bias.predict(old, item, kit=kit) for sheet, item in corners.items()}
    for sheet, figure in hand.items():
        ratio = values[sheet] / values[1700]
        assert ratio == pytest.approx(figure, abs=2e-5), sheet
        with capsys.disabled():
            print(f"\nrsh_rhigh {sheet}: model {ratio:.4f}, signoff runs {measured[sheet] / measured[1700]:.4f}")


def test_the_old_point_bias_follows_all_three_sheets(kit, old):
    tt = bias.reference(kit)
    for sheet, sense in (("rsh_rppd", -1), ("rsh_rhigh", 1), ("rsh_rsil", -1)):
        moved = bias.corner(f"{sheet} up", 27, kit, "typ", {sheet: kit.sections["wcs"][sheet]})
        assert (bias.predict(old, moved, kit=kit) - bias.predict(old, tt, kit=kit)) * sense > 0.01, sheet


# Model on the new point
def test_the_new_bias_follows_rppd_alone(kit, new):
    given = bias.Coefficients(share=0.25, slope=-1.5e-3)
    for temp in (-40, 27, 125):
        base = bias.corner("base", temp, kit, "typ")
        value = bias.predict(new, base, given, kit)
        for sheet in ("rsh_rhigh", "rsh_rsil"):
            for section in ("bcs", "wcs"):
                moved = bias.corner("moved", temp, kit, "typ", {sheet: kit.sections[section][sheet]})
                assert bias.predict(new, moved, given, kit) == value

    slow = bias.corner("rppd 286", 27, kit, "typ", {"rsh_rppd": 286})
    drop = 1 - bias.predict(new, slow, given, kit)
    assert 0.08 < drop < 0.10


def test_the_cells_are_those_of_the_circuit(kit, new):
    cells = {device.name: device.cell for device in circuit.devices(new)}
    for name, instance in (("rset", "xrset"), ("rptat", "xrptat_1"), ("rvbe_top", "xrvbe_top"),
                           ("rvbe_bottom", "xrvbe_bottom"), ("rl", "xrl")):
        assert cells[instance] == bias.OWN_CELLS.get(name, "rppd"), name


def test_a_share_under_1_on_the_old_point_fails(kit, old):
    with pytest.raises(bias.BiasError, match="no VBE multiplier"):
        bias.predict(old, bias.reference(kit), bias.Coefficients(share=0.5), kit)


def test_a_point_of_neither_topology_fails(kit, new):
    mixed = dict(new, rset_high={"w": 2.0, "l": 26.0})
    with pytest.raises(bias.BiasError, match="has no model"):
        bias.predict(mixed, bias.reference(kit), kit=kit)


# Least and greatest
@pytest.mark.parametrize("greatest", [False, True])
def test_the_extreme_corner_is_the_same_in_both_orders(kit, new, greatest):
    given = bias.Coefficients(share=0.25, slope=-1.5e-3)
    slow = bias.corner("slow", -40, kit, "typ", {"rsh_rppd": 270})
    fast = bias.corner("fast", -40, kit, "typ", {"rsh_rppd": 250})
    expected = fast if greatest else slow
    for corners in ([slow, fast], [fast, slow]):
        chosen, value = bias.extreme(new, corners, given, kit, greatest)
        assert chosen is expected
        assert value == bias.predict(new, expected, given, kit)


def test_no_corners_to_choose_from_fails(kit, new):
    with pytest.raises(bias.BiasError, match="no corners"):
        bias.extreme(new, [], kit=kit)


# Fit
def test_the_fit_gives_back_the_current_and_slope(kit, new):
    truth = bias.Coefficients(6.0, 0.25, -1.5e-3)
    corners = bias.signoff_corners(ROOT / "signoff" / "lna.toml", kit)
    pairs = [(item, truth.current * bias.predict(new, item, truth, kit)) for item in corners]
    fitted = bias.fit(new, pairs, share=0.25, kit=kit)
    assert fitted.current == pytest.approx(6.0, rel=1e-9)
    assert fitted.slope == pytest.approx(-1.5e-3, rel=1e-6)

    held = bias.fit(new, pairs, share=0.25, slope=-1.5e-3, kit=kit)
    assert held.current == pytest.approx(6.0, rel=1e-9)


def test_the_fit_to_the_op_runs_of_49a6a8e(kit, capsys):
    point = tomllib.loads((RUNS / "lna_49a6a8e.toml").read_text())
    lines = [line for line in (RUNS / "op_49a6a8e.csv").read_text().splitlines() if not line.startswith("#")]
    measured = {row["corner"]: float(row["bias_ma"]) for row in csv.DictReader(lines)}

    # The fixture's configuration includes signoff/lna.toml, which has gained corners since that run
    configured = bias.signoff_corners(RUNS / "resistor_crossings.toml", kit)
    assert set(measured) <= {item.name for item in configured}
    corners = [item for item in configured if item.name in measured]

    fitted = bias.fit(point, [(item, measured[item.name]) for item in corners], share=0.25, kit=kit)
    errors = {item.name: fitted.current * bias.predict(point, item, fitted, kit) / measured[item.name] - 1
              for item in corners}
    worst = max(errors, key=lambda name: abs(errors[name]))
    with capsys.disabled():
        print(f"\nfit to the op runs of 49a6a8e: {fitted.current:.3f} mA at tt_27, slope "
              f"{fitted.slope * 1e6:.0f} ppm/K, largest error {100 * errors[worst]:+.2f}% at {worst}")
    assert fitted.current == pytest.approx(measured["tt_27"], rel=0.01)
    assert abs(errors[worst]) < 0.02

    least, _ = bias.extreme(point, corners, fitted, kit)
    greatest, _ = bias.extreme(point, corners, fitted, kit, greatest=True)
    assert least.name == min(measured, key=measured.get)
    assert measured[greatest.name] == max(measured.values())


def test_the_slope_needs_two_temperatures(kit, new):
    cold = [(bias.corner(f"m40 {res}", -40, kit, res), 6.0) for res in ("bcs", "wcs")]
    with pytest.raises(bias.BiasError, match="two temperatures"):
        bias.fit(new, cold, share=0.25, kit=kit)


@pytest.mark.parametrize("value", [0.0, -5.0, float("nan"), "6"])
def test_a_bias_that_is_not_a_positive_number_fails(kit, new, value):
    with pytest.raises(bias.BiasError, match="not a positive number"):
        bias.fit(new, [(bias.reference(kit), value)], kit=kit)


# Estimate for the command
def test_the_estimate_of_the_new_point(kit, new, old):
    estimated = bias.estimate(new, kit)
    assert 0 < estimated.share < 1
    assert estimated.slope < 0
    assert bias.estimate(old, kit).share == 1


def test_the_estimate_without_the_characterisation_fails(tmp_path, kit, new):
    with pytest.raises(bias.BiasError, match="no characterisation table"):
        bias.estimate(new, kit, table=tmp_path / "npn13G2.csv")


# Command
def test_the_command_prints_every_corner_and_crossing():
    result = run_module("lagtune.bias", "design/lna.toml")
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ") and "bias / tt_27" not in line]
    assert len(rows) == 18
    assert rows[0].split("|")[1].strip() == "tt_27"
    assert rows[0].split("|")[-2].strip() == "1.0000"


def test_the_command_on_a_missing_design_fails(tmp_path):
    result = run_module("lagtune.bias", tmp_path / "none.toml")
    assert result.returncode == 2
    assert "no design point" in result.stderr
