import re
import shutil

import pytest

from conftest import CASES, KIT, ROOT
from lagtune.studies import crossings, runner

CASE = CASES / "crossings"
OVERRIDE = "tests/cases/crossings/override/rhigh.toml"


def lay(folder, run_folder):
    """The run folder that signoff sim leaves, with the case's values.csv where there is one."""
    spec = run_folder / "sim" / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    (run_folder / "sim.log").write_text("")
    if (folder / "values.csv").exists():
        shutil.copy(folder / "values.csv", spec / "values.csv")


@pytest.fixture
def study(tmp_path, monkeypatch):
    folder = tmp_path / "study"
    shutil.copytree(CASE, folder)

    def call(root, line, run_folder, processes, minutes):
        lay(folder, run_folder)
        return 0
    monkeypatch.setattr(crossings.runner, "call", call)
    return folder


def run(folder):
    report = folder / "doc" / "crossings.md"
    status = crossings.main([str(folder / "signoff" / "crossings.toml"), str(folder / "run"), str(report)])
    return status, report


def set_params(folder, old, new):
    path = folder / "signoff" / "crossings.toml"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def line_of(report, first):
    return next(line for line in report.read_text().splitlines() if line.startswith(first))


def set_value(folder, row, where, value):
    path = folder / "values.csv"
    lines = path.read_text().splitlines()
    prefix = f"{row},{where},"
    hits = [number for number, line in enumerate(lines) if line.startswith(prefix)]
    assert len(hits) == 1
    if value is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = f"{prefix}{value},dB,layout"
    path.write_text("\n".join(lines) + "\n")


def judged(folder):
    path = folder / "signoff" / "crossings.toml"
    corners, rows = crossings.read_configuration(path, ["sp"])
    lay(folder, folder / "run")
    crossings.fill(runner.read(folder, path, ["sp"], folder / "run"), corners, rows)
    return corners, rows, crossings.findings(corners, rows)


# Normal case
def test_clean_study_has_no_findings(study):
    status, report = run(study)
    assert status == 0
    text = report.read_text()
    assert text.startswith("<!-- Written by python -m lagtune.studies.crossings")
    assert "None. Every binding row holds" in text
    assert "| fast_slow_m40 | crossing | ff | bcs | wcs | wcs |  | -40 | 3.3 | 14.8 |" in text
    assert "| ss_125_3v0 | supply case |" in text
    assert "| slow_fast_125 | project corner |" in text


def test_kinds_and_rows(study):
    corners, rows, _ = judged(study)
    kinds = {corner.name: corner.kind for corner in corners}
    assert kinds == {"tt_27": "specification", "ss_125": "specification", "slow_fast_125": "project",
                     "fast_slow_m40": "crossing", "rppd_slow_m40": "layer", "rppd_fast_125": "layer",
                     "ss_125_3v0": "supply"}
    # the three-sigma row and the row of a bench that was not run are left out
    assert [row.name for row in rows] == ["gain", "match", "ripple"]


# Limits
def test_just_past_a_minimum_misses(study):
    set_value(study, "gain", "fast_slow_m40", 11.999)
    *_, found = judged(study)
    assert any(item.startswith("gain misses at fast_slow_m40") for item in found)


def test_on_a_minimum_does_not_miss(study):
    set_value(study, "gain", "fast_slow_m40", 12.0)
    *_, found = judged(study)
    assert not any("misses" in item for item in found)


def test_just_past_a_maximum_misses(study):
    set_value(study, "match", "fast_slow_m40", -9.999)
    status, report = run(study)
    assert status == 1
    assert "- match misses at fast_slow_m40" in report.read_text()


def test_on_a_maximum_does_not_miss(study):
    set_value(study, "match", "fast_slow_m40", -10.0)
    *_, found = judged(study)
    assert not any("misses" in item for item in found)


def test_supply_case_past_a_limit_binds_nothing(study):
    set_value(study, "match", "ss_125_3v0", -9.5)
    status, report = run(study)
    assert status == 0
    assert "| -9.5 |" in report.read_text()


