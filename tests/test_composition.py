import re
from pathlib import Path

import pytest

from tools import composition

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "composition"
CompositionError = composition.CompositionError

SLEW_NS = 0.0966
LOAD_PF = 0.0115
POINT = composition.Point(SLEW_NS * 1e-9, LOAD_PF * 1e-12)
INVERTER = composition.Instance("inverter", "sg13g2_inv_1", {"A": "A", "Y": "Y"})


@pytest.fixture(scope="module")
def typical():
    kit = composition.kit_root()
    _, corners = composition.read_comparison(composition.COMPARISON, kit)
    return next(corner for corner in corners if corner.name == composition.MAPPING_CORNER).liberty


def run(capsys, *arguments):
    code = composition.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


# HAND INTERPOLATION

def kit_table(text, cell, kind):
    start = text.index(f"cell ({cell})")
    body = text[start:text.index("\n  cell (", start + 1)]
    match = re.search(kind + r" \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);",
                      body, re.DOTALL)
    slews, loads = ([float(value) for value in match.group(number).split(",")] for number in (1, 2))
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", match.group(3))]
    return slews, loads, rows


def below(index, value):
    return min(max(i for i, entry in enumerate(index) if entry <= value), len(index) - 2)


def by_hand(table, slew, load):
    # The kit's timing template indexes the input slew first and the load second
    slews, loads, rows = table
    i, j = below(slews, slew), below(loads, load)
    s = (slew - slews[i]) / (slews[i + 1] - slews[i])
    c = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - s) * (1 - c) * rows[i][j] + s * (1 - c) * rows[i + 1][j]
            + (1 - s) * c * rows[i][j + 1] + s * c * rows[i + 1][j + 1])


# TIMING

def test_inverter_matches_the_kit_tables(typical, tmp_path):
    arcs = composition.time_paths("kit_inverter", CASES / "sg13g2_inv_1.v", typical, ("A",), "Y", POINT,
                                  tmp_path, "inverter")
    text = typical.read_text()
    assert [(arc["input_edge"], arc["output_edge"]) for arc in arcs] == [("rise", "fall"), ("fall", "rise")]
    for arc in arcs:
        edge = arc["output_edge"]
        delay = by_hand(kit_table(text, "sg13g2_inv_1", f"cell_{edge}"), SLEW_NS, LOAD_PF) * 1e-9
        slew = by_hand(kit_table(text, "sg13g2_inv_1", f"{edge}_transition"), SLEW_NS, LOAD_PF) * 1e-9
        assert arc["delay"] == pytest.approx(delay, rel=1e-3)
        assert arc["slew"] == pytest.approx(slew, rel=1e-3)
        assert arc["stages"][0]["load"] == pytest.approx(LOAD_PF * 1e-12)


def test_each_path_keeps_its_own_slew(typical, tmp_path):
    # Through sg13g2_and2_1 into C1 the output falls through one NMOS, from B1 through two in series
    description = composition.read_description(composition.DESCRIPTIONS / "ib_aoi222_1.toml")
    netlist, _, _ = composition.map_function(description, typical, tmp_path)
    arcs = composition.time_paths("ib_aoi222_1", netlist, typical, description.inputs, "Y", POINT, tmp_path, "aoi222")
    slews = {(arc["input"], arc["input_edge"]): arc["slew"] for arc in arcs}
    assert slews[("A1", "rise")] < 0.6 * slews[("B1", "rise")]


def test_load_outside_the_table_fails(typical):
    # The kit's load index ends at 0.3 pF
    library = composition.read_library(typical, {"sg13g2_inv_1"})
    point = composition.Point(POINT.slew, 0.3001e-12)
    with pytest.raises(CompositionError, match="load 0.3001 pF lies outside the total_output_net_capacitance index "
                                               "0.001 to 0.3 pF of table cell_rise of sg13g2_inv_1 A to Y"):
        composition.check_point(library, [INVERTER], ("A",), "Y", point, "kit_inverter")
    composition.check_point(library, [INVERTER], ("A",), "Y", composition.Point(POINT.slew, 0.3e-12), "kit_inverter")
    composition.check_point(library, [INVERTER], ("A",), "Y", POINT, "kit_inverter")


