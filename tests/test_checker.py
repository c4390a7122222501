import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import ibcheck.cli
from ibcheck.cli import main
from ibcheck.layout import read_gds
from ibcheck.rules import check_geometry, read_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "checker"
RULES = ROOT / "rules" / "sg13g2_rules.json"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "."), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


def load_case(name):
    spec = importlib.util.spec_from_file_location(f"checker_case_{name}", CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inverter = load_case("inverter")
folded_inverter = load_case("folded_inverter")
rule_cases = load_case("rule_cases")

# Layer numbers from the kit's layer table, kept apart from the checker's own map
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "NWell": (31, 0), "Via1": (19, 0), "Metal2": (10, 0), "prBoundary": (189, 4), "Metal1.text": (8, 25)}

LINE = re.compile(r"^(\S+): (\S+): measured (-?[0-9.]+) (um2?), needs ([0-9.]+) (um2?) "
                  r"at \((-?[0-9.]+), (-?[0-9.]+)\)$")


# BUILDING TEST INPUTS

def nm(value):
    return int(round(value * 1000))


def write_gds(description, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(description.get("cell", "case"))
    if "boundary" in description:
        cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(*map(nm, description["boundary"])))
    for layer, x1, y1, x2, y2 in description["shapes"]:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for text, x, y in description.get("labels", []):
        cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    layout.write(str(path))
    return path


def run_checker(tmp_path, capsys, description, cdl=inverter.CDL, rules=RULES):
    gds = write_gds(description, tmp_path / f"{description['cell']}.gds")
    cdl_path = tmp_path / f"{description['cell']}.cdl"
    cdl_path.write_text(cdl)
    code = main(["--rules", str(rules), "--cdl", str(cdl_path), str(gds)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


# A fragment draws no ties, so its verdict leaves out the latch-up rules, which have cases of their own
LATCH_UP = {"LU.a", "LU.b"}


def geometry(tmp_path, shapes, latch_up=False):
    gds = write_gds({"cell": "case", "shapes": shapes}, tmp_path / "case.gds")
    found = check_geometry(read_gds(gds), read_rules(RULES))
    return found if latch_up else [violation for violation in found if violation.rule not in LATCH_UP]


def violations(lines, rule):
    found = []
    for line in lines:
        match = LINE.match(line)
        if match and match.group(2) == rule:
            found.append(float(match.group(3)))
    return found


# WHOLE CELLS

def test_clean_inverter_passes(tmp_path, capsys):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout())
    assert lines == ["ibcheck ib_inv_test: clean"]
    assert code == 0


def test_folded_fingers_match_one_device(tmp_path, capsys):
    code, lines, _ = run_checker(tmp_path, capsys, folded_inverter.layout())
    assert lines == ["ibcheck ib_inv_test: clean"]
    assert code == 0


def test_folded_fingers_of_wrong_width_fail(tmp_path, capsys):
    code, lines, _ = run_checker(tmp_path, capsys, folded_inverter.layout(finger_width=0.40))
    assert code == 1
    assert any(line.startswith("ib_inv_test: devices: MN0 (sg13_lv_nmos) W is 0.8 um in the layout, 0.82 um")
               for line in lines)


@pytest.mark.parametrize("gap, failing", [(0.175, True), (0.18, False)])
def test_metal1_gap(tmp_path, capsys, gap, failing):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(a_gap_low=gap, a_gap_high=gap))
    if failing:
        assert violations(lines, "M1.b") == [0.175]
        assert lines[0].startswith("ib_inv_test: M1.b: measured 0.175 um, needs 0.18 um at (")
        assert lines[-1] == "ibcheck ib_inv_test: 1 violations"
        assert code == 1
    else:
        assert lines == ["ibcheck ib_inv_test: clean"]
        assert code == 0


@pytest.mark.parametrize("enclosure, failing", [(0.065, True), (0.07, False)])
def test_activ_enclosure_of_cont(tmp_path, capsys, enclosure, failing):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(nmos_left_enclosure=enclosure))
    assert violations(lines, "Cnt.c") == ([0.065] if failing else [])
    assert code == (1 if failing else 0)


@pytest.mark.parametrize("width, failing", [(0.155, True), (0.16, False)])
def test_metal1_width(tmp_path, capsys, width, failing):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(y_neck=width))
    assert violations(lines, "M1.a") == ([0.155] if failing else [])
    assert code == (1 if failing else 0)


