import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools import liberty_file, specify

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specify"
LIBERTY = CASES / "cells.lib"
TOOL = ROOT / "tools" / "specify.py"

# Hand values at input slew 0.0966 ns and load 0.0115 pF.
#
# ib_nand2_1 tables: index_1 slew 0.0766, 0.1766, 0.4 ns; index_2 load 0.0015, 0.0215, 0.06 pF.
# Slew fraction (0.0966 - 0.0766) / (0.1766 - 0.0766) = 0.02 / 0.1 = 0.2, between rows 1 and 2.
# Load fraction (0.0115 - 0.0015) / (0.0215 - 0.0015) = 0.01 / 0.02 = 0.5, between columns 1 and 2.
# Table P (rows 0.1 0.2 / 0.15 0.262): row 1 at the load 0.1 + 0.5 * 0.1 = 0.15,
#   row 2 at the load 0.15 + 0.5 * 0.112 = 0.206, at the slew 0.15 + 0.2 * 0.056 = 0.1612 -> 0.161.
# Table Q (rows 0.08 0.12 / 0.1 0.16): row 1 at the load 0.08 + 0.5 * 0.04 = 0.1,
#   row 2 at the load 0.1 + 0.5 * 0.06 = 0.13, at the slew 0.1 + 0.2 * 0.03 = 0.106 -> 0.106.
# A to Y: cell_rise P, cell_fall Q, so (0.161, 0.106); B to Y: cell_rise Q, cell_fall P, so (0.106, 0.161).
#
# ib_inv_1 tables have the load on index_1 (0.0015, 0.0215, 0.06) and the slew on index_2 (0.0766, 0.1766, 0.4).
# cell_rise (rows 0.05 0.07 / 0.09 0.118): row 1 at the slew 0.05 + 0.2 * 0.02 = 0.054,
#   row 2 at the slew 0.09 + 0.2 * 0.028 = 0.0956, at the load 0.054 + 0.5 * 0.0416 = 0.0748 -> 0.075.
# cell_fall (rows 0.04 0.065 / 0.062 0.09): row 1 at the slew 0.04 + 0.2 * 0.025 = 0.045,
#   row 2 at the slew 0.062 + 0.2 * 0.028 = 0.0676, at the load 0.045 + 0.5 * 0.0226 = 0.0563 -> 0.056.
NAND_A = "    (A => Y) = (0.161, 0.106);"
NAND_B = "    (B => Y) = (0.106, 0.161);"
INVERTER = "    (A => Y) = (0.075, 0.056);"


def run(capsys, *arguments):
    code = specify.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def model(folder, name="ib_nand2_1", source=None):
    path = folder / f"{name}.v"
    shutil.copyfile(CASES / f"{source or name}.v", path)
    return path


def altered_liberty(folder, old, new):
    text = LIBERTY.read_text()
    assert old in text
    path = folder / "altered.lib"
    path.write_text(text.replace(old, new))
    return path


def path_lines(text):
    return [line for line in text.splitlines() if "=>" in line]


# INTERPOLATION

def test_interpolation_equals_hand_values():
    slews = [0.0766, 0.1766, 0.4]
    loads = [0.0015, 0.0215, 0.06]
    table_p = [[0.1, 0.2, 0.4], [0.15, 0.262, 0.47], [0.3, 0.41, 0.62]]
    table_q = [[0.08, 0.12, 0.25], [0.1, 0.16, 0.29], [0.15, 0.21, 0.34]]
    assert specify.interpolate(slews, loads, table_p, 0.0966, 0.0115) == pytest.approx(0.1612, abs=1e-12)
    assert specify.interpolate(slews, loads, table_q, 0.0966, 0.0115) == pytest.approx(0.106, abs=1e-12)


def test_interpolation_at_index_points_returns_table_values():
    slews = [0.0766, 0.1766, 0.4]
    loads = [0.0015, 0.0215, 0.06]
    table = [[0.1, 0.2, 0.4], [0.15, 0.262, 0.47], [0.3, 0.41, 0.62]]
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            assert specify.interpolate(slews, loads, table, slew, load) == pytest.approx(table[row][column])


