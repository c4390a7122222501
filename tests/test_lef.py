from types import SimpleNamespace

import klayout.db as db

from ibgen.layout import Shapes
from ibgen.lef import polygon_lines, write


def rectangles(lines):
    region = db.Region()
    for line in lines:
        words = line.split()
        assert words[0] == "RECT", line
        x1, y1, x2, y2 = (round(float(word) * 1000) for word in words[1:5])
        region.insert(db.Box(x1, y1, x2, y2))
    return region


def test_ring_goes_out_as_rectangles_without_its_hole():
    ring = db.Region(db.Box(0, 0, 1000, 1000)) - db.Region(db.Box(300, 300, 700, 700))
    written = rectangles(polygon_lines(ring, ""))
    assert (written ^ ring).is_empty()
    assert (written & db.Region(db.Box(400, 400, 600, 600))).is_empty()


def test_plain_rectangle_stays_one_rectangle():
    lines = polygon_lines(db.Region(db.Box(0, 0, 160, 260)), "  ")
    assert lines == ["  RECT 0.000 0.000 0.160 0.260 ;"]


def test_l_shape_stays_one_polygon():
    shape = db.Region(db.Box(0, 0, 500, 160)) + db.Region(db.Box(0, 0, 160, 500))
    shape.merge()
    lines = polygon_lines(shape, "")
    assert len(lines) == 1 and lines[0].startswith("POLYGON")


def obstruction_layers(tmp_path, metal2):
    shapes = Shapes("ib_test_inv_1", 1440, 3780)
    shapes.add("Metal1", (0, 0, 160, 260), "A")
    shapes.add("Metal1", (500, 0, 660, 260), "inner")
    if metal2:
        shapes.add("Metal2", (500, 0, 700, 800))
    cell = SimpleNamespace(pins=["A"], directions={"A": "I"})
    write(shapes, cell, tmp_path / "cell.lef")
    text = (tmp_path / "cell.lef").read_text()
    obstruction = text[text.index("  OBS"):text.index(f"END {shapes.name}")]
    return [line.split()[1] for line in obstruction.splitlines() if line.strip().startswith("LAYER")]


def test_metal2_goes_out_as_obstruction(tmp_path):
    assert obstruction_layers(tmp_path, True) == ["Metal1", "Metal2"]


def test_no_metal2_obstruction_without_metal2(tmp_path):
    assert obstruction_layers(tmp_path, False) == ["Metal1"]
