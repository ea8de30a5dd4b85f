"""Characterisation of npn13G2 against collector current density at the specification's corners."""

import argparse
import cmath
import concurrent.futures
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import configuration, revision

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLE = ROOT / "characterisation" / "npn13G2.csv"

# Device and bias
LE_UM = 0.9
WE_UM = 0.07
EMITTER_UM2 = LE_UM * WE_UM
NX = (1, 10)
VCE = 1.0
FREQUENCY = 2.45e9
T0 = 290.0
BOLTZMANN = 1.380649e-23

# Collector current density per emitter area, in mA/um2, from under the NFmin optimum to past
# the fT peak, eight points a decade
DENSITIES = tuple(10 ** (exponent / 8) for exponent in range(-8, 17))

# Source impedances for the noise parameters, as multiples of a reference resistance near the
# optimum. Six of them, with reactance both ways, leave the fit of the four parameters a
# residual to check. The reactance must stay above -4, where the series L reaches zero.
SOURCES = ((1, 0), (0.5, 0), (2, 0), (1, 1), (1, -1), (2, 2))

HBT_SECTIONS = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}
MODEL_FILES = ("cornerHBT.lib", "sg13g2_hbt_mod.lib")

COLUMNS = ("corner", "nx", "vbe_v", "ic_a", "density_ma_um2", "beta", "ft_ghz", "nfmin_db", "rn_ohm",
           "zopt_re_ohm", "zopt_im_ohm", "gm_s", "cpi_f", "cmu_f", "rb_ohm")

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    temp: float

    @property
    def section(self):
        return HBT_SECTIONS[self.hbt]


# Corners and models
def read_corners(path=LIMITS):
    path = Path(path)
    try:
        data = configuration.chain(path, path.parent)[-1][1]
    except configuration.ConfigurationError as error:
        raise DeviceError(str(error)) from None
    if data.get("kit") != KIT:
        raise DeviceError(f"{path}: kit {data.get('kit')!r}, but the characterisation knows only {KIT}")
    corners = []
    for table in data.get("corner", []):
        hbt = table.get("hbt", "typ")
        if hbt not in HBT_SECTIONS:
            raise DeviceError(f"{path}: corner {table.get('name')}: hbt {hbt!r} is not one of {sorted(HBT_SECTIONS)}")
        try:
            corners.append(Corner(table["name"], hbt, float(table["temp"])))
        except (KeyError, TypeError, ValueError):
            raise DeviceError(f"{path}: a corner without a name and temp: {table}") from None
    if not corners:
        raise DeviceError(f"{path}: no corners")
    return corners


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    for name in MODEL_FILES:
        if not (folder / name).is_file():
            raise DeviceError(f"{folder / name}: no model file")
    return folder


def settings_text():
    return (f"le={LE_UM} we={WE_UM} nx={NX} vce={VCE} f={FREQUENCY} densities={len(DENSITIES)} "
            f"{DENSITIES[0]:.4g}..{DENSITIES[-1]:.4g} sources={SOURCES}")


def model_hash(folder):
    """Hash of the model files that the decks read and of this generator."""
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        digest.update((folder / name).read_bytes())
    digest.update(Path(__file__).read_bytes())
    return digest.hexdigest()[:16]


# Decks
def _header(corner, models):
    return "\n".join([
        f"* npn13G2 at {corner.name}",
        f".lib {models / 'cornerHBT.lib'} {corner.section}",
        f".temp {corner.temp:g}",
        f".option seed=1",
    ])


def _device(name, collector, base, nx):
    return f"{name} {collector} {base} 0 0 npn13G2 Nx={nx} le={LE_UM}u we={WE_UM}u"


def map_deck(corner, models, nx):
    """DC sweep of the base voltage, so that each density can be given its VBE."""
    return "\n".join([
        _header(corner, models),
        f"vce c 0 dc {VCE}",
        "vbe b 0 dc 0.7",
        _device("xq", "c", "b", nx),
        ".control",
        "set num_threads=1",
        "dc vbe 0.4 1.3 0.005",
        "let ic = -i(vce)",
        "wrdata map.data ic",
        ".endc",
        ".end",
        "",
    ])


