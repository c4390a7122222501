import math
import subprocess
import sys
from pathlib import Path

import pytest

from tools import greedy_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
StudyError = greedy_study.StudyError


# PICK

@pytest.mark.parametrize("solver, baseline, expected", [
    (14.5, 16.3, "solver"),
    (16.3, 14.5, "greedy"),
    (14.5, 14.5, "equal"),
    (14.5, None, "solver"),
])
def test_smaller_area(solver, baseline, expected):
    assert greedy_study.smaller(solver, baseline) == expected


@pytest.mark.parametrize("solver, baseline", [(0.0, 1.0), (-1.0, 1.0), (1.0, math.nan), (1.0, "3"), (True, 1.0)])
def test_garbled_area_fails(solver, baseline):
    with pytest.raises(StudyError, match="is not a positive area"):
        greedy_study.smaller(solver, baseline)


# LEF SIZE

def test_lef_area_from_size():
    assert greedy_study.lef_area("MACRO x\n  SIZE 3.840 BY 3.780 ;\n", "x", "x.lef") == 14.5152


@pytest.mark.parametrize("text", ["MACRO x\n", "  SIZE 3.8.4 BY 3.780 ;\n", "  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\n"])
def test_missing_or_garbled_size_fails(text):
    with pytest.raises(StudyError):
        greedy_study.lef_area(text, "x", "x.lef")


# GREEDY THROUGH THE ROUTER

# By hand: the inverter's two fingers share one column, one slot, which 3 sites hold.
def test_greedy_inverter_routes_clean(tmp_path):
    results = greedy_study.run_greedy(["ib_test_inv_1"], CASES, tmp_path, 1)
    row = results["ib_test_inv_1"]
    assert row["placed_sites"] == 3 and row["note"] == "routed and clean"
    assert row["routed_area"] == pytest.approx(3 * 0.48 * 3.78)


def test_missing_solver_lef_fails(tmp_path):
    result = subprocess.run([sys.executable, "tools/greedy_study.py", "ib_test_inv_1", "--cells", str(CASES),
                             "--solver-lef", str(tmp_path), "--output", str(tmp_path / "out"), "--jobs", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "ib_test_inv_1.lef not found" in result.stderr
