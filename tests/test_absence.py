import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tools import absence

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "absence"
TOOL = ROOT / "tools" / "absence.py"



def case(name):
    return str(CASES / name)


def run(capsys, *arguments):
    code = absence.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


@pytest.fixture
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kits for the tests against ihp-sg13g2"


# AGAINST THE KIT

@pytest.mark.parametrize("cell", ["ib_nand6_1", "ib_aoi222_1", "ib_oai222_1"])
def test_library_cell_is_absent(kit, capsys, cell):
    code, lines, _ = run(capsys, ROOT / "cells" / f"{cell}.toml")
    assert code == 0
    assert len(lines) == 1
    assert lines[0].startswith(f"{cell}: absent from 6 kit Liberty files (")


def test_renamed_nand4_is_found(kit, capsys):
    code, lines, _ = run(capsys, case("ib_fake_1.toml"))
    assert code == 1
    assert lines == ["ib_fake_1: equals sg13g2_nand4_1 Y with A=P B=Q C=R D=S"]


def test_kit_cell_name_is_found(kit, capsys):
    code, lines, _ = run(capsys, case("sg13g2_inv_1.toml"))
    assert code == 1
    assert lines == ["sg13g2_inv_1: same name as kit cell sg13g2_inv_1"]


def test_six_input_mux_is_found_under_renamed_pins(kit, capsys):
    code, lines, _ = run(capsys, case("ib_mux4_1.toml"))
    assert code == 1
    assert lines == ["ib_mux4_1: equals sg13g2_mux4_1 X with A0=P0 A1=P1 A2=P2 A3=P3 S0=K S1=L"]


@pytest.mark.parametrize("cell", ["ib_a21oi_1.toml", "ib_a21oi_2.toml"])
def test_least_kit_cell_and_bijection_in_both_pin_orders(kit, capsys, cell):
    code, lines, _ = run(capsys, case(cell))
    assert code == 1
    assert lines == [f"{Path(cell).stem}: equals sg13g2_a21oi_1 Y with A1=M A2=N B1=K"]


def test_one_present_cell_makes_the_run_fail(kit, capsys):
    code, lines, _ = run(capsys, ROOT / "cells" / "ib_nand6_1.toml", case("ib_fake_1.toml"))
    assert code == 1
    assert lines[0].startswith("ib_nand6_1: absent")
    assert lines[1].startswith("ib_fake_1: equals")


def test_sequential_kit_cells_are_noted(kit, capsys):
    code, _, errors = run(capsys, "--notes", ROOT / "cells" / "ib_nand6_1.toml")
    assert code == 0
    assert "note: sg13g2_dfrbp_1 Q, Q_N: function names IQ, IQN, which are not input pins" in errors
    assert "note: sg13g2_lgcp_1 GCLK: state function only" in errors


def test_nine_inputs_absent_when_the_kit_has_no_nine_input_cell(kit, capsys):
    code, lines, _ = run(capsys, case("ib_and9_1.toml"))
    assert code == 0
    assert lines[0].startswith("ib_and9_1: absent")


# SMALL LIBERTY FILES

@pytest.mark.parametrize("files", [["pick_first.lib", "pick_second.lib"], ["pick_second.lib", "pick_first.lib"]])
def test_least_kit_cell_in_both_file_orders(capsys, files):
    code, lines, _ = run(capsys, "--liberty", *[case(name) for name in files], "--", case("ib_fake_1.toml"))
    assert code == 1
    assert lines == ["ib_fake_1: equals kit_nand4_a Y with A=P B=Q C=R D=S"]


def test_sequential_three_state_and_clock_gate_outputs_are_skipped(capsys):
    code, lines, errors = run(capsys, "--notes", "--liberty", case("sequential.lib"), "--", case("ib_fake_1.toml"))
    assert code == 0
    assert lines == ["ib_fake_1: absent from 1 kit Liberty file (4 cells)"]
    assert errors.splitlines() == [
        "note: kit_dff Q, Q_N: function names IQ, IQN, which are not input pins; not combinational, not compared",
        "note: kit_ebuf Z: three-state; not compared",
        "note: kit_icg GCLK: state function only; not compared",
    ]


def test_skipped_outputs_are_summed_up_in_one_line(capsys):
    code, lines, errors = run(capsys, "--liberty", case("sequential.lib"), "--", case("ib_fake_1.toml"))
    assert code == 0
    assert lines == ["ib_fake_1: absent from 1 kit Liberty file (4 cells)"]
    assert errors.splitlines() == ["note: 3 kit cells have outputs that are not compared "
                                   "(sequential, three-state or without a function); --notes lists them"]


