import klayout.db as db

from .route import SUPPLIES

HEADER = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
"""


def merged(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*rect))
    region.merge()
    return region


def polygon_lines(region, indent):
    # A net routed in a loop leaves a hole, which a LEF POLYGON cannot hold, so such a polygon
    # goes out as the rectangles of its trapezoid decomposition.
    pieces = []
    for polygon in region.each():
        if polygon.holes():
            pieces += [piece.to_simple_polygon() if hasattr(piece, "to_simple_polygon") else piece
                       for piece in polygon.decompose_trapezoids()]
        else:
            pieces.append(polygon)
    lines = []
    for polygon in pieces:
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f} ;")
        else:
            points = " ".join(f"{p.x / 1000:.3f} {p.y / 1000:.3f}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write(shapes, cell, path, site="CoreSite"):
    lines = [HEADER.rstrip(), "", f"MACRO {shapes.name}",
             "  CLASS CORE ;", "  ORIGIN 0 0 ;", "  FOREIGN {} 0 0 ;".format(shapes.name),
             f"  SIZE {shapes.width / 1000:.3f} BY {shapes.height / 1000:.3f} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    directions = getattr(cell, "directions", {})
    for pin in cell.pins:
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines.append("    DIRECTION INOUT ;")
            lines.append(f"    USE {'POWER' if pin == 'VDD' else 'GROUND'} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            direction = {"I": "INPUT", "O": "OUTPUT"}.get(directions.get(pin, "I"), "INOUT")
            lines.append(f"    DIRECTION {direction} ;")
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        lines += polygon_lines(merged(shapes.nets[pin]), "        ")
        lines.append("    END")
        lines.append(f"  END {pin}")
    inner = [rect for net, rects in shapes.nets.items() if net not in cell.pins for rect in rects]
    if inner:
        lines.append("  OBS")
        lines.append("    LAYER Metal1 ;")
        lines += polygon_lines(merged(inner), "      ")
        lines.append("  END")
    lines.append(f"END {shapes.name}")
    lines.append("")
    lines.append("END LIBRARY")
    path.write_text("\n".join(lines) + "\n")
