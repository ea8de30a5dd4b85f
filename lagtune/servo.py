"""Two-pole model of the bias servo: its ringing after a supply step."""

import argparse
import math
import sys

import numpy as np
from scipy import optimize, signal

# Loop gain at low frequency on the extracted netlist, 43.6 to 44.9 dB at the corners
GAIN_DB = 45.0


class ServoError(Exception):
    pass


def loop_poles(crossover_hz, margin_deg, gain_db=GAIN_DB):
    """Poles p1 < p2 in rad/s of T = T0/((1 + s/p1)(1 + s/p2)) with the given crossover and margin."""
    if not 0 < margin_deg < 90:
        raise ServoError(f"a two-pole loop has a phase margin between 0 and 90 degrees, not {margin_deg}")
    if crossover_hz <= 0:
        raise ServoError(f"the crossover must be positive, not {crossover_hz}")
    gain = 10 ** (gain_db / 20)
    crossover = 2 * math.pi * crossover_hz

    # Phase: atan(wc/p1) + atan(wc/p2) = 180 - margin. Magnitude: |1 + j wc/p1| |1 + j wc/p2| = T0.
    def error(logs):
        p1, p2 = np.exp(logs)
        loop = gain / ((1 + 1j * crossover / p1) * (1 + 1j * crossover / p2))
        return [abs(loop) - 1, 180 + math.degrees(np.angle(loop)) - margin_deg]

    logs, _, found, message = optimize.fsolve(error, [math.log(crossover / gain), math.log(crossover)],
                                              full_output=True)
    if found != 1 or max(abs(value) for value in error(logs)) > 1e-6:
        raise ServoError(f"no two-pole loop crosses over at {crossover_hz:g} Hz with {margin_deg} degrees: "
                         f"{message}")
    return tuple(sorted(np.exp(logs)))


def closed_loop(crossover_hz, margin_deg, gain_db=GAIN_DB):
    """1/(1 + T), from a disturbance at the sensed drop to the drop itself."""
    p1, p2 = loop_poles(crossover_hz, margin_deg, gain_db)
    open_loop = np.polymul([1 / p1, 1], [1 / p2, 1])
    return signal.lti(open_loop, np.polyadd(open_loop, [10 ** (gain_db / 20)]))


def step_deviation(time, crossover_hz, margin_deg, gain_db=GAIN_DB, points=20001):
    """The drop's deviation after a step disturbance, 1 at the step and 0 once settled."""
    time = np.asarray(time, dtype=float)
    if np.any(time < 0):
        raise ServoError("a time before the step")
    grid = np.linspace(0, max(float(time.max(initial=0)), 1e-12), points)
    _, response = signal.step(closed_loop(crossover_hz, margin_deg, gain_db), T=grid)
    final = 1 / (1 + 10 ** (gain_db / 20))
    return np.interp(time, grid, (response - final) / (1 - final))


def window_share(crossover_hz, margin_deg, start_s, stop_s, gain_db=GAIN_DB, points=20001):
    """Largest |deviation| between two times after the step, as a share of the step."""
    time = np.linspace(0, stop_s, points)
    deviation = step_deviation(time, crossover_hz, margin_deg, gain_db, points)
    return float(np.max(np.abs(deviation[time >= start_s])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.servo")
    parser.add_argument("--crossover", type=float, nargs="+", default=[0.54e6, 0.7e6], help="Hz")
    parser.add_argument("--margin", type=float, nargs="+", default=[28, 45, 60, 72], help="degrees")
    parser.add_argument("--window", type=float, nargs=2, default=[2e-6, 4e-6], help="s after the step")
    args = parser.parse_args(argv)

    print(f"| crossover | phase margin | largest deviation {args.window[0] * 1e6:g} to "
          f"{args.window[1] * 1e6:g} us after the step, share of the step |")
    print("|---|---|---|")
    try:
        for crossover in args.crossover:
            for margin in args.margin:
                share = window_share(crossover, margin, *args.window)
                print(f"| {crossover / 1e3:g} kHz | {margin:g} degrees | {share * 100:.3g}% |")
    except ServoError as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
