"""Linear model of the bias current of lna over the corners, from the kit's sheet resistances."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import configuration, design as designs, device

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "lna.toml"

CELLS = ("rppd", "rhigh", "rsil")
SECTIONS = ("typ", "bcs", "wcs")
OPPOSITE = {"wcs": "bcs", "bcs": "wcs"}

# The kit's resistors are modelled at tnom 27 C, and tt_27 is the typical section at 27 C.
TNOM = 27.0
KELVIN = 273.15
CHARGE = 1.602176634e-19

# Topologies by their sections. Every resistor not named here is an rppd.
OLD = ("rset_high", "rptat_sil")
MULTIPLIER = ("qvbe", "rvbe_top", "rvbe_bottom")
OWN_CELLS = {"rset_high": "rhigh", "rptat_sil": "rsil"}

# The resistor-layer crossings are taken at this sign-off corner's temperature
CROSSED = "fast_slow_m40"

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
WIDENING = re.compile(r"^w\s*([+-]\s*[0-9.]+(?:e[+-]?\d+)?)$", re.IGNORECASE)


class BiasError(Exception):
    pass


# Widening in um, head in ohm um at each end
@dataclass(frozen=True)
class Cell:
    name: str
    sheet: str
    widening: float
    head: float
    tc1: float
    tc2: float
    tc1_head: float
    tc2_head: float

    def resistance(self, w, l, sheet, temp):
        """Body on the effective width plus the two heads, each with its own temperature coefficients."""
        rise = temp - TNOM
        body = sheet * l / (w + self.widening) * (1 + self.tc1 * rise + self.tc2 * rise ** 2)
        heads = 2 * self.head / w * (1 + self.tc1_head * rise + self.tc2_head * rise ** 2)
        return body + heads


@dataclass(frozen=True)
class Kit:
    cells: dict
    sections: dict

    @property
    def sheets(self):
        return [self.cells[name].sheet for name in CELLS]


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    sheets: dict
    res: str = ""


@dataclass(frozen=True)
class Coefficients:
    current: float = 1.0
    share: float = 1.0
    slope: float = 0.0


# Kit
def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BiasError("PDK_ROOT is not set")
    return Path(root) / designs.KIT / "libs.tech" / "ngspice" / "models"


def _number(text, where):
    if isinstance(text, bool):
        raise BiasError(f"{where}: {text!r} is not a number")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BiasError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BiasError(f"{where}: {text!r} is not finite")
    return value


def _statements(path):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path}: no such model file")
    statements = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def read_cells(path):
    """The sheet parameter, width offset, heads and temperature coefficients of each cell."""
    blocks = {}
    name = None
    for statement in _statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] in CELLS:
            name = words[1]
            blocks[name] = {".param": {}, ".model": {}}
        elif keyword == ".ends":
            name = None
        elif name and keyword in (".param", ".model"):
            blocks[name][keyword].update(ASSIGNMENT.findall(statement))

    cells = {}
    for name in CELLS:
        if name not in blocks:
            raise BiasError(f"{path}: no subcircuit {name}")
        params, model = blocks[name][".param"], blocks[name][".model"]
        where = f"{path}: {name}"
        for key, table in (("weff", params), ("rzspec", params), ("rsh", model), ("tc1", model), ("tc1rc", model)):
            if key not in table:
                raise BiasError(f"{where}: no {key}")
        widening = WIDENING.match(params["weff"])
        if not widening:
            raise BiasError(f"{where}: weff = {params['weff']} is not w plus or minus a width")
        if not model["rsh"].startswith("rsh_"):
            raise BiasError(f"{where}: rsh = {model['rsh']} names no sheet parameter")

        # The subcircuit widens w in metres and the model's xw widens it again in um, which
        # is what ngspice gives on the kit (tests/test_bias.py holds the two together).
        offset = _number(widening.group(1).replace(" ", ""), f"{where} weff") * 1e6
        offset += _number(model.get("xw", 0), f"{where} xw")

        cells[name] = Cell(
            name, model["rsh"], offset,
            _number(params["rzspec"], f"{where} rzspec") * 1e6,
            _number(model["tc1"], f"{where} tc1"), _number(model.get("tc2", 0), f"{where} tc2"),
            _number(model["tc1rc"], f"{where} tc1rc"), _number(model.get("tc2rc", 0), f"{where} tc2rc"))
    return cells


def read_sections(path, sheets):
    """Sheet resistances of the plain sections res_typ, res_bcs and res_wcs."""
    found = {}
    name = None
    for statement in _statements(path):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            name = words[1].lower()
            found[name] = {}
        elif keyword == ".endl":
            name = None
        elif name and keyword == ".param":
            found[name].update(ASSIGNMENT.findall(statement))

    sections = {}
    for section in SECTIONS:
        params = found.get(f"res_{section}")
        if params is None:
            raise BiasError(f"{path}: no section res_{section}")
        missing = [sheet for sheet in sheets if sheet not in params]
        if missing:
            raise BiasError(f"{path}: section res_{section} gives no {', '.join(missing)}")
        sections[section] = {sheet: _number(params[sheet], f"{path}: res_{section} {sheet}") for sheet in sheets}
    return sections


def read_kit(sections_file=None, cells_file=None):
    folder = None if sections_file and cells_file else models_folder()
    cells = read_cells(cells_file or folder / "resistors_mod.lib")
    sheets = [cells[name].sheet for name in CELLS]
    return Kit(cells, read_sections(sections_file or folder / "cornerRES.lib", sheets))


# Corners
def corner(name, temp, kit, res=None, sheets=None):
    """A corner from a resistor section of the kit, or from none, with single sheets set over it."""
    values = {}
    if res is not None:
        if res not in kit.sections:
            raise BiasError(f"corner {name}: res {res!r} is not one of {', '.join(SECTIONS)}")
        values.update(kit.sections[res])
    for sheet, value in (sheets or {}).items():
        if sheet not in kit.sheets:
            raise BiasError(f"corner {name}: {sheet} is not a sheet of the kit ({', '.join(kit.sheets)})")
        values[sheet] = _number(value, f"corner {name}: {sheet}")
    return Corner(name, _number(temp, f"corner {name}: temp"), values, res or "")


def reference(kit):
    return corner("tt_27", 27.0, kit, "typ")


def signoff_corners(path, kit, root=None):
    """Every corner of a signoff configuration and the files that it includes, included files first."""
    path = Path(path).resolve()
    root = Path(root) if root else ROOT
    try:
        files = configuration.chain(path, root)
    except configuration.ConfigurationError as error:
        raise BiasError(str(error)) from None

    corners = []
    for name, data in files:
        for table in data.get("corner", []):
            if "name" not in table or "temp" not in table:
                raise BiasError(f"{name}: a corner without a name and temp: {table}")
            corners.append(corner(table["name"], table["temp"], kit, table.get("res", "typ"),
                                  table.get("params", {})))
    names = [item.name for item in corners]
    repeated = sorted({item for item in names if names.count(item) > 1})
    if repeated:
        raise BiasError(f"{path}: corners defined twice: {', '.join(repeated)}")
    if not corners:
        raise BiasError(f"{path}: no corners")
    return corners


def crossings(corners, kit):
    """One sheet at its own corner and the other two at the opposite one, at the crossed corner's temperature."""
    base = next((item for item in corners if item.name == CROSSED), None)
    if base is None:
        raise BiasError(f"no corner {CROSSED} to cross the resistor layers at")
    out = []
    for cell in CELLS:
        for own, other in OPPOSITE.items():
            sheets = {sheet: kit.sections[other][sheet] for sheet in kit.sheets}
            sheets[kit.cells[cell].sheet] = kit.sections[own][kit.cells[cell].sheet]
            out.append(Corner(f"{CROSSED}, {cell} {own}, others {other}", base.temp, sheets))
    return out


