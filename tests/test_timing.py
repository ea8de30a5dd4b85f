# CPU time per bench from the file times of signoff's run folders
import os

import pytest

from lagtune import timing

START = 1_800_000_000.0


def run_folder(spec, bench, run, seconds, files=("run.sp", "run.log.cmd", "run.log")):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for index, name in enumerate(files):
        path = folder / name
        path.write_text("")
        written = START if index < len(files) - 1 else START + seconds
        os.utime(path, (written, written))
    return folder


def test_the_runs_and_minutes_of_each_bench_match_their_file_times(tmp_path):
    run_folder(tmp_path, "op", "tt_27", 10.0)
    run_folder(tmp_path, "op", "tt_27_sample_1", 20.0)
    run_folder(tmp_path, "twotone", "tt_27", 90.0)

    found = {bench.name: bench for bench in timing.benches(tmp_path)}
    assert found["op"].runs == 2
    assert found["op"].seconds == pytest.approx(30.0)
    assert found["op"].per_run == pytest.approx(15.0)
    assert found["twotone"].minutes == pytest.approx(1.5)

    text = timing.table(found.values())
    assert text.splitlines()[2] == "| twotone | 1 | 1.5 | 90.0 |"
    assert text.splitlines()[3] == "| op | 2 | 0.5 | 15.0 |"
    assert text.splitlines()[4] == "| all | 3 | 2.0 | |"


@pytest.mark.parametrize("op_seconds, twotone_seconds, first", [(200.0, 90.0, "op"), (20.0, 90.0, "twotone")])
def test_the_costliest_bench_comes_first_in_either_order(tmp_path, op_seconds, twotone_seconds, first):
    run_folder(tmp_path, "op", "tt_27", op_seconds)
    run_folder(tmp_path, "twotone", "tt_27", twotone_seconds)

    assert timing.table(timing.benches(tmp_path)).splitlines()[2].startswith(f"| {first} |")


def test_a_post_script_counts_with_its_run(tmp_path):
    run_folder(tmp_path, "twotone", "tt_27", 60.0, files=("run.sp", "run.log.cmd", "run.log", "post.log"))

    assert timing.benches(tmp_path)[0].seconds == pytest.approx(60.0)


def test_a_run_of_no_length_is_printed_as_zero(tmp_path):
    run_folder(tmp_path, "op", "tt_27", 0.0)

    assert "| op | 1 | 0.0 | 0.0 |" in timing.table(timing.benches(tmp_path))


def test_a_run_with_no_log_fails(tmp_path):
    run_folder(tmp_path, "op", "tt_27", 10.0, files=("run.sp", "run.log.cmd"))

    with pytest.raises(timing.TimingError, match="did not finish"):
        timing.benches(tmp_path)


def test_a_folder_that_signoff_did_not_start_fails(tmp_path):
    run_folder(tmp_path, "op", "tt_27", 10.0, files=("run.sp", "run.log"))

    with pytest.raises(timing.TimingError, match="no run folder"):
        timing.benches(tmp_path)


def test_a_bench_with_no_runs_fails(tmp_path):
    (tmp_path / "op").mkdir()

    with pytest.raises(timing.TimingError, match="no run in it"):
        timing.benches(tmp_path)


def test_an_empty_or_missing_spec_folder_fails(tmp_path):
    with pytest.raises(timing.TimingError, match="no bench folders"):
        timing.benches(tmp_path)
    with pytest.raises(timing.TimingError, match="no such folder"):
        timing.benches(tmp_path / "missing")


def test_the_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    assert timing.main([str(tmp_path / "missing")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_a_command_bench_is_timed_from_its_own_log(tmp_path):
    run_folder(tmp_path, "loop", "tt_27", 14.0, files=("cells.spice", "command.log.cmd", "command.log"))

    assert timing.benches(tmp_path)[0].seconds == pytest.approx(14.0)


def test_a_command_bench_with_no_log_fails(tmp_path):
    run_folder(tmp_path, "loop", "tt_27", 14.0, files=("cells.spice", "command.log.cmd"))

    with pytest.raises(timing.TimingError, match="did not finish"):
        timing.benches(tmp_path)
