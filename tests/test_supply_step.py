# The supply-step bench against a stand-in whose drop settles with one known time constant
import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT, ngspice
from lagtune import measure, servo

DECK = ROOT / "benches" / "supply_step.sp"
CELL = ROOT / "tests" / "cases" / "supply_step" / "lag.spice"
CONFIGURATION = ROOT / "signoff" / "lna.toml"

# The stand-in's drop is 1.5 V (1 + 0.5 (VCC - 3.3 V)) behind a lag of 1 kohm and 5 nF.
TAU = 5e-6
SLOPE = 0.5
STEP = 0.1
EDGE = 1.005e-6


def run(tmp_path):
    lines = DECK.read_text().splitlines()
    deck = "\n".join([lines[0], ".param vdd=3.3", CELL.read_text()] + lines[1:])
    return ngspice(tmp_path, deck)


def test_the_peak_and_the_settled_error_match_the_lag(tmp_path):
    values = run(tmp_path)

    # At the edge the drop is still the old one, short by 0.05/1.05 of the new one
    peak = SLOPE * STEP / (1 + SLOPE * STEP) * 100
    assert math.isclose(values["step_peak_pct"], peak, rel_tol=0.02)

    # The window starts 5 us after the step, where exp(-1) of the peak is left
    error = peak * math.exp(-(6e-6 - EDGE) / TAU)
    assert math.isclose(values["step_error_pct"], error, rel_tol=0.05)
    assert values["step_error_pct"] < values["step_peak_pct"] / 2


def test_the_ringing_window_matches_the_lag(tmp_path):
    run(tmp_path)
    figures = measure.measure_supply_step(tmp_path)

    # The lag falls monotonically, so the window's largest deviation is at its start
    peak = SLOPE * STEP / (1 + SLOPE * STEP) * 100
    start = 1e-6 + measure.RING_WINDOW_S[0]
    assert math.isclose(figures["step_ring_pct"], peak * math.exp(-(start - EDGE) / TAU), rel_tol=0.02)


# The ringing figure on synthetic waveforms
DROP = 1.5
STEP_EDGE = 1e-6
PEAK = 0.074


def ring_limit():
    rows = tomllib.loads(CONFIGURATION.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "supply_step.step_ring_pct")


def waveform(deviation, stop=11e-6, step=10e-9):
    """A drop that holds until the edge and then deviates by the given share of itself."""
    time = np.arange(0, stop + step / 2, step)
    after = np.clip(time - STEP_EDGE, 0, None)
    return time, DROP * (1 + np.where(time < STEP_EDGE, 0.0, deviation(after)))


def write(folder, time, drop, settings=None):
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / measure.STEP_WAVEFORM, np.column_stack([time, drop]))
    if settings is None:
        settings = f"drop_high_v = {DROP}\nedge_s = {STEP_EDGE}\n"
    (folder / measure.STEP_SETTINGS).write_text(settings)
    return folder


def ringing(folder):
    return measure.measure_supply_step(folder)["step_ring_pct"]


def model(margin_deg, crossover_hz=541.5e3):
    return lambda after: PEAK * servo.step_deviation(after, crossover_hz, margin_deg)


def test_a_settled_servo_passes(tmp_path):
    assert ringing(write(tmp_path, *waveform(model(72)))) < ring_limit() / 10


def test_a_servo_of_28_degrees_fails(tmp_path):
    assert ringing(write(tmp_path, *waveform(model(28)))) > ring_limit()


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_a_decay_either_side_of_the_limit(tmp_path, share, passes):
    # Decays by e over the window from a start that lies at the given share of the limit
    start = ring_limit() / 100 * share
    tau = measure.RING_WINDOW_S[1] - measure.RING_WINDOW_S[0]
    decay = lambda after: start * np.exp(-(after - measure.RING_WINDOW_S[0]) / tau)
    assert (ringing(write(tmp_path, *waveform(decay))) <= ring_limit()) == passes


@pytest.mark.parametrize("first, second", [(0.002, -0.003), (-0.003, 0.002), (0.003, 0.002), (0.002, 0.003)])
def test_the_largest_deviation_is_taken_in_either_order(tmp_path, first, second):
    middle = sum(measure.RING_WINDOW_S) / 2

    def bumps(after):
        return np.where(np.abs(after - (measure.RING_WINDOW_S[0] + middle) / 2) < 0.2e-6, first, 0.0) + \
            np.where(np.abs(after - (middle + measure.RING_WINDOW_S[1]) / 2) < 0.2e-6, second, 0.0)

    assert math.isclose(ringing(write(tmp_path, *waveform(bumps))), max(abs(first), abs(second)) * 100)


def test_a_deviation_outside_the_window_is_not_read(tmp_path):
    edge = lambda after: np.where(after < measure.RING_WINDOW_S[0] - 0.1e-6, PEAK, 0.0)
    assert ringing(write(tmp_path, *waveform(edge))) == 0


def test_a_missing_waveform_fails(tmp_path):
    folder = write(tmp_path, *waveform(model(72)))
    (folder / measure.STEP_WAVEFORM).unlink()
    with pytest.raises(measure.MeasureError, match="no waveform"):
        ringing(folder)


def test_a_garbled_waveform_fails(tmp_path):
    folder = write(tmp_path, *waveform(model(72)))
    lines = (folder / measure.STEP_WAVEFORM).read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    (folder / measure.STEP_WAVEFORM).write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        ringing(folder)


def test_a_waveform_that_stops_before_the_window_ends_fails(tmp_path):
    folder = write(tmp_path, *waveform(model(72), stop=STEP_EDGE + 3e-6))
    with pytest.raises(measure.MeasureError, match="before the window ends"):
        ringing(folder)


def test_a_coarse_step_in_the_window_fails(tmp_path):
    folder = write(tmp_path, *waveform(model(72), step=100e-9))
    with pytest.raises(measure.MeasureError, match="a step of"):
        ringing(folder)


@pytest.mark.parametrize("settings, message", [
    (f"edge_s = {STEP_EDGE}\n", "no drop_high_v"),
    (f"drop_high_v = 0\nedge_s = {STEP_EDGE}\n", "not positive"),
    (f"drop_high_v = {DROP}\nedge_s = one\n", "not a number"),
])
def test_bad_settings_fail(tmp_path, settings, message):
    folder = write(tmp_path, *waveform(model(72)), settings=settings)
    with pytest.raises(measure.MeasureError, match=message):
        ringing(folder)


def test_the_command_fails_on_a_missing_folder(tmp_path):
    assert measure.main(["supply_step", str(tmp_path / "none")]) == 1
