import re
import shutil

import pytest

from conftest import CASES, ROOT
from lagtune.studies import runner

CONFIGURATION = "tests/cases/runner/runner.toml"
CORNERS = ["tt_27", "ff_125"]

# A signoff sim run of tests/cases/runner/hot_error.sp at tt_27 and ff_125, cut to its table, its
# log and the two run logs. The deck stops with an ngspice error at 125 C, so signoff left the row
# hot_supply out of values.csv at both corners.
FIXTURE = ROOT / "tests" / "fixtures" / "runner" / "hot_error"


def read(folder=FIXTURE, corners=CORNERS, status=1, **options):
    return runner.read(ROOT, CONFIGURATION, ["hot_error"], folder, corners, status=status, **options)


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    return folder


def log_of(folder, corner):
    return folder / "sim" / "spec" / "hot_error" / corner / "run.log"


# A real run with one corner failed
def test_failed_corner_reads_failed_and_the_good_one_keeps_its_value():
    table = read()
    assert table.listed == {}
    assert table.result("hot_supply", "tt_27") == (pytest.approx(7.43998), None)
    value, reason = table.result("hot_supply", "ff_125")
    assert value is None
    assert reason == 'ngspice: Error: RHS "v(nowhere)" invalid, vector nowhere is not available or has zero length.'


def test_value_from_the_run_folder_agrees_with_what_signoff_printed():
    printed = re.search(r"^hot_error tt_27: supply_ma=(\S+)$", (FIXTURE / "sim.log").read_text(), re.MULTILINE)
    value, _ = read().result("hot_supply", "tt_27")
    assert value == pytest.approx(float(printed.group(1)), abs=0.005)


def test_failed_run_keeps_what_it_printed_but_gives_no_value():
    run = read().run("hot_error", "ff_125")
    assert run.figures == {"supply_ma": [8.0928]}
    assert run.stop.startswith('Error: RHS "v(nowhere)" invalid (in ')
    assert run.value("supply_ma")[0] is None


def test_stop_in_the_log_fails_the_run_where_signoff_said_nothing(copy):
    (copy / "sim.log").write_text("")
    value, reason = read(copy).result("hot_supply", "ff_125")
    assert value is None
    assert reason.startswith('ngspice stopped: Error: RHS "v(nowhere)" invalid (in ')
    assert read(copy).result("hot_supply", "tt_27")[0] == pytest.approx(7.43998)


def test_reason_that_signoff_gave_fails_a_clean_folder(copy):
    log_of(copy, "ff_125").write_text("supply_ma = 8.0928\n")
    said = "hot_error ff_125: the post of bench hot_error exited with 1: measure: no settings; see x/post.log\n"
    (copy / "sim.log").write_text(said)
    assert read(copy).result("hot_supply", "ff_125") == \
        (None, "the post of bench hot_error exited with 1: measure: no settings")


