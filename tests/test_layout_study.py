import shutil
import tomllib

import pytest

from conftest import CASES, DESIGN, ROOT
from lagtune.studies import layout as layout_study
from lagtune.studies import runner
from lagtune.studies.points import StudyError, size_value

CASE = CASES / "layout_study"
# Reports that signoff wrote on the design point and on the planted faults metal_spacing and
# bc_short, and the output of make ring on the design point and on tie_ring_removed
FIXTURE = ROOT / "tests" / "fixtures" / "layout_study"
REPORTS = {"clean": FIXTURE / "report_clean.json", "drc": FIXTURE / "report_drc.json",
           "lvs": FIXTURE / "report_lvs.json", "garbled": CASE / "report_garbled.json",
           "no_drc": CASE / "report_no_drc.json", "no_lvs": CASE / "report_no_lvs.json", "missing": None}


# Point list
def test_list_holds_every_size_of_the_design():
    design = tomllib.loads(DESIGN.read_text())
    numbers = {f"{section}.{key}" for section, table in design.items() if isinstance(table, dict)
               for key, value in table.items() if isinstance(value, (int, float))}
    assert sorted(layout_study.SIZES) == sorted(numbers)
    counts = {size for size in numbers if isinstance(size_value(DESIGN.read_text(), size), int)}
    assert counts == {size for size in numbers if size.split(".")[1] in layout_study.WHOLE}


def test_list_is_every_size_at_both_factors():
    points, left_out = layout_study.plan(DESIGN.read_text())
    names = [scaled.point.name for scaled in points] + [point.name for point, _ in left_out]
    assert points[0].point.name == "design"
    assert sorted(names) == sorted(["design"] + [f"{size}:{factor:g}" for size in layout_study.SIZES
                                                 for factor in (0.5, 1.5)])


@pytest.mark.parametrize("value, rounded", [
    (0.5, 1), (0.3, 1), (1.5, 2), (2.5, 3), (4.5, 5), (7.4, 7), (15.0, 15),
])
def test_counts_round_to_the_nearest_whole_number_of_at_least_one(value, rounded):
    assert layout_study.whole(value) == rounded


@pytest.mark.parametrize("size, factor, value", [
    ("q2.nx", 1.5, 15), ("q1.instances", 0.5, 5), ("pmirror.cas_units", 0.5, 3),
    ("pmirror.ref_units", 0.5, 2), ("injector.ng", 1.5, 12), ("cin.pieces", 1.5, 3),
])
def test_count_is_written_as_a_whole_number(size, factor, value):
    before = DESIGN.read_text()
    after, given = layout_study.scaled(before, size, factor)
    assert given == value
    read = size_value(after, size)
    assert read == value and isinstance(read, int)
    changed = [line for old, line in zip(before.splitlines(), after.splitlines()) if old != line]
    assert changed == [f"{size.split('.')[1]} = {value}"]


def test_width_is_scaled_exactly():
    after, value = layout_study.scaled(DESIGN.read_text(), "re.w", 0.5)
    assert value == 13.0
    assert "[re]\nw = 13.0\n" in after


@pytest.mark.parametrize("name", ["qr.instances:0.5", "pmirror.sink_units:0.5", "ccomp.pieces:0.5"])
def test_count_that_rounds_back_is_left_out(name):
    points, left_out = layout_study.plan(DESIGN.read_text(), [name])
    assert points == []
    assert [(point.name, reason) for point, reason in left_out] == [(name, "rounds to 1, the design's own value")]


@pytest.mark.parametrize("name, message", [
    ("re", "'re' is not a size of the study"),
    ("re.x", "'re.x' is not a size of the study"),
    ("re.w:2", "the factors of the study are 0.5 and 1.5"),
    ("re.w:half", "'half' is not a factor"),
])
def test_unknown_point_is_refused(name, message):
    with pytest.raises(StudyError, match=message):
        layout_study.plan(DESIGN.read_text(), [name])


