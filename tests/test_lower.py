# The stand-in for the lower side of a three-sigma row with a least value
import math

import pytest

from conftest import ROOT
from lagtune import lower


def write_samples(folder, values, bench="band", corner="slow_fast_125", figure="s21_db"):
    for index, value in enumerate(values, 1):
        run = folder / bench / f"{corner}_sample_{index}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(f"Circuit: lna band\n{figure}              =  {value}\n")
    return folder


def test_mean_less_three_sigma_against_a_hand_figure(tmp_path):
    # 12.0, 12.2 and 12.4: mean 12.2, sample sigma 0.2, so 11.6 at three sigma below
    write_samples(tmp_path, [12.4, 12.0, 12.2])
    mean, sigma, low = lower.lower_side(lower.samples(tmp_path / "band", "slow_fast_125", "s21_db", 3))
    assert (mean, sigma, low) == pytest.approx((12.2, 0.2, 11.6))


CONFIGURATION = """
[[spec]]
name = "s21_3sigma"
figure = "band.s21_db"
min = {least}
samples = 3
statistic = "3sigma"
corners = ["slow_fast_125"]
"""


def project(tmp_path, values, least=12.0, text=CONFIGURATION):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.toml").write_text(text.format(least=least))
    write_samples(tmp_path / "build" / "signoff" / "lna" / "spec", values)
    return ["signoff/lna.toml", "s21_3sigma"]


@pytest.mark.parametrize("least, status", [(11.59, 0), (11.61, 1)])
def test_a_limit_just_either_side_of_the_lower_side(tmp_path, monkeypatch, least, status):
    argv = project(tmp_path, [12.0, 12.2, 12.4], least)
    monkeypatch.chdir(tmp_path)
    assert lower.main(argv) == status


def test_the_lower_side_is_below_the_mean_whatever_the_order():
    for values in ([13.0, 12.0], [12.0, 13.0]):
        mean, sigma, low = lower.lower_side(values)
        assert low == pytest.approx(12.5 - 3 * math.sqrt(0.5))
        assert low < mean


def test_a_missing_sample_stops(tmp_path, monkeypatch):
    argv = project(tmp_path, [12.0, 12.2])
    monkeypatch.chdir(tmp_path)
    assert lower.main(argv) == 2


@pytest.mark.parametrize("text", ["s21_db = nan\n", "s21_db = twelve\n", "no figure here\n",
                                  "s21_db = 12.1\ns21_db = 12.2\n"])
def test_a_garbled_sample_stops(tmp_path, monkeypatch, text):
    argv = project(tmp_path, [12.0, 12.2, 12.4])
    (tmp_path / "build" / "signoff" / "lna" / "spec" / "band" / "slow_fast_125_sample_2" / "run.log").write_text(text)
    monkeypatch.chdir(tmp_path)
    assert lower.main(argv) == 2


@pytest.mark.parametrize("edit", [("min = {least}", "max = {least}"), ('statistic = "3sigma"', 'statistic = "mean"'),
                                  ('corners = ["slow_fast_125"]', 'corners = ["slow_fast_125", "ss_125"]'),
                                  ('figure = "band.s21_db"', 'figure = "s21_db"'), ("[[spec]]", "[[spec]\n")])
def test_a_row_it_cannot_read_stops(tmp_path, monkeypatch, edit):
    argv = project(tmp_path, [12.0, 12.2, 12.4], text=CONFIGURATION.replace(*edit))
    monkeypatch.chdir(tmp_path)
    assert lower.main(argv) == 2


def test_the_committed_row_is_readable():
    assert lower.row(ROOT / "signoff" / "lna.toml", "s21_3sigma") == ("band", "s21_db", "slow_fast_125", 12.0, 30)