# Model
def topology(design):
    old = [name for name in OLD if name in design]
    multiplier = [name for name in MULTIPLIER if name in design]
    if len(old) == len(OLD) and not multiplier:
        return "old"
    if len(multiplier) == len(MULTIPLIER) and not old:
        return "multiplier"
    raise BiasError(f"the design has {', '.join(old + multiplier) or 'none'} of the sections "
                    f"[{'], ['.join(OLD)}] or [{'], ['.join(MULTIPLIER)}], so its bias has no model")


def resistor(design, name, corner, kit):
    section = design.get(name)
    if not isinstance(section, dict) or "w" not in section or "l" not in section:
        raise BiasError(f"the design has no [{name}] with w and l")
    cell = kit.cells[OWN_CELLS.get(name, "rppd")]
    if cell.sheet not in corner.sheets:
        raise BiasError(f"corner {corner.name} gives no {cell.sheet}, which [{name}], an {cell.name}, needs")
    return cell.resistance(section["w"], section["l"], corner.sheets[cell.sheet], corner.temp)


def parts(design, corner, kit):
    """RSET over RPTAT, the multiplier's 1 + RVBE_TOP/RVBE_BOTTOM (None in the old topology), and RL."""
    def value(name):
        return resistor(design, name, corner, kit)

    if topology(design) == "old":
        ratio = (value("rset") + value("rset_high")) / (value("rptat") + value("rptat_sil"))
        multiplier = None
    else:
        ratio = value("rset") / (value("rptat") / design["qb"]["instances"])
        multiplier = 1 + value("rvbe_top") / value("rvbe_bottom")
    return ratio, multiplier, value("rl")


