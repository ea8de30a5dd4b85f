import shutil

import pytest

from conftest import CASES, ROOT
from lagtune.studies import crossings, runner

CASE = CASES / "crossings"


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
    assert "| fast_slow_m40 | crossing | ff | bcs | wcs | wcs | -40 | 3.3 | 14.8 |" in text
    assert "| ss_125_3v0 | supply case |" in text
    assert "| slow_fast_125 | project corner |" in text


def test_kinds_and_rows(study):
    corners, rows, _ = judged(study)
    kinds = {corner.name: corner.kind for corner in corners}
    assert kinds == {"tt_27": "specification", "ss_125": "specification", "slow_fast_125": "project",
                     "fast_slow_m40": "crossing", "ss_125_3v0": "supply"}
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
    assert "| fast_slow_m40 | crossing | ff | bcs | wcs | wcs | -40 | 3.3 | no value |" in text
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


# The project's own study configuration
def test_project_crossings_configuration():
    corners, rows = crossings.read_configuration(ROOT / "signoff" / "crossings.toml", ["op", "sp", "noise"])
    kinds = {}
    for corner in corners:
        kinds.setdefault(corner.kind, []).append(corner.name)
    assert len(kinds["specification"]) == 9
    assert sorted(kinds["project"]) == ["fast_slow_m40", "slow_fast_125"]
    assert len(kinds["crossing"]) == 14
    assert sorted(kinds["supply"]) == ["ff_125_3v0", "ff_125_3v6", "ss_125_3v0", "ss_125_3v6",
                                       "ss_m40_3v0", "ss_m40_3v6"]
    assert {"s21", "nf", "s11", "supply", "vce", "stability_k", "stability_delta"} <= {row.name for row in rows}