# 0.09 um is the well over the tie that the kit's DRC found in a generated cell
@pytest.mark.parametrize("enclosure, failing", [(0.09, True), (0.235, True), (0.24, False)])
def test_well_over_the_tie(tmp_path, capsys, enclosure, failing):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(well_over_tie=enclosure))
    if failing:
        where = f"(0.6, {3.93 + enclosure / 2:g})"
        assert lines == [f"ib_inv_test: NW.e: measured {enclosure} um, needs 0.24 um at {where}",
                         "ibcheck ib_inv_test: 1 violations"]
        assert code == 1
    else:
        assert lines == ["ibcheck ib_inv_test: clean"]
        assert code == 0


@pytest.mark.parametrize("low, high", [(0.17, 0.175), (0.175, 0.17)])
def test_stepped_gap_reports_the_smaller_space(tmp_path, capsys, low, high):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(a_gap_low=low, a_gap_high=high))
    assert violations(lines, "M1.b") == [0.17]
    assert code == 1


@pytest.mark.parametrize("left, right", [(0.17, 0.175), (0.175, 0.17)])
def test_separate_gaps_each_reported(tmp_path, left, right):
    shapes = [("Metal1", 0, 0, 0.3, 1.0), ("Metal1", 0.3 + left, 0, 0.6 + left, 1.0),
              ("Metal1", 0.6 + left + right, 0, 0.9 + left + right, 1.0)]
    found = geometry(tmp_path, shapes)
    assert [violation.rule for violation in found] == ["M1.b", "M1.b"]
    assert [round(violation.measured, 6) for violation in found] == [left, right]


def test_short_is_named(tmp_path, capsys):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(short_a_to_y=True))
    assert lines == ["ib_inv_test: net: short between A and Y", "ibcheck ib_inv_test: 1 violations"]
    assert code == 1


@pytest.mark.parametrize("pmos", ["MP0 Y A VDD VDD", "MP0 VDD A Y VDD"])
def test_open_is_named(tmp_path, capsys, pmos):
    cdl = inverter.CDL.replace("MP0 Y A VDD VDD", pmos)
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(vdd_strap_cut=True), cdl=cdl)
    assert lines == ["ib_inv_test: net: open, VDD in 2 pieces", "ibcheck ib_inv_test: 1 violations"]
    assert code == 1


def test_swapped_labels_are_named(tmp_path, capsys):
    description = inverter.layout()
    description["labels"] = [("Y", 0.35, 1.90), ("A", 0.84, 1.90), ("VDD", 0.60, 3.78), ("VSS", 0.60, 0.0)]
    code, lines, _ = run_checker(tmp_path, capsys, description)
    assert lines == ["ib_inv_test: net: label Y sits on the net the CDL calls A",
                     "ib_inv_test: net: label A sits on the net the CDL calls Y",
                     "ibcheck ib_inv_test: 2 violations"]
    assert code == 1


def test_abutted_tie_joins_source_to_the_rail(tmp_path, capsys):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(vdd_strap_cut=True, abutted_tie=True))
    assert lines == ["ibcheck ib_inv_test: clean"]
    assert code == 0


def test_missing_port_label(tmp_path, capsys):
    description = inverter.layout()
    description["labels"] = [label for label in description["labels"] if label[0] != "A"]
    code, lines, _ = run_checker(tmp_path, capsys, description)
    assert "ib_inv_test: net: port A has no label" in lines
    assert code == 1


def test_label_off_metal(tmp_path, capsys):
    description = inverter.layout()
    description["labels"].append(("Y", 0.60, 1.40))
    code, lines, _ = run_checker(tmp_path, capsys, description)
    assert "ib_inv_test: net: label Y is not on Metal1 at (0.6, 1.4)" in lines
    assert code == 1


