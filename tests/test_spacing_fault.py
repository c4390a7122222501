import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "metal1_spacing_deleted.patch"
CELL = "ib_aoi222_1"


def copy_generator(folder):
    for part in ("ibgen", "cells", "rules"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def start_generator(folder):
    return subprocess.Popen([sys.executable, "-m", "ibgen", CELL, "--jobs", "1", "--gds", "gds", "--lef", ""],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def check(folder):
    return subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(ROOT / "rules" / "sg13g2_rules.json"),
                           "--cdl", str(ROOT / "cells" / f"{CELL}.cdl"), str(folder / "gds" / f"{CELL}.gds")],
                          cwd=ROOT, capture_output=True, text=True)


def metal1(path):
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0))).merged()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    clean = copy_generator(tmp_path_factory.mktemp("clean"))
    patched = copy_generator(tmp_path_factory.mktemp("patched"))
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=patched, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # both copies generate at once, one process each
    runs = [start_generator(clean), start_generator(patched)]
    for run in runs:
        output, _ = run.communicate()
        assert run.returncode == 0, output
    return clean, patched


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_clean_copy_is_clean(built):
    clean, _ = built
    result = check(clean)
    assert result.stdout.splitlines() == [f"ibcheck {CELL}: clean"], result.stdout + result.stderr


def test_patched_layout_differs(built):
    clean, patched = built
    before = metal1(clean / "gds" / f"{CELL}.gds")
    after = metal1(patched / "gds" / f"{CELL}.gds")
    assert not before.is_empty()
    assert not (before ^ after).is_empty()


def test_patched_layout_breaks_only_the_deleted_rule(built):
    _, patched = built
    result = check(patched)
    lines = result.stdout.splitlines()
    assert result.returncode == 1, result.stdout + result.stderr
    findings = lines[:-1]
    assert findings
    # A short or an open would show as a net finding; only M1.b may fail
    assert all(line.startswith(f"{CELL}: M1.b: measured ") for line in findings), lines
    assert lines[-1] == f"ibcheck {CELL}: {len(findings)} violations"
