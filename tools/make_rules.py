import argparse
import json
import os
import re
import sys
from pathlib import Path

DECK_JSON = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CONDITION_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"

# RULES THE ENCODING USES
RULES = {
    "Act.a": ("Act_a", "Min. Activ width"),
    "Act.b": ("Act_b", "Min. Activ space or notch"),
    "Act.c": ("Act_c", "Min. Activ drain/source extension"),
    "Act.d": ("Act_d", "Min. Activ area (um2)"),
    "Gat.a": ("Gat_a", "Min. GatPoly width"),
    "Gat.b": ("Gat_b", "Min. GatPoly space or notch"),
    "Gat.c": ("Gat_c", "Min. GatPoly extension over Activ (end cap)"),
    "Gat.d": ("Gat_d", "Min. GatPoly space to Activ"),
    "Gat.e": ("Gat_e", "Min. GatPoly area (um2)"),
    "Cnt.a": ("Cnt_a", "Min. and max. Cont width"),
    "Cnt.b": ("Cnt_b", "Min. Cont space"),
    "Cnt.c": ("Cnt_c", "Min. Activ enclosure of Cont"),
    "Cnt.d": ("Cnt_d", "Min. GatPoly enclosure of Cont"),
    "Cnt.e": ("Cnt_e", "Min. Cont on GatPoly space to Activ"),
    "Cnt.f": ("Cnt_f", "Min. Cont on Activ space to GatPoly"),
    "M1.a": ("M1_a", "Min. Metal1 width"),
    "M1.b": ("M1_b", "Min. Metal1 space or notch"),
    "M1.c1": ("M1_c1", "Min. Metal1 endcap enclosure of Cont"),
    "M1.d": ("M1_d", "Min. Metal1 area (um2)"),
    "V1.a": ("V1_a", "Min. and max. Via1 width"),
    "V1.b": ("V1_b", "Min. Via1 space"),
    "V1.c": ("V1_c", "Min. Metal1 enclosure of Via1"),
    "V1.c1": ("V1_c1", "Min. Metal1 endcap enclosure of Via1"),
    "M2.a": ("Mn_a", "Min. Metal2 width"),
    "M2.b": ("Mn_b", "Min. Metal2 space or notch"),
    "M2.c": ("Mn_c", "Min. Metal2 enclosure of Via1"),
    "M2.d": ("Mn_d", "Min. Metal2 area (um2)"),
    "NW.c": ("NW_c", "Min. NWell enclosure of P+Activ"),
    "NW.d": ("NW_d", "Min. NWell space to N+Activ"),
    "NW.e": ("NW_e", "Min. NWell enclosure of NWell tie surrounded entirely by NWell in N+Activ "
                     "not inside ThickGateOx"),
    "pSD.c": ("pSD_c", "Min. pSD enclosure of P+Activ in NWell"),
    "pSD.d": ("pSD_d", "Min. pSD space to unrelated N+Activ in PWell"),
    "pSD.i": ("pSD_i", "Min. pSD enclosure of PFET gate"),
    "pSD.j": ("pSD_j", "Min. pSD space to NFET gate"),
    "LU.a": ("LU_a", "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie"),
    "LU.b": ("LU_b", "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie"),
}

# RULES WITHOUT A VALUE
# The kit's value file has no entry for these. Its full deck states them as conditions, and the
# table takes their wording from there, so a rule that the deck drops fails here.
CONDITIONS = ("Cnt.g", "Cnt.j")

# RULES WITH A VALUE IN THE DECK ONLY
# The value file has no key for these either. The full deck ends each one's text with its value
# ("... = 0.05"), and the table takes the value from there.
STATED = {
    "M2.c1": "Min. Metal2 endcap enclosure of Via1",
}
OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
STATED_VALUE = re.compile(r"=\s*([0-9]+(?:\.[0-9]+)?)\s*$")


class RuleError(Exception):
    pass


def read_deck(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RuleError(f"rule values not found: {path}")
    try:
        values = json.loads(text)["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: not a DRC value file ({error})")
    if not isinstance(values, dict):
        raise RuleError(f"{path}: not a DRC value file (drc_rules is not a table of values)")
    return values


def read_full_deck(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RuleError(f"condition deck not found: {path}")
    except UnicodeDecodeError as error:
        raise RuleError(f"{path}: not a DRC deck ({error})")
    statements = dict(OUTPUT.findall(text))
    for name in (*CONDITIONS, *STATED):
        if not statements.get(name):
            raise RuleError(f"{path}: rule {name} is not stated in the deck")
    rules = {name: {"unit": "condition", "what": statements[name]} for name in CONDITIONS}
    for name, what in STATED.items():
        value = STATED_VALUE.search(statements[name])
        if value is None:
            raise RuleError(f"{path}: rule {name} states no readable value: {statements[name]!r}")
        rules[name] = {"value": float(value.group(1)), "unit": unit(what), "what": what}
    return rules


def unit(what):
    return "um2" if "area" in what else "um"


def build_table(values, source, stated):
    rules = {}
    for name, (key, what) in RULES.items():
        if key not in values:
            raise RuleError(f"{source}: rule {name} ({key}) is missing")
        value = values[key]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
            raise RuleError(f"{source}: rule {name} ({key}) has no usable value: {value!r}")
        rules[name] = {"value": value, "unit": unit(what), "what": what}
    rules.update(stated)
    grid = values.get("grid")
    if not isinstance(grid, (int, float)) or grid <= 0:
        raise RuleError(f"{source}: the manufacturing grid is missing")
    return {
        "generated_by": "tools/make_rules.py; do not edit",
        "source": DECK_JSON,
        "conditions_source": CONDITION_DECK,
        "grid_um": grid,
        "rules": rules,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the rule table from the kit's DRC values.")
    parser.add_argument("--deck", help="the kit's DRC value file (default: under $PDK_ROOT)")
    parser.add_argument("--conditions", help="the kit's full DRC deck, for the rules without a value "
                                             "(default: under $PDK_ROOT)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--output", default="rules/sg13g2_rules.json")
    args = parser.parse_args(argv)
    if args.kit != "ihp-sg13g2":
        print(f"make_rules: no rule values for kit {args.kit}", file=sys.stderr)
        return 2
    root = os.environ.get("PDK_ROOT")
    if not root and (args.deck is None or args.conditions is None):
        print("make_rules: PDK_ROOT is not set", file=sys.stderr)
        return 2
    deck = args.deck or os.path.join(root, DECK_JSON)
    conditions = args.conditions or os.path.join(root, CONDITION_DECK)
    try:
        table = build_table(read_deck(deck), deck, read_full_deck(conditions))
    except RuleError as error:
        print(f"make_rules: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