# Reports
@pytest.mark.parametrize("case, expected", [
    ("clean", {"drc": None, "lvs": None}),
    ("drc", {"drc": "lna/M1.b: KLayout: 1 of '5.16. M1.b: Min. Metal1 space or notch: 0.18\u03bcm.' "
                    "at (-22.55, 2.5)", "lvs": None}),
    ("lvs", {"drc": None, "lvs": "lna: 37 nets in the layout, 38 in the schematic; unmatched nets of the "
                                 "layout: well@(184.925,88.1); unmatched nets of the schematic: out, vcas"}),
    ("missing", {"drc": "signoff wrote no build/signoff/lna/report.json",
                 "lvs": "signoff wrote no build/signoff/lna/report.json"}),
    ("no_drc", {"drc": "build/signoff/lna/report.json does not judge drc", "lvs": None}),
    ("no_lvs", {"drc": None, "lvs": "build/signoff/lna/report.json does not judge lvs"}),
])
def test_checks_read_from_the_report(tmp_path, case, expected):
    path = REPORTS[case] or tmp_path / "report.json"
    assert layout_study.judge(path) == expected


def test_garbled_report_fails_both_checks():
    judged = layout_study.judge(REPORTS["garbled"])
    assert set(judged) == {"drc", "lvs"}
    for reason in judged.values():
        assert reason.startswith("build/signoff/lna/report.json cannot be read: ")


