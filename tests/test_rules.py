import os
import shutil
from pathlib import Path

import pytest

from cells import rules
from cells.rule_check import KitError, compare, kit_rules, main
from cells.rules import EXACT, MAXIMUM, MINIMUM, Rule

CASES = Path(__file__).parent / "cases" / "rules"
KIT = {"grid": 0.005, "Cnt_f": 0.11, "Cnt_a": 0.16, "LU_a": 20.0, "LBE_h": "No value"}


def kit(root, tech="tech_mod.json", default="default.json"):
    klayout = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    places = [(tech, klayout / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"),
              (default, klayout / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")]
    for case, place in places:
        place.parent.mkdir(parents=True, exist_ok=True)
        if case:
            shutil.copy(CASES / case, place)
    return root


def test_table_agrees_with_kit():
    assert compare(rules.TABLE, kit_rules(os.environ["PDK_ROOT"])) == []


@pytest.mark.parametrize("name, rule, faults", [
    ("Cnt.f", Rule(0.11, MINIMUM), 0),
    ("Cnt.f", Rule(0.105, MINIMUM), 1),
    ("Cnt.f", Rule(0.2, MINIMUM), 0),
    ("Cnt.a", Rule(0.16, EXACT), 0),
    ("Cnt.a", Rule(0.155, EXACT), 1),
    ("Cnt.a", Rule(0.165, EXACT), 1),
    ("LU.a", Rule(20.0, MAXIMUM), 0),
    ("LU.a", Rule(20.005, MAXIMUM), 1),
    ("LU.a", Rule(19.0, MAXIMUM), 0),
    ("Cnt.f", Rule(0.1125, MINIMUM), 1),
    ("Gat.z", Rule(0.45, MINIMUM), 1),
    ("LBE.h", Rule(1.0, MINIMUM), 1),
    ("Cnt.f", Rule(0.11, "at least"), 1),
])
def test_limits(name, rule, faults):
    assert len(compare({name: rule}, KIT)) == faults


def test_names_the_rule():
    assert compare({"Cnt.f": Rule(0.105, MINIMUM)}, KIT) == ["Cnt.f: 0.105 is under the kit's minimum 0.11"]


def test_default_file_wins_as_in_the_deck(tmp_path):
    assert kit_rules(kit(tmp_path))["Cnt_f"] == 0.12


def test_falls_back_to_default_file(tmp_path):
    merged = kit_rules(kit(tmp_path, tech=None))
    assert merged["Gat_a3"] == 0.45 and "Cnt_f" in merged


def test_missing_kit(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        kit_rules(kit(tmp_path), "nokit")


def test_missing_default_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        kit_rules(kit(tmp_path, default=None))


@pytest.mark.parametrize("tech, default", [("garbled.json", "default.json"), ("tech_mod.json", "garbled.json"),
                                           ("no_table.json", "default.json"), ("tech_mod.json", "no_table.json")])
def test_garbled_file(tmp_path, tech, default):
    with pytest.raises(KitError):
        kit_rules(kit(tmp_path, tech, default))


def test_command_fails_on_missing_kit(capsys):
    assert main(["--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().out