def _terms(design, corner, share, kit):
    """The bias relative to tt_27 as base + slope * change."""
    if not 0 <= share <= 1:
        raise BiasError(f"the PTAT share {share} is not between 0 and 1")
    ratio, multiplier, load = parts(design, corner, kit)
    tt_ratio, tt_multiplier, tt_load = parts(design, reference(kit), kit)
    if multiplier is None and share != 1:
        raise BiasError(f"the design has no VBE multiplier, so its PTAT share is 1, not {share}")

    ptat = (corner.temp + KELVIN) / (TNOM + KELVIN) * ratio / tt_ratio
    vbe = multiplier / tt_multiplier if multiplier else 0.0
    scale = tt_load / load
    return (share * ptat + (1 - share) * vbe) * scale, (1 - share) * vbe * (corner.temp - TNOM) * scale


def predict(design, corner, coefficients=Coefficients(), kit=None):
    """The bias at a corner relative to tt_27."""
    base, change = _terms(design, corner, coefficients.share, kit or read_kit())
    return base + coefficients.slope * change


def fit(design, pairs, share=1.0, slope=None, kit=None):
    """The tt_27 current, and the VBE slope unless it is given, by least squares on (corner, bias) pairs.

    Without a VBE part the slope has no effect, and the fit gives 0 for it."""
    kit = kit or read_kit()
    if not pairs:
        raise BiasError("no measured biases to fit")
    for item, bias in pairs:
        if isinstance(bias, bool) or not isinstance(bias, (int, float)) or not math.isfinite(bias) or bias <= 0:
            raise BiasError(f"corner {item.name}: bias {bias!r} is not a positive number")
    terms = np.array([_terms(design, item, share, kit) for item, _ in pairs])
    measured = np.array([bias for _, bias in pairs], dtype=float)

    if slope is not None or share == 1:
        slope = slope or 0.0
        column = terms[:, 0] + slope * terms[:, 1]
        return Coefficients(float(column @ measured / (column @ column)), share, slope)

    if len({item.temp for item, _ in pairs}) < 2:
        raise BiasError("the VBE slope needs biases at two temperatures at least; give it instead")
    (current, product), *_ = np.linalg.lstsq(terms, measured, rcond=None)
    return Coefficients(float(current), share, float(product / current))


def extreme(design, corners, coefficients=Coefficients(), kit=None, greatest=False):
    """The corner of least predicted bias, or of greatest, with its bias relative to tt_27."""
    kit = kit or read_kit()
    if not corners:
        raise BiasError("no corners to choose from")
    values = [(predict(design, item, coefficients, kit), item) for item in corners]
    value, chosen = (max if greatest else min)(values, key=lambda pair: pair[0])
    return chosen, value


# Estimate from the characterisation
def thermal_voltage(temp):
    return device.BOLTZMANN * (temp + KELVIN) / CHARGE