@pytest.mark.parametrize("text", ["[]", "{}", '{"checks": "drc"}'])
def test_report_without_checks_fails_both(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    assert layout_study.judge(path) == {check: "build/signoff/lna/report.json holds no checks"
                                        for check in ("drc", "lvs")}


# Ring
def test_ring_met():
    assert layout_study.ring_outcome(0, (FIXTURE / "ring_met.txt").read_text()) is None


def test_ring_missed_names_its_misses():
    reason = layout_study.ring_outcome(2, (FIXTURE / "ring_removed.txt").read_text())
    assert reason == ("no closed tie ring; 39 npn13G2 outside every closed ring; "
                      "Q1 and Q2 have no ring contact to be near")


@pytest.mark.parametrize("status, output, reason", [
    (None, "", "make ring ran past 10 minutes"),
    (2, "lagtune.ring: build/gds/lna.gds: no such file\nmake: *** [Makefile:31: ring] Error 2\n",
     "lagtune.ring: build/gds/lna.gds: no such file"),
    (0, "closed rings: 3\n", "make ring exited with 0 and printed no verdict"),
    (2, "make: *** No rule to make target 'ring'.  Stop.\n", "make ring exited with 2 and printed no verdict"),
])
def test_ring_without_a_verdict_fails(status, output, reason):
    assert layout_study.ring_outcome(status, output) == reason


# Refusals
@pytest.mark.parametrize("status, output, refusal", [
    (2, "lagtune.layout: [q2].nx = 15 is over the model's 10\n", "[q2].nx = 15 is over the model's 10"),
    (2, "lagtune.layout: xre_1 (rppd): w = 0.25u is under the rppd PCell minimum of 0.5u\n",
     "xre_1 (rppd): w = 0.25u is under the rppd PCell minimum of 0.5u"),
    (2, "lagtune.layout: klayout pins.py failed:\nERROR: no such cell\n", None),
    (2, "lagtune.layout: PDK_ROOT (None) holds no ihp-sg13g2 kit\n", None),
    (1, "Traceback (most recent call last):\nZeroDivisionError: division by zero\n", None),
    (0, "lagtune.layout: build/gds/lna.gds, 347.3 x 316.4 um\n", None),
])
def test_only_a_judgement_of_the_sizes_is_a_refusal(status, output, refusal):
    assert layout_study.refusal_of(status, output) == refusal


def test_generator_refuses_a_point(tmp_path):
    # lagtune.layout reads the design point and refuses it before KLayout draws anything.
    source = tmp_path / "source"
    (source / "design").mkdir(parents=True)
    shutil.copy(DESIGN, source / "design" / "lna.toml")
    (point,), _ = layout_study.plan(DESIGN.read_text(), ["q2.nx:1.5"])
    outcome = layout_study.check_point(point, source, tmp_path / "out", runner.Processes())
    assert outcome.verdict == "refused"
    assert outcome.refusal == "[q2].nx = 15 is over the model's 10"
    assert list(outcome.seconds) == ["layout"]
    assert not (tmp_path / "out" / "q2.nx_x1.5" / "build" / "gds" / "lna.gds").exists()


# Whole points, with the steps faked
def fake_steps(monkeypatch, report="clean", signoff=0, ring=0, ring_output="ring_met.txt", layout=0,
               layout_output="lagtune.layout: build/gds/lna.gds, 347.3 x 316.4 um\n"):
    def execute(step, folder, processes):
        log = folder / f"{step}.log"
        if step == "layout":
            log.write_text(layout_output)
            return layout
        if step == "signoff":
            log.write_text("SIGNOFF PARTIAL lna (not signed off)\n")
            if REPORTS[report]:
                (folder / "build" / "signoff" / "lna").mkdir(parents=True, exist_ok=True)
                shutil.copy(REPORTS[report], folder / layout_study.REPORT)
            return signoff
        if step == "ring":
            log.write_text((FIXTURE / ring_output).read_text())
            return ring
        log.write_text("")
        return 0
    monkeypatch.setattr(layout_study, "execute", execute)


def check(tmp_path, name="re.w:0.5"):
    source = tmp_path / "source"
    (source / "design").mkdir(parents=True, exist_ok=True)
    shutil.copy(DESIGN, source / "design" / "lna.toml")
    (point,), _ = layout_study.plan(DESIGN.read_text(), [name])
    return layout_study.check_point(point, source, tmp_path / "out", runner.Processes())


@pytest.mark.parametrize("report, verdict, failing", [
    ("clean", "clean", []),
    ("drc", "failing", ["drc"]),
    ("lvs", "failing", ["lvs"]),
    ("missing", "failing", ["drc", "lvs"]),
    ("garbled", "failing", ["drc", "lvs"]),
    ("no_drc", "failing", ["drc"]),
    ("no_lvs", "failing", ["lvs"]),
])
def test_point_judged_from_its_report(tmp_path, monkeypatch, report, verdict, failing):
    fake_steps(monkeypatch, report=report, signoff=0 if report == "clean" else 1)
    outcome = check(tmp_path)
    assert outcome.verdict == verdict
    assert list(outcome.failures) == failing
    assert (tmp_path / "out" / "re.w_x0.5" / "design" / "lna.toml").read_text() \
        == layout_study.scaled(DESIGN.read_text(), "re.w", 0.5)[0]


@pytest.mark.parametrize("status, reason", [
    (None, "signoff ran past 30 minutes"),
    (3, "signoff exited with 3: SIGNOFF PARTIAL lna (not signed off)"),
])
def test_crash_or_time_out_of_signoff_is_never_clean(tmp_path, monkeypatch, status, reason):
    fake_steps(monkeypatch, report="clean", signoff=status)
    outcome = check(tmp_path)
    assert outcome.verdict == "failing"
    assert outcome.failures == {"drc": reason, "lvs": reason}


def test_missed_ring_fails_the_point(tmp_path, monkeypatch):
    fake_steps(monkeypatch, ring=2, ring_output="ring_removed.txt")
    outcome = check(tmp_path)
    assert outcome.verdict == "failing"
    assert list(outcome.failures) == ["ring"]


def test_crash_of_the_generator_is_failing(tmp_path, monkeypatch):
    fake_steps(monkeypatch, layout=1, layout_output="Traceback (most recent call last):\nKeyError: 'w'\n")
    outcome = check(tmp_path)
    assert outcome.verdict == "failing"
    assert outcome.failures == {"layout": "lagtune.layout exited with 1: KeyError: 'w'"}


# Report
def test_partial_run_report(tmp_path, monkeypatch):
    monkeypatch.setattr(layout_study.runner, "snapshot", lambda root, folder: shutil.copytree(root / "design",
                                                                                            folder / "design"))
    monkeypatch.setattr(layout_study.revision, "name", lambda root: "commit copied")
    fake_steps(monkeypatch, report="lvs", signoff=1)
    report = tmp_path / "doc" / "layout_study.md"
    status = layout_study.main([str(tmp_path / "out"), str(report), "--points", "re.w:0.5", "--workers", "1"])
    assert status == 1
    text = report.read_text()
    assert text.splitlines()[0] == (f"<!-- Written by python -m lagtune.studies.layout {tmp_path / 'out'} {report} "
                                    "--points re.w:0.5 --workers 1; make layout-study runs every point. -->")
    assert "on commit copied, with 1 worker on " in text
    points, _ = layout_study.plan(DESIGN.read_text())
    assert f"This is a partial run. It holds 1 of the {len(points)} points of the list, `re.w:0.5`." in text
    assert "| re.w:0.5 | 13 | failing | lvs |" in text
    assert "- `re.w:0.5` fails lvs: lna: 37 nets in the layout, 38 in the schematic;" in text
    assert "| pmirror.cas_units | 5 | 3 | 8 |" in text
    assert "- `qr.instances:0.5` rounds to 1, the design's own value." in text
