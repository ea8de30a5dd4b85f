import math

import pytest

from conftest import CASES, ROOT, ngspice, single_thread

BENCH = ROOT / "benches" / "noise.sp"
CELL = CASES / "series_resistor.sp"
TOLERANCE_DB = 0.05


def expected_nf_db(series_r, kelvin):
    return 10 * math.log10(1 + series_r / 50 * kelvin / 290)


def run_bench(folder, celsius, series_r=50):
    deck = BENCH.read_text()
    assert "{vdd}" in deck
    assert "$ROOT" not in deck, "noise.sp includes a file that this test does not provide"

    cell = CELL.read_text().replace(".param series_r=50", f".param series_r={series_r}")
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, cell, f".temp {celsius}", body.replace("{vdd}", "3.3")])
    return ngspice(folder, single_thread(deck))


@pytest.mark.parametrize("celsius", [-40, 27, 125])
def test_series_resistor_known_answer(tmp_path, celsius):
    values = run_bench(tmp_path, celsius)
    want = expected_nf_db(50, celsius + 273.15)
    assert abs(values["nf_db"] - want) < TOLERANCE_DB, (values["nf_db"], want)
    assert abs(values["nf_1g_db"] - values["nf_4g_db"]) < 1e-3


def test_series_resistor_scales_with_resistance(tmp_path):
    values = run_bench(tmp_path, 27, series_r=200)
    assert abs(values["nf_db"] - expected_nf_db(200, 300.15)) < TOLERANCE_DB


# Same run, the formula with the source at 317 K or the resistor doubled must miss
@pytest.mark.parametrize("series_r, kelvin", [(50, 317.0), (100, 300.15)])
def test_factor_slip_is_caught(tmp_path, series_r, kelvin):
    values = run_bench(tmp_path, 27)
    assert abs(values["nf_db"] - expected_nf_db(series_r, kelvin)) > TOLERANCE_DB
