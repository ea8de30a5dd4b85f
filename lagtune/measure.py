"""Post-processing of the benches: two-tone IIP3, the figure of merit and the supply step."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The run fails when a tone or an IM3 product moves by more than this between the two
# windows (review R6), or when the IM3 slope between the levels leaves 3 by more than this.
WINDOW_AGREEMENT_DB = 0.1
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3

# A window holds a whole number of periods of every tone and product to within this share of
# one period, and every step that the simulator took in it is the deck's to within this share.
COHERENCE = 1e-6
STEP_TOLERANCE = 1e-3
MIN_POINTS_PER_PERIOD = 8

SETTINGS = "twotone.txt"
WAVEFORMS = ("twotone_low.data", "twotone_high.data")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# Powers and the figure of merit
def available_dbm(amplitude, resistance=50.0):
    """Available power of a source of open-circuit amplitude Vs, Vs^2/(8 R), in dBm."""
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def source_amplitude(dbm, resistance=50.0):
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (dbm / 10))


def delivered_dbm(amplitude, resistance=50.0):
    """Power of a sine of peak amplitude A into R, A^2/(2 R), in dBm."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def _ratio(db):
    return 10 ** (db / 10)


def _checked(**figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    if figures.get("nf_db", 1) <= 0:
        raise MeasureError(f"a noise figure of {figures['nf_db']} dB leaves no F - 1")
    for name in ("frequency_ghz", "bandwidth_ghz", "power_mw"):
        if name in figures and figures[name] <= 0:
            raise MeasureError(f"{name} must be positive, not {figures[name]}")


def fom(gain_db, iip3_dbm, frequency_ghz, nf_db, power_mw):
    """G IIP3 f / ((F - 1) P_DC), equation 4.5.1, with G and F as ratios and IIP3 and P_DC in mW."""
    _checked(gain_db=gain_db, iip3_dbm=iip3_dbm, frequency_ghz=frequency_ghz, nf_db=nf_db,
             power_mw=power_mw)
    return _ratio(gain_db) * _ratio(iip3_dbm) * frequency_ghz / ((_ratio(nf_db) - 1) * power_mw)


def fom_bandwidth(gain_db, iip3_dbm, frequency_ghz, bandwidth_ghz, nf_db, power_mw):
    """Equation 4.7.2, which puts sqrt(f0 * 3-dB bandwidth) in place of f."""
    _checked(gain_db=gain_db, iip3_dbm=iip3_dbm, frequency_ghz=frequency_ghz,
             bandwidth_ghz=bandwidth_ghz, nf_db=nf_db, power_mw=power_mw)
    return (math.sqrt(frequency_ghz * bandwidth_ghz) * _ratio(gain_db) * _ratio(iip3_dbm)
            / ((_ratio(nf_db) - 1) * power_mw))


# Waveforms
def read_waveform(path):
    """Time and voltage from a two-column file that ngspice's wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, not time and voltage")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise at every point")
    return data[:, 0], data[:, 1]


def amplitudes(time, voltage, start, length, step, frequencies):
    """Peak amplitude of each frequency in a coherent window that starts at the first point at or after start.

    The simulator must have kept the deck's step through the window, so that the samples are
    its own points and nothing is interpolated. The FFT of a whole number of periods then has
    no leakage, and no window function is used.
    """
    count = round(length / step)
    if count < 2 or abs(count * step - length) > 1e-6 * length:
        raise MeasureError(f"a window of {length:g} s is not a whole number of {step:g} s steps")
    for frequency in frequencies:
        periods = frequency * length
        if frequency <= 0 or abs(periods - round(periods)) > COHERENCE * max(periods, 1):
            raise MeasureError(f"{frequency:g} Hz has {periods:.6g} periods in a {length:g} s window, "
                               "not a whole number")
        if 1 / (frequency * step) < MIN_POINTS_PER_PERIOD:
            raise MeasureError(f"a {step:g} s step gives {frequency:g} Hz fewer than "
                               f"{MIN_POINTS_PER_PERIOD} points a period")
    bins = [round(frequency * length) for frequency in frequencies]
    if len(set(bins)) != len(bins):
        raise MeasureError(f"two frequencies share one bin of a {length:g} s window")

    first = int(np.searchsorted(time, start - 1e-6 * step))
    if first >= len(time):
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before the window at {start:g} s")
    begin = time[first]
    end = begin + length
    if time[-1] < end - 1e-3 * step:
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before the window ends at {end:g} s")
    samples = voltage[first:first + count]
    steps = np.diff(time[first:first + count + 1])
    if len(steps) < count or np.any(np.abs(steps - step) > STEP_TOLERANCE * step):
        worst = steps[np.argmax(np.abs(steps - step))] if len(steps) else 0.0
        raise MeasureError(f"the simulator took a step of {worst:g} s in the window at {begin:g} s, "
                           f"not the deck's {step:g} s")

    spectrum = np.fft.rfft(samples) / count
    return [2 * abs(spectrum[index]) for index in bins]


# Two-tone
@dataclass
class Window:
    tones_dbm: tuple
    products_dbm: tuple


@dataclass
class Level:
    pin_dbm: float
    windows: tuple

    def iip3(self):
        """IIP3 of each IM3 product against the tone beside it, from the last window."""
        last = self.windows[-1]
        return tuple(self.pin_dbm + (tone - product) / 2
                     for tone, product in zip(last.tones_dbm, last.products_dbm))

    def drift_db(self):
        first, last = self.windows[0], self.windows[-1]
        return max(abs(a - b) for a, b in zip(first.tones_dbm + first.products_dbm,
                                              last.tones_dbm + last.products_dbm))


@dataclass
class TwoTone:
    levels: tuple

    def slopes(self):
        low, high = sorted(self.levels, key=lambda level: level.pin_dbm)
        rise = high.pin_dbm - low.pin_dbm
        return tuple((b - a) / rise for a, b in zip(low.windows[-1].products_dbm,
                                                    high.windows[-1].products_dbm))

    def worst_slope(self):
        return max(self.slopes(), key=lambda slope: abs(slope - SLOPE))

    def drift_db(self):
        return max(level.drift_db() for level in self.levels)

    def iip3_dbm(self):
        return min(value for level in self.levels for value in level.iip3())

    def check(self):
        for level in self.levels:
            drift = level.drift_db()
            if drift > WINDOW_AGREEMENT_DB:
                raise MeasureError(f"at {level.pin_dbm:g} dBm a tone or product moved {drift:.3f} dB "
                                   f"between the windows, more than {WINDOW_AGREEMENT_DB} dB; "
                                   "the bias has not settled")
        for slope in self.slopes():
            if abs(slope - SLOPE) > SLOPE_TOLERANCE:
                raise MeasureError(f"the IM3 slope between the levels is {slope:.3f}, not "
                                   f"{SLOPE:g} within {SLOPE_TOLERANCE}")


def products(tones):
    """The lower and upper IM3 frequencies, 2 f1 - f2 and 2 f2 - f1, with the tone beside each."""
    low, high = sorted(tones)
    if low <= 0 or low == high:
        raise MeasureError(f"tones {tones} are not two distinct positive frequencies")
    return (low, high), (2 * low - high, 2 * high - low)


def two_tone_level(time, voltage, pin_dbm, tones, start, window, step, count=2, load=50.0):
    near, far = products(tones)
    if far[0] <= 0:
        raise MeasureError(f"tones {tones} put the lower IM3 product at {far[0]:g} Hz")
    windows = []
    for index in range(count):
        found = amplitudes(time, voltage, start + index * window, window, step, near + far)
        powers = [delivered_dbm(amplitude, load) for amplitude in found]
        windows.append(Window(tuple(powers[:2]), tuple(powers[2:])))
    return Level(pin_dbm, tuple(windows))


# The twotone bench's files
def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no settings file from the deck")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not 'name = number': {line.strip()!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
    return values


NEEDED = ("tone_low_hz", "tone_high_hz", "pin_low_dbm", "pin_high_dbm", "settle_s", "window_s",
          "step_s", "load_ohm")
FOM_NEEDED = ("gain_db", "nf_db", "pdc_mw", "frequency_ghz")


def read_two_tone(folder, needed=NEEDED):
    """The deck's settings and the two-tone figures of both levels, not yet checked."""
    folder = Path(folder)
    settings = read_settings(folder / SETTINGS)
    missing = [name for name in needed if name not in settings]
    if missing:
        raise MeasureError(f"{folder / SETTINGS}: no {', '.join(missing)}")
    if settings["pin_high_dbm"] <= settings["pin_low_dbm"]:
        raise MeasureError("the high input level is not above the low one")

    tones = (settings["tone_low_hz"], settings["tone_high_hz"])
    levels = []
    for name, pin in zip(WAVEFORMS, (settings["pin_low_dbm"], settings["pin_high_dbm"])):
        time, voltage = read_waveform(folder / name)
        levels.append(two_tone_level(time, voltage, pin, tones, settings["settle_s"],
                                     settings["window_s"], settings["step_s"],
                                     load=settings["load_ohm"]))
    return settings, TwoTone(tuple(levels))


def measure_folder(folder, with_fom=True):
    settings, result = read_two_tone(folder, NEEDED + (FOM_NEEDED if with_fom else ()))
    result.check()

    figures = {
        "iip3_dbm": result.iip3_dbm(),
        "im3_slope": result.worst_slope(),
        "window_drift_db": result.drift_db(),
    }
    if with_fom:
        figures["fom"] = fom(settings["gain_db"], figures["iip3_dbm"], settings["frequency_ghz"],
                             settings["nf_db"], settings["pdc_mw"])
    return figures


# Supply step
STEP_SETTINGS = "supply_step.txt"
STEP_WAVEFORM = "supply_step.data"
STEP_NEEDED = ("edge_s", "drop_high_v")

# A loop of 28 degrees still rings at about a tenth of the step 2 to 4 us after it, where one
# of 70 degrees has long settled (python -m lagtune.servo). Ringing near 1 MHz needs some 20
# points a period, so a coarser step in the window fails the run.
RING_WINDOW_S = (2e-6, 4e-6)
RING_MAX_STEP_S = 50e-9


def step_ringing(time, drop, edge_s, drop_high_v, window=RING_WINDOW_S):
    """Largest |drop/drop_high - 1| in percent over the window after the step's edge."""
    if not drop_high_v > 0:
        raise MeasureError(f"the drop across RL at the higher supply is {drop_high_v} V, not positive")
    start, stop = edge_s + window[0], edge_s + window[1]
    if time[0] > edge_s:
        raise MeasureError(f"the waveform starts at {time[0]:g} s, after the step at {edge_s:g} s")
    if time[-1] < stop:
        raise MeasureError(f"the waveform ends at {time[-1]:g} s, before the window ends at {stop:g} s")

    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    drops = np.concatenate([[np.interp(start, time, drop)], drop[inside], [np.interp(stop, time, drop)]])
    largest = float(np.max(np.diff(times)))
    if largest > RING_MAX_STEP_S:
        raise MeasureError(f"a step of {largest:g} s in the window, more than {RING_MAX_STEP_S:g} s")
    return float(np.max(np.abs(drops / drop_high_v - 1)) * 100)


def measure_supply_step(folder):
    folder = Path(folder)
    settings = read_settings(folder / STEP_SETTINGS)
    missing = [name for name in STEP_NEEDED if name not in settings]
    if missing:
        raise MeasureError(f"{folder / STEP_SETTINGS}: no {', '.join(missing)}")
    time, drop = read_waveform(folder / STEP_WAVEFORM)
    return {"step_ring_pct": step_ringing(time, drop, settings["edge_s"], settings["drop_high_v"])}


BENCHES = {"twotone": measure_folder, "supply_step": measure_supply_step}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder; default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
