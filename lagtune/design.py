"""Reading and checking the design point."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"

# PCell minimums in um (SG13_dev), and the MIM limit
RPPD_MIN_W = 0.5
RPPD_MIN_L = 0.5
CMIM_MIN = 1.14
CMIM_MAX_PF = 8.0
CMIM_FF_PER_UM2 = 1.5
NMOS_HV_MIN_L = 0.45
PMOS_HV_MIN_L = 0.40
MOS_MIN_W = 0.30
NPN_MAX_NX = 10

RESISTORS = ("rl", "rf", "rb", "rbc", "rptat", "rcas", "rstab", "rset", "rvbe_top", "rvbe_bottom", "rsense",
             "rzero", "rinject")
CAPACITORS = ("cin", "cf", "cout", "cref", "ccas", "ccomp")
HBTS = ("q1", "q2", "qr", "qa", "qb", "qcas", "qsense", "qvbe")

# Sections a design may leave out: no emitter resistor, or no start-up injector
OPTIONAL = ("re", "rer", "startup_inject")


class DesignError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design point")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML: {error}") from None
    check(data, str(path))
    return data


def _number(section, key, where, minimum=None, integer=False):
    if key not in section:
        raise DesignError(f"{where}: missing {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}.{key}: {value!r} is not a number")
    if integer and not isinstance(value, int):
        raise DesignError(f"{where}.{key}: {value!r} is not a whole number")
    if minimum is not None and value < minimum:
        raise DesignError(f"{where}.{key} = {value} is under the minimum {minimum}")
    return value


def _section(data, name, where):
    section = data.get(name)
    if not isinstance(section, dict):
        raise DesignError(f"{where}: missing section [{name}]")
    return section


def check(data, where="design"):
    kit = data.get("kit")
    if kit != KIT:
        raise DesignError(f"{where}: kit {kit!r} is not {KIT!r}, the only kit this tool draws for")
    if data.get("cell") != "lna":
        raise DesignError(f"{where}: cell {data.get('cell')!r} is not 'lna'")

    for name in HBTS:
        section = _section(data, name, where)
        nx = _number(section, "nx", f"[{name}]", 1, integer=True)
        if nx > NPN_MAX_NX:
            raise DesignError(f"[{name}].nx = {nx} is over the model's {NPN_MAX_NX}")
        if name in ("q1", "q2", "qa", "qb", "qr"):
            _number(section, "instances", f"[{name}]", 1, integer=True)

    for name in RESISTORS + ("re", "rer"):
        if name in OPTIONAL and name not in data:
            continue
        section = _section(data, name, where)
        _number(section, "w", f"[{name}]", RPPD_MIN_W)
        _number(section, "l", f"[{name}]", RPPD_MIN_L)
    if _section(data, "rf", where)["w"] < 1.0:
        raise DesignError("[rf].w must be at least 1.0 um, so that a halved RF is still a legal PCell")

    for name in CAPACITORS:
        section = _section(data, name, where)
        w = _number(section, "w", f"[{name}]", CMIM_MIN)
        length = _number(section, "l", f"[{name}]", CMIM_MIN)
        _number(section, "pieces", f"[{name}]", 1, integer=True)
        piece_pf = w * length * CMIM_FF_PER_UM2 / 1000
        if piece_pf > CMIM_MAX_PF:
            raise DesignError(f"[{name}]: a piece of {piece_pf:.2f} pF is over the PCell's {CMIM_MAX_PF} pF; split it")

    for name, minimum_l in (("pmirror", PMOS_HV_MIN_L), ("ncascode", NMOS_HV_MIN_L),
                            ("sink", NMOS_HV_MIN_L), ("servo_tail", NMOS_HV_MIN_L),
                            ("servo_pair", NMOS_HV_MIN_L), ("servo_load", PMOS_HV_MIN_L),
                            ("injector", PMOS_HV_MIN_L),
                            ("startup_pullup", PMOS_HV_MIN_L),
                            ("startup_inject", NMOS_HV_MIN_L)):
        if name in OPTIONAL and name not in data:
            continue
        section = _section(data, name, where)
        _number(section, "w", f"[{name}]", MOS_MIN_W)
        _number(section, "l", f"[{name}]", minimum_l)
        _number(section, "ng", f"[{name}]", 1, integer=True)

    mirror = data["pmirror"]
    for key in ("ref_units", "cas_units", "sink_units"):
        _number(mirror, key, "[pmirror]", 1, integer=True)
    return data


def command(module, target, write, argv=None):
    """Command line of a generator: read the design point, then write to target or write nothing."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}")
    parser.add_argument("design")
    parser.add_argument(target)
    args = parser.parse_args(argv)
    try:
        point = load(args.design)
    except DesignError as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 2
    write(point, Path(getattr(args, target)))
    return 0
