import json
import os
from pathlib import Path

import pytest

from tools import make_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rules"


def run(capsys, *arguments):
    code = make_rules.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


@pytest.fixture
def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.skip("PDK_ROOT is not set")
    return Path(root, make_rules.DECK_JSON)


@pytest.fixture
def deck_values(kit_deck):
    return json.loads(kit_deck.read_text())


def write_deck(folder, values, name="deck.json"):
    path = folder / name
    path.write_text(json.dumps(values))
    return path


def altered(values, key, value=None, remove=False):
    rules = dict(values["drc_rules"])
    if remove:
        del rules[key]
    else:
        rules[key] = value
    return {**values, "drc_rules": rules}


# ARGUMENTS

def test_unknown_kit_exits_2(capsys, tmp_path):
    code, error = run(capsys, "--kit", "nokit", "--output", tmp_path / "rules.json")
    assert code == 2
    assert "nokit" in error
    assert not (tmp_path / "rules.json").exists()


def test_unset_pdk_root_without_deck_exits_2(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, error = run(capsys, "--output", tmp_path / "rules.json")
    assert code == 2
    assert "PDK_ROOT" in error


# BAD DECKS

def test_missing_deck(capsys, tmp_path):
    code, error = run(capsys, "--deck", tmp_path / "absent.json", "--output", tmp_path / "rules.json")
    assert code == 1
    assert "not found" in error and "absent.json" in error


@pytest.mark.parametrize("case", ["not_json.txt", "no_drc_rules.json"])
def test_deck_that_is_not_a_value_file(capsys, tmp_path, case):
    code, error = run(capsys, "--deck", CASES / case, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "not a DRC value file" in error
    assert not (tmp_path / "rules.json").exists()


def test_deck_whose_values_are_not_an_object(capsys, tmp_path):
    code, error = run(capsys, "--deck", CASES / "null_drc_rules.json", "--output", tmp_path / "rules.json")
    assert code == 1
    assert "not a DRC value file" in error


def test_missing_rule(capsys, tmp_path, deck_values):
    deck = write_deck(tmp_path, altered(deck_values, "M1_b", remove=True))
    code, error = run(capsys, "--deck", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "M1.b (M1_b) is missing" in error
    assert not (tmp_path / "rules.json").exists()


@pytest.mark.parametrize("value", ["0.18", None, True, [0.18], -0.005])
def test_rule_without_usable_value(capsys, tmp_path, deck_values, value):
    deck = write_deck(tmp_path, altered(deck_values, "M1_b", value))
    code, error = run(capsys, "--deck", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "M1.b (M1_b) has no usable value" in error


def test_rule_of_zero_is_kept(capsys, tmp_path, deck_values):
    deck = write_deck(tmp_path, altered(deck_values, "M1_b", 0))
    code, _ = run(capsys, "--deck", deck, "--output", tmp_path / "rules.json")
    assert code == 0
    assert json.loads((tmp_path / "rules.json").read_text())["rules"]["M1.b"]["value"] == 0


@pytest.mark.parametrize("change", [{"remove": True}, {"value": 0}, {"value": "0.005"}])
def test_missing_grid(capsys, tmp_path, deck_values, change):
    deck = write_deck(tmp_path, altered(deck_values, "grid", **change))
    code, error = run(capsys, "--deck", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "grid is missing" in error


# GOOD RUN

def test_good_run_copies_the_deck_values(capsys, tmp_path, deck_values):
    deck = write_deck(tmp_path, deck_values)
    output = tmp_path / "out" / "rules.json"
    code, error = run(capsys, "--deck", deck, "--output", output)
    assert code == 0, error
    table = json.loads(output.read_text())
    assert table["generated_by"].startswith("tools/make_rules.py")
    assert table["grid_um"] == deck_values["drc_rules"]["grid"]
    assert set(table["rules"]) == set(make_rules.RULES) | set(make_rules.CONDITIONS) | set(make_rules.STATED)
    for name, (key, _) in make_rules.RULES.items():
        assert table["rules"][name]["value"] == deck_values["drc_rules"][key], name
    assert table["rules"]["M1.d"]["unit"] == "um2"
    assert table["rules"]["M1.b"]["unit"] == "um"


def test_conditions_take_the_deck_wording(capsys, tmp_path, kit_deck):
    code, error = run(capsys, "--output", tmp_path / "rules.json")
    assert code == 0, error
    rules = json.loads((tmp_path / "rules.json").read_text())["rules"]
    assert rules["Cnt.g"] == {"unit": "condition", "what": "Cont must be within Activ or GatPoly"}
    assert rules["Cnt.j"] == {"unit": "condition", "what": "Cont on GatPoly over Activ is not allowed"}


def test_missing_condition_deck(capsys, tmp_path, kit_deck):
    code, error = run(capsys, "--conditions", tmp_path / "absent.drc", "--output", tmp_path / "rules.json")
    assert code == 1
    assert "condition deck not found" in error and "absent.drc" in error
    assert not (tmp_path / "rules.json").exists()


@pytest.mark.parametrize("statement", ['end.().output("Cnt.g", "Cont must be within Activ or GatPoly")\n',
                                       'end.().output("Cnt.g", "Cont must be within Activ or GatPoly")\n'
                                       'end.().output("Cnt.j", "")\n'])
def test_condition_not_stated(capsys, tmp_path, kit_deck, statement):
    deck = tmp_path / "deck.drc"
    deck.write_text(statement)
    code, error = run(capsys, "--conditions", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "rule Cnt.j is not stated in the deck" in error


def test_garbled_condition_deck(capsys, tmp_path, kit_deck):
    deck = tmp_path / "deck.drc"
    deck.write_bytes(b"\xff\xfe output(\x00")
    code, error = run(capsys, "--conditions", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "not a DRC deck" in error


# RULES STATED IN THE DECK

CONDITION_TEXT = ('end.().output("Cnt.g", "Cont must be within Activ or GatPoly")\n'
                  'end.().output("Cnt.j", "Cont on GatPoly over Activ is not allowed")\n')
END_CAP = "Min. Metal2 endcap enclosure of Via1"


def write_full_deck(folder, statements):
    deck = folder / "deck.drc"
    deck.write_text(CONDITION_TEXT + statements)
    return deck


def test_stated_value_comes_from_the_deck(capsys, tmp_path, kit_deck):
    deck = write_full_deck(tmp_path, f'end.().output("M2.c1", "{END_CAP} (For vias at corners.) = 0.07")\n')
    code, error = run(capsys, "--conditions", deck, "--output", tmp_path / "rules.json")
    assert code == 0, error
    rules = json.loads((tmp_path / "rules.json").read_text())["rules"]
    assert rules["M2.c1"] == {"unit": "um", "value": 0.07, "what": END_CAP}


def test_kit_deck_states_the_metal2_end_cap(capsys, tmp_path, kit_deck):
    code, error = run(capsys, "--output", tmp_path / "rules.json")
    assert code == 0, error
    rules = json.loads((tmp_path / "rules.json").read_text())["rules"]
    assert rules["M2.c1"] == {"unit": "um", "value": 0.05, "what": END_CAP}


def test_stated_rule_missing_from_the_deck(capsys, tmp_path, kit_deck):
    deck = write_full_deck(tmp_path, 'end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")\n')
    code, error = run(capsys, "--conditions", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "rule M2.c1 is not stated in the deck" in error
    assert not (tmp_path / "rules.json").exists()


@pytest.mark.parametrize("ending", ["", " =", " = 0.o5", " = 0,05", " = 0.05 um", " = -0.05", " = 0.05.1"])
def test_stated_value_that_cannot_be_read(capsys, tmp_path, kit_deck, ending):
    deck = write_full_deck(tmp_path, f'end.().output("M2.c1", "{END_CAP}{ending}")\n')
    code, error = run(capsys, "--conditions", deck, "--output", tmp_path / "rules.json")
    assert code == 1
    assert "rule M2.c1 states no readable value" in error
    assert not (tmp_path / "rules.json").exists()


def test_changed_deck_value_reaches_the_table(capsys, tmp_path, deck_values):
    deck = write_deck(tmp_path, altered(deck_values, "M1_b", 0.2))
    code, _ = run(capsys, "--deck", deck, "--output", tmp_path / "rules.json")
    assert code == 0
    assert json.loads((tmp_path / "rules.json").read_text())["rules"]["M1.b"]["value"] == 0.2


def test_repository_table_matches_the_kit(capsys, tmp_path, kit_deck):
    output = tmp_path / "rules.json"
    code, error = run(capsys, "--output", output)
    assert code == 0, error
    assert output.read_text() == (ROOT / "rules" / "sg13g2_rules.json").read_text()