def estimate(design, kit, table=device.TABLE, limits=device.LIMITS):
    """PTAT share at tt_27, VBE slope and tt_27 current of the schematic, from the design and the
    characterisation of npn13G2 at the typical HBT corners.

    The mirror is taken as ideal, the PTAT unit as VT ln(N) over the twelve resistors, and QVBE
    as carrying the unit less the current of RVBE_BOTTOM."""
    if topology(design) == "old":
        return Coefficients(share=1.0)
    try:
        rows = device.read_table(table, limits)
        temperatures = [item for item in device.read_corners(limits) if item.hbt == "typ"]
    except device.DeviceError as error:
        raise BiasError(str(error)) from None

    qvbe, qa, qb = design["qvbe"], design["qa"], design["qb"]
    nx = min(device.NX, key=lambda count: abs(count - qvbe["nx"]))
    emitter_um2 = qvbe["nx"] * device.EMITTER_UM2
    density_ratio = qb["nx"] * qb["instances"] / (qa["nx"] * qa["instances"])

    found = {}
    for hbt in temperatures:
        sweep = sorted(device.sweep(rows, hbt.name, nx), key=lambda row: row["density_ma_um2"])
        logs = np.log([row["density_ma_um2"] for row in sweep])
        vbes = [row["vbe_v"] for row in sweep]
        at = corner(hbt.name, hbt.temp, kit, "typ")
        unit = thermal_voltage(hbt.temp) * math.log(density_ratio) / (
            resistor(design, "rptat", at, kit) / qb["instances"])
        bottom = resistor(design, "rvbe_bottom", at, kit)

        # A few passes settle VBE against the divider current that it sets
        vbe = vbes[0]
        for _ in range(6):
            collector = unit - vbe / bottom
            density = collector / emitter_um2 * 1e3
            if collector <= 0 or not logs[0] <= math.log(density) <= logs[-1]:
                raise BiasError(f"{hbt.name}: QVBE at {density:.3g} mA/um2 is outside the characterisation")
            vbe = float(np.interp(math.log(density), logs, vbes))
        found[hbt.temp] = (vbe, unit)

    if TNOM not in found or len(found) < 2:
        raise BiasError(f"{limits}: the typical HBT corners need 27 C and one other temperature")
    vbe0, unit0 = found[TNOM]
    tt = reference(kit)
    _, multiplier, load = parts(design, tt, kit)
    ptat_volts = unit0 * resistor(design, "rset", tt, kit)
    vbe_volts = vbe0 * multiplier
    steps = [(temp - TNOM, vbe / vbe0 - 1) for temp, (vbe, _) in found.items() if temp != TNOM]
    slope = sum(step * change for step, change in steps) / sum(step ** 2 for step, _ in steps)
    return Coefficients((ptat_volts + vbe_volts) / load, ptat_volts / (ptat_volts + vbe_volts), slope)


# Report
def report(design, corners, coefficients, kit):
    lines = ["| corner | res | T (C) | " + " | ".join(kit.sheets) + " | bias / tt_27 |",
             "|---|---|---|" + "---|" * len(kit.sheets) + "---|"]
    for item in corners:
        value = predict(design, item, coefficients, kit)
        sheets = " | ".join(f"{item.sheets[sheet]:g}" for sheet in kit.sheets)
        lines.append(f"| {item.name} | {item.res or '-'} | {item.temp:g} | {sheets} | {value:.4f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lagtune.bias",
                                     description="Bias relative to tt_27 at the sign-off corners and the "
                                                 "resistor-layer crossings, from the linear bias model")
    parser.add_argument("design")
    parser.add_argument("--signoff", help="signoff configuration of the corners, signoff/lna.toml unless given")
    parser.add_argument("--share", type=float, help="PTAT share of the reference at tt_27")
    parser.add_argument("--slope", type=float, help="relative slope of VBE, per kelvin")
    args = parser.parse_args(argv)

    try:
        point = designs.load(args.design)
        kit = read_kit()
        corners = signoff_corners(args.signoff or SIGNOFF, kit)
        crossed = crossings(corners, kit)
        estimated = estimate(point, kit)
        coefficients = Coefficients(estimated.current,
                                    estimated.share if args.share is None else args.share,
                                    estimated.slope if args.slope is None else args.slope)
        lines = report(point, corners + crossed, coefficients, kit)
        least = extreme(point, corners + crossed, coefficients, kit)
        greatest = extreme(point, corners + crossed, coefficients, kit, greatest=True)
    except (designs.DesignError, BiasError) as error:
        print(f"lagtune.bias: {error}", file=sys.stderr)
        return 2

    kind = "old, RSET with an rhigh part" if topology(point) == "old" else "VBE multiplier"
    print(f"Bias of {args.design} relative to tt_27, {kind}, at the corners of {args.signoff or SIGNOFF.relative_to(ROOT)}")
    if topology(point) == "multiplier":
        source = {name: "given" if getattr(args, name) is not None else "estimated" for name in ("share", "slope")}
        print(f"PTAT share at tt_27 {coefficients.share:.3f} ({source['share']}), "
              f"VBE slope {coefficients.slope * 1e6:.0f} ppm/K ({source['slope']})")
        print(f"The estimate, from the design and {device.TABLE.relative_to(ROOT)}, "
              f"puts the schematic at {estimated.current * 1e3:.2f} mA at tt_27.")
    print()
    print("\n".join(lines))
    print()
    print(f"least: {least[0].name} at {least[1]:.4f}")
    print(f"greatest: {greatest[0].name} at {greatest[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
