import shutil
import tomllib

import pytest

from conftest import CASES, DESIGN
from lagtune import study

CASE = CASES / "study"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project of three corners with the committed design point, and a study that simulates nothing."""
    root = tmp_path / "project"
    shutil.copytree(CASE / "signoff", root / "signoff")
    (root / "design").mkdir()
    shutil.copy(DESIGN, root / "design" / "lna.toml")
    monkeypatch.setattr(study, "ROOT", root)
    monkeypatch.setattr(study, "snapshot", lambda source, folder: shutil.copytree(source, folder))
    return root


def fake_simulation(monkeypatch, values, problem=None):
    def simulate(folder, processes):
        if values:
            (folder / "sim" / "spec").mkdir(parents=True, exist_ok=True)
            shutil.copy(CASE / values, folder / "sim" / "spec" / "values.csv")
        return 60.0, 30.0, problem
    monkeypatch.setattr(study, "simulate", simulate)


def run(tmp_path, *points):
    report = tmp_path / "doc" / "startup_study.md"
    status = study.main([str(tmp_path / "out"), str(report), "--points", *points])
    return status, report


def table_line(report, point):
    return next(line for line in report.read_text().splitlines() if line.startswith(f"| {point} |"))


# Normal case
def test_clean_values_give_every_run(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "values.csv")
    status, report = run(tmp_path, "design", "cref.l")
    assert status == 0
    text = report.read_text()
    assert text.splitlines()[0] == (f"<!-- Written by python -m lagtune.study {tmp_path / 'out'} {report} "
                                    "--points design cref.l; make study runs every point. -->")
    assert "Of 18 runs of the restart and startup benches, all 18 gave a value." in text
    assert "None. Every run gave a value." in text
    assert table_line(report, "design") == "| design |  | 1.5 | 0.365 current | 0.279 current | 0.606 current |"
    assert table_line(report, "cref.l:0.5").startswith("| cref.l:0.5 | 25 | 1.5 |")
    assert (tmp_path / "out" / "cref.l_x1.5" / "design" / "lna.toml").read_text() \
        == study.edit(DESIGN.read_text(), "cref.l", 1.5)


def test_report_names_the_commit_that_was_copied(project, tmp_path, monkeypatch):
    names = iter(["commit copied", "commit later"])
    monkeypatch.setattr(study.revision, "name", lambda root: next(names))
    fake_simulation(monkeypatch, "values.csv")
    status, report = run(tmp_path, "design")
    assert status == 0
    assert "on commit copied," in report.read_text()


# Refusals
@pytest.mark.parametrize("name, message", [
    ("cref.w", "'cref.w' is not a size of the study"),
    ("cref", "'cref' is not a size of the study"),
    ("cref.l:0", "cref.l:0: the factor must be above zero"),
    ("rb.l:-0.5", "rb.l:-0.5: the factor must be above zero"),
    ("rb.l:half", "'half' is not a factor"),
])
def test_refused_before_anything_runs(project, tmp_path, monkeypatch, capsys, name, message):
    fake_simulation(monkeypatch, "values.csv")
    status, report = run(tmp_path, "design", name)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    assert not report.exists()


@pytest.mark.parametrize("factor", [0, -1.5])
def test_edit_refuses_a_factor_out_of_range(factor):
    with pytest.raises(study.StudyError, match="must be above zero"):
        study.edit(DESIGN.read_text(), "cref.l", factor)


def test_size_missing_from_the_design_is_refused(project, tmp_path, monkeypatch, capsys):
    design = project / "design" / "lna.toml"
    design.write_text(design.read_text().replace("[startup_inject]\nw = 1.0\n", "[startup_inject]\n"))
    fake_simulation(monkeypatch, "values.csv")
    status, _ = run(tmp_path, "startup_inject.w")
    assert status == 2
    assert "has no plain number startup_inject.w" in capsys.readouterr().err


# Misses
def test_row_without_a_value_is_a_miss(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "values_missing_value.csv")
    status, report = run(tmp_path, "design")
    assert status == 1
    text = report.read_text()
    assert "Of 6 runs of the restart and startup benches, 5 gave a value," in text
    assert table_line(report, "design") == "| design |  | 1.5 | 0.365 current | miss | 0.606 current |"
    assert "- design at ss_125, startup: no value for startup_current\n" in text


def test_run_that_stopped_is_named(project, tmp_path, monkeypatch):
    # signoff leaves a row out at every corner when one run of it gives no value
    stop = "doAnalyses: TRAN:  Timestep too small; time = 0.000399, timestep = 2.5e-20: trouble with xdut.xqsense"
    fake_simulation(monkeypatch, "values_rows_left_out.csv")
    simulate = study.simulate

    def stopped(folder, processes):
        log = folder / "sim" / "spec" / "startup" / "ss_125" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"bias_error_pct = 1.0e-03\n{stop}\nError: tran simulation(s) aborted\n")
        return simulate(folder, processes)

    monkeypatch.setattr(study, "simulate", stopped)
    status, report = run(tmp_path, "design")
    assert status == 1
    text = report.read_text()
    assert table_line(report, "design") == "| design |  | 1.5 | miss | stopped | miss |"
    assert "3 gave a value, and the ngspice logs of 1 of the others name the error that stopped them." in text
    assert "- design at tt_27, startup: values.csv has no row startup_ramp, startup_current at any corner\n" in text
    assert "- design at ss_125, startup: values.csv has no row startup_ramp, startup_current at any corner; " \
        f"ngspice stopped: {stop} (in " in text


def test_absent_corner_is_a_miss(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "values_no_corner.csv")
    status, report = run(tmp_path, "design")
    assert status == 1
    text = report.read_text()
    assert "Of 6 runs of the restart and startup benches, 4 gave a value," in text
    assert table_line(report, "design").endswith("| miss |")
    for bench in ("startup", "restart"):
        assert f"- design at fast_slow_m40, {bench}: the corner is absent from values.csv" in text


def test_missing_table_is_a_miss(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, None, "signoff sim exited with 1 and wrote no values.csv")
    status, report = run(tmp_path, "rb.l:0.5")
    assert status == 1
    text = report.read_text()
    assert "Of 6 runs of the restart and startup benches, 0 gave a value," in text
    assert "- rb.l:0.5 at tt_27, restart: signoff sim exited with 1 and wrote no values.csv" in text


def test_garbled_table_fails(project, tmp_path, monkeypatch, capsys):
    fake_simulation(monkeypatch, "values_garbled.csv")
    status, report = run(tmp_path, "design")
    assert status == 2
    assert "values.csv:9: wrong number of fields" in capsys.readouterr().err
    text = report.read_text()
    assert "0 gave a value" in text
    assert "values.csv cannot be read" in text


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row;where;value\nstartup;tt_27;0.1\n")
    corners, rows = study.read_configuration(CASE)
    with pytest.raises(study.StudyError, match="not signoff's table of values"):
        study.read_values(path, corners, rows)


# Worst of the three, in both orders
@pytest.mark.parametrize("values, expected", [
    ({"startup_ramp": 1.2, "startup_current": 0.5}, ("startup_ramp", 1.2)),
    ({"startup_current": 0.5, "startup_ramp": 1.2}, ("startup_ramp", 1.2)),
    ({"startup_ramp": 0.6, "startup_current": 0.6}, ("startup_current", 0.6)),
    ({"startup_current": 0.6, "startup_ramp": 0.6}, ("startup_current", 0.6)),
    ({"startup": 0.01, "startup_current": 0.3, "startup_ramp": 0.02}, ("startup_current", 0.3)),
    ({"startup_ramp": 0.02, "startup_current": 0.3, "startup": 0.01}, ("startup_current", 0.3)),
])
def test_worst_of_unequal_values(values, expected):
    _, rows = study.read_configuration(CASE)
    assert study.worst(values, rows) == expected


def test_value_past_its_limit_is_marked(project, tmp_path, monkeypatch):
    values = tmp_path / "values.csv"
    text = (CASE / "values.csv").read_text()
    values.write_text(text.replace("startup_ramp,tt_27,0.00043,", "startup_ramp,tt_27,2.5,"))
    fake_simulation(monkeypatch, values)
    status, report = run(tmp_path, "design")
    assert status == 0
    assert "| 2.5 ramp (over) |" in table_line(report, "design")


# The edit of the design point
def flat(text):
    return {(section, key): value for section, table in tomllib.loads(text).items() if isinstance(table, dict)
            for key, value in table.items()}


@pytest.mark.parametrize("point", study.all_points()[1:], ids=lambda point: point.name)
def test_edit_changes_one_value(point):
    before = DESIGN.read_text()
    after = study.edit(before, point.size, point.factor)
    old, new = flat(before), flat(after)
    section, key = point.size.split(".")
    assert old.keys() == new.keys()
    assert [name for name in old if old[name] != new[name]] == [(section, key)]
    assert new[(section, key)] == pytest.approx(old[(section, key)] * point.factor)

    old_lines, new_lines = before.splitlines(True), after.splitlines(True)
    assert len(old_lines) == len(new_lines)
    assert sum(old != new for old, new in zip(old_lines, new_lines)) == 1


def test_design_point_is_left_alone(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "values.csv")
    run(tmp_path, "design", "ncascode.w:1.5")
    assert (tmp_path / "out" / "design" / "design" / "lna.toml").read_bytes() == DESIGN.read_bytes()
    assert (project / "design" / "lna.toml").read_bytes() == DESIGN.read_bytes()