# A tie cut off from its rail, as the kit's DRC deck alone would not catch it
TIE_FAULTS = {
    "vss_cont": ["ib_inv_test: LU.b: N+Activ with no contacted substrate tie in the cell at (0.585, 0.91)",
                 "ib_inv_test: bulk: bulk of 1 NMOS does not reach VSS: the substrate tie at (0.6, 0) has no Cont"],
    "vdd_cont": ["ib_inv_test: LU.a: P+Activ with no contacted NWell tie in its NWell at (0.585, 2.87)",
                 "ib_inv_test: bulk: bulk of 1 PMOS does not reach VDD: the NWell tie at (0.6, 3.78) has no Cont"],
    "vss_activ": ["ib_inv_test: Cnt.g: Cont outside Activ and GatPoly at (0.33, 0)",
                  "ib_inv_test: Cnt.g: Cont outside Activ and GatPoly at (0.84, 0)",
                  "ib_inv_test: LU.b: N+Activ with no contacted substrate tie in the cell at (0.585, 0.91)",
                  "ib_inv_test: bulk: bulk of 1 NMOS does not reach VSS: "
                  "the substrate at (0.6, 0.925) has no substrate tie"],
    "vdd_activ": ["ib_inv_test: Cnt.g: Cont outside Activ and GatPoly at (0.33, 3.78)",
                  "ib_inv_test: Cnt.g: Cont outside Activ and GatPoly at (0.84, 3.78)",
                  "ib_inv_test: LU.a: P+Activ with no contacted NWell tie in its NWell at (0.585, 2.87)",
                  "ib_inv_test: bulk: bulk of 1 PMOS does not reach VDD: the NWell at (0.6, 3.16) has no NWell tie"],
}


@pytest.mark.parametrize("cut", list(TIE_FAULTS))
def test_cut_tie_is_named(tmp_path, capsys, cut):
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(without=(cut,)))
    assert lines == TIE_FAULTS[cut] + [f"ibcheck ib_inv_test: {len(TIE_FAULTS[cut])} violations"]
    assert code == 1


def test_tie_on_a_metal1_island_is_named(tmp_path, capsys):
    # The VSS rail and the strap stop short of the tie, whose Conts sit on an island of their own
    description = inverter.layout()
    shapes = [shape for shape in description["shapes"] if shape[0] != "Metal1" or shape[2] > -0.22]
    shapes += [("Metal1", 0.20, 0.30, 0.46, 1.04), ("Metal1", 0.20, -0.12, 0.97, 0.12)]
    description["shapes"] = shapes
    description["labels"] = [("VSS", 0.33, 0.6) if label[0] == "VSS" else label for label in description["labels"]]
    code, lines, _ = run_checker(tmp_path, capsys, description)
    assert lines == ["ib_inv_test: bulk: bulk of 1 NMOS does not reach VSS: "
                     "Metal1 does not join the substrate tie at (0.6, 0) to VSS",
                     "ibcheck ib_inv_test: 1 violations"]
    assert code == 1


def test_activ_grown_past_the_gate_end_breaks_act_c(tmp_path, capsys):
    description = inverter.layout()
    description["shapes"] = [("Activ", 0.18, 0.20, 0.99, 1.32) if shape[:3] == ("Activ", 0.18, 0.50) else shape
                             for shape in description["shapes"]]
    code, lines, _ = run_checker(tmp_path, capsys, description)
    assert "ib_inv_test: Act.c: measured 0.12 um, needs 0.23 um at (0.585, 0.26)" in lines
    assert code == 1


def test_nmos_inside_the_nwell_has_no_substrate(tmp_path, capsys):
    description = inverter.layout()
    description["shapes"].append(("NWell", -0.24, 0.19, inverter.WIDTH + 0.24, 2.15))
    code, lines, _ = run_checker(tmp_path, capsys, description)
    assert "ib_inv_test: bulk: bulk of 1 NMOS does not reach VSS: it lies in no substrate" in lines
    assert code == 1


def test_missing_device(tmp_path, capsys):
    cdl = inverter.CDL.replace(".ENDS", "MN1 Y Y VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1\n.ENDS")
    code, lines, _ = run_checker(tmp_path, capsys, inverter.layout(), cdl=cdl)
    assert lines == ["ib_inv_test: devices: MN1 (sg13_lv_nmos W 0.5 um L 0.13 um) is missing from the layout",
                     "ibcheck ib_inv_test: 1 violations"]
    assert code == 1


# The kit's own cells carry abutted ties, Metal2 labels and folded devices
@pytest.mark.skipif(not KIT_CELLS.is_dir(), reason="needs the ihp-sg13g2 kit under $PDK_ROOT")
@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a221oi_1", "sg13g2_dfrbp_1",
                                  "sg13g2_sdfbbp_1"])