# WORST ARC

def arc(pin, edge, delay, slew):
    return {"input": pin, "input_edge": edge, "output_edge": "fall" if edge == "rise" else "rise",
            "delay": delay, "slew": slew}


@pytest.mark.parametrize("key", ["delay", "slew"])
@pytest.mark.parametrize("first, second, expected", [(1e-10, 2e-10, "B"), (2e-10, 1e-10, "A")])
def test_worst_takes_the_larger(key, first, second, expected):
    arcs = [arc("A", "rise", first, first), arc("B", "fall", second, second)]
    assert composition.worst(arcs, key, ("A", "B"))["input"] == expected
    assert composition.worst(arcs[::-1], key, ("A", "B"))["input"] == expected
    assert composition.worst(arcs, key, ("A", "B"))["value"] == max(first, second)


@pytest.mark.parametrize("key", ["delay", "slew"])
def test_worst_of_equal_values_is_the_first(key):
    arcs = [arc("B", "rise", 1e-10, 1e-10), arc("A", "fall", 1e-10, 1e-10), arc("A", "rise", 1e-10, 1e-10)]
    chosen = composition.worst(arcs, key, ("A", "B"))
    assert (chosen["input"], chosen["input_edge"]) == ("A", "rise")


# FAILURES

def test_report_parses():
    arcs = composition.parse_report((CASES / "inverter_report.txt").read_text(), ("A",), "Y", POINT, "report")
    assert [arc["delay"] for arc in arcs] == [76.324e-12, 80.87e-12]


def test_garbled_report_line_fails():
    text = (CASES / "garbled_report.txt").read_text()
    with pytest.raises(CompositionError, match=r"cannot parse OpenSTA report line 12: '0.011500    0.055O12"):
        composition.parse_report(text, ("A",), "Y", POINT, "garbled_report.txt")


def test_missing_liberty_fails(capsys, tmp_path):
    code, error = run(capsys, "ib_nand6_1", "--output", tmp_path, "--comparison", CASES / "nokit_comparison.toml")
    assert code == 1
    assert re.fullmatch(r"error: .*kit Liberty of corner typ_1p20V_27C not found: .*nokit_typ_1p20V_25C.lib\n", error)


def test_missing_cell_description_fails(capsys, tmp_path):
    code, error = run(capsys, "ib_nothing_1", "--output", tmp_path)
    assert code == 1
    assert re.fullmatch(r"error: cell file not found: .*ib_nothing_1.toml\n", error)


# MAPPING AND SPICE

@pytest.mark.parametrize("cell, expected", [
    ("ib_nand6_1", {"sg13g2_and4_1": 1, "sg13g2_nand3_1": 1}),
    ("ib_aoi222_1", {"sg13g2_a221oi_1": 1, "sg13g2_and2_1": 1}),
    ("ib_oai222_1", {"sg13g2_nor2_1": 3, "sg13g2_or3_1": 1}),
    ("ib_ao2222_2", {"sg13g2_a22oi_1": 2, "sg13g2_nand2_1": 1}),
])
def test_yosys_mapping(typical, tmp_path, cell, expected):
    description = composition.read_description(composition.DESCRIPTIONS / f"{cell}.toml")
    _, structure, _ = composition.map_function(description, typical, tmp_path)
    assert composition.instance_counts(composition.read_structure(structure, cell)) == expected


def test_spice_follows_the_kit_port_order(typical, tmp_path):
    description = composition.read_description(composition.DESCRIPTIONS / "ib_aoi222_1.toml")
    _, structure, _ = composition.map_function(description, typical, tmp_path)
    instances = composition.read_structure(structure, "ib_aoi222_1")
    spice = composition.kit_root() / composition.STDCELL_SPICE
    ports = composition.kit_ports(spice.read_text(), ["sg13g2_a221oi_1", "sg13g2_and2_1"], spice)
    lines = composition.spice_subckt(description, instances, ports).splitlines()
    assert ".subckt ib_aoi222_1_kit A1 A2 B1 B2 C1 C2 Y VDD VSS" in lines

    # The kit orders sg13g2_and2_1 as X A B and sg13g2_a221oi_1 as Y A1 A2 B1 B2 C1, each then VDD VSS
    gate = next(line.split() for line in lines if line.endswith(" sg13g2_and2_1"))
    assert gate[2:] == ["A1", "A2", "VDD", "VSS", "sg13g2_and2_1"]
    complex_gate = next(line.split() for line in lines if line.endswith(" sg13g2_a221oi_1"))
    assert complex_gate[1:] == ["Y", "B1", "B2", "C1", "C2", gate[1], "VDD", "VSS", "sg13g2_a221oi_1"]


