import math

import pytest

from lagtune import optimum

# A parabola in log10 of the density with its least value 0.2 at 1.2 mA/um2
CENTRE = 1.2
DENSITIES = [0.1, 0.25, 0.6, 1.0, 3.0, 7.0, 20.0]


def bowl(density):
    return 0.2 + 0.3 * (math.log10(density) - math.log10(CENTRE)) ** 2


def test_an_unequal_sweep_in_either_order_gives_the_same_optimum():
    values = [bowl(d) for d in DENSITIES]
    rising = optimum.find(DENSITIES, values, "min")
    falling = optimum.find(DENSITIES[::-1], values[::-1], "min")
    assert rising == falling
    # The parabola through three points of a parabola is the parabola itself
    assert rising.density == pytest.approx(CENTRE, rel=1e-9)
    assert rising.value == pytest.approx(0.2, rel=1e-9)


def test_a_peak_is_found_as_well():
    values = [5 - bowl(d) for d in DENSITIES]
    assert optimum.find(DENSITIES, values, "max").density == pytest.approx(CENTRE, rel=1e-9)


@pytest.mark.parametrize("edge", [0, -1])
def test_an_optimum_on_an_end_point_is_refused(edge):
    values = [bowl(d) for d in DENSITIES]
    values[edge] = 0.0
    with pytest.raises(optimum.OptimumError, match="point of the sweep"):
        optimum.find(DENSITIES, values, "min")


def test_a_minimum_on_the_last_point_of_a_falling_sweep_is_refused():
    densities = [0.1, 0.3, 1.0, 3.0]
    with pytest.raises(optimum.OptimumError, match="last point"):
        optimum.find(densities, [4.0, 3.0, 2.0, 1.0], "min")


@pytest.mark.parametrize("order", [1, -1])
def test_a_repeated_density_with_two_values_is_refused(order):
    densities = [0.1, 0.5, 0.5, 1.0, 3.0][::order]
    values = [0.5, 0.3, 0.31, 0.25, 0.4][::order]
    with pytest.raises(optimum.OptimumError, match="appears twice"):
        optimum.find(densities, values, "min")


def test_a_repeated_density_with_one_value_is_one_point():
    densities = [0.1, 0.5, 0.5, 1.0, 3.0]
    values = [0.5, 0.3, 0.3, 0.25, 0.4]
    assert optimum.find(densities, values, "min").index == 2


@pytest.mark.parametrize("densities, values", [
    ([0.1, 1.0], [0.5, 0.4]),
    ([0.1, 1.0, 1.0], [0.5, 0.4, 0.4]),
])
def test_fewer_than_three_points_are_refused(densities, values):
    with pytest.raises(optimum.OptimumError, match="distinct points"):
        optimum.find(densities, values, "min")


@pytest.mark.parametrize("densities, values", [
    ([0.1, 1.0, 3.0, 10.0], [0.5, float("nan"), 0.3, 0.4]),
    ([0.1, float("nan"), 3.0, 10.0], [0.5, 0.2, 0.3, 0.4]),
])
def test_a_nan_is_refused(densities, values):
    with pytest.raises(optimum.OptimumError, match="not a number"):
        optimum.find(densities, values, "min")


def test_a_density_of_zero_is_refused():
    with pytest.raises(optimum.OptimumError, match="logarithm"):
        optimum.find([0.0, 1.0, 3.0, 10.0], [0.5, 0.2, 0.3, 0.4], "min")