def test_kit_cells_pass(tmp_path, capsys, name):
    library = db.Layout()
    library.read(str(KIT_CELLS / "gds" / "sg13g2_stdcell.gds"))
    layout = db.Layout()
    layout.dbu = library.dbu
    layout.create_cell(name).copy_tree(library.cell(name))
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    netlist = (KIT_CELLS / "cdl" / "sg13g2_stdcell.cdl").read_text()
    subckt = re.search(rf"^\.SUBCKT {name}\s.*?^\.ENDS", netlist, re.M | re.S | re.I).group(0)
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(subckt + "\n")

    code = main(["--rules", str(RULES), "--cdl", str(cdl), str(gds)])
    assert capsys.readouterr().out.splitlines() == [f"ibcheck {name}: clean"]
    assert code == 0


# ONE RULE AT A TIME

def drawn(rule, value, side):
    draw = rule_cases.CASES[rule]["draw"]
    return draw(value) if side is None else draw(value, side)


def sided(rule, *values):
    params = []
    for side in rule_cases.CASES[rule].get("sides", [None]):
        words = [rule, *map(str, values)] + ([side] if side else [])
        params.append(pytest.param(rule, *values, side, id="-".join(words)))
    return params


@pytest.mark.parametrize("rule, side", [param for rule in rule_cases.CASES for param in sided(rule)])
def test_rule_at_limit_passes(tmp_path, rule, side):
    assert geometry(tmp_path, drawn(rule, rule_cases.CASES[rule]["limit"], side)) == []


@pytest.mark.parametrize("rule, value, side", [param for rule, case in rule_cases.CASES.items()
                                               for value in case["past"] for param in sided(rule, value)])
def test_rule_just_past_limit_fails(tmp_path, rule, value, side):
    expected = rule_cases.CASES[rule]["past"][value]
    found = geometry(tmp_path, drawn(rule, value, side))
    assert found
    assert {violation.rule for violation in found} == {rule}
    assert [round(violation.measured, 6) for violation in found] == [expected] * len(found)


@pytest.mark.parametrize("rule", list(rule_cases.FINDING_CASES))
def test_finding_rule_at_limit_passes(tmp_path, rule):
    case = rule_cases.FINDING_CASES[rule]
    found = geometry(tmp_path, case["draw"](case["limit"]), latch_up=True)
    if case["alone"]:
        assert found == []
    else:
        assert rule not in {violation.rule for violation in found}


@pytest.mark.parametrize("rule, value", [(rule, value) for rule, case in rule_cases.FINDING_CASES.items()
                                         for value in case["past"]])
def test_finding_rule_just_past_limit_fails(tmp_path, rule, value):
    case = rule_cases.FINDING_CASES[rule]
    found = geometry(tmp_path, case["draw"](value), latch_up=True)
    assert [violation.finding for violation in found if violation.rule == rule] == [case["past"][value]]
    if case["alone"]:
        assert {violation.rule for violation in found} == {rule}


def test_cont_on_nothing_fails_only_cnt_g(tmp_path):
    found = geometry(tmp_path, [("Cont", 0, 0, 0.16, 0.16), ("Metal1", -0.07, -0.07, 0.23, 0.23)], latch_up=True)
    assert [(violation.rule, violation.finding) for violation in found] == [("Cnt.g", "Cont outside Activ and GatPoly")]


def two_well_ties(left, right):
    # A P+Activ 0.3 um long between two contacted NWell ties 0.3 um long, left and right of it by the given
    # spaces, all three 0.42 um high
    start, end = 0.3 + left, 0.6 + left
    far = end + right
    return [("Activ", 0, 0, 0.3, 0.42), ("Cont", 0.07, 0.07, 0.23, 0.23), ("Metal1", 0, 0, 0.3, 0.3),
            ("Activ", far, 0, far + 0.3, 0.42), ("Cont", far + 0.07, 0.07, far + 0.23, 0.23),
            ("Metal1", far, 0, far + 0.3, 0.3), ("Activ", start, 0, end, 0.42),
            ("pSD", start - 0.18, -0.18, end + 0.18, 0.6), ("NWell", -0.24, -0.31, far + 0.54, 0.73)]


@pytest.mark.parametrize("left, right", [(19.0, 20.5), (20.5, 19.0)])
def test_nearer_tie_serves_in_both_orders(tmp_path, left, right):
    assert geometry(tmp_path, two_well_ties(left, right), latch_up=True) == []


