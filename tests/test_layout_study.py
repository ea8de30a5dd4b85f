import shutil
import tomllib
from pathlib import Path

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

# The op run of the design point of 49a6a8e in the layout study, as signoff sim left it in the
# point's copy: its log, values.csv and the run log at tt_27
OP = CASE / "op"
OP_LOG = Path("sim") / "spec" / "op" / "tt_27" / "run.log"
OP_BIAS = 6.3127472643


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


def test_list_follows_the_bias_circuit():
    sizes = set(layout_study.SIZES)
    assert {"qvbe.nx", "rvbe_top.w", "rvbe_top.l", "rvbe_bottom.w", "rvbe_bottom.l"} <= sizes
    assert not [size for size in sizes if size.startswith(("rptat_sil.", "rset_high."))]
    assert "each QB instance" in layout_study.SECTIONS["rptat"][0]


def test_every_part_is_marked_for_the_bias():
    assert {mark for _, _, mark in layout_study.SECTIONS.values()} == {layout_study.SETS, layout_study.KEEPS}


@pytest.mark.parametrize("size, keeps", [
    ("cin.pieces", True), ("cin.w", True), ("cf.l", True), ("cout.pieces", True), ("ccomp.l", True),
    ("rzero.l", True), ("startup_pullup.l", True), ("startup_inject.w", True), ("rf.l", True),
    ("rset.l", False), ("rl.l", False), ("rptat.l", False), ("rvbe_top.l", False), ("rvbe_bottom.w", False),
    ("qvbe.nx", False), ("re.w", False), ("rer.l", False), ("qa.instances", False), ("qb.nx", False),
    ("pmirror.ref_units", False), ("qsense.nx", False),
])
def test_sizes_that_keep_the_bias_sizes(size, keeps):
    assert layout_study.keeps_bias(size) is keeps


@pytest.mark.parametrize("value, rounded", [
    (0.5, 1), (0.3, 1), (1.5, 2), (2.5, 3), (4.5, 5), (7.4, 7), (15.0, 15),
])
def test_counts_round_to_the_nearest_whole_number_of_at_least_one(value, rounded):
    assert layout_study.whole(value) == rounded