def point_deck(corner, models, nx, vbe, reference):
    """Operating point, |h21| and the noise at each source impedance, for one bias.

    One copy of the device takes AC current into its base for h21. A second sits behind a
    noiseless source resistance and a series L and C, which the deck alters for each source;
    the C alone gives -4 times the reference reactance and blocks DC. More copies in one deck
    made the operating point fail to converge.
    """
    omega = 2 * math.pi * FREQUENCY
    bias_reactance = 4 * reference
    lines = [_header(corner, models),
             f"vce supply 0 dc {VCE}",
             f"vbe bias 0 dc {vbe:.6f}",
             "lh bias bh 1m",
             "ih 0 bh dc 0 ac 1",
             "vmh ch supply dc 0",
             _device("xh", "ch", "bh", nx),
             "vs s 0 dc 0 ac 1",
             f"rs s m {reference:.6g} noisy=0",
             f"ls m n {bias_reactance / omega:.6g}",
             f"cs n bn {1 / (omega * bias_reactance):.6g}",
             "lb bias bn 1m",
             "vmn cn supply dc 0",
             "hn on 0 vmn 1",
             _device("xn", "cn", "bn", nx),
             ".control", "set num_threads=1", "op"]
    # VBIC's cbep is the base-emitter junction of its parasitic pnp, whose emitter is the
    # extrinsic base and whose base is the collector: the extrinsic base-collector capacitance.
    probe = "@q.xh.qnpn13g2"
    lines += [f"let ic = {probe}[ic]", f"let ib = {probe}[ib]", f"let gm = {probe}[gm]",
              f"let cpi = {probe}[cbe] + {probe}[cbex]", f"let cmu = {probe}[cbc] + {probe}[cbcx] + {probe}[cbep]",
              f"let gx = {probe}[gx]", "print ic ib gm cpi cmu gx",
              "ac dec 20 1e8 3e12", "let h21 = mag(i(vmh))", "wrdata h21.data h21"]
    for index, (real, imaginary) in enumerate(SOURCES):
        inductance = (imaginary * reference + bias_reactance) / omega
        lines += [f"alter rs = {real * reference:.6g}", f"alter ls = {inductance:.6g}",
                  f"noise v(on) vs lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"print noise{index + 1}.inoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Running
def run(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE):
        raise DeviceError(f"ngspice failed in {folder}; see run.log there")
    return result.stdout


def read_columns(path, columns):
    if not path.is_file():
        raise DeviceError(f"{path}: ngspice wrote no data")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise DeviceError(f"{path}: not {columns} finite columns of wrdata")
    return data


def printed(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def vbe_for(map_data, currents):
    """Base voltage for each collector current, from the DC map in log current."""
    vbe, ic = map_data[:, 0], map_data[:, 1]

    # Leakage sets the current at the lowest VBE in the cold corners, and self-heating bends it
    # down at the highest VBE in the hot ones, so only the rising stretch below the peak is used.
    end = int(np.argmax(ic))
    start = end
    while start > 0 and 0 < ic[start - 1] < ic[start]:
        start -= 1
    vbe, ic = vbe[start:end + 1], ic[start:end + 1]
    if len(ic) < 2 or ic[0] <= 0:
        raise DeviceError("the collector current of the DC map does not rise with VBE")
    if currents.min() < ic.min() or currents.max() > ic.max():
        raise DeviceError(f"the rising part of the DC map, {ic.min():.3g} to {ic.max():.3g} A, misses a target current")
    return np.interp(np.log(currents), np.log(ic), vbe)


def transit_frequency(frequency, h21):
    """fT from the part of |h21| that falls at 20 dB a decade, as the median of f |h21| there."""
    log_f, log_h = np.log10(frequency), np.log10(h21)
    slope = np.diff(log_h) / np.diff(log_f)
    middle = np.sqrt(frequency[1:] * frequency[:-1])
    gain = np.sqrt(h21[1:] * h21[:-1])
    falling = (np.abs(slope + 1) < 0.1) & (gain >= 2)
    if not np.any(falling):
        raise DeviceError("|h21| has no stretch that falls at 20 dB a decade above a gain of 2")
    return float(np.median(middle[falling] * gain[falling]))


def noise_parameters(admittances, factors):
    """NFmin, Rn and Yopt from F at several source admittances, by least squares.

    F Gs = (Fmin - 2 Rn Gopt) Gs + Rn (Gs^2 + Bs^2) - 2 Rn Bopt Bs + Rn |Yopt|^2 is linear in
    its four unknowns.
    """
    rows, right = [], []
    for y, f in zip(admittances, factors):
        g, b = y.real, y.imag
        rows.append([g, g * g + b * b, b, 1.0])
        right.append(f * g)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    a1, rn, a3, a4 = solution
    if rn <= 0:
        raise DeviceError(f"the noise fit gives Rn = {rn:.3g} ohm")
    b_opt = -a3 / (2 * rn)
    g_square = a4 / rn - b_opt ** 2
    if g_square <= 0:
        raise DeviceError("the noise fit gives no positive optimum source conductance")
    g_opt = math.sqrt(g_square)
    f_min = a1 + 2 * rn * g_opt
    fitted = [f_min + rn / y.real * abs(y - complex(g_opt, b_opt)) ** 2 for y in admittances]
    worst = max(abs(a - b) / b for a, b in zip(fitted, factors))
    if worst > 1e-3:
        raise DeviceError(f"the noise fit misses a noise factor by {worst:.2%}")
    return f_min, rn, complex(g_opt, b_opt)


def characterise_point(corner, models, folder, nx, vbe):
    # A reference resistance near sqrt(beta)/gm, from a first operating point of the same bias
    probe = run(point_deck(corner, models, nx, vbe, 100.0), folder)
    values = printed(probe)
    for name in ("ic", "ib", "gm", "cpi", "cmu", "gx"):
        if name not in values:
            raise DeviceError(f"{folder}: the deck printed no {name}")
    if values["ib"] <= 0 or values["gm"] <= 0:
        raise DeviceError(f"{folder}: base current {values['ib']:.3g} A and gm {values['gm']:.3g} S at VBE {vbe:.3f} V")
    beta = values["ic"] / values["ib"]
    reference = math.sqrt(beta) / values["gm"]
    text = run(point_deck(corner, models, nx, vbe, reference), folder)

    h21 = read_columns(folder / "h21.data", 1)
    ft = transit_frequency(h21[:, 0], h21[:, 1])
    spectra = [float(value) for name, value in re.findall(r"^noise(\d+)\.inoise_spectrum\s*=\s*(\S+)", text, re.MULTILINE)]
    if len(spectra) != len(SOURCES):
        raise DeviceError(f"{folder}: {len(spectra)} noise results, not {len(SOURCES)}")
    admittances, factors = [], []
    for (real, imaginary), spectrum in zip(SOURCES, spectra):
        impedance = complex(real, imaginary) * reference
        admittances.append(1 / impedance)
        factors.append(1 + spectrum ** 2 / (4 * BOLTZMANN * T0 * impedance.real))
    f_min, rn, y_opt = noise_parameters(admittances, factors)
    if f_min < 1:
        raise DeviceError(f"{folder}: the noise fit gives Fmin = {f_min:.4f}, under 1")
    z_opt = 1 / y_opt
    return {
        "corner": corner.name, "nx": nx, "vbe_v": vbe, "ic_a": values["ic"],
        "density_ma_um2": values["ic"] * 1e3 / (nx * EMITTER_UM2), "beta": beta, "ft_ghz": ft / 1e9,
        "nfmin_db": 10 * math.log10(f_min), "rn_ohm": rn, "zopt_re_ohm": z_opt.real,
        "zopt_im_ohm": z_opt.imag, "gm_s": values["gm"], "cpi_f": values["cpi"], "cmu_f": values["cmu"],
        "rb_ohm": 1 / values["gx"],
    }


def characterise(corner, folder, nx, models):
    """One corner and emitter count in one run folder, one point after another."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    run(map_deck(corner, models, nx), folder / "map")
    currents = np.array(DENSITIES) * 1e-3 * nx * EMITTER_UM2
    voltages = vbe_for(read_columns(folder / "map" / "map.data", 1), currents)
    return [characterise_point(corner, models, folder / f"point_{index:02d}", nx, float(vbe))
            for index, vbe in enumerate(voltages)]


# Table
def write_table(path, rows, digest, run_name):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by lagtune.device (make characterise) on {run_name}; edit the generator, not this file.\n")
        handle.write(f"# models {digest}: {settings_text()}\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def table_digest(path):
    if not Path(path).is_file():
        return None
    lines = Path(path).read_text().splitlines()[:2]
    if len(lines) < 2:
        return None
    match = re.match(r"# models (\w+):", lines[1])
    return match.group(1) if match else None


def read_table(path=TABLE, limits=LIMITS):
    """Rows of the committed table, checked against the corners of the limits file."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: no characterisation table; run make characterise")
    corners = {corner.name for corner in read_corners(limits)}
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
    if missing:
        raise DeviceError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if row["corner"] not in corners:
            raise DeviceError(f"{path}: row {number}: corner {row['corner']!r} is not in {limits}")
        parsed = {"corner": row["corner"]}
        try:
            parsed["nx"] = int(row["nx"])
            for column in COLUMNS[2:]:
                parsed[column] = float(row[column])
        except (TypeError, ValueError):
            raise DeviceError(f"{path}: row {number} is garbled: {row}") from None
        if not all(math.isfinite(parsed[column]) for column in COLUMNS[2:]):
            raise DeviceError(f"{path}: row {number} holds a value that is not finite")
        rows.append(parsed)
    if not rows:
        raise DeviceError(f"{path}: no rows")
    return rows


def sweep(rows, corner, nx):
    chosen = [row for row in rows if row["corner"] == corner and row["nx"] == nx]
    if not chosen:
        raise DeviceError(f"no sweep for {corner} at Nx = {nx}")
    return chosen


# Plots
def plot(rows, corners, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for column, label, name in (("ft_ghz", "fT (GHz)", "npn13G2_ft.png"),
                                ("nfmin_db", "NFmin at 2.45 GHz (dB)", "npn13G2_nfmin.png")):
        figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
        for corner in corners:
            points = sweep(rows, corner.name, NX[0])
            axes.semilogx([p["density_ma_um2"] for p in points], [p[column] for p in points], label=corner.name)
        axes.set_xlabel("collector current density (mA/um2), Nx = 1")
        axes.set_ylabel(label)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7, ncol=3)
        figure.tight_layout()
        figure.savefig(folder / name)
        pyplot.close(figure)
        written.append(folder / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.device")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--plots", default=str(ROOT / "doc"))
    parser.add_argument("--work", default=str(ROOT / "build" / "characterisation"))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--force", action="store_true", help="run even when the table's model hash matches")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        models = models_dir()
        digest = model_hash(models)
    except DeviceError as error:
        print(f"lagtune.device: {error}", file=sys.stderr)
        return 2
    table = Path(args.table)
    if not args.force and table_digest(table) == digest:
        print(f"lagtune.device: {table} is up to date with the models ({digest})")
        return 0

    jobs = len(os.sched_getaffinity(0))
    work = Path(args.work)
    tasks = [(corner, nx) for corner in corners for nx in NX]
    results, left = {}, {corner.name: len(NX) for corner in corners}
    print(f"lagtune.device: {len(tasks)} sweeps of {len(DENSITIES)} points, {jobs} at once", flush=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise, corner, work / f"{corner.name}_nx{nx}", nx, models): (corner, nx)
                   for corner, nx in tasks}
        try:
            for future in concurrent.futures.as_completed(futures):
                corner, nx = futures[future]
                results[(corner.name, nx)] = future.result()
                left[corner.name] -= 1
                if left[corner.name] == 0:
                    print(f"lagtune.device: {corner.name} done", flush=True)
        except DeviceError as error:
            print(f"lagtune.device: {corner.name}, Nx = {nx}: {error}", file=sys.stderr)
            pool.shutdown(cancel_futures=True)
            return 1

    rows = [row for corner in corners for nx in NX for row in results[(corner.name, nx)]]
    write_table(table, rows, digest, revision.name(ROOT))
    for path in plot(rows, corners, Path(args.plots)):
        print(f"lagtune.device: wrote {path}")
    print(f"lagtune.device: wrote {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
