import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

GENERATED = ["build/netlist/lna.spice", "build/benches/op_probes.inc"]


@pytest.fixture
def scratch(tmp_path):
    """A copy of the tree's files, so that the shared build/ is left alone."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    copy = tmp_path / "lagtune"
    for name in filter(None, listed.split("\0")):
        source = ROOT / name
        if source.is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy / name)
    assert not (copy / "build").exists()
    return copy


def make(folder, *targets, timeout=120):
    result = subprocess.run(["make", f"PYTHON={sys.executable}", *targets], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_build_leaves_design_point(scratch):
    point = scratch / "design" / "lna.toml"
    before = point.read_bytes()
    make(scratch, *GENERATED)
    assert point.read_bytes() == before
    for name in GENERATED + ["build/benches/names.inc"]:
        assert (scratch / name).stat().st_size > 0


# A newer design point makes the rules run again, and still nothing writes it back
def test_rebuild_leaves_design_point(scratch):
    point = scratch / "design" / "lna.toml"
    make(scratch, *GENERATED)
    before = point.read_bytes()
    netlist = scratch / GENERATED[0]
    os.utime(netlist, (1, 1))
    os.utime(point, None)

    make(scratch, *GENERATED)
    assert netlist.stat().st_mtime > 1
    assert point.read_bytes() == before


@pytest.mark.layout
def test_full_make_leaves_design_point(scratch):
    if not (scratch / "lagtune" / "layout" / "__init__.py").is_file():
        pytest.skip("lagtune/layout/ is not in the tree yet")
    point = scratch / "design" / "lna.toml"
    before = point.read_bytes()
    make(scratch, timeout=300)
    assert point.read_bytes() == before
    assert (scratch / "build" / "gds" / "lna.gds").stat().st_size > 0
