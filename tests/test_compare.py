# Two signoff runs compared run by run at the README's digits
import pytest

from lagtune import compare


def write_run(spec, bench, run, text, log="run.log"):
    folder = spec / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def pair(tmp_path, first, second, bench="sp", run="tt_27"):
    write_run(tmp_path / "a", bench, run, first)
    write_run(tmp_path / "b", bench, run, second)
    return tmp_path / "a", tmp_path / "b"


def test_equal_runs_agree(tmp_path):
    figures = compare.compare(*pair(tmp_path, "s21_db = 13.85\nk_min_ghz = 16.8\n", "s21_db = 13.85\nk_min_ghz = 16.8\n"))

    assert figures["sp.s21_db"].agrees
    assert figures["sp.s21_db"].runs == 1
    assert not figures["sp.k_min_ghz"].judged


@pytest.mark.parametrize("second, agrees", [("13.8549", True), ("13.8551", False), ("13.8451", True), ("13.8449", False)])
def test_half_the_readme_digit_is_the_limit(tmp_path, second, agrees):
    figures = compare.compare(*pair(tmp_path, "s21_db = 13.85\n", f"s21_db = {second}\n"))

    assert figures["sp.s21_db"].agrees is agrees


def test_a_figure_the_readme_does_not_quote_is_listed_and_not_judged(tmp_path):
    figures = compare.compare(*pair(tmp_path, "k_min_ghz = 16.8\n", "k_min_ghz = 20.1\n"))

    assert figures["sp.k_min_ghz"].largest == pytest.approx(3.3)
    assert figures["sp.k_min_ghz"].agrees
    assert "not judged" in compare.table(figures)


@pytest.mark.parametrize("first_run, second_run", [(0.001, 0.003), (0.003, 0.001)])
def test_the_largest_difference_and_its_run_in_either_order(tmp_path, first_run, second_run):
    for run, difference in (("ss_125", first_run), ("tt_27", second_run)):
        write_run(tmp_path / "a", "noise", run, "nf_db = 2.000\n")
        write_run(tmp_path / "b", "noise", run, f"nf_db = {2 + difference}\n")

    figure = compare.compare(tmp_path / "a", tmp_path / "b")["noise.nf_db"]
    assert figure.largest == pytest.approx(0.003)
    assert figure.where == ("noise/ss_125" if first_run > second_run else "noise/tt_27")
    assert figure.runs == 2


def test_a_post_script_and_a_command_bench_are_read(tmp_path):
    for side, value in (("a", "-6.06"), ("b", "-6.07")):
        write_run(tmp_path / side, "twotone", "tt_27", "gain_db = 13.8\n")
        write_run(tmp_path / side, "twotone", "tt_27", f"iip3_dbm = {value}\n", log="post.log")
        write_run(tmp_path / side, "loop", "tt_27", "phase_margin_deg = 78.9\n", log="command.log")

    figures = compare.compare(tmp_path / "a", tmp_path / "b")
    assert not figures["twotone.iip3_dbm"].agrees
    assert figures["loop.phase_margin_deg"].agrees


def test_the_command_line_fails_on_a_difference(tmp_path, capsys):
    first, second = pair(tmp_path, "s21_db = 13.85\n", "s21_db = 13.87\n")

    assert compare.main([str(first), str(second)]) == 1
    assert "differs: sp/tt_27" in capsys.readouterr().err


@pytest.mark.parametrize("second, message", [
    ("s21_db = 13.85\ns11_db = -15.6\n", "printed in one run only"),
    ("s21_db = 13.8x\n", "is no number"),
    ("s21_db = nan\n", "is 13.85 and nan"),
])
def test_a_garbled_or_uneven_run_fails(tmp_path, second, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.compare(*pair(tmp_path, "s21_db = 13.85\n", second))


def test_a_run_in_one_folder_only_fails(tmp_path):
    first, second = pair(tmp_path, "s21_db = 13.85\n", "s21_db = 13.85\n")
    write_run(first, "sp", "ss_125", "s21_db = 12.9\n")

    with pytest.raises(compare.CompareError, match="one folder only: sp/ss_125"):
        compare.compare(first, second)


def test_a_run_with_no_log_or_no_figure_fails(tmp_path):
    (tmp_path / "a" / "sp" / "tt_27").mkdir(parents=True)
    (tmp_path / "b" / "sp" / "tt_27").mkdir(parents=True)
    with pytest.raises(compare.CompareError, match="no run.log"):
        compare.compare(tmp_path / "a", tmp_path / "b")

    first, second = pair(tmp_path / "empty", "\n", "\n")
    with pytest.raises(compare.CompareError, match="no figure"):
        compare.compare(first, second)


def test_a_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="no such folder"):
        compare.compare(tmp_path / "a", tmp_path / "b")
    (tmp_path / "a").mkdir()
    with pytest.raises(compare.CompareError, match="no run folders"):
        compare.compare(tmp_path / "a", tmp_path / "a")