def test_row_that_values_csv_lists_is_taken_from_it(copy):
    (copy / "sim" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nhot_supply,tt_27,7.5,mA,layout\nhot_supply,ff_125,8.1,mA,layout\n")
    table = read(copy, status=0)
    assert table.result("hot_supply", "tt_27") == (7.5, None)
    assert table.result("hot_supply", "ff_125") == (8.1, None)


# Missing or garbled input
def test_missing_values_csv_fails_with_a_clear_message(copy):
    (copy / "sim" / "spec" / "values.csv").unlink()
    with pytest.raises(runner.MissingTable, match=r"signoff sim exited with 1 and wrote no \S*values\.csv; "
                                                  r"see \S*sim\.log"):
        read(copy)


def test_time_out_without_a_table_says_so(copy):
    (copy / "sim" / "spec" / "values.csv").unlink()
    with pytest.raises(runner.MissingTable, match="signoff sim ran past its limit"):
        read(copy, status=None)


@pytest.mark.parametrize("text, message", [
    ("", "not signoff's table of values"),
    ("row;where;value\n", "not signoff's table of values"),
    ("row,where,value,unit,netlist\nhot_supply,tt_27,7.4,mA\n", "wrong number of fields"),
    ("row,where,value,unit,netlist\nhot_supply,tt_27,7.4x,mA,layout\n", "'7.4x' is not a number"),
    ("row,where,value,unit,netlist\nhot_supply,tt_27,7.4,A,layout\n", "is in 'A', not 'mA'"),
    ("row,where,value,unit,netlist\nhot_supply,ss_125,7.4,mA,layout\n", "'ss_125' is not a corner of the run"),
    ("row,where,value,unit,netlist\nhot_supply,tt_27,7.4,mA,schematic\n", "not the extracted one"),
    ("row,where,value,unit,netlist\nhot_supply,tt_27,7.4,mA,layout\nhot_supply,tt_27,7.4,mA,layout\n",
     "given twice"),
])
def test_garbled_values_csv_fails(copy, text, message):
    (copy / "sim" / "spec" / "values.csv").write_text(text)
    with pytest.raises(runner.RunnerError, match=re.escape(message)):
        read(copy)


def test_statistics_of_samples_are_passed_over(copy):
    (copy / "sim" / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\nhot_supply,"tt_27, 3sigma of 2 samples",7.9,mA,layout\n')
    assert read(copy).listed == {}


@pytest.mark.parametrize("text, reason", [
    ("", "the run printed no supply_ma"),
    ("supply_ma = 7.4\nsupply_ma = 7.5\n", "the run printed supply_ma 2 times"),
    ("supply_ma = 7.4x\n", "supply_ma = '7.4x' is not a number"),
    ("supply_ma = nan\n", "supply_ma = nan is not finite"),
])
def test_run_without_one_clear_figure_gives_no_value(copy, text, reason):
    (copy / "sim.log").write_text("")
    log_of(copy, "tt_27").write_text(text)
    value, found = read(copy).result("hot_supply", "tt_27")
    assert value is None
    assert found.startswith(reason)


def test_figure_named_error_is_no_stop(copy):
    (copy / "sim.log").write_text("")
    log_of(copy, "tt_27").write_text("error = 1.0\nsupply_ma = 7.4\n")
    assert read(copy).result("hot_supply", "tt_27") == (7.4, None)


def test_missing_run_folder_or_log_fails_its_corner(copy):
    (copy / "sim.log").write_text("")
    shutil.rmtree(log_of(copy, "ff_125").parent)
    log_of(copy, "tt_27").unlink()
    table = read(copy)
    assert table.result("hot_supply", "ff_125")[1].startswith("no run folder ")
    assert table.result("hot_supply", "tt_27")[1].startswith("no run.log or post.log or command.log in ")


def test_missing_log_of_signoff_fails(copy):
    (copy / "sim.log").unlink()
    with pytest.raises(runner.RunnerError, match=r"no log of signoff sim at \S*sim\.log"):
        read(copy)


def test_unknown_corner_row_or_run_is_refused():
    with pytest.raises(runner.RunnerError, match="no corner nowhere_27"):
        read(corners=["tt_27", "nowhere_27"])
    table = read()
    with pytest.raises(runner.RunnerError, match="no row"):
        table.result("s21", "tt_27")
    with pytest.raises(runner.RunnerError, match="was not part of the run"):
        table.run("hot_error", "ss_125")


def test_samples_have_their_own_runs():
    assert runner.wheres_of(["tt_27", "ff_125"], 2) == ["tt_27", "ff_125", "tt_27_sample_1", "tt_27_sample_2",
                                                        "ff_125_sample_1", "ff_125_sample_2"]


# The call
def test_simulate_logs_and_runs_in_its_own_folder(tmp_path, monkeypatch):
    calls = []

    def call(root, line, folder, processes, minutes):
        calls.append((root, line, folder))
        shutil.copytree(FIXTURE / "sim", folder / "sim")
        shutil.copy(FIXTURE / "sim.log", folder / "sim.log")
        return 1

    monkeypatch.setattr(runner, "call", call)
    folder = tmp_path / "point"
    table = runner.simulate(ROOT, CONFIGURATION, ["hot_error"], folder, corners=CORNERS, jobs=2)
    (root, line, called), = calls
    assert root == ROOT and called == folder.resolve()
    assert line == ["signoff", "sim", CONFIGURATION, "hot_error", "--corner", "tt_27,ff_125", "--samples", "0",
                    "-j", "2", "--out", str(folder.resolve() / "sim")]
    assert table.status == 1
    assert table.result("hot_supply", "tt_27")[0] == pytest.approx(7.43998)


def test_schematic_samples_command():
    line = runner.command("build/split/lna.toml", ["op"], "build/split", ["tt_27"], 100, True, 4)
    assert line == ["signoff", "sim", "build/split/lna.toml", "op", "--corner", "tt_27", "--samples", "100",
                    "-j", "4", "--out", "build/split/sim", "--schematic"]


def test_configuration_that_cannot_be_read_is_refused(tmp_path):
    (tmp_path / "study.toml").write_text("include = \n")
    with pytest.raises(runner.RunnerError, match="not TOML"):
        runner.simulate(tmp_path, "study.toml", ["op"], tmp_path / "run")
    with pytest.raises(runner.RunnerError, match="no such configuration"):
        runner.simulate(tmp_path, "missing.toml", ["op"], tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_case_configuration_runs_the_case_deck():
    assert (CASES / "runner" / "hot_error.sp").is_file()
    _, rows = runner.rows_of(ROOT, CONFIGURATION, ["hot_error"])
    assert rows == {"hot_supply": runner.Row("hot_supply", "hot_error", "supply_ma", "mA")}


# Many points at once
def test_each_keeps_the_order_of_its_items():
    assert runner.each(lambda item: item * 2, [3, 1, 2], 2, runner.Processes()) == [6, 2, 4]


def test_interrupt_stops_every_process_and_gives_no_results():
    processes = runner.Processes()

    def work(item):
        if item == 2:
            raise KeyboardInterrupt
        return item

    assert runner.each(work, [1, 2, 3], 1, processes) is None
    assert processes.stopped
    assert processes.run(["true"], ".", "/dev/null", 1) is None
