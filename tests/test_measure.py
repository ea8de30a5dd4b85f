import math
import re

import numpy as np
import pytest

from conftest import CASES, ngspice, run_module
from lagtune import measure

CUBIC = CASES / "twotone" / "cubic.sp"

# Cubic case: y = a1 x + a3 x^3 with x = Vs / 2 behind a matched 50 ohm input. The IM3 product
# meets the tone where a1 A = (3/4) |a3| A^3, and the available power there is A^2 / 100.
A1 = 4.0
A3 = -336.0
CUBIC_IIP3_DBM = 10 * math.log10((4 / 3) * abs(A1 / A3) / 100 / 1e-3)


def cubic_deck(**params):
    text = CUBIC.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    return text


def run_cubic(folder, **params):
    ngspice(folder, cubic_deck(**params))
    return measure.measure_folder(folder, with_fom=False)


# Figure of merit
def test_fom_of_the_91_ghz_amplifier():
    # Table 4-2: 13 dB, NF 5.1 dB, IIP3 -5.4 dBm, 8.1 mW at 91 GHz, 16 GHz of bandwidth
    assert measure.fom(13, -5.4, 91, 5.1, 8.1) == pytest.approx(28.9, abs=0.05)
    assert measure.fom_bandwidth(13, -5.4, 91, 16, 5.1, 8.1) == pytest.approx(12.1, abs=0.05)


def test_fom_takes_f_minus_one_as_a_ratio():
    in_db = 10 * math.log10(10 ** 0.51 - 1)
    assert measure.fom(13, -5.4, 91, in_db, 8.1) != pytest.approx(28.9, abs=1)
    noise_figure_in_db = 10 ** 1.3 * 10 ** -0.54 * 91 / ((5.1 - 1) * 8.1)
    assert noise_figure_in_db != pytest.approx(28.9, abs=1)


def test_fom_against_its_formula_at_one_point():
    gain = 10 ** 1.4
    iip3_mw = 10 ** -0.6
    f_minus_one = 10 ** 0.2 - 1
    assert measure.fom(14, -6, 2.45, 2, 20) == pytest.approx(gain * iip3_mw * 2.45 / (f_minus_one * 20))


@pytest.mark.parametrize("args", [(14, -6, 2.45, 0, 20), (14, -6, 2.45, 2, 0), (14, -6, 0, 2, 20),
                                  (14, float("nan"), 2.45, 2, 20)])
def test_fom_refuses_figures_without_meaning(args):
    with pytest.raises(measure.MeasureError):
        measure.fom(*args)


# Powers
def test_powers_against_their_formulas():
    # 1 V open circuit into 50 ohm gives 1/400 W available; 1 V peak into 50 ohm delivers 10 mW.
    assert measure.available_dbm(1.0) == pytest.approx(10 * math.log10(2.5))
    assert measure.delivered_dbm(1.0) == pytest.approx(10.0)
    assert measure.source_amplitude(measure.available_dbm(0.02)) == pytest.approx(0.02)


def tone(amplitude, frequency, step=4e-12, stop=40e-9, start=0.0):
    time = start + step * np.arange(round((stop - start) / step) + 1)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


def test_amplitude_of_a_coherent_tone():
    time, voltage = tone(0.5, 2.4e9)
    found = measure.amplitudes(time, voltage, 20e-9, 10e-9, 4e-12, [2.4e9, 2.3e9])
    assert found[0] == pytest.approx(0.5, rel=1e-9)
    assert found[1] < 1e-9


def test_a_window_of_partial_periods_is_refused():
    time, voltage = tone(0.5, 2.4e9)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.amplitudes(time, voltage, 20e-9, 10.2e-9, 4e-12, [2.4e9])


def test_a_simulator_step_unlike_the_decks_is_refused():
    time, voltage = tone(0.5, 2.4e9, step=2e-12)
    with pytest.raises(measure.MeasureError, match="took a step of 2e-12"):
        measure.amplitudes(time, voltage, 20e-9, 10e-9, 4e-12, [2.4e9])


def test_one_cut_step_in_the_window_is_refused():
    time, voltage = tone(0.5, 2.4e9)
    cut = int(np.searchsorted(time, 25e-9))
    time = np.insert(time, cut, time[cut] - 1e-12)
    voltage = np.insert(voltage, cut, voltage[cut])
    with pytest.raises(measure.MeasureError, match="took a step of 1e-12"):
        measure.amplitudes(time, voltage, 20e-9, 10e-9, 4e-12, [2.4e9])
    found = measure.amplitudes(time, voltage, 26e-9, 10e-9, 4e-12, [2.4e9])
    assert found[0] == pytest.approx(0.5, rel=1e-9)


def test_a_waveform_that_ends_inside_the_window_is_refused():
    time, voltage = tone(0.5, 2.4e9, stop=29e-9)
    with pytest.raises(measure.MeasureError, match="before the window ends"):
        measure.amplitudes(time, voltage, 20e-9, 10e-9, 4e-12, [2.4e9])


