# The supply-step bench against a stand-in whose drop settles with one known time constant
import math

from conftest import ROOT, ngspice

DECK = ROOT / "benches" / "supply_step.sp"
CELL = ROOT / "tests" / "cases" / "supply_step" / "lag.spice"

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
