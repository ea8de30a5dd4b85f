import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "lna.toml"
KIT = "ihp-sg13g2"

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def pytest_configure(config):
    config.addinivalue_line("markers", "layout: runs the KLayout layout generator")


def run_module(module, *args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=120)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT
    assert path.is_dir(), f"{path}: no {KIT} kit"
    return path


def ngspice(folder, deck):
    """Run a deck in its own folder with the kit's .spiceinit and return what it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)

    # The shell's PDK names another kit, and the .spiceinit expands $PDK.
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice exit {result.returncode}\n{log[-2000:]}"
    assert not re.search(r"^\s*error\b(?!\s*=)", log, re.IGNORECASE | re.MULTILINE), log[-2000:]

    values = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def single_thread(deck):
    """Put set num_threads=1 at the top of every control block, and a fixed seed."""
    lines = deck.splitlines()
    out = [lines[0], ".option seed=1"]
    for line in lines[1:]:
        out.append(line)
        if line.strip().lower() == ".control" and "num_threads" not in deck:
            out.append("set num_threads=1")
    return "\n".join(out) + "\n"


# Design points as the committed one with a few keys changed
def committed():
    return tomllib.loads(DESIGN.read_text())


def merged(*overlays):
    point = committed()
    for overlay in overlays:
        for key, value in overlay.items():
            if isinstance(value, dict):
                point.setdefault(key, {}).update(value)
            else:
                point[key] = value
    return point


def case(name):
    """A case in tests/cases holds only the keys that differ from the committed point."""
    return merged(tomllib.loads((CASES / name).read_text()))


def dump(point):
    def scalar(value):
        if isinstance(value, bool):
            return "true" if value else "false"
        if isinstance(value, str):
            return json.dumps(value)
        return repr(value)

    lines = [f"{key} = {scalar(value)}" for key, value in point.items() if not isinstance(value, dict)]
    for name, section in point.items():
        if isinstance(section, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {scalar(value)}" for key, value in section.items()]
    return "\n".join(lines) + "\n"


def write_point(path, point):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(dump(point))
    return path