# The cubic deck
def test_cubic_iip3_matches_the_closed_form(tmp_path):
    figures = run_cubic(tmp_path)
    assert figures["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.05)


def test_cubic_tones_in_either_order(tmp_path):
    forward = run_cubic(tmp_path / "forward")
    backward = run_cubic(tmp_path / "backward", tone_low="2.50e9", tone_high="2.40e9")
    assert backward["iip3_dbm"] == pytest.approx(forward["iip3_dbm"], abs=0.01)


def test_a_drifting_output_is_refused(tmp_path):
    # 3e6 per second raises the gain by 0.26 dB from one 10 ns window to the next.
    with pytest.raises(measure.MeasureError, match="between the windows"):
        run_cubic(tmp_path, drift="3e6")


def test_an_im3_slope_of_two_is_refused(tmp_path):
    with pytest.raises(measure.MeasureError, match="IM3 slope"):
        run_cubic(tmp_path, bend="1")


# The checks at their limits
def level(pin, tones, products, later=None):
    first = measure.Window(tuple(tones), tuple(products))
    last = measure.Window(*later) if later else first
    return measure.Level(pin, (first, last))


def test_window_agreement_at_its_limit():
    low = level(-40, (-26, -26), (-90, -90))
    high_ok = level(-35, (-21, -21), (-75, -75), ((-21, -21), (-75 + 0.099, -75)))
    high_past = level(-35, (-21, -21), (-75, -75), ((-21, -21), (-75 + 0.101, -75)))
    measure.TwoTone((low, high_ok)).check()
    with pytest.raises(measure.MeasureError, match="between the windows"):
        measure.TwoTone((low, high_past)).check()


@pytest.mark.parametrize("slope, passes", [(2.71, True), (2.69, False), (3.29, True), (3.31, False)])
def test_slope_at_its_limits(slope, passes):
    low = level(-40, (-26, -26), (-90, -90))
    high = level(-35, (-21, -21), (-90 + 5 * slope, -75))
    result = measure.TwoTone((low, high))
    if passes:
        result.check()
    else:
        with pytest.raises(measure.MeasureError, match="IM3 slope"):
            result.check()


def test_iip3_is_the_least_in_either_order():
    # -8.0 and -8.1 dBm at the low level, -8.0 and -8.2 dBm at the high one
    low = level(-40, (-26, -26), (-90, -89.8))
    high = level(-35, (-21, -21), (-75, -74.6))
    for levels in [(low, high), (high, low)]:
        assert measure.TwoTone(levels).iip3_dbm() == pytest.approx(-8.2)
    flipped_low = level(-40, (-26, -26), (-89.8, -90))
    flipped_high = level(-35, (-21, -21), (-74.6, -75))
    assert measure.TwoTone((flipped_low, flipped_high)).iip3_dbm() == pytest.approx(-8.2)


def test_drift_is_the_greatest_in_either_order():
    one = level(-40, (-26, -26), (-90, -90), ((-26.02, -26), (-90, -90.05)))
    other = level(-40, (-26, -26), (-90, -90), ((-26.05, -26), (-90, -90.02)))
    assert one.drift_db() == pytest.approx(0.05)
    assert other.drift_db() == pytest.approx(0.05)


def test_slope_and_drift_are_the_worst_in_either_order():
    low = level(-40, (-26, -26), (-90, -90), ((-26, -26.03), (-90, -90)))
    steep = level(-35, (-21, -21), (-90 + 5 * 3.2, -90 + 5 * 2.9))
    shallow = level(-35, (-21, -21), (-90 + 5 * 2.9, -90 + 5 * 3.2))
    for high in (steep, shallow):
        for levels in [(low, high), (high, low)]:
            result = measure.TwoTone(levels)
            assert result.worst_slope() == pytest.approx(3.2)
            assert result.drift_db() == pytest.approx(0.03)


def test_tones_in_either_order_give_the_same_products():
    assert measure.products((2.5e9, 2.4e9)) == measure.products((2.4e9, 2.5e9))
    with pytest.raises(measure.MeasureError):
        measure.products((2.4e9, 2.4e9))


# Files
def write(path, text):
    path.write_text(text)
    return path


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.read_waveform(tmp_path / "absent.data")


@pytest.mark.parametrize("text, message", [
    (" 0 1\n 1e-12 x\n", "not a row of numbers"),
    (" 0 1 2\n 1e-12 1 2\n", "columns"),
    (" 0 1\n 0 2\n", "does not rise"),
    (" 0 nan\n 1e-12 1\n", "not finite"),
    (" 0 1\n", "fewer than two"),
])
def test_a_garbled_waveform_fails(tmp_path, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(write(tmp_path / "bad.data", text))


def test_a_missing_or_garbled_settings_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no settings file"):
        measure.measure_folder(tmp_path)
    write(tmp_path / measure.SETTINGS, "step_s = 4e-12\nwindow_s 1e-8\n")
    with pytest.raises(measure.MeasureError, match="not 'name = number'"):
        measure.measure_folder(tmp_path)
    write(tmp_path / measure.SETTINGS, "step_s = 4e-12\n")
    with pytest.raises(measure.MeasureError, match="no tone_low_hz"):
        measure.measure_folder(tmp_path)


def test_the_post_script_fails_on_a_folder_without_a_run(tmp_path):
    result = run_module("lagtune.measure", "twotone", tmp_path)
    assert result.returncode == 1
    assert "no settings file" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_the_post_script_prints_iip3_and_fom(tmp_path):
    ngspice(tmp_path, cubic_deck())
    with open(tmp_path / measure.SETTINGS, "a") as settings:
        settings.write("gain_db = 12.0412\nnf_db = 3.0103\npdc_mw = 10\nfrequency_ghz = 2.45\n")
    result = run_module("lagtune.measure", "twotone", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    iip3 = float(printed["iip3_dbm"])
    # G = 16, F - 1 = 1
    assert float(printed["fom"]) == pytest.approx(16 * 10 ** (iip3 / 10) * 2.45 / 10, rel=1e-4)
