# Every bench stops with an error when its operating point does not converge (review R27)
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, DESIGN, ROOT, kit_root

BENCHES = ROOT / "benches"
UNSOLVABLE = CASES / "operating_point" / "unsolvable.spice"
CHECKED = ["op", "twotone", "restart", "startup", "supply_step"]
IMPLICIT = ["sp", "band", "noise"]
OWN_ERROR = "Error: the operating point did not converge"
ERROR = re.compile(r"^\s*error\b(?!\s*=)|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    result = subprocess.run([sys.executable, "-m", "lagtune.probes", str(DESIGN), str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


def run(folder, bench, generated, cell, change=lambda text: text):
    """The bench as signoff writes it, with the stand-in as its cell and the generated includes."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    lines = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT/build/benches", str(generated)).splitlines()
    deck = "\n".join([lines[0], ".param vdd=3.3", cell.read_text()] + lines[1:])
    (folder / "run.sp").write_text(change(deck))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("bench", CHECKED)
def test_a_bench_with_its_own_op_stops_on_an_unsolvable_point(tmp_path, generated, bench):
    status, log = run(tmp_path, bench, generated, UNSOLVABLE)
    assert status != 0
    assert OWN_ERROR in log


@pytest.mark.parametrize("bench", IMPLICIT)
def test_a_bench_whose_analysis_solves_the_point_stops_on_an_unsolvable_one(tmp_path, generated, bench):
    status, log = run(tmp_path, bench, generated, UNSOLVABLE)
    assert status != 0
    assert ERROR.search(log)


def test_a_point_that_does_not_hold_the_supply_fails(tmp_path, generated):
    # A solver that gives up can leave a solution that no source set. Moving the source after
    # op stands in for it, since the solved VCC then differs from the source's value.
    solvable = tmp_path / "solvable.spice"
    solvable.write_text(UNSOLVABLE.read_text().replace("bn VSS n", "* bn VSS n"))
    status, log = run(tmp_path / "held", "op", generated, solvable)
    assert status == 0, log[-2000:]
    assert OWN_ERROR not in log

    status, log = run(tmp_path / "moved", "op", generated, solvable,
                      lambda text: text.replace("\nop\n", "\nop\nalter vdd dc = 3.2\n", 1))
    assert status != 0
    assert OWN_ERROR in log