# COMPOSITION AT THE CELL'S DRIVE

@pytest.mark.parametrize("cell, drive, expected", [
    ("sg13g2_nand2_1", 2, "sg13g2_nand2_2"),
    ("sg13g2_nand2_2", 4, "sg13g2_nand2_4"),
    ("sg13g2_nand2_1", 1, "sg13g2_nand2_1"),
    ("sg13g2_nand2", 2, None),
])
def test_drive_name(cell, drive, expected):
    assert composition.drive_name(cell, drive) == expected


def mapped_ao2222(typical, folder):
    description = composition.read_description(composition.DESCRIPTIONS / "ib_ao2222_2.toml")
    netlist, structure, _ = composition.map_function(description, typical, folder)
    instances = composition.read_structure(structure, "ib_ao2222_2")
    library = composition.read_library(typical, {instance.cell for instance in instances})
    return description, netlist, instances, library


def test_ao2222_ends_in_the_kit_nand2_of_its_drive(typical, tmp_path):
    description, netlist, instances, library = mapped_ao2222(typical, tmp_path)
    assert description.drive == 2
    kit_cells = {"sg13g2_a22oi_1", "sg13g2_nand2_1", "sg13g2_nand2_2"}
    swapped, swap = composition.at_drive(description, instances, library, kit_cells, "ib_ao2222_2")
    assert (swap["from"], swap["to"]) == ("sg13g2_nand2_1", "sg13g2_nand2_2")
    assert composition.instance_counts(swapped) == {"sg13g2_a22oi_1": 2, "sg13g2_nand2_2": 1}

    text = composition.swapped_netlist(netlist.read_text(), swap, "netlist")
    assert re.search(rf"^\s*sg13g2_nand2_2\s+{re.escape(swap['instance'])}\s*\(", text, re.MULTILINE)
    assert "sg13g2_nand2_1" not in text


def test_no_composition_at_drive_where_the_kit_lacks_the_cell(typical, tmp_path):
    description, _, instances, library = mapped_ao2222(typical, tmp_path)
    assert composition.at_drive(description, instances, library, {"sg13g2_nand2_1"}, "ib_ao2222_2") is None


def test_swapped_netlist_without_the_instance_fails():
    swap = {"instance": "_9_", "from": "sg13g2_nand2_1", "to": "sg13g2_nand2_2"}
    with pytest.raises(CompositionError, match="netlist: instance _9_ of sg13g2_nand2_1 found 0 times"):
        composition.swapped_netlist("  sg13g2_nand2_1 _4_ (\n", swap, "netlist")


def test_output_driven_by_no_instance_fails(typical):
    library = composition.read_library(typical, {"sg13g2_inv_1"})
    with pytest.raises(CompositionError, match="here: 0 instances drive Z, expected one"):
        composition.output_instance(library, [INVERTER], "Z", "here")


@pytest.mark.parametrize("text", ["", "[composition]\n", "[composition]\nmatch_drive = 1\n"])
def test_drive_rule_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "comparison.toml"
    path.write_text(text)
    with pytest.raises(CompositionError, match="match_drive must be true or false"):
        composition.read_match_drive(path)


def test_inner_nets_list_the_kit_pins_they_drive(typical, tmp_path):
    description, _, instances, library = mapped_ao2222(typical, tmp_path)
    nets = composition.inner_nets(library, instances, "X", "ib_ao2222_2")
    assert sorted(map(tuple, sum(nets.values(), []))) == [("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "B")]
    assert "X" not in nets
