import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from tools import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CELL = "ib_test_nand2_1"

# Hand values at input slew 0.1 ns and load 0.01 pF, the middle of every 2 x 2 fixture table,
# where a table gives the mean of its four values.
#
# ib_test_nand2_1, typical: A to Y cell_rise 0.02 to 0.06 gives 40 ps, B to Y cell_rise 0.04 to 0.08 gives 60 ps.
#   The conditional A group (0.8 to 1.0) is left out since A has an unconditional one.
#   A to Y fall_transition 0.06 to 0.10 gives the worst slew, 80 ps.
#   A to Y rise_power 0.002 and fall_power 0.004 pJ give the largest energy of an edge, 3 fJ, where B gives 2 fJ.
# sg13g2_nand2_1: B has two conditional groups only, cell_rise 0.05 to 0.09 and 0.07 to 0.11, so 90 ps.
#   A to Y rise_power 0.005 and fall_power 0.002 pJ give 3.5 fJ.
# Composition: sg13g2_and2_1 then sg13g2_inv_1 on net n1, whose inv_1 A pin holds 0.0035 pF, 5.04 fJ at 1.2 V.
#   A: and2 rise_power 0.008 and fall_power 0.001 at the point, inv_1 fall_power 0.002 and rise_power 0.003
#   at 0.05 ns and 0.005 pF, their first table values, and n1: (14 + 5.04) / 2 = 9.52 fJ.
#   B: and2 rise_power 0.009 and fall_power 0.001, the same inv_1 figures and n1: (15 + 5.04) / 2 = 10.02 fJ.
#   Leakage 25 + 10 pW.


def layout(folder):
    library = db.Layout()
    library.dbu = 0.001
    cell = library.create_cell(CELL)
    cell.shapes(library.layer(1, 0)).insert(db.Box(0, 0, 2000, 3780))
    cell.shapes(library.layer(8, 0)).insert(db.Box(300, 300, 600, 3400))
    library.write(str(folder / f"{CELL}.gds"))
    return folder


def run(capsys, tmp_path, liberty=CASES, descriptions=CASES, compositions=CASES / "compositions", gds=None,
        comparison=CASES / "comparison.toml"):
    gds = gds or layout(tmp_path)
    arguments = [CELL, "--compositions", compositions, "--gds", gds, "--output", tmp_path / "out",
                 "--descriptions", descriptions, "--liberty", liberty, "--comparison", comparison,
                 "--pdk-root", CASES / "pdk"]
    code = datasheet.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


def failure(capsys, tmp_path, **inputs):
    code, error = run(capsys, tmp_path, **inputs)
    assert code == 2
    assert error.startswith("datasheet: error: ")
    assert not (tmp_path / "out").exists()
    return error


def altered(folder, source, old, new):
    text = source.read_text()
    assert old in text
    path = folder / source.name
    path.write_text(text.replace(old, new))
    return path


def cells(line):
    return re.split(r"\s{2,}", line.strip())


def row(text, label):
    return next(cells(line) for line in text.splitlines() if line.startswith(label + "  "))


# INTERPOLATION

def test_interpolation_by_hand():
    # Slew fraction 0.25 and load fraction 0.75: rows 1.75 and 4.5, then 1.75 + 0.25 * 2.75.
    table = datasheet.Table("cell_rise", [0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])
    assert datasheet.interpolate(table, 0.15, 0.025, "here") == pytest.approx(2.4375)


def test_point_outside_table_fails():
    table = datasheet.Table("cell_rise", [0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 5.0]])
    with pytest.raises(datasheet.DatasheetError, match="here table cell_rise: input slew 0.3001 ns lies outside its range 0.1 to 0.3 ns"):
        datasheet.interpolate(table, 0.3001, 0.02, "here")
    assert datasheet.interpolate(table, 0.3, 0.03, "here") == pytest.approx(5.0)


def test_point_outside_table_names_cell_pin_and_table(capsys, tmp_path):
    comparison = altered(tmp_path, CASES / "comparison.toml", "slew = 100e-12", "slew = 200e-12")
    error = failure(capsys, tmp_path, comparison=comparison)
    assert (f"cell {CELL} pin Y from A in tests/cases/datasheet/ibcells_typ_1p20V_27C.lib table cell_rise: "
            "input slew 0.2 ns lies outside its range 0.05 to 0.15 ns") in error


# WORST ARC

@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["slower_last", "slower_first"])
def test_worst_arc_is_the_slower_in_either_order(order):
    arcs = [datasheet.Arc("A", "Y", "rise", 0.04), datasheet.Arc("B", "Y", "fall", 0.06)]
    assert datasheet.worst([arcs[index] for index in order]) is arcs[1]


# FAILURES

def test_liberty_without_the_cell_fails(capsys, tmp_path):
    liberty = tmp_path / "lib"
    liberty.mkdir()
    shutil.copy(CASES / "ibcells_slow_1p08V_125C.lib", liberty)
    altered(liberty, CASES / "ibcells_typ_1p20V_27C.lib", f"cell ({CELL})", "cell (ib_test_nand3_1)")
    error = failure(capsys, tmp_path, liberty=liberty)
    assert f"cell {CELL} is not in {liberty / 'ibcells_typ_1p20V_27C.lib'}" in error


def test_liberty_without_a_described_pin_fails(capsys, tmp_path):
    description = altered(tmp_path, CASES / f"{CELL}.toml", '"B", "Y"', '"B", "C", "Y"')
    error = failure(capsys, tmp_path, descriptions=tmp_path)
    assert f"pin C of {CELL} named in {description} is not in tests/cases/datasheet/ibcells_typ_1p20V_27C.lib" in error


