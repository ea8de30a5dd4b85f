import math

import pytest

from conftest import ROOT, committed
from lagtune.studies import split


def test_a_part_made_ideal_has_mm_ok_0_on_its_instances_alone():
    text, count = split.variant_netlist(committed(), "qr")
    marked = [line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")]
    assert marked == ["xqr_1"]
    assert count == 1


def test_nothing_ideal_leaves_the_netlist_as_written():
    text, count = split.variant_netlist(committed(), "none")
    assert "mm_ok" not in text
    assert count == 0


def test_every_device_ideal_marks_every_instance():
    text, count = split.variant_netlist(committed(), "all")
    instances = [line for line in text.splitlines() if line.startswith("x")]
    assert count == len(instances)
    assert all(line.endswith(" mm_ok=0") for line in instances)


def test_the_configuration_points_at_the_variant():
    text = (ROOT / split.CONFIGURATION).read_text()
    changed = split.variant_configuration(text, "build/split/qr/lna.spice")
    assert 'schematic = "build/split/qr/lna.spice"' in changed
    assert split.SCHEMATIC not in changed


@pytest.mark.parametrize("text", ["kind = 'analog'\n", f"{split.SCHEMATIC}\n{split.SCHEMATIC}\n"])
def test_a_configuration_without_one_schematic_line_is_refused(text):
    with pytest.raises(split.SplitError, match="not one"):
        split.variant_configuration(text, "x.spice")


def test_spread_and_share_against_their_formulas():
    values = [5.0, 6.0, 7.0]
    # mean 6, sample sigma 1
    assert split.spread(values) == pytest.approx(1 / 6)
    assert split.share(0.05, 0.03) == pytest.approx(0.04)
    assert split.share(0.03, 0.05) == pytest.approx(-0.04)


def test_fewer_than_two_samples_have_no_spread():
    with pytest.raises(split.SplitError):
        split.spread([5.0])


def write_sample(folder, index, text):
    log = folder / f"{split.CORNER}_sample_{index}" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_samples_are_read_from_their_logs(tmp_path):
    write_sample(tmp_path, 1, "bias_ma = 5.5\n")
    write_sample(tmp_path, 2, "supply_ma = 6.1\nbias_ma = 5.7\n")
    assert split.read_samples(tmp_path, 2) == [5.5, 5.7]


@pytest.mark.parametrize("text, message", [
    ("supply_ma = 6.1\n", "printed no bias_ma"),
    ("bias_ma = 5.5\nbias_ma = 5.6\n", "printed bias_ma 2 times"),
    ("bias_ma = 5.x\n", "not a number"),
    ("bias_ma = 5.5\nError: no such vector\n", "ngspice stopped: Error: no such vector"),
])
def test_a_garbled_sample_log_fails(tmp_path, text, message):
    write_sample(tmp_path, 1, text)
    with pytest.raises(split.SplitError, match=message):
        split.read_samples(tmp_path, 1)


def test_a_missing_sample_log_fails(tmp_path):
    write_sample(tmp_path, 1, "bias_ma = 5.5\n")
    with pytest.raises(split.SplitError, match="tt_27_sample_2: no run folder"):
        split.read_samples(tmp_path, 2)


def test_a_value_that_is_not_finite_fails(tmp_path):
    write_sample(tmp_path, 1, "bias_ma = nan\n")
    with pytest.raises(split.SplitError, match="not finite"):
        split.read_samples(tmp_path, 1)


def test_a_part_alone_leaves_only_its_instances_drawing_mismatch():
    text, count = split.variant_netlist(committed(), "pair", "alone")
    drawing = [line.split()[0] for line in text.splitlines()
               if line.startswith("x") and not line.endswith(" mm_ok=0")]
    point = committed()
    expected = [f"xqa_{k}" for k in range(1, point["qa"]["instances"] + 1)]
    expected += [f"xqb_{k}" for k in range(1, point["qb"]["instances"] + 1)]
    assert sorted(drawing) == sorted(expected)
    assert count == len(expected) > 2
