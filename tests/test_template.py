import copy

import pytest

from ibgen import rules, template

TABLE = rules.load("rules/sg13g2_rules.json")


def with_value(name, value):
    table = copy.deepcopy(TABLE.table)
    table[name]["value"] = value
    return rules.Rules(table, "test")


def test_kit_rules_build_the_template():
    frame = template.build(TABLE)
    assert frame.column_pitch == 255
    assert frame.nmos_bottom == 480
    assert frame.nmos_top_limit == 1220
    assert frame.pmos_bottom == 2140
    assert frame.pmos_top_limit == 3300


# ONE RULE JUST PAST ITS LIMIT
@pytest.mark.parametrize("name, holds, breaks", [
    ("NW.d", 0.53, 0.535),
    ("NW.c", 0.39, 0.395),
    ("pSD.j", 0.54, 0.545),
])
def test_band_rule_at_and_past_limit(name, holds, breaks):
    template.build(with_value(name, holds))
    with pytest.raises(ValueError, match=name.replace(".", r"\.")):
        template.build(with_value(name, breaks))


def test_the_greater_of_two_bottoms_sets_the_nmos_band():
    low_select = with_value("pSD.j", 0.1)
    assert template.build(low_select).nmos_bottom == 150 + 70 + 180
    high_select = with_value("pSD.j", 0.35)
    assert template.build(high_select).nmos_bottom == 180 + 350


def test_missing_rule_is_named():
    table = copy.deepcopy(TABLE.table)
    del table["Cnt.f"]
    with pytest.raises(rules.RuleTableError, match=r"Cnt\.f"):
        template.build(rules.Rules(table, "test"))
