import shutil
import tomllib

import pytest

from conftest import CASES, DESIGN
from lagtune.studies import runner
from lagtune.studies import startup as study
from lagtune.studies.points import StudyError, edit

CASE = CASES / "study"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project of three corners with the committed design point, and a study that simulates nothing."""
    root = tmp_path / "project"
    shutil.copytree(CASE / "signoff", root / "signoff")
    (root / "design").mkdir()
    shutil.copy(DESIGN, root / "design" / "lna.toml")
    monkeypatch.setattr(study, "ROOT", root)
    monkeypatch.setattr(study.runner, "snapshot", lambda source, folder: shutil.copytree(source, folder))
    return root


def fake_simulation(monkeypatch, values, logs=None, said="", status=0):
    """A build that passes, and a signoff sim that lays down values.csv, run logs and its own log."""
    monkeypatch.setattr(study, "build", lambda folder, processes: (90.0, None))

    def call(root, line, folder, processes, minutes):
        spec = folder / "sim" / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        if values:
            shutil.copy(CASE / values, spec / "values.csv")
        for (bench, corner), text in (logs or {}).items():
            (spec / bench / corner).mkdir(parents=True, exist_ok=True)
            (spec / bench / corner / "run.log").write_text(text)
        (folder / "sim.log").write_text(said)
        return status
    monkeypatch.setattr(study.runner, "call", call)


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
    assert text.splitlines()[0] == (f"<!-- Written by python -m lagtune.studies.startup {tmp_path / 'out'} {report} "
                                    "--points design cref.l; make study runs every point. -->")
    assert "Of 18 runs of the restart and startup benches, all 18 gave a value." in text
    assert "None. Every run gave a value." in text
    assert table_line(report, "design") == "| design |  | 1.5 | 0.365 current | 0.279 current | 0.606 current |"
    assert table_line(report, "cref.l:0.5").startswith("| cref.l:0.5 | 25 | 1.5 |")
    assert (tmp_path / "out" / "cref.l_x1.5" / "design" / "lna.toml").read_text() \
        == edit(DESIGN.read_text(), "cref.l", 1.5)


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
    with pytest.raises(StudyError, match="must be above zero"):
        edit(DESIGN.read_text(), "cref.l", factor)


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
    assert "- design at ss_125, startup: values.csv holds no number\n" in text


STOP = "doAnalyses: TRAN:  Timestep too small; time = 0.000399, timestep = 2.5e-20: trouble with xdut.xqsense"
STARTUP_LOGS = {
    ("startup", "tt_27"): "bias_error_pct = 4.3e-04\nstartup_pct = 3.65e-01\n",
    ("startup", "ss_125"): f"bias_error_pct = 1.0e-03\n{STOP}\nError: tran simulation(s) aborted\n",
    ("startup", "fast_slow_m40"): "bias_error_pct = 2.6e-04\nstartup_pct = 6.06e-01\n",
}


def test_failed_corner_is_named_and_the_others_keep_their_values(project, tmp_path, monkeypatch):
    # signoff leaves a row out at every corner when one run of it gives no value
    said = ("startup tt_27: bias_error_pct=0.00043, startup_pct=0.365\n"
            "startup ss_125: ngspice: Error: tran simulation(s) aborted; see sim/spec/startup/ss_125/run.log\n"
            "startup fast_slow_m40: bias_error_pct=0.00026, startup_pct=0.606\n")
    fake_simulation(monkeypatch, "values_rows_left_out.csv", STARTUP_LOGS, said, status=1)
    status, report = run(tmp_path, "design")
    assert status == 1
    text = report.read_text()
    assert table_line(report, "design") == "| design |  | 1.5 | 0.365 current | stopped | 0.606 current |"
    assert "5 gave a value, and the ngspice logs of 1 of the others name the error that stopped them." in text
    assert "- design at ss_125, startup: ngspice: Error: tran simulation(s) aborted\n" in text
    assert "at tt_27, startup" not in text and "at fast_slow_m40, startup" not in text


def test_stop_in_a_log_alone_fails_its_corner(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "values_rows_left_out.csv", STARTUP_LOGS, status=1)
    status, report = run(tmp_path, "design")
    assert status == 1
    text = report.read_text()
    assert table_line(report, "design") == "| design |  | 1.5 | 0.365 current | stopped | 0.606 current |"
    assert f"- design at ss_125, startup: ngspice stopped: {STOP} (in " in text


def test_absent_corner_is_a_miss(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, "values_no_corner.csv")
    status, report = run(tmp_path, "design")
    assert status == 1
    text = report.read_text()
    assert "Of 6 runs of the restart and startup benches, 4 gave a value," in text
    assert table_line(report, "design").endswith("| miss |")
    for bench in ("startup", "restart"):
        assert f"- design at fast_slow_m40, {bench}: no run folder " in text


def test_missing_table_is_a_miss(project, tmp_path, monkeypatch):
    fake_simulation(monkeypatch, None, status=1)
    status, report = run(tmp_path, "rb.l:0.5")
    assert status == 1
    text = report.read_text()
    assert "Of 6 runs of the restart and startup benches, 0 gave a value," in text
    assert "- rb.l:0.5 at tt_27, restart: signoff sim exited with 1 and wrote no " in text
    assert "sim/spec/values.csv; see " in text


def test_garbled_table_fails(project, tmp_path, monkeypatch, capsys):
    fake_simulation(monkeypatch, "values_garbled.csv")
    status, report = run(tmp_path, "design")
    assert status == 2
    assert "values.csv:9: wrong number of fields" in capsys.readouterr().err
    text = report.read_text()
    assert "0 gave a value" in text
    assert "the table cannot be read" in text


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
    after = edit(before, point.size, point.factor)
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