def test_written_value_equals_hand_value(capsys, tmp_path):
    path = model(tmp_path)
    code, _, _ = run(capsys, "--liberty", LIBERTY, path)
    assert code == 0
    assert NAND_A in path.read_text().splitlines()


@pytest.mark.parametrize("line", [NAND_A, NAND_B], ids=["rise_slower", "fall_slower"])
def test_rise_and_fall_land_in_their_places(capsys, tmp_path, line):
    path = model(tmp_path)
    run(capsys, "--liberty", LIBERTY, path)
    assert line in path.read_text().splitlines()


def test_slew_and_load_axes_read_from_template(capsys, tmp_path):
    path = model(tmp_path, "ib_inv_1")
    code, _, _ = run(capsys, "--liberty", LIBERTY, path)
    assert code == 0
    assert path_lines(path.read_text()) == [INVERTER]


def test_conditional_groups_are_not_used(capsys, tmp_path):
    path = model(tmp_path)
    run(capsys, "--liberty", LIBERTY, path)
    # The conditional tables of cells.lib hold 0.61 to 0.99 only.
    assert path_lines(path.read_text()) == [NAND_A, NAND_B]


# MODELS

def test_block_inserted_before_endmodule(capsys, tmp_path):
    path = model(tmp_path)
    run(capsys, "--liberty", LIBERTY, path)
    assert path.read_text() == (CASES / "expected" / "ib_nand2_1.v").read_text()


def test_existing_block_replaced_and_rest_kept(capsys, tmp_path):
    path = model(tmp_path, "ib_inv_1")
    run(capsys, "--liberty", LIBERTY, path)
    assert path.read_text() == (CASES / "expected" / "ib_inv_1.v").read_text()


def test_timescale_precision_set_to_picoseconds(capsys, tmp_path):
    path = model(tmp_path)
    original = path.read_text()
    run(capsys, "--liberty", LIBERTY, path)
    written = path.read_text()
    assert "`timescale 1ns/10ps\n" in original
    assert "`timescale 1ns/1ps\n" in written
    assert "`timescale" not in written.replace("`timescale 1ns/1ps\n", "", 1)


def test_start_comment_names_generator_liberty_and_point(capsys, tmp_path):
    path = model(tmp_path)
    run(capsys, "--liberty", LIBERTY, path)
    expected = "  // SPECIFY, written by tools/specify.py from tests/cases/specify/cells.lib at input slew 0.0966 ns and load 11.5 fF"
    assert expected in path.read_text().splitlines()


def test_rerun_is_idempotent_and_check_follows(capsys, tmp_path):
    paths = [model(tmp_path), model(tmp_path, "ib_inv_1")]
    code, out, _ = run(capsys, "--check", "--liberty", LIBERTY, *paths)
    assert code == 1
    assert all(str(path) in out for path in paths)
    assert all(path.read_text() == (CASES / path.name).read_text() for path in paths)

    assert run(capsys, "--liberty", LIBERTY, *paths)[0] == 0
    written = [path.read_bytes() for path in paths]
    assert run(capsys, "--liberty", LIBERTY, *paths)[0] == 0
    assert [path.read_bytes() for path in paths] == written
    code, out, _ = run(capsys, "--check", "--liberty", LIBERTY, *paths)
    assert code == 0
    assert out == ""


def test_check_names_only_the_stale_model(capsys, tmp_path):
    fresh = model(tmp_path)
    run(capsys, "--liberty", LIBERTY, fresh)
    stale = model(tmp_path, "ib_inv_1")
    code, out, _ = run(capsys, "--check", "--liberty", LIBERTY, fresh, stale)
    assert code == 1
    assert out.splitlines() == [f"{stale}: differs from what tools/specify.py writes from {LIBERTY}; run make specify"]


def test_command_line_exit_codes(tmp_path):
    path = model(tmp_path)
    command = [sys.executable, str(TOOL), "--liberty", str(LIBERTY), str(path)]
    assert subprocess.run(command[:2] + ["--check"] + command[2:], capture_output=True).returncode == 1
    assert subprocess.run(command, capture_output=True).returncode == 0
    assert subprocess.run(command[:2] + ["--check"] + command[2:], capture_output=True).returncode == 0