@pytest.mark.parametrize("left, right", [(20.5, 21.0), (21.0, 20.5)])
def test_both_ties_too_far(tmp_path, left, right):
    found = geometry(tmp_path, two_well_ties(left, right), latch_up=True)
    assert [violation.rule for violation in found] == ["LU.a"]


@pytest.mark.parametrize("sides", [(0.06, 0.04, 0.03, 0.045), (0.04, 0.06, 0.045, 0.03),
                                   (0.03, 0.045, 0.06, 0.04), (0.045, 0.03, 0.04, 0.06)])
def test_metal1_cover_takes_the_better_pair(tmp_path, sides):
    left, right, bottom, top = sides
    shapes = [("Activ", -0.1, -0.1, 0.26, 0.26), ("Cont", 0, 0, 0.16, 0.16),
              ("Metal1", -left, -bottom, 0.16 + right, 0.16 + top)]
    found = [violation for violation in geometry(tmp_path, shapes) if violation.rule == "M1.c1"]
    assert [round(violation.measured, 6) for violation in found] == [0.04]


# ACTIV AREA

@pytest.mark.parametrize("kind", ["substrate", "NWell"])
@pytest.mark.parametrize("length, failing", [(0.395, True), (0.4, False)])
def test_tie_piece_area(tmp_path, kind, length, failing):
    found = geometry(tmp_path, rule_cases.tie_piece(kind, length))
    if failing:
        assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [("Act.d", 0.120475)]
        assert found[0].line("case") == "case: Act.d: measured 0.120475 um2, needs 0.122 um2 at (0.1975, 0.1525)"
    else:
        assert found == []


def test_abutted_tie_pieces_are_one_area(tmp_path):
    # Each piece alone is under Act.d, the two together are 0.122 um2
    shapes = rule_cases.tie_piece("substrate", 0.3) + [("Activ", 0.3, 0, 0.4, 0.305), ("pSD", 0.3, 0, 0.4, 0.305)]
    assert geometry(tmp_path, shapes) == []


def well_tie(left, right, bottom=1.0, top=0.24):
    return [("Activ", 0, 0, 1.2, 0.3), ("NWell", -left, -bottom, 1.2 + right, 0.3 + top)]


@pytest.mark.parametrize("left, right", [(0.235, 0.24), (0.24, 0.235)])
def test_well_tie_at_the_cell_sides(tmp_path, left, right):
    found = geometry(tmp_path, well_tie(left, right))
    assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [("NW.e", 0.235)]
    assert found[0].x == pytest.approx(-0.235 / 2 if left < right else 1.2 + 0.235 / 2)


@pytest.mark.parametrize("left, top", [(0.23, 0.235), (0.235, 0.23)])
def test_well_tie_corner_reports_the_smaller_enclosure(tmp_path, left, top):
    found = geometry(tmp_path, well_tie(left, 0.24, top=top))
    assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [("NW.e", 0.23)]


def test_well_tie_on_the_well_edge(tmp_path):
    found = geometry(tmp_path, well_tie(0.24, 0.24, top=0))
    assert [(violation.rule, violation.measured) for violation in found] == [("NW.e", 0)]


def test_well_tie_across_the_well_edge(tmp_path):
    found = geometry(tmp_path, well_tie(0.24, 0.24, top=-0.1))
    assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [("NW.d", -0.1), ("NW.e", 0)]


def test_p_activ_in_the_well_is_not_a_tie(tmp_path):
    shapes = well_tie(0.235, 0.24, bottom=0.4, top=0.4) + [("pSD", -0.18, -0.18, 1.38, 0.48)]
    assert {violation.rule for violation in geometry(tmp_path, shapes)} == {"NW.c"}


def test_poly_ending_inside_activ(tmp_path):
    found = geometry(tmp_path, rule_cases.poly_end_cap(-0.05))
    assert [(violation.rule, violation.finding) for violation in found if violation.rule == "Gat.c"] == \
        [("Gat.c", "GatPoly ends inside Activ")]


def test_cont_half_off_activ(tmp_path):
    shapes = [("Activ", 0, 0, 0.3, 0.5), ("Cont", 0.2, 0.1, 0.36, 0.26), ("Metal1", 0.15, 0.05, 0.41, 0.41)]
    found = geometry(tmp_path, shapes)
    assert [(violation.rule, violation.measured and round(violation.measured, 6)) for violation in found] == \
        [("Cnt.c", -0.06), ("Cnt.g", None)]


