"""Optimum current density of a sweep: least NFmin and greatest fT."""

import argparse
import math
import sys
from dataclasses import dataclass

from . import device


class OptimumError(Exception):
    pass


@dataclass(frozen=True)
class Optimum:
    density: float
    value: float
    index: int


def _sorted_points(densities, values):
    if len(densities) != len(values):
        raise OptimumError(f"{len(densities)} densities against {len(values)} values")
    points = {}
    for density, value in zip(densities, values):
        density, value = float(density), float(value)
        if not (math.isfinite(density) and math.isfinite(value)):
            raise OptimumError(f"a point of the sweep is not a number: density {density}, value {value}")
        if density <= 0:
            raise OptimumError(f"a density of {density} has no logarithm")
        if density in points and points[density] != value:
            raise OptimumError(f"density {density:g} appears twice, with {points[density]:g} and {value:g}")
        points[density] = value
    if len(points) < 3:
        raise OptimumError(f"a sweep of {len(points)} distinct points has no inner optimum")
    return sorted(points.items())


def find(densities, values, kind):
    """Density of the least ("min") or greatest ("max") value, refined by a parabola.

    The parabola runs through the best point and its two neighbours in sorted order, in the
    logarithm of the density, since sweeps are spaced by decades. An optimum on the first or
    last point is refused, because the sweep does not show where it lies.
    """
    if kind not in ("min", "max"):
        raise OptimumError(f"kind {kind!r} is neither min nor max")
    points = _sorted_points(densities, values)
    sign = 1 if kind == "min" else -1
    best = min(range(len(points)), key=lambda index: sign * points[index][1])
    if best in (0, len(points) - 1):
        edge = "first" if best == 0 else "last"
        raise OptimumError(f"the {kind}imum lies on the {edge} point of the sweep, at {points[best][0]:g}")

    (d0, y0), (d1, y1), (d2, y2) = points[best - 1:best + 2]
    x0, x1, x2 = math.log10(d0), math.log10(d1), math.log10(d2)
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    if sign * a <= 0:
        return Optimum(d1, y1, best)
    x = -b / (2 * a)
    x = min(max(x, x0), x2)
    c = y1 - a * x1 * x1 - b * x1
    return Optimum(10 ** x, a * x * x + b * x + c, best)


def optima(rows, corner, nx):
    """Density of least NFmin and of greatest fT for one sweep of the table."""
    points = device.sweep(rows, corner, nx)
    densities = [row["density_ma_um2"] for row in points]
    return (find(densities, [row["nfmin_db"] for row in points], "min"),
            find(densities, [row["ft_ghz"] for row in points], "max"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.optimum")
    parser.add_argument("--table", default=str(device.TABLE))
    parser.add_argument("--limits", default=str(device.LIMITS))
    args = parser.parse_args(argv)
    try:
        rows = device.read_table(args.table, args.limits)
        corners = device.read_corners(args.limits)
        print(f"{'corner':>8} {'Nx':>3} {'NFmin at':>10} {'NFmin':>7} {'fT peak at':>11} {'fT':>6}")
        for corner in corners:
            for nx in device.NX:
                noise, speed = optima(rows, corner.name, nx)
                print(f"{corner.name:>8} {nx:>3} {noise.density:>10.3g} {noise.value:>7.3f} "
                      f"{speed.density:>11.3g} {speed.value:>6.0f}")
    except (device.DeviceError, OptimumError) as error:
        print(f"lagtune.optimum: {error}", file=sys.stderr)
        return 1
    print("densities in mA/um2 of emitter, NFmin in dB at 2.45 GHz, fT in GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