def test_eight_inputs_are_compared(capsys):
    code, lines, _ = run(capsys, "--liberty", case("wide.lib"), "--", case("ib_and8_1.toml"))
    assert code == 1
    assert lines == ["ib_and8_1: equals kit_and8 X with I0=A I1=B I2=C I3=D I4=E I5=F I6=G I7=H"]


def test_nine_inputs_against_a_nine_input_kit_cell_are_refused(capsys):
    code, lines, errors = run(capsys, "--liberty", case("wide.lib"), "--", case("ib_and9_1.toml"))
    assert code == 2
    assert lines == []
    assert "have 9 inputs; the permutation search handles at most 8" in errors


def test_command_line_takes_cell_files_after_liberty_files():
    result = subprocess.run(
        [sys.executable, str(TOOL), "--liberty", case("pick_first.lib"), case("ib_fake_1.toml")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stdout == "ib_fake_1: equals kit_nand4_b Y with A=P B=Q C=R D=S\n"


# MISSING OR GARBLED INPUT

def test_unknown_kit_is_refused(capsys):
    code, lines, errors = run(capsys, "--kit", "nokit", ROOT / "cells" / "ib_nand6_1.toml")
    assert code == 2
    assert lines == []
    assert "unknown kit 'nokit'" in errors


def test_unset_pdk_root_is_refused(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, _, errors = run(capsys, ROOT / "cells" / "ib_nand6_1.toml")
    assert code == 2
    assert "PDK_ROOT is not set" in errors


def test_kit_folder_without_liberty_files_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, _, errors = run(capsys, ROOT / "cells" / "ib_nand6_1.toml")
    assert code == 2
    assert "no Liberty files in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" in errors


def test_missing_liberty_file_is_refused(capsys):
    code, _, errors = run(capsys, "--liberty", case("absent.lib"), "--", case("ib_fake_1.toml"))
    assert code == 2
    assert "Liberty file not found" in errors


@pytest.mark.parametrize(
    "name, message",
    [
        ("no_library.lib", "no_library.lib: no library group"),
        ("no_cell.lib", "no_cell.lib: the library holds no cell"),
    ],
)
def test_liberty_file_without_cells_is_refused(capsys, name, message):
    code, lines, errors = run(capsys, "--liberty", case(name), "--", case("ib_fake_1.toml"))
    assert code == 2
    assert lines == []
    assert message in errors


def accepted_by_liberty_parser(name, reason):
    return pytest.param(name, f"{name}:", marks=pytest.mark.xfail(strict=True, reason=f"liberty-parser {reason}"))


@pytest.mark.parametrize(
    "name, message",
    [
        # liberty-parser tells where the file ends, not where the brace or string opens.
        ("garbled_brace.lib", "garbled_brace.lib:5: file ends early; a '}' or a closing quote may be missing"),
        ("garbled_string.lib", "garbled_string.lib:6: file ends early; a '}' or a closing quote may be missing"),
        ("garbled_colon.lib", "garbled_colon.lib:3: expected '(' or ':', found '\"input\"'"),
        ("garbled_function.lib", "cell kit_nand2 pin Y: cannot parse function '!(A*B': missing ')'"),
        accepted_by_liberty_parser("garbled_value.lib", "takes the ';' of 'direction : ;' as its value"),
        accepted_by_liberty_parser("garbled_semicolon.lib", "reads two attributes on one line without ';'"),
        accepted_by_liberty_parser("garbled_hash.lib", "skips a line after '#' as a comment"),
    ],
)
def test_garbled_liberty_file_is_refused(capsys, name, message):
    code, lines, errors = run(capsys, "--liberty", case(name), "--", case("ib_fake_1.toml"))
    assert code == 2
    assert lines == []
    assert message in errors


def test_garbled_file_beside_good_ones_is_refused(capsys):
    files = [case("pick_first.lib"), case("garbled_colon.lib"), case("pick_second.lib")]
    code, lines, errors = run(capsys, "--liberty", *files, "--", case("ib_fake_1.toml"))
    assert code == 2
    assert lines == []
    assert "garbled_colon.lib:3: expected '(' or ':'" in errors


def test_missing_cell_file_is_refused(capsys):
    code, _, errors = run(capsys, "--liberty", case("pick_first.lib"), "--", case("ib_absent_1.toml"))
    assert code == 2
    assert "cell file not found" in errors


@pytest.mark.parametrize(
    "name, message",
    [
        ("ib_garbled_1.toml", "cannot parse function Y = '!(A & B': missing ')'"),
        ("ib_mixed_1.toml", "'^' beside '&' or '|' needs parentheses"),
        ("ib_stray_1.toml", "function Y names C, not an input pin"),
        ("pick_first.lib", "cannot read TOML"),
    ],
)
def test_garbled_cell_file_is_refused(capsys, name, message):
    code, lines, errors = run(capsys, "--liberty", case("pick_first.lib"), "--", case(name))
    assert code == 2
    assert lines == []
    assert message in errors


# EXPRESSIONS

def brute_table(function, count):
    table = 0
    for row in range(1 << count):
        values = [bool(row >> variable & 1) for variable in range(count)]
        if function(*values):
            table |= 1 << row
    return table


@pytest.mark.parametrize(
    "text, function",
    [
        ("A B", lambda a, b, c: a and b),
        ("A' + B", lambda a, b, c: not a or b),
        ("(A+B)'", lambda a, b, c: not (a or b)),
        ("A*B^C", lambda a, b, c: a and (b != c)),
        ("A^B*C", lambda a, b, c: (a != b) and c),
        ("A | B & C", lambda a, b, c: a or (b and c)),
        ("A & B | C", lambda a, b, c: (a and b) or c),
        ("!A B + C", lambda a, b, c: (not a and b) or c),
        ("1", lambda a, b, c: True),
        ("0 + A", lambda a, b, c: a),
    ],
)
def test_liberty_function_syntax(text, function):
    node = absence.parse_liberty_function(text)
    assert absence.truth_table(node, ["A", "B", "C"]) == brute_table(function, 3)


@pytest.mark.parametrize(
    "text, function",
    [
        ("A & B | C", lambda a, b, c: (a and b) or c),
        ("A | B & C", lambda a, b, c: a or (b and c)),
        ("(A & B) ^ C", lambda a, b, c: (a and b) != c),
        ("A & (B ^ C)", lambda a, b, c: a and (b != c)),
        ("!(A ^ B) & !C", lambda a, b, c: (a == b) and not c),
    ],
)
def test_cell_function_syntax(text, function):
    node = absence.parse_toml_function(text)
    assert absence.truth_table(node, ["A", "B", "C"]) == brute_table(function, 3)


@pytest.mark.parametrize("text", ["A & B ^ C", "A ^ B | C", "A B", "A + B", "A'", "!(A & B", "A & ", "A)", "", "A $ B"])
def test_cell_function_outside_the_syntax_is_refused(text):
    with pytest.raises(absence.ExpressionError):
        absence.parse_toml_function(text)


# PERMUTATION SEARCH

VARIABLES = [f"X{number}" for number in range(8)]


def table_of(text):
    return absence.truth_table(absence.parse_toml_function(text), VARIABLES)


def permuted(table, mapping):
    # Our input k is their input mapping[k].
    result = 0
    for row in range(1 << len(mapping)):
        theirs = sum(1 << mapping[k] for k in range(len(mapping)) if row >> k & 1)
        if table >> theirs & 1:
            result |= 1 << row
    return result


def test_permuted_eight_input_function_is_found_with_its_bijection():
    theirs = table_of("(X0 & X1 | X2) ^ (X3 & !X4) ^ (X5 | X6 & X7)")
    ours = permuted(theirs, [3, 7, 0, 5, 1, 6, 2, 4])
    counter = absence.SearchCount()
    found = absence.find_bijection(ours, theirs, 8, counter)
    assert sorted(found) == list(range(8))
    assert permuted(theirs, found) == ours
    assert counter.leaves <= 8


def test_inequivalent_pair_with_equal_signatures_stays_within_eight_factorial():
    # Both are bent: 120 ones, every input flips the output in 128 rows and has 64 ones when high.
    first = table_of("(X0 & X1) ^ (X2 & X3) ^ (X4 & X5) ^ (X6 & X7)")
    second = table_of("(X0 & X4) ^ (X1 & X5) ^ (X2 & X6) ^ (X3 & X7) ^ (X4 & X5 & X6)")
    for ours, theirs in ((first, second), (second, first)):
        counter = absence.SearchCount()
        assert absence.find_bijection(ours, theirs, 8, counter) is None
        assert counter.leaves == math.factorial(8)
        assert counter.nodes == sum(math.factorial(8) // math.factorial(8 - depth) for depth in range(9))


def test_unequal_signatures_end_the_search_before_any_bijection():
    # Same count of ones, but X1 high gives ones in one and none in the other.
    first = table_of("X0 & X1")
    second = table_of("X0 & !X1")
    assert first.bit_count() == second.bit_count()
    for ours, theirs in ((first, second), (second, first)):
        counter = absence.SearchCount()
        assert absence.find_bijection(ours, theirs, 8, counter) is None
        assert counter.leaves == 0


@pytest.mark.parametrize("mapping", list(itertools.permutations(range(3))))
def test_every_three_input_bijection_is_recovered(mapping):
    theirs = absence.truth_table(absence.parse_toml_function("A & !B | C & B"), ["A", "B", "C"])
    assert absence.find_bijection(permuted(theirs, list(mapping)), theirs, 3) == list(mapping)