@pytest.mark.parametrize("size, factor, value", [
    ("q2.nx", 1.5, 15), ("q1.instances", 0.5, 5), ("pmirror.cas_units", 0.5, 3),
    ("pmirror.ref_units", 1.5, 3), ("injector.ng", 1.5, 12), ("cin.pieces", 1.5, 3),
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
    assert value == 8.0
    assert "[re]\nw = 8.0\n" in after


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
def fake_simulate(monkeypatch, change=None, status=0):
    """signoff sim replaced by the committed op run, which change(folder) may alter first."""
    calls = []

    def simulate(root, path, benches, folder, corners=None, samples=0, schematic=False, jobs=1, processes=None,
                 minutes=runner.SIM_MINUTES):
        calls.append(Path(folder).name)
        assert (Path(root), path, benches, corners, samples, schematic) == \
            (Path(folder), "signoff/lna.toml", ["op"], ["tt_27"], 0, False)
        shutil.copytree(OP, folder, dirs_exist_ok=True)
        if change:
            change(Path(folder))
        return runner.read(ROOT, path, benches, folder, corners, samples, schematic, status)
    monkeypatch.setattr(runner, "simulate", simulate)
    return calls


def fake_steps(monkeypatch, report="clean", signoff=0, ring=0, ring_output="ring_met.txt", layout=0,
               layout_output="lagtune.layout: build/gds/lna.gds, 347.3 x 316.4 um\n", op=None):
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
    return fake_simulate(monkeypatch, op)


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
    assert outcome.bias == pytest.approx(OP_BIAS)


def test_crash_of_the_generator_is_failing(tmp_path, monkeypatch):
    fake_steps(monkeypatch, layout=1, layout_output="Traceback (most recent call last):\nKeyError: 'w'\n")
    outcome = check(tmp_path)
    assert outcome.verdict == "failing"
    assert outcome.failures == {"layout": "lagtune.layout exited with 1: KeyError: 'w'"}


# Bias
def test_bias_is_read_from_the_runner_table(tmp_path, monkeypatch):
    calls = fake_steps(monkeypatch)
    outcome = check(tmp_path)
    assert calls == ["re.w_x0.5"]
    assert outcome.verdict == "clean"
    assert outcome.bias == pytest.approx(OP_BIAS, abs=1e-10)
    assert list(outcome.seconds) == ["layout", "build", "signoff", "ring", "op"]


@pytest.mark.parametrize("report", ["drc", "lvs", "missing"])
def test_no_op_run_without_clean_drc_and_lvs(tmp_path, monkeypatch, report):
    calls = fake_steps(monkeypatch, report=report, signoff=1)
    outcome = check(tmp_path)
    assert calls == []
    assert outcome.bias is None
    assert "op" not in outcome.failures and "op" not in outcome.seconds
    assert layout_study.bias_cells(outcome, OP_BIAS) == ("not run", "not run")


def _log(text):
    def change(folder):
        (folder / OP_LOG).write_text(text)
    return change


def _replaced(old, new):
    def change(folder):
        log = folder / OP_LOG
        assert old in log.read_text()
        log.write_text(log.read_text().replace(old, new))
    return change


def _removed(name):
    def change(folder):
        (folder / name).unlink()
    return change


@pytest.mark.parametrize("change, reason", [
    (_replaced("bias_ma = 6.3127472643e+00\n", ""), "the run printed no bias_ma"),
    (_replaced("bias_ma = 6.3127472643e+00", "bias_ma = 6.31x"), "bias_ma = '6.31x' is not a number"),
    (_replaced("bias_ma = 6.3127472643e+00", "bias_ma = nan"), "bias_ma = nan is not finite"),
    (_replaced("bias_ma = 6.3127472643e+00", "bias_ma = 6.3127472643e+00\nbias_ma = 6.3"),
     "the run printed bias_ma 2 times"),
    (_replaced("No. of Data Rows", "Error: no such vector vce_q1\nNo. of Data Rows"),
     "ngspice stopped: Error: no such vector vce_q1"),
    (_log(""), "the run printed no bias_ma"),
    (_removed(OP_LOG), "no run.log or post.log or command.log"),
    (_removed(Path("sim") / "spec" / "values.csv"), "signoff sim exited with 0 and wrote no"),
    (_removed("sim.log"), "no log of signoff sim"),
])
def test_missing_or_garbled_op_value_fails_the_point(tmp_path, monkeypatch, change, reason):
    fake_steps(monkeypatch, op=change)
    outcome = check(tmp_path)
    assert outcome.verdict == "failing"
    assert list(outcome.failures) == ["op"]
    assert reason in outcome.failures["op"]
    assert outcome.bias is None
    assert layout_study.bias_cells(outcome, OP_BIAS) == ("no value", "no value")


def test_op_run_past_its_limit_fails_the_point(tmp_path, monkeypatch):
    fake_steps(monkeypatch)
    fake_simulate(monkeypatch, _removed(Path("sim") / "spec" / "values.csv"), status=None)
    outcome = check(tmp_path)
    assert outcome.failures["op"].startswith("signoff sim ran past its limit and wrote no ")


def test_op_run_that_signoff_voided_fails_the_point(tmp_path, monkeypatch):
    def voided(folder):
        (folder / "sim.log").write_text("op tt_27: ngspice exited with 1; see sim/spec/op/tt_27/run.log\n")
    fake_steps(monkeypatch, op=voided)
    outcome = check(tmp_path)
    assert outcome.failures == {"op": "ngspice exited with 1"}


def outcome_of(name, bias):
    point = layout_study.plan(DESIGN.read_text(), [name])[0][0].point
    return layout_study.Outcome(point, bias=bias)


@pytest.mark.parametrize("names", [("cin.pieces:1.5", "ccomp.l:0.5"), ("ccomp.l:0.5", "cin.pieces:1.5")])
def test_largest_move_of_the_points_that_keep_the_bias_sizes(names):
    biases = {"cin.pieces:1.5": 6.40, "ccomp.l:0.5": 6.20}
    outcomes = [outcome_of("design", 6.30), outcome_of("rset.l:1.5", 9.0)]
    outcomes += [outcome_of(name, biases[name]) for name in names]
    point, moved = layout_study.largest_move(outcomes, 6.30)
    assert point.name == "cin.pieces:1.5"
    assert moved == pytest.approx(100 * (6.40 / 6.30 - 1))


@pytest.mark.parametrize("names", [("cout.pieces:1.5", "rzero.l:1.5"), ("rzero.l:1.5", "cout.pieces:1.5")])
def test_largest_move_counts_a_fall_as_a_move(names):
    biases = {"cout.pieces:1.5": 6.25, "rzero.l:1.5": 6.33}
    outcomes = [outcome_of(name, biases[name]) for name in names]
    point, moved = layout_study.largest_move(outcomes, 6.30)
    assert point.name == "cout.pieces:1.5"
    assert moved < 0


def test_largest_move_passes_over_points_without_a_bias():
    outcomes = [outcome_of("cin.pieces:1.5", None), outcome_of("rl.l:0.5", 3.1), outcome_of("design", 6.3)]
    assert layout_study.largest_move(outcomes, 6.3) is None


@pytest.mark.parametrize("outcomes, expected", [
    ([outcome_of("cin.pieces:1.5", 6.3)], (None, "the run holds no design point")),
    ([outcome_of("design", None)], (None, "the design point gave no bias")),
    ([outcome_of("design", 0.0)], (None, "the design point's bias of 0 mA is not above zero")),
    ([outcome_of("design", 1e-9)], (1e-9, None)),
])
def test_reference_is_the_design_points_bias(outcomes, expected):
    assert layout_study.reference(outcomes) == expected


def test_without_a_design_bias_no_point_has_a_change():
    outcome = outcome_of("cin.pieces:1.5", 6.3)
    assert layout_study.bias_cells(outcome, None) == ("6.300", "no design bias")
    assert layout_study.bias_summary([outcome]) == "No point has a change of its bias, since the run holds no " \
                                                   "design point."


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
    assert "| re.w:0.5 | 8 | failing | lvs | not run | not run |" in text
    assert "- `re.w:0.5` fails lvs: lna: 37 nets in the layout, 38 in the schematic;" in text
    assert "| pmirror.cas_units | 5 | 3 | 8 | sets |" in text
    assert "| cin.pieces | 2 | 1 | 3 | keeps |" in text
    assert "- `qr.instances:0.5` rounds to 1, the design's own value." in text


def test_report_gives_the_bias_of_each_point(tmp_path, monkeypatch):
    monkeypatch.setattr(layout_study.runner, "snapshot", lambda root, folder: shutil.copytree(root / "design",
                                                                                            folder / "design"))
    monkeypatch.setattr(layout_study.revision, "name", lambda root: "commit copied")
    fake_steps(monkeypatch)
    biases = {"design": "6.3127472643e+00", "cin.pieces_x1.5": "6.3261725098e+00", "rset.l_x1.5": "9.47e+00",
              "ccomp.l_x0.5": "6.3x"}

    def by_point(folder):
        _replaced("bias_ma = 6.3127472643e+00", f"bias_ma = {biases[folder.name]}")(folder)
    fake_simulate(monkeypatch, by_point)
    report = tmp_path / "layout_study.md"
    names = ["design", "cin.pieces:1.5", "rset.l:1.5", "ccomp.l:0.5"]
    status = layout_study.main([str(tmp_path / "out"), str(report), "--points", *names, "--workers", "2"])
    assert status == 1
    text = report.read_text()
    assert ("The design point carries 6.313 mA. The run holds 2 points that keep the bias sizes, and 1 of them "
            "gave a bias. The largest move among them is +0.21% at `cin.pieces:1.5`.") in text
    assert "| design |  | clean |  | 6.313 | +0.00 |" in text
    assert "| cin.pieces:1.5 | 3 | clean |  | 6.326 | +0.21 |" in text
    rset = layout_study.scaled(DESIGN.read_text(), "rset.l", 1.5)[1]
    assert f"| rset.l:1.5 | {rset:g} | clean |  | 9.470 | +50.01 |" in text
    assert "| ccomp.l:0.5 | 32 | failing | op | no value | no value |" in text
    assert "- `ccomp.l:0.5` fails op: bias_ma = '6.3x' is not a number" in text


@pytest.mark.parametrize("bias, ending", [
    (6.326, "The run holds 1 point that keeps the bias sizes, and it gave a bias. The largest move among them is "
            "+0.21% at `cin.pieces:1.5`."),
    (None, "The run holds 1 point that keeps the bias sizes, and it gave none."),
])
def test_summary_of_a_single_point_that_keeps_the_bias_sizes(bias, ending):
    outcomes = [outcome_of("design", 6.313), outcome_of("rset.l:1.5", 9.47), outcome_of("cin.pieces:1.5", bias)]
    assert layout_study.bias_summary(outcomes) == "The design point carries 6.313 mA. " + ending
