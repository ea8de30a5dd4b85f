"""Points of a study: the design point, or a copy of it with one size scaled."""

import math
import re
import tomllib
from dataclasses import dataclass

DESIGN = "design/lna.toml"

SECTION = re.compile(r"^\s*\[\[?([^\[\]]+)\]\]?\s*(#.*)?$")
ASSIGNMENT = re.compile(r"^(?P<lead>\s*(?P<key>[A-Za-z_][\w-]*)\s*=\s*)(?P<value>[-+]?[0-9][0-9._eE+-]*)"
                        r"(?P<tail>\s*(#.*)?\r?\n?)$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    size: str | None = None
    factor: float = 1.0

    @property
    def name(self):
        return "design" if self.size is None else f"{self.size}:{self.factor:g}"

    @property
    def folder(self):
        return "design" if self.size is None else f"{self.size}_x{self.factor:g}"


def parse(names, sizes, factors, any_factor):
    """Points from names: design, a size of the study at each of its factors, or SIZE:FACTOR.

    With any_factor a point may take any factor above zero, else only the study's own."""
    points = []
    for text in names:
        if text == "design":
            selected = [Point()]
        else:
            size, colon, factor_text = text.partition(":")
            if size not in sizes:
                raise StudyError(f"{size!r} is not a size of the study; the sizes are {', '.join(sizes)}")
            try:
                chosen = [float(factor_text)] if colon else list(factors)
            except ValueError:
                raise StudyError(f"{text}: {factor_text!r} is not a factor") from None
            if any_factor and not all(math.isfinite(factor) and factor > 0 for factor in chosen):
                raise StudyError(f"{text}: the factor must be above zero")
            if not any_factor and any(factor not in factors for factor in chosen):
                raise StudyError(f"{text}: the factors of the study are {' and '.join(map(str, factors))}")
            selected = [Point(size, factor) for factor in chosen]
        points += [point for point in selected if point not in points]
    return points


def _format(value):
    text = f"{value:.10g}"
    return text if "." in text or "e" in text else text + ".0"


def _flat(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{DESIGN}: not TOML: {error}") from None
    flat = {}
    for name, entry in data.items():
        if isinstance(entry, dict):
            flat.update({f"{name}.{key}": value for key, value in entry.items()})
        else:
            flat[name] = entry
    return flat


def size_value(text, size):
    section, key = size.split(".")
    return tomllib.loads(text).get(section, {}).get(key)


def edit(text, size, factor):
    """The design point with one size times factor, and every other byte as it was."""
    if not math.isfinite(factor) or factor <= 0:
        raise StudyError(f"{size}: the factor {factor:g} must be above zero")
    section, key = size.split(".")
    lines = text.splitlines(keepends=True)
    current = None
    hits = []
    for number, line in enumerate(lines):
        header = SECTION.match(line)
        if header:
            current = header.group(1).strip()
            continue
        match = ASSIGNMENT.match(line)
        if current == section and match and match.group("key") == key:
            hits.append((number, match))
    if len(hits) != 1:
        raise StudyError(f"{DESIGN} has no plain number {size} to scale")

    number, match = hits[0]
    value = float(match.group("value")) * factor
    lines[number] = match.group("lead") + _format(value) + match.group("tail")
    edited = "".join(lines)

    # The file must read back with this one number changed and no other.
    before, after = _flat(text), _flat(edited)
    changed = sorted(name for name in before.keys() | after.keys() if before.get(name) != after.get(name))
    if changed != [size]:
        raise StudyError(f"{DESIGN}: scaling {size} changed {', '.join(changed)} instead of {size} alone")
    return edited