def test_stretch_row_binds_nothing(study):
    # ripple is already past its limit at fast_slow_m40 in the clean case
    *_, found = judged(study)
    assert found == []


# Worst cases, with the values in both orders
@pytest.mark.parametrize("row, spec_value, project_value, worst", [
    ("gain", 12.5, 12.4, "slow_fast_125"),
    ("gain", 12.4, 12.5, "ss_125"),
    ("match", -10.8, -10.9, "ss_125"),
    ("match", -10.9, -10.8, "slow_fast_125"),
])
def test_worst_signoff_corner(study, row, spec_value, project_value, worst):
    set_value(study, row, "ss_125", spec_value)
    set_value(study, row, "slow_fast_125", project_value)
    status, report = run(study)
    assert status == 0

    line = next(line for line in report.read_text().splitlines() if line.startswith(f"| {row} |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2] == f"{spec_value:g} at ss_125"
    worst_value = spec_value if worst == "ss_125" else project_value
    assert cells[3] == f"{worst_value:g} at {worst}"


def test_crossing_worse_than_every_signoff_corner(study):
    set_value(study, "gain", "fast_slow_m40", 12.39)
    status, report = run(study)
    assert status == 1
    assert "gain at fast_slow_m40 (12.39) is worse than every sign-off corner (12.4 at slow_fast_125)" \
        in report.read_text()


def test_crossing_equal_to_the_worst_is_not_worse(study):
    set_value(study, "gain", "fast_slow_m40", 12.4)
    *_, found = judged(study)
    assert found == []


# Missing values are misses
@pytest.mark.parametrize("value", [None, "", "nan"])
def test_crossing_without_a_value_is_a_miss(study, value):
    set_value(study, "gain", "fast_slow_m40", value)
    status, report = run(study)
    assert status == 1
    text = report.read_text()
    assert "| fast_slow_m40 | crossing | ff | bcs | wcs | wcs |  | -40 | 3.3 | no value |" in text
    assert "- gain has no value at fast_slow_m40" in text


def test_supply_case_without_a_value_is_a_miss(study):
    set_value(study, "match", "ss_125_3v0", None)
    status, _ = run(study)
    assert status == 1


# Garbled or missing input
def test_missing_table_fails(study, capsys):
    (study / "values.csv").unlink()
    status, report = run(study)
    assert status == 2
    assert "and wrote no " in capsys.readouterr().err
    assert not report.exists()


@pytest.mark.parametrize("text, says", [
    ("", "not signoff's table"),
    ("name,corner,value\ngain,tt_27,13\n", "not signoff's table"),
    ("row,where,value,unit,netlist\ngain,tt_27,abc,dB,layout\n", "is not a number"),
    ("row,where,value,unit,netlist\ngain,tt_27\n", "wrong number of fields"),
    ("row,where,value,unit,netlist\ngain,tt_27,13,dB,layout,extra\n", "wrong number of fields"),
    ("row,where,value,unit,netlist\ngain,tt_27,13,dB,layout\ngain,tt_27,13,dB,layout\n", "given twice"),
    ("row,where,value,unit,netlist\ngain,ff_m40,13,dB,layout\n", "not a corner"),
    ("row,where,value,unit,netlist\ngain,tt_27,13,V,layout\n", "is in 'V', not 'dB'"),
    ("row,where,value,unit,netlist\ngain,tt_27,13,dB,schematic\n", "not the extracted one"),
    ("row,where,value,unit,netlist\nother,tt_27,13,dB,layout\n", "no value of any row"),
])
def test_garbled_table_fails(study, capsys, text, says):
    (study / "values.csv").write_text(text)
    status, report = run(study)
    assert status == 2
    assert says in capsys.readouterr().err
    assert not report.exists()


def test_corner_defined_twice_fails(study, capsys):
    path = study / "signoff" / "crossings.toml"
    path.write_text(path.read_text() + '\n[[corner]]\nname = "slow_fast_125"\nvdd = 3.3\ntemp = 125\n')
    assert run(study)[0] == 2
    assert "corners defined twice: slow_fast_125" in capsys.readouterr().err


def test_garbled_configuration_fails(study, capsys):
    (study / "signoff" / "amp.toml").write_text("include = \n")
    assert run(study)[0] == 2
    assert "not TOML" in capsys.readouterr().err


def test_missing_included_file_fails(study, capsys):
    (study / "signoff" / "amp.limits.toml").unlink()
    assert run(study)[0] == 2
    assert "no such configuration" in capsys.readouterr().err


# Resistor-layer crossings
SLOW_PARAMS = "params = {rsh_rhigh = 1020, rsh_rsil = 6.02}"


def test_layer_crossing_names_the_sheets_it_ran_at(study):
    status, report = run(study)
    assert status == 0
    assert line_of(report, "| rppd_slow_m40 |").startswith(
        "| rppd_slow_m40 | resistor-layer crossing | ff | bcs | wcs | wcs | rhigh 1020, rppd 286, rsil 6.02 | "
        "-40 | 3.3 | 14.6 |")
    assert line_of(report, "| rppd_fast_125 |").startswith(
        "| rppd_fast_125 | resistor-layer crossing | ss | wcs | bcs | bcs | rhigh 1700, rppd 234, rsil 7.98 | "
        "125 |")
    assert "| case | kind | MOS | HBT | res | cap | sheets (ohm/sq) | T (C) |" in report.read_text()


def test_layer_crossing_carries_its_params(study):
    corners, *_ = judged(study)
    corner = next(corner for corner in corners if corner.name == "rppd_slow_m40")
    assert corner.params == {"rsh_rhigh": 1020, "rsh_rsil": 6.02}
    assert corner.sheets == {"rsh_rhigh": 1020, "rsh_rppd": 286, "rsh_rsil": 6.02}


def test_layer_crossing_worse_than_every_signoff_corner(study):
    set_value(study, "gain", "rppd_fast_125", 12.39)
    status, report = run(study)
    assert status == 1
    assert "gain at rppd_fast_125 (12.39) is worse than every sign-off corner (12.4 at slow_fast_125)" \
        in report.read_text()


@pytest.mark.parametrize("slow, fast, worst", [(12.6, 12.5, "12.5 at rppd_fast_125"),
                                               (12.5, 12.6, "12.5 at rppd_slow_m40")])
def test_worst_layer_crossing(study, slow, fast, worst):
    set_value(study, "gain", "rppd_slow_m40", slow)
    set_value(study, "gain", "rppd_fast_125", fast)
    status, report = run(study)
    assert status == 0
    cells = [cell.strip() for cell in line_of(report, "| gain |").strip("|").split("|")]
    assert cells[4] == "14.8 at fast_slow_m40"
    assert cells[5] == worst


@pytest.mark.parametrize("params", [
    "params = {rsh_rhigh = 1700, rsh_rsil = 6.02}",
    "params = {rsh_rhigh = 1020, rsh_rsil = 7.98}",
    "params = {rsh_rhigh = 1020.0, rsh_rsil = 6.020}",
    "params = {rsh_rhigh = 1699.99, rsh_rsil = 6.03}",
])
def test_sheet_just_inside_the_kit_is_accepted(study, params):
    set_params(study, SLOW_PARAMS, params)
    status, _ = run(study)
    assert status == 0


@pytest.mark.parametrize("params, says", [
    ("params = {rsh_nokit = 1020, rsh_rsil = 6.02}",
     "corner rppd_slow_m40: rsh_nokit is not a sheet of ihp-sg13g2, whose cornerRES.lib sets rsh_rhigh, "
     "rsh_rppd and rsh_rsil"),
    ('params = {rsh_rhigh = "1020", rsh_rsil = 6.02}', "corner rppd_slow_m40: rsh_rhigh = '1020' is not a number"),
    ("params = {rsh_rhigh = true, rsh_rsil = 6.02}", "corner rppd_slow_m40: rsh_rhigh = True is not a number"),
    ("params = {rsh_rhigh = [1020], rsh_rsil = 6.02}", "corner rppd_slow_m40: rsh_rhigh = [1020] is not a number"),
    ("params = {rsh_rhigh = nan, rsh_rsil = 6.02}", "corner rppd_slow_m40: rsh_rhigh = nan is not finite"),
    ("params = {rsh_rhigh = inf, rsh_rsil = 6.02}", "corner rppd_slow_m40: rsh_rhigh = inf is not finite"),
    ("params = {rsh_rhigh = 1020, rsh_rsil = -inf}", "corner rppd_slow_m40: rsh_rsil = -inf is not finite"),
    ("params = {rsh_rhigh = 1700.01, rsh_rsil = 6.02}",
     "corner rppd_slow_m40: rsh_rhigh = 1700.01 lies outside the kit's corners of rsh_rhigh, 1020 to 1700"),
    ("params = {rsh_rhigh = 1020, rsh_rsil = 6.01}",
     "corner rppd_slow_m40: rsh_rsil = 6.01 lies outside the kit's corners of rsh_rsil, 6.02 to 7.98"),
    ("params = 1020", "corner rppd_slow_m40: params 1020 is not a table"),
])
def test_unknown_or_garbled_sheet_stops_before_any_simulation(study, monkeypatch, capsys, params, says):
    set_params(study, SLOW_PARAMS, params)
    calls = []
    monkeypatch.setattr(crossings.runner, "call", lambda *arguments: calls.append(arguments))
    status, report = run(study)
    assert status == 2
    assert says in capsys.readouterr().err
    assert calls == []
    assert not report.exists()


def test_sheet_on_a_res_that_is_no_section_fails(study, capsys):
    set_params(study, 'res = "wcs"\ncap = "wcs"\nparams', 'res = "high"\ncap = "wcs"\nparams')
    assert run(study)[0] == 2
    assert "corner rppd_slow_m40: res 'high' is not a section of the kit's resistor corners" \
        in capsys.readouterr().err


def test_sheets_of_a_kit_that_is_not_there_fail(study, capsys):
    path = study / "signoff" / "amp.limits.toml"
    path.write_text(path.read_text().replace(f'kit = "{KIT}"', 'kit = "nokit"'))
    assert run(study)[0] == 2
    assert "nokit/libs.tech/ngspice/models/cornerRES.lib: no such file" in capsys.readouterr().err


def test_sheets_without_pdk_root_fail(study, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert run(study)[0] == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_sheets_come_from_the_kit():
    sheets = crossings.read_sheets(crossings.resistor_corners(KIT))
    assert sheets["rsh_rppd"] == {"typ": 260, "bcs": 234, "wcs": 286}
    assert sheets["rsh_rhigh"] == {"typ": 1360, "bcs": 1020, "wcs": 1700}
    assert sheets["rsh_rsil"] == {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
    assert sorted(sheets) == ["rsh_rhigh", "rsh_rppd", "rsh_rsil"]


SECTION = ".LIB res_{0}\n  .param rsh_rppd = {1}\n  .param res_area = 1.0\n.ENDL res_{0}\n"


@pytest.mark.parametrize("text, says", [
    ("", "no rsh_* sheet in res_typ, res_bcs and res_wcs"),
    (SECTION.format("typ", 260) + SECTION.format("bcs", 234), "no rsh_* sheet in res_wcs"),
    (SECTION.format("typ", 260) + SECTION.format("bcs", "{x}") + SECTION.format("wcs", 286),
     "rsh_rppd = '{x}' is not a number"),
    (SECTION.format("typ", 260) + SECTION.format("bcs", 234)
     + SECTION.format("wcs", 286).replace("rppd", "rsil"), "res_typ, res_bcs and res_wcs set different sheets"),
])
def test_garbled_resistor_corners_fail(tmp_path, text, says):
    path = tmp_path / "cornerRES.lib"
    path.write_text(text)
    with pytest.raises(crossings.ReportError, match=re.escape(says)):
        crossings.read_sheets(path)


def test_resistor_corners_read_only_their_own_sections(tmp_path):
    path = tmp_path / "cornerRES.lib"
    path.write_text(SECTION.format("typ", 260) + SECTION.format("bcs", 234) + SECTION.format("wcs", 286)
                    + ".LIB res_typ_stat\n  .param rsh_rppd_norm = 260\n.ENDL res_typ_stat\n")
    assert crossings.read_sheets(path) == {"rsh_rppd": {"typ": 260, "bcs": 234, "wcs": 286}}


def test_params_override_the_res_section_in_a_real_run(tmp_path):
    # One rhigh of 2 by 26 um reads about 23.1 kohm at res_wcs and about 13.9 kohm with the bcs sheet
    table = runner.simulate(ROOT, OVERRIDE, ["resistance"], tmp_path / "run",
                            corners=["res_wcs", "rhigh_bcs_over_res_wcs"], schematic=True, jobs=2)
    section, reason = table.result("resistance", "res_wcs")
    assert reason is None
    overridden, reason = table.result("resistance", "rhigh_bcs_over_res_wcs")
    assert reason is None
    assert section == pytest.approx(23.1e3, rel=0.01)
    assert overridden == pytest.approx(13.9e3, rel=0.01)


# The project's own study configuration
def test_project_crossings_configuration():
    corners, rows = crossings.read_configuration(ROOT / "signoff" / "crossings.toml", ["op", "sp", "noise"])
    kinds = {}
    for corner in corners:
        kinds.setdefault(corner.kind, []).append(corner.name)
    assert len(kinds["specification"]) == 9
    assert sorted(kinds["project"]) == ["fast_slow_m40", "rppd_slow_at_slow_fast_125", "slow_fast_125"]
    assert len(kinds["crossing"]) == 14
    assert len(kinds["layer"]) == 19
    assert sorted(kinds["supply"]) == ["ff_125_3v0", "ff_125_3v6", "ss_125_3v0", "ss_125_3v6",
                                       "ss_m40_3v0", "ss_m40_3v6"]
    assert {"s21", "nf", "s11", "supply", "vce", "stability_k", "stability_delta"} <= {row.name for row in rows}


def test_project_layer_crossings_move_one_sheet_against_the_others():
    corners, _ = crossings.read_configuration(ROOT / "signoff" / "crossings.toml", ["op", "sp", "noise"])
    by_name = {corner.name: corner for corner in corners}
    sheets = crossings.read_sheets(crossings.resistor_corners(KIT))
    layers = [corner for corner in corners if corner.kind == "layer" and "_at_" in corner.name]
    assert len(layers) == 17

    for corner in layers:
        sheet, sense, background = corner.name.split("_", 2)
        own, other = ("wcs", "bcs") if sense == "slow" else ("bcs", "wcs")
        assert corner.res == own
        assert corner.sheets == {name: values[own if name == f"rsh_{sheet}" else other]
                                 for name, values in sheets.items()}
        at = by_name[background.removeprefix("at_")]
        assert (corner.process, corner.hbt, corner.cap, corner.temp, corner.vdd) == \
            (at.process, at.hbt, at.cap, at.temp, at.vdd)
    assert {corner.name.split("_at_")[1] for corner in layers} == {"fast_slow_m40", "ff_125", "slow_fast_125"}

    for name, at, rppd, rhigh in (("res_3sigma_tt_m40", "tt_m40", 278.7, 1127),
                                  ("res_3sigma_tt_125", "tt_125", 241.3, 1593)):
        corner = by_name[name]
        assert corner.sheets == {"rsh_rhigh": rhigh, "rsh_rppd": rppd, "rsh_rsil": sheets["rsh_rsil"]["typ"]}
        assert (corner.process, corner.hbt, corner.cap, corner.temp) == \
            (by_name[at].process, by_name[at].hbt, by_name[at].cap, by_name[at].temp)