def test_missing_composition_fails(capsys, tmp_path):
    error = failure(capsys, tmp_path, compositions=tmp_path)
    assert f"composition {tmp_path / CELL}.json does not exist" in error


def test_missing_layout_fails(capsys, tmp_path):
    empty = tmp_path / "gds"
    empty.mkdir()
    error = failure(capsys, tmp_path, gds=empty)
    assert f"layout {empty / CELL}.gds of {CELL} does not exist" in error


# PAGE

def test_page_holds_hand_figures(capsys, tmp_path):
    code, _ = run(capsys, tmp_path)
    assert code == 0
    text = (tmp_path / "out" / f"{CELL}.rst").read_text()
    assert (tmp_path / "out" / f"{CELL}.png").stat().st_size > 0

    assert text.startswith(f".. Generated by tools/datasheet.py from tests/cases/datasheet/{CELL}.toml, ")
    assert text.splitlines()[0].endswith("layers.lyp; do not edit.")
    assert row(text, "A") == ["A", "input", "2.000", "2.100", "1.900", "2.000", "2.100", "1.900"]

    # The first table of each figure is at the typical corner.
    assert row(text, "Area (um2)")[1:] == ["3.00", "7.26", "14.51"]
    assert row(text, "Worst delay (ps)")[1:] == ["60.0 (B to Y rising)", "90.0 (B to Y rising)", "75.0 (A to Y falling)"]
    assert row(text, "Worst Liberty output slew (ps)")[1:] == ["80.0 (A to Y falling)", "100.0 (B to Y rising)", "55.0 (B to Y rising)"]
    assert row(text, "Largest input capacitance (fF)")[1:] == ["2.500 (B)", "3.100 (B)", "3.500 (A)"]
    assert row(text, "Switching energy (fJ)")[1:] == ["3.00 (A to Y)", "3.50 (A to Y)", "10.02 (B to Y)"]
    assert row(text, "Leakage (pW)")[1:] == ["20.0", "30.0", "35.0"]
    assert row(text, "Leakage of the worst state (pW)")[1:] == ["43.0 (``A&B``)"]
    assert "Its slew is that of the same state, and another side state can give a slower output edge." in text


def test_page_sets_the_composition_at_drive_beside_the_least_area_one(capsys, tmp_path):
    data = json.loads((CASES / "compositions" / f"{CELL}.json").read_text())
    data["at_drive"] = dict(data, area=16.0, drive=2, swap={"instance": "U2", "from": "sg13g2_inv_1", "to": "sg13g2_inv_2"})
    folder = tmp_path / "compositions"
    folder.mkdir()
    (folder / f"{CELL}.json").write_text(json.dumps(data))
    code, _ = run(capsys, tmp_path, compositions=folder)
    assert code == 0
    text = (tmp_path / "out" / f"{CELL}.rst").read_text()
    assert row(text, "Area (um2)")[1:] == ["3.00", "7.26", "16.00", "14.51"]
    assert "Least-area composition" in text
    assert "ends in sg13g2_inv_2, the kit's cell of the same drive" in text


# COMPOSITION ENERGY

def two_inverters():
    # A buffer of two kit inverters on the inner net n1, every stage at the fixtures' point
    def stage(instance, edge, net):
        return {"instance": instance, "cell": "sg13g2_inv_1", "from": "A", "to": "Y", "input_slew": 1e-10,
                "load": 1e-14, "output_edge": edge, "net": net}

    arcs = [
        {"input": "A", "input_edge": "rise", "output_edge": "rise", "stages": [stage("U1", "fall", "n1"), stage("U2", "rise", "X")]},
        {"input": "A", "input_edge": "fall", "output_edge": "fall", "stages": [stage("U1", "rise", "n1"), stage("U2", "fall", "X")]},
    ]
    return {"nets": {"n1": [["sg13g2_inv_1", "A"]]}}, {"arcs": arcs}


def kit_library():
    path = CASES / "pdk" / "ihp-sg13g2" / "kit_typ_1p20V_25C.lib"
    return datasheet.read_library(path, {"sg13g2_inv_1"}, "kit")


def test_inner_net_term_of_two_inverters_by_hand():
    # inv_1 rise_power 0.003 and fall_power 0.004 pJ at the point, twice over the cycle, and n1 with
    # the inv_1 A pin of 0.0035 pF at 1.2 V: 0.0035 * 1.44 = 0.00504 pJ. (0.014 + 0.00504) / 2 = 0.00952 pJ.
    composition, data = two_inverters()
    arc = datasheet.composition_energy(composition, data, kit_library(), "X", "buffer")
    assert (arc.pin, arc.output, arc.edge) == ("A", "X", None)
    assert arc.value == pytest.approx(0.00952)


def test_inner_net_term_counts_every_pin_on_the_net():
    composition, data = two_inverters()
    composition["nets"]["n1"].append(["sg13g2_inv_1", "A"])
    arc = datasheet.composition_energy(composition, data, kit_library(), "X", "buffer")
    assert arc.value == pytest.approx((0.014 + 2 * 0.00504) / 2)


def test_composition_energy_without_one_input_edge_fails():
    composition, data = two_inverters()
    data["arcs"].pop()
    with pytest.raises(datasheet.DatasheetError, match="buffer: input A needs one arc of each input edge, not rise"):
        datasheet.composition_energy(composition, data, kit_library(), "X", "buffer")


def test_composition_energy_with_an_unknown_pin_on_a_net_fails():
    composition, data = two_inverters()
    composition["nets"]["n1"] = [["sg13g2_inv_1", "B"]]
    with pytest.raises(datasheet.DatasheetError, match="buffer net n1: cell sg13g2_inv_1 has no capacitance on pin B in kit"):
        datasheet.composition_energy(composition, data, kit_library(), "X", "buffer")