def test_area_line_format(tmp_path):
    found = geometry(tmp_path, rule_cases.metal_area(0.295))
    assert found[0].line("case") == "case: M1.d: measured 0.0885 um2, needs 0.09 um2 at (0.15, 0.1475)"


@pytest.mark.parametrize("width, height", [(0.15, 0.165), (0.165, 0.15)])
def test_cont_size_reports_the_farther_side(tmp_path, width, height):
    shapes = [("Activ", -0.1, -0.1, 0.27, 0.27), ("Cont", 0, 0, width, height), ("Metal1", -0.1, -0.1, 0.27, 0.27)]
    found = geometry(tmp_path, shapes)
    assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [("Cnt.a", 0.15)]


def test_metal1_must_cover_cont(tmp_path):
    shapes = [("Activ", -0.1, -0.1, 0.26, 0.26), ("Cont", 0, 0, 0.16, 0.16), ("Metal1", 0.03, -0.1, 0.5, 0.26)]
    found = [violation for violation in geometry(tmp_path, shapes) if violation.rule == "M1.c1"]
    assert [round(violation.measured, 6) for violation in found] == [-0.03]


@pytest.mark.parametrize("side", rule_cases.SIDES)
@pytest.mark.parametrize("metal, rules", [("Metal1", ["V1.c", "V1.c1"]), ("Metal2", ["M2.c", "M2.c1"])])
def test_via1_sticking_out_of_its_metal(tmp_path, metal, rules, side):
    found = geometry(tmp_path, rule_cases.via_in_line(metal, 0.05, -0.02, side))
    assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [(rule, -0.02) for rule in rules]


@pytest.mark.parametrize("missing, rule", [("Metal2", "M2.c1"), ("Metal1", "V1.c1")])
def test_via1_without_one_of_its_metals(tmp_path, missing, rule):
    shapes = [shape for shape in rule_cases.covered_via(rule_cases.VIA) if shape[0] != missing]
    found = geometry(tmp_path, shapes)
    assert [(violation.rule, round(violation.measured, 6)) for violation in found] == [(rule, -0.19)]


# BAD INPUTS

def test_missing_gds(tmp_path, capsys):
    cdl = tmp_path / "ib_inv_test.cdl"
    cdl.write_text(inverter.CDL)
    code = main(["--rules", str(RULES), "--cdl", str(cdl), str(tmp_path / "nothing.gds")])
    captured = capsys.readouterr()
    assert code == 2
    assert "GDS not found" in captured.err and "nothing.gds" in captured.err
    assert captured.out == ""


def test_missing_cdl(tmp_path, capsys):
    gds = write_gds(inverter.layout(), tmp_path / "ib_inv_test.gds")
    code = main(["--rules", str(RULES), "--cdl", str(tmp_path / "nothing.cdl"), str(gds)])
    captured = capsys.readouterr()
    assert code == 2
    assert "CDL not found" in captured.err and "nothing.cdl" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("rule", ["Cnt.f", "NW.e", "Cnt.j", "LU.a"])
def test_rule_removed_from_table(tmp_path, capsys, rule):
    table = json.loads(RULES.read_text())
    del table["rules"][rule]
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(table))
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout(), rules=rules)
    assert code == 2
    assert f"rule {rule} is missing" in err
    assert lines == []


def test_condition_with_a_value(tmp_path, capsys):
    table = json.loads(RULES.read_text())
    table["rules"]["Cnt.g"]["value"] = 0.1
    rules = tmp_path / "rules.json"
    rules.write_text(json.dumps(table))
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout(), rules=rules)
    assert code == 2
    assert "rule Cnt.g is not a condition without a value" in err
    assert lines == []


def test_garbled_rule_table(tmp_path, capsys):
    rules = tmp_path / "rules.json"
    rules.write_text('{"rules": {"M1.a": ')
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout(), rules=rules)
    assert code == 2
    assert "not a rule table" in err
    assert lines == []


def test_missing_rule_table(tmp_path, capsys):
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout(), rules=tmp_path / "nothing.json")
    assert code == 2
    assert "rule table not found" in err
    assert lines == []


