import re

import pytest

from conftest import DESIGN, committed, dump, run_module
from lagtune import design


def changed(section, key, value):
    """The committed point with one key set, or removed with None; section None is the top."""
    point = committed()
    table = point if section is None else point[section]
    if value is None:
        del table[key]
    else:
        table[key] = value
    return point


def dropped(section):
    point = committed()
    del point[section]
    return point


def write(tmp_path, point):
    path = tmp_path / "lna.toml"
    path.write_text(point if isinstance(point, str) else dump(point))
    return path


# Bad design points, each with a fragment that the message must hold
BAD = {
    "not_toml": (lambda: 'kit = "ihp-sg13g2"\n[q1\ninstances = 2\n', "not TOML"),
    "empty": (lambda: "", "kit None"),
    "nokit": (lambda: changed(None, "kit", "nokit"), "'nokit'"),
    "no_kit_key": (lambda: changed(None, "kit", None), "kit None"),
    "other_cell": (lambda: changed(None, "cell", "mixer"), "'mixer'"),
    "rf_width_missing": (lambda: changed("rf", "w", None), "[rf]: missing w"),
    "qsense_missing": (lambda: dropped("qsense"), "missing section [qsense]"),
    "length_with_unit": (lambda: changed("rl", "l", "3.3u"), "[rl].l: '3.3u' is not a number"),
    "instances_boolean": (lambda: changed("q1", "instances", True), "[q1].instances: True is not a number"),
    "width_nan": (lambda: changed("rb", "w", float("nan")), "[rb].w: nan is not a number"),
    "instances_fraction": (lambda: changed("q1", "instances", 2.5), "not a whole number"),
}


@pytest.mark.parametrize("case", BAD)
def test_load_refuses(tmp_path, case):
    make_point, fragment = BAD[case]
    with pytest.raises(design.DesignError) as caught:
        design.load(write(tmp_path, make_point()))
    assert fragment in str(caught.value)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="no design point"):
        design.load(tmp_path / "absent.toml")


def test_committed_point_loads():
    point = design.load(DESIGN)
    assert point["kit"] == "ihp-sg13g2" and point["cell"] == "lna"


# Both commands stop with exit 2, name the problem and write nothing
def _expect_refusal(module, point_file, fragment, tmp_path):
    output = tmp_path / "out"
    target = output / "lna.spice" if module == "lagtune.netlist" else output
    result = run_module(module, point_file, target)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith(f"{module}: ")
    assert fragment in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("module", ["lagtune.netlist", "lagtune.probes"])
@pytest.mark.parametrize("case", ["not_toml", "nokit", "rf_width_missing", "length_with_unit"])
def test_command_refuses(tmp_path, module, case):
    make_point, fragment = BAD[case]
    _expect_refusal(module, write(tmp_path, make_point()), fragment, tmp_path)


@pytest.mark.parametrize("module", ["lagtune.netlist", "lagtune.probes"])
def test_command_refuses_a_missing_file(tmp_path, module):
    absent = tmp_path / "absent.toml"
    _expect_refusal(module, absent, f"{absent}: no design point", tmp_path)


# Limits, each met exactly and missed by a step
LIMITS = [
    ("rf", "w", 1.0, 0.99, "at least 1.0 um"),
    ("rb", "w", 0.5, 0.49, "[rb].w = 0.49 is under the minimum 0.5"),
    ("rbc", "l", 0.5, 0.49, "[rbc].l = 0.49 is under the minimum 0.5"),
    ("rvbe_bottom", "l", 0.5, 0.49, "[rvbe_bottom].l = 0.49 is under the minimum 0.5"),
    ("rvbe_top", "w", 0.5, 0.49, "[rvbe_top].w = 0.49 is under the minimum 0.5"),
    ("cin", "w", 1.14, 1.13, "[cin].w = 1.13 is under the minimum 1.14"),
    ("q1", "nx", 10, 11, "over the model's 10"),
    ("q2", "instances", 1, 0, "[q2].instances = 0 is under the minimum 1"),
    ("qa", "nx", 1, 0, "[qa].nx = 0 is under the minimum 1"),
    ("ncascode", "l", 0.45, 0.44, "[ncascode].l = 0.44 is under the minimum 0.45"),
    ("pmirror", "l", 0.4, 0.39, "[pmirror].l = 0.39 is under the minimum 0.4"),
    ("startup_pullup", "w", 0.3, 0.29, "[startup_pullup].w = 0.29 is under the minimum 0.3"),
    ("cf", "pieces", 1, 0, "[cf].pieces = 0 is under the minimum 1"),
    ("pmirror", "ref_units", 1, 0, "[pmirror].ref_units = 0 is under the minimum 1"),
]


@pytest.mark.parametrize("section, key, met, missed, fragment", LIMITS,
                         ids=[f"{row[0]}.{row[1]}" for row in LIMITS])
def test_limit(tmp_path, section, key, met, missed, fragment):
    design.load(write(tmp_path, changed(section, key, met)))
    with pytest.raises(design.DesignError) as caught:
        design.load(write(tmp_path, changed(section, key, missed)))
    assert fragment in str(caught.value)


# A MIM piece of 73.0 um square is 7.99 pF and one of 73.1 um is 8.02 pF
def test_mim_piece_limit(tmp_path):
    point = committed()
    point["cin"].update(w=73.0, l=73.0)
    design.load(write(tmp_path, point))
    point["cin"].update(w=73.1, l=73.1)
    with pytest.raises(design.DesignError, match=r"\[cin\]: a piece of 8.02 pF is over"):
        design.load(write(tmp_path, point))


@pytest.mark.parametrize("section", design.OPTIONAL)
def test_optional_section(tmp_path, section):
    point = committed()
    point.pop(section, None)
    assert section not in design.load(write(tmp_path, point))


def test_optional_section_is_checked_when_present(tmp_path):
    point = committed()
    point["re"] = {"w": 2.0, "l": 0.49}
    with pytest.raises(design.DesignError, match=r"\[re\].l = 0.49 is under the minimum 0.5"):
        design.load(write(tmp_path, point))
