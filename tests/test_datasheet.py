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
#   A to Y fall_power 0.003 to 0.005 pJ gives the worst energy, 4 fJ.
# sg13g2_nand2_1: B has two conditional groups only, cell_rise 0.05 to 0.09 and 0.07 to 0.11, so 90 ps.
# Composition: sg13g2_and2_1 A rise_power 0.006 to 0.010 at the point gives 8 fJ,
#   sg13g2_inv_1 A fall_power at 0.05 ns and 0.005 pF, its first table value, gives 2 fJ, 10 fJ in all.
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
    assert row(text, "Worst output slew (ps)")[1:] == ["80.0 (A to Y falling)", "100.0 (B to Y rising)", "55.0 (B to Y rising)"]
    assert row(text, "Largest input capacitance (fF)")[1:] == ["2.500 (B)", "3.100 (B)", "3.500 (A)"]
    assert row(text, "Switching energy (fJ)")[1:] == ["4.00 (A to Y falling)", "5.00 (A to Y rising)", "10.00 (A to Y falling)"]
    assert row(text, "Leakage (pW)")[1:] == ["20.0", "30.0", "35.0"]
    assert row(text, "Leakage of the worst state (pW)")[1:] == ["43.0 (``A&B``)"]
