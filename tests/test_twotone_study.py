import tomllib

import pytest

from conftest import ROOT
from lagtune.studies import twotone as study

DECK = (ROOT / study.DECK).read_text()


def test_the_committed_deck_is_read():
    chosen = study.read_deck(DECK)
    assert set(chosen) == set(study.SETTINGS)
    assert all(value > 0 for value in chosen.values())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("let step_s = ", "let step = "), "0 lines 'let step_s"),
    (lambda text: text.replace("let window_s = 10e-9", "let window_s = 10e-9\nlet window_s = 20e-9"), "2 lines"),
    (lambda text: text.replace("let settle_s = 20e-9", "let settle_s = 20n"), "not a number"),
])
def test_a_deck_without_one_clear_setting_is_refused(edit, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_deck(edit(DECK))


def test_a_variant_deck_changes_only_its_settings():
    variant = study.Variant("v", 1e-12, 60e-9, 50e-9)
    text = study.variant_deck(DECK, variant)
    assert study.read_deck(text) == {"step_s": 1e-12, "settle_s": 60e-9, "window_s": 50e-9}
    assert len(text.splitlines()) == len(DECK.splitlines())


def runs(corner_values):
    reference = study.Variant("reference", 1e-12, 60e-9, 50e-9)
    chosen = study.Variant("chosen", 4e-12, 20e-9, 10e-9)
    found = []
    for corner, (at_reference, at_chosen) in corner_values.items():
        found.append(study.Run(reference, corner, at_reference))
        found.append(study.Run(chosen, corner, at_chosen))
    return found


@pytest.mark.parametrize("distance, passes", [(0.099, True), (0.101, False)])
def test_agreement_at_its_limit(distance, passes):
    worst, misses = study.agreement(runs({"tt_27": (-6.0, -6.0 + distance)}))
    assert worst[0] == pytest.approx(distance)
    assert (not misses) == passes


def test_agreement_names_the_worse_corner_in_either_order():
    for values in [{"tt_27": (-6.0, -6.02), "ss_m40": (-8.0, -8.05)},
                   {"ss_m40": (-8.0, -8.05), "tt_27": (-6.0, -6.02)}]:
        worst, misses = study.agreement(runs(values))
        assert worst[1] == "ss_m40"
        assert worst[0] == pytest.approx(0.05)
        assert not misses


def test_a_corner_without_a_value_is_a_miss():
    worst, misses = study.agreement(runs({"tt_27": (-6.0, None)}))
    assert worst is None
    assert misses and "gave no IIP3" in misses[0]


def test_only_the_reference_gets_a_longer_limit():
    variants = study.variants(study.read_deck(DECK))
    decks = {f"twotone_{variant.name}": f"build/{variant.name}.sp" for variant in variants}
    tables = tomllib.loads(study.configuration(decks))["bench"]
    limits = {table["name"]: table.get("minutes") for table in tables}
    assert limits == {"twotone_reference": study.REFERENCE_MINUTES, "twotone_chosen": None,
                      "twotone_coarse": None, "twotone_early": None}
