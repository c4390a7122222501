import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "slice_sim.py"
RTL = ROOT / "blocks" / "x2_slice" / "x2_slice.v"

# 16 X2 codes, X2BBS, X2BQE and ReadEN: 128 configurations; all low, all high, a walking one and a walking zero
# over the 16 sources, Q and Qbar: 38 patterns each
VECTORS = 128 * 38


def run(netlist, work, environment=None):
    return subprocess.run([sys.executable, str(TOOL), str(netlist), "--work", str(work)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=environment)


def faulty_copy(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    path = folder / "x2_slice.v"
    path.write_text(text.replace(old, new))
    return path


def mismatched_outputs(stdout):
    return {line.split()[2] for line in stdout.splitlines() if line.strip().startswith("vector ")}


def test_rtl_matches_the_model(tmp_path):
    result = run(RTL, tmp_path / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{VECTORS} vectors, 0 mismatches" in result.stdout


@pytest.mark.parametrize("old, new, output", [
    # West codes 1110 and 0110 swapped between FE and FN
    ("{SS, NN, EE, QS, QN, QE, FS, FN, FE}", "{SS, NN, EE, QS, QN, QE, FS, FE, FN}", "Wout"),
    # South code 1111 decoded to LE instead of EE
    ("{EE, WW, NN, QE, QW, QN, FE, FW, FN}", "{LE, WW, NN, QE, QW, QN, FE, FW, FN}", "Sout"),
])
def test_wrong_redirection_source_fails(tmp_path, old, new, output):
    result = run(faulty_copy(tmp_path, old, new), tmp_path / "work")
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{VECTORS} vectors, 0 mismatches" not in result.stdout
    assert mismatched_outputs(result.stdout) == {output}, result.stdout


def test_floating_outputs_are_mismatches(tmp_path):
    text = RTL.read_text()
    header = text[text.index("module x2_slice"):text.index(");") + 2]
    netlist = tmp_path / "x2_slice.v"
    netlist.write_text(header + "\nendmodule\n")
    result = run(netlist, tmp_path / "work")
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{VECTORS} vectors, {3 * VECTORS} mismatches" in result.stdout
    assert "X2 is z" in result.stdout


def test_compile_error_fails(tmp_path):
    netlist = tmp_path / "x2_slice.v"
    netlist.write_text(RTL.read_text().replace("ib_nand6_1 decode", "ib_nand7_1 decode"))
    result = run(netlist, tmp_path / "work")
    assert result.returncode == 2
    assert "iverilog failed" in result.stderr


def test_missing_kit_fails(tmp_path):
    unset = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run(RTL, tmp_path / "work", unset)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
    result = run(RTL, tmp_path / "work", dict(unset, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 2
    assert "sg13g2_stdcell.v does not exist" in result.stderr


def test_routed_netlist_matches_the_model(tmp_path):
    netlist = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "x2_slice" / "base" / "6_final.v"
    assert netlist.is_file(), f"{netlist} not found; make block writes it"
    result = run(netlist, tmp_path / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"{VECTORS} vectors, 0 mismatches" in result.stdout