# ERRORS

def failure(capsys, liberty, *paths):
    before = [path.read_bytes() for path in paths]
    code, out, error = run(capsys, "--liberty", liberty, *paths)
    assert code == 2
    assert out == ""
    assert error.startswith("specify: error: ")
    assert [path.read_bytes() for path in paths] == before
    return error


def test_slew_just_outside_range_fails(capsys, tmp_path):
    liberty = altered_liberty(tmp_path, 'index_1 ("0.0766, 0.1766, 0.4")', 'index_1 ("0.0967, 0.1766, 0.4")')
    error = failure(capsys, liberty, model(tmp_path))
    assert "ib_nand2_1 pin Y from A: cell_rise input slew 0.0966 ns lies outside its index_1 range 0.0967 to 0.4 ns" in error


def test_load_just_outside_range_fails(capsys, tmp_path):
    liberty = altered_liberty(tmp_path, 'index_1 ("0.0015, 0.0215, 0.06")', 'index_1 ("0.0005, 0.0105, 0.0114")')
    error = failure(capsys, liberty, model(tmp_path, "ib_inv_1"))
    assert "ib_inv_1 pin Y from A: cell_rise load 0.0115 pF lies outside its index_1 range 0.0005 to 0.0114 pF" in error


def test_missing_liberty_fails(capsys, tmp_path):
    error = failure(capsys, tmp_path / "absent.lib", model(tmp_path))
    assert f"Liberty file {tmp_path / 'absent.lib'} does not exist" in error


def test_garbled_liberty_fails(capsys, tmp_path):
    error = failure(capsys, CASES / "garbled.lib", model(tmp_path))
    assert f"garbled Liberty file {CASES / 'garbled.lib'}: parse stopped near line 23" in error


def test_missing_cell_fails(capsys, tmp_path):
    path = tmp_path / "ib_nand3_1.v"
    path.write_text((CASES / "ib_nand2_1.v").read_text().replace("ib_nand2_1", "ib_nand3_1"))
    error = failure(capsys, LIBERTY, path)
    assert f"cell ib_nand3_1 is not in {LIBERTY}" in error


def test_missing_module_fails(capsys, tmp_path):
    path = model(tmp_path, "ib_inv_1", source="ib_nand2_1")
    error = failure(capsys, LIBERTY, path)
    assert f"{path} has no module ib_inv_1" in error


def test_table_without_index_fails(capsys, tmp_path):
    liberty = altered_liberty(tmp_path, '          index_2 ("0.0015, 0.0215, 0.06");\n', "")
    error = failure(capsys, liberty, model(tmp_path))
    assert "ib_nand2_1 pin Y from A: cell_rise has no index_2" in error


def test_values_shape_mismatch_fails(capsys, tmp_path):
    liberty = altered_liberty(tmp_path, '"0.15, 0.262, 0.47", \\', '"0.15, 0.262", \\')
    error = failure(capsys, liberty, model(tmp_path))
    assert "ib_nand2_1 pin Y from A: cell_rise values have rows of 3, 2, 3 numbers, index_1 and index_2 call for 3 rows of 3" in error


def test_error_in_one_model_writes_none(capsys, tmp_path):
    fresh = model(tmp_path)
    broken = model(tmp_path, "ib_inv_1", source="ib_nand2_1")
    failure(capsys, LIBERTY, fresh, broken)


# COMPARISON POINT

def test_comparison_point_in_liberty_units():
    assert liberty_file.comparison_point() == (0.0966, 0.0115)
    assert (specify.INPUT_SLEW, specify.OUTPUT_LOAD) == (0.0966, 0.0115)


def test_missing_comparison_file_fails(tmp_path):
    with pytest.raises(liberty_file.LibertyFileError, match="does not exist"):
        liberty_file.comparison_point(tmp_path / "comparison.toml")


def test_comparison_file_without_a_load_fails(tmp_path):
    path = tmp_path / "comparison.toml"
    path.write_text("[point]\nslew = 96.6e-12\n")
    with pytest.raises(liberty_file.LibertyFileError, match=r"\[point\] slew and load are needed"):
        liberty_file.comparison_point(path)