def test_garbled_cdl(tmp_path, capsys):
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout(), cdl=".SUBCKT ib_inv_test A Y\nMX0 Y A\n.ENDS\n")
    assert code == 2
    assert "not a readable CDL" in err
    assert lines == []


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "ib_inv_test.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbage" * 20)
    cdl = tmp_path / "ib_inv_test.cdl"
    cdl.write_text(inverter.CDL)
    code = main(["--rules", str(RULES), "--cdl", str(cdl), str(gds)])
    captured = capsys.readouterr()
    assert code == 2
    assert "not a readable GDS" in captured.err
    assert captured.out == ""


def test_cdl_without_the_cell(tmp_path, capsys):
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout(),
                                   cdl=inverter.CDL.replace("ib_inv_test", "ib_other_1"))
    assert code == 2
    assert "no subckt ib_inv_test" in err
    assert lines == []


def test_crash_is_not_clean(tmp_path, capsys, monkeypatch):
    def broken(*arguments):
        raise ValueError("broken measurement")

    monkeypatch.setattr(ibcheck.cli, "check_geometry", broken)
    code, lines, err = run_checker(tmp_path, capsys, inverter.layout())
    assert code == 2
    assert "internal error" in err and "broken measurement" in err
    assert lines == []


# COMMAND LINE

def test_command_line(tmp_path):
    gds = write_gds(inverter.layout(a_gap_low=0.175, a_gap_high=0.175), tmp_path / "ib_inv_test.gds")
    cdl = tmp_path / "ib_inv_test.cdl"
    cdl.write_text(inverter.CDL)
    result = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(RULES.relative_to(ROOT)),
                             "--cdl", str(cdl), str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "ibcheck ib_inv_test: 1 violations"
    assert LINE.match(result.stdout.splitlines()[0])


def test_command_line_missing_gds(tmp_path):
    cdl = tmp_path / "ib_inv_test.cdl"
    cdl.write_text(inverter.CDL)
    result = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(RULES.relative_to(ROOT)),
                             "--cdl", str(cdl), str(tmp_path / "nothing.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("ibcheck: error: GDS not found")


# DOUBLE HEIGHT

GENERATOR_CASES = ROOT / "tests" / "cases" / "generator"
DOUBLE = "ib_test_double_5"


@pytest.fixture(scope="module")
def double_height(tmp_path_factory):
    folder = tmp_path_factory.mktemp("double")
    subprocess.run([sys.executable, "-m", "ibgen", DOUBLE, "--cells", str(GENERATOR_CASES), "--gds", str(folder),
                    "--lef", "", "--jobs", "1"], cwd=ROOT, check=True, capture_output=True)
    return folder / f"{DOUBLE}.gds"


def cut_out(source, target, layer, box):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    index = layout.layer(*LAYERS[layer])
    region = db.Region(cell.shapes(index)) - db.Region(db.Box(*map(nm, box)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)
    layout.write(str(target))
    return target


def check_double(capsys, gds):
    code = main(["--rules", str(RULES), "--cdl", str(GENERATOR_CASES / f"{DOUBLE}.cdl"), str(gds)])
    return code, capsys.readouterr().out.splitlines()


def test_double_height_case_is_clean(capsys, double_height):
    assert check_double(capsys, double_height) == (0, [f"ibcheck {DOUBLE}: clean"])


def test_double_height_without_the_middle_well_tie_fails(tmp_path, capsys, double_height):
    gds = cut_out(double_height, tmp_path / f"{DOUBLE}.gds", "Activ", (-1, 3.63, 10, 3.93))
    code, lines = check_double(capsys, gds)
    assert code == 1
    assert any(line.startswith(f"{DOUBLE}: bulk: bulk of 8 PMOS does not reach VDD") for line in lines), lines


# The placer puts fingers of one inverter in both halves, so the cut parts their gates, and the
# parallel fingers no longer make up the schematic's devices.
def test_double_height_with_the_crossings_left_open_fails(tmp_path, capsys, double_height):
    gds = cut_out(double_height, tmp_path / f"{DOUBLE}.gds", "GatPoly", (-1, 3.7, 10, 3.86))
    code, lines = check_double(capsys, gds)
    assert code == 1
    assert f"{DOUBLE}: devices: MN0 (sg13_lv_nmos W 2 um L 0.13 um) is missing from the layout" in lines, lines
