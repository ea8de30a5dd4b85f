# The two-pole servo model against the closed-form second-order response
import math

import numpy as np
import pytest

from lagtune import servo

CROSSOVER = 541.5e3


@pytest.mark.parametrize("margin", [28, 45, 72])
def test_the_loop_crosses_over_with_its_margin(margin):
    p1, p2 = servo.loop_poles(CROSSOVER, margin)
    s = 2j * math.pi * CROSSOVER
    loop = 10 ** (servo.GAIN_DB / 20) / ((1 + s / p1) * (1 + s / p2))
    assert math.isclose(abs(loop), 1, rel_tol=1e-6)
    assert math.isclose(180 + math.degrees(np.angle(loop)), margin, abs_tol=1e-4)


def test_the_ringing_decays_as_the_closed_loop_poles_say():
    # s^2 + (p1 + p2) s + p1 p2 (1 + T0) = 0, so successive extrema of opposite sign
    # shrink by exp(-pi zeta / sqrt(1 - zeta^2))
    p1, p2 = servo.loop_poles(CROSSOVER, 28)
    natural = math.sqrt(p1 * p2 * (1 + 10 ** (servo.GAIN_DB / 20)))
    damping = (p1 + p2) / (2 * natural)
    expected = math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))

    time = np.linspace(0, 20e-6, 200001)
    deviation = servo.step_deviation(time, CROSSOVER, 28)
    turns = np.where(np.diff(np.sign(np.diff(deviation))) != 0)[0] + 1
    first, second = deviation[turns[0]], deviation[turns[1]]
    assert first < 0 < second
    assert math.isclose(-second / first, expected, rel_tol=1e-3)


def test_the_deviation_starts_at_one_and_settles():
    deviation = servo.step_deviation(np.linspace(0, 50e-6, 5001), CROSSOVER, 72)
    assert math.isclose(deviation[0], 1, abs_tol=1e-9)
    assert abs(deviation[-1]) < 1e-9


def test_less_margin_rings_longer():
    shares = [servo.window_share(CROSSOVER, margin, 2e-6, 4e-6) for margin in (72, 45, 28)]
    assert shares == sorted(shares)
    assert shares[-1] > 100 * shares[0]


@pytest.mark.parametrize("margin, crossover", [(0, CROSSOVER), (90, CROSSOVER), (45, 0)])
def test_a_loop_that_two_poles_cannot_make_fails(margin, crossover):
    with pytest.raises(servo.ServoError):
        servo.loop_poles(crossover, margin)
