import json
import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ibcheck.layout import InputError

# rules and units, in report order
CHECKED = {
    "Act.a": "um",
    "Act.b": "um",
    "Act.c": "um",
    "Act.d": "um2",
    "Gat.a": "um",
    "Gat.b": "um",
    "Gat.c": "um",
    "Gat.d": "um",
    "Gat.e": "um2",
    "Cnt.a": "um",
    "Cnt.b": "um",
    "Cnt.c": "um",
    "Cnt.d": "um",
    "Cnt.e": "um",
    "Cnt.f": "um",
    "Cnt.g": "condition",
    "Cnt.j": "condition",
    "M1.a": "um",
    "M1.b": "um",
    "M1.c1": "um",
    "M1.d": "um2",
    "V1.a": "um",
    "V1.b": "um",
    "V1.c": "um",
    "V1.c1": "um",
    "M2.a": "um",
    "M2.b": "um",
    "M2.c": "um",
    "M2.c1": "um",
    "M2.d": "um2",
    "NW.c": "um",
    "NW.d": "um",
    "NW.e": "um",
    "pSD.c": "um",
    "pSD.d": "um",
    "pSD.i": "um",
    "pSD.j": "um",
    "LU.a": "um",
    "LU.b": "um",
}

EUCLIDEAN = db.Region.Euclidian
# The kit's rule deck measures these enclosures by projection: a euclidean enclosure check also pairs
# the corner of an Activ with a nearby poly that does not cover it at all
PROJECTION = db.Region.Projection
OVERLAPPING_EDGES_ONLY = db.ZeroDistanceMode.IncludeZeroDistanceWhenOverlapping


def number_text(value, digits=4):
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    unit: str


@dataclass
class Violation:
    rule: str
    needed: float
    unit: str
    x: float
    y: float
    measured: float = None
    finding: str = None

    def line(self, cell):
        where = f"at ({number_text(self.x)}, {number_text(self.y)})"
        if self.finding is not None:
            return f"{cell}: {self.rule}: {self.finding} {where}"
        needs = f"{number_text(self.needed, 6)} {self.unit}"
        return f"{cell}: {self.rule}: measured {number_text(self.measured, 6)} {self.unit}, needs {needs} {where}"


# RULE TABLE

def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"rule table not found: {path}")
    try:
        table = json.loads(path.read_text())
        entries = table["rules"]
        if not isinstance(entries, dict):
            raise TypeError("'rules' is not an object")
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not a rule table ({error})")

    rules = {}
    for name, unit in CHECKED.items():
        entry = entries.get(name)
        if entry is None:
            raise InputError(f"{path}: rule {name} is missing from the table")
        if unit == "condition":
            if not isinstance(entry, dict) or entry.get("unit") != unit or "value" in entry:
                raise InputError(f"{path}: rule {name} is not a condition without a value")
            rules[name] = Rule(name, None, unit)
            continue
        value = entry.get("value") if isinstance(entry, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise InputError(f"{path}: rule {name} has no usable value: {value!r}")
        if entry.get("unit") != unit:
            raise InputError(f"{path}: rule {name} is given in {entry.get('unit')!r}, the checker measures {unit}")
        rules[name] = Rule(name, float(value), unit)
    return rules


# REPORTING HELPERS

class Measure:
    def __init__(self, rules, dbu):
        self.rules = rules
        self.dbu = dbu
        self.found = []

    def limit(self, name):
        return int(round(self.rules[name].value / self.dbu))

    def add(self, name, box, measured=None, finding=None):
        rule = self.rules[name]
        center = box.to_dtype(self.dbu).center()
        self.found.append(Violation(rule.name, rule.value, rule.unit, center.x, center.y, measured, finding))

    def edge_pairs(self, name, pairs):
        # One violation per group of touching markers, reported at its smallest distance
        items = list(pairs.each())
        if not items:
            return
        markers = db.Region()
        for pair in items:
            markers.insert(pair.bbox().enlarged(1, 1))
        for group in markers.merged().each():
            members = [pair for pair in items if group.inside(pair.bbox().center())]
            worst = min(members, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
            self.add(name, worst.bbox(), measured=worst.distance() * self.dbu)

    def areas(self, name, region):
        limit = round(self.rules[name].value / self.dbu ** 2)
        for polygon in region.each_merged():
            if polygon.area() < limit:
                self.add(name, polygon.bbox(), measured=polygon.area() * self.dbu ** 2)

    def overhang(self, name, inner, outer):
        # Inner shapes that cross the outer layer's edge have a negative enclosure: the depth they stick out
        for polygon in inner.overlapping(outer).not_inside(outer).each():
            outside = db.Region(polygon) - outer
            depth = max(min(part.bbox().width(), part.bbox().height()) for part in outside.each())
            self.add(name, outside.bbox(), measured=-depth * self.dbu)

    def intrusion(self, name, victim, intruder):
        for part in (victim & intruder).each():
            self.add(name, part.bbox(), measured=-min(part.bbox().width(), part.bbox().height()) * self.dbu)


# GEOMETRY CHECKS

def check_geometry(cell_layout, rules):
    measure = Measure(rules, cell_layout.dbu)
    activ = cell_layout.region("Activ").merged()
    poly = cell_layout.region("GatPoly").merged()
    cont = cell_layout.region("Cont").merged()
    metal1 = cell_layout.region("Metal1").merged()
    via1 = cell_layout.region("Via1").merged()
    metal2 = cell_layout.region("Metal2").merged()
    psd = cell_layout.region("pSD").merged()
    nwell = cell_layout.region("NWell").merged()

    # derived layers
    gate = poly & activ
    p_activ = activ & psd
    n_activ = activ - psd
    p_gate = gate.overlapping(nwell).overlapping(psd)
    n_gate = gate - p_gate
    cont_on_activ = cont.overlapping(activ)
    cont_on_poly = cont.overlapping(poly)

    # ACTIV
    measure.edge_pairs("Act.a", activ.width_check(measure.limit("Act.a"), metrics=EUCLIDEAN))
    measure.edge_pairs("Act.b", activ.space_check(measure.limit("Act.b"), metrics=EUCLIDEAN))
    measure.edge_pairs("Act.c", poly.enclosed_check(activ, measure.limit("Act.c"), metrics=PROJECTION))
    measure.areas("Act.d", activ)

    # GATPOLY
    measure.edge_pairs("Gat.a", poly.width_check(measure.limit("Gat.a"), metrics=EUCLIDEAN))
    measure.edge_pairs("Gat.b", poly.space_check(measure.limit("Gat.b"), metrics=EUCLIDEAN))
    measure.edge_pairs("Gat.c", activ.enclosed_check(poly, measure.limit("Gat.c"), metrics=PROJECTION))
    check_poly_ends(measure, poly, activ)
    measure.edge_pairs("Gat.d", poly.separation_check(activ, measure.limit("Gat.d"), metrics=EUCLIDEAN))
    measure.areas("Gat.e", poly)

    # CONT
    check_cut_size(measure, "Cnt.a", cont, "Cont")
    measure.edge_pairs("Cnt.b", cont.space_check(measure.limit("Cnt.b"), metrics=EUCLIDEAN))
    measure.edge_pairs("Cnt.c", cont_on_activ.enclosed_check(activ, measure.limit("Cnt.c"), metrics=EUCLIDEAN))
    measure.overhang("Cnt.c", cont_on_activ, activ)
    measure.edge_pairs("Cnt.d", cont_on_poly.enclosed_check(poly, measure.limit("Cnt.d"), metrics=EUCLIDEAN))
    measure.overhang("Cnt.d", cont_on_poly, poly)
    measure.edge_pairs("Cnt.e", cont_on_poly.separation_check(activ, measure.limit("Cnt.e"), metrics=EUCLIDEAN))
    measure.edge_pairs("Cnt.f", cont_on_activ.separation_check(poly, measure.limit("Cnt.f"), metrics=EUCLIDEAN))
    for part in (cont - (activ + poly)).each():
        measure.add("Cnt.g", part.bbox(), finding="Cont outside Activ and GatPoly")
    for part in (cont & gate).each():
        measure.add("Cnt.j", part.bbox(), finding="Cont on GatPoly over Activ")

    # METAL1
    measure.edge_pairs("M1.a", metal1.width_check(measure.limit("M1.a"), metrics=EUCLIDEAN))
    measure.edge_pairs("M1.b", metal1.space_check(measure.limit("M1.b"), metrics=EUCLIDEAN))
    check_endcap_cover(measure, "M1.c1", cont, metal1)
    measure.areas("M1.d", metal1)

    # VIA1
    check_cut_size(measure, "V1.a", via1, "Via1")
    measure.edge_pairs("V1.b", via1.space_check(measure.limit("V1.b"), metrics=EUCLIDEAN))
    measure.edge_pairs("V1.c", via1.enclosed_check(metal1, measure.limit("V1.c"), metrics=EUCLIDEAN))
    measure.overhang("V1.c", via1, metal1)
    check_endcap_cover(measure, "V1.c1", via1, metal1)

    # METAL2
    measure.edge_pairs("M2.a", metal2.width_check(measure.limit("M2.a"), metrics=EUCLIDEAN))
    measure.edge_pairs("M2.b", metal2.space_check(measure.limit("M2.b"), metrics=EUCLIDEAN))
    measure.edge_pairs("M2.c", via1.enclosed_check(metal2, measure.limit("M2.c"), metrics=EUCLIDEAN))
    measure.overhang("M2.c", via1, metal2)
    check_endcap_cover(measure, "M2.c1", via1, metal2)
    measure.areas("M2.d", metal2)

    # NWELL
    p_activ_in_well = p_activ.overlapping(nwell)
    measure.edge_pairs("NW.c", p_activ_in_well.enclosed_check(nwell, measure.limit("NW.c"), metrics=PROJECTION))
    measure.overhang("NW.c", p_activ_in_well, nwell)
    measure.edge_pairs("NW.d", nwell.separation_check(n_activ.not_overlapping(nwell), measure.limit("NW.d"),
                                                      metrics=EUCLIDEAN))
    measure.overhang("NW.d", n_activ.overlapping(nwell), nwell)

    # NW.e: well tie enclosure
    # As in the kit's deck, the N+ Activ is cut to the well and measured by projection at any edge angle, and an
    # edge lying on the well edge counts as zero enclosure, so a tie that crosses the well edge also fails here
    well_tie = n_activ & nwell
    measure.edge_pairs("NW.e", well_tie.enclosed_check(nwell, measure.limit("NW.e"), metrics=PROJECTION,
                                                       ignore_angle=180,
                                                       zero_distance_mode=OVERLAPPING_EDGES_ONLY))

    # PSD
    activ_in_well = activ.overlapping(nwell).overlapping(psd)
    measure.edge_pairs("pSD.c", activ_in_well.enclosed_check(psd, measure.limit("pSD.c"), metrics=PROJECTION))
    n_activ_in_substrate = activ.not_overlapping(psd).not_overlapping(nwell)
    measure.edge_pairs("pSD.d", psd.separation_check(n_activ_in_substrate, measure.limit("pSD.d"), metrics=EUCLIDEAN))
    measure.edge_pairs("pSD.i", p_gate.enclosed_check(psd, measure.limit("pSD.i"), metrics=PROJECTION))
    measure.overhang("pSD.i", p_gate, psd)
    measure.edge_pairs("pSD.j", psd.separation_check(n_gate, measure.limit("pSD.j"), metrics=EUCLIDEAN))
    measure.intrusion("pSD.j", n_gate, psd)

    # LATCH-UP
    # A tie counts only where a Cont lands on it. For LU.a only ties in the same NWell count, as in the
    # kit's deck, and for LU.b a substrate tie anywhere in the cell. Reach is a straight distance,
    # where the kit's deck grows the tie inside the well.
    cell_box = db.Region(cell_layout.cell.bbox())
    substrate = cell_box - nwell
    well_ties = (n_activ & nwell).interacting(cont)
    substrate_ties = (p_activ & substrate).interacting(cont)
    check_tie_reach(measure, "LU.a", p_activ & nwell, well_ties, nwell, "P+Activ", "NWell tie", "its NWell")
    check_tie_reach(measure, "LU.b", n_activ & substrate, substrate_ties, cell_box, "N+Activ", "substrate tie",
                    "the cell")

    order = list(CHECKED)
    return sorted(measure.found, key=lambda found: (order.index(found.rule), found.y, found.x))


def check_tie_reach(measure, name, targets, ties, wells, what, tie, where):
    reach = measure.limit(name)
    limit = number_text(measure.rules[name].value)
    for well in wells.each():
        inside = targets & db.Region(well)
        if inside.is_empty():
            continue
        local = ties & db.Region(well)
        if local.is_empty():
            for part in inside.each():
                measure.add(name, part.bbox(), finding=f"{what} with no contacted {tie} in {where}")
            continue
        for part in (inside - grown(local, reach)).each():
            measure.add(name, part.bbox(), finding=f"{what} more than {limit} um from a contacted {tie}")


def grown(region, radius):
    # Grow by a 64-gon inside the circle of the radius. It reaches the radius along the axes and falls
    # short of it by at most 0.13 % between them (25 nm at 20 um), so a far shape is never passed.
    corners = [(math.cos(2 * math.pi * step / 64), math.sin(2 * math.pi * step / 64)) for step in range(64)]
    circle = db.Polygon([db.Point(math.trunc(radius * x), math.trunc(radius * y)) for x, y in corners])
    return db.Region([region_polygon.minkowski_sum(circle, False) for region_polygon in region.each()]).merged()


def check_poly_ends(measure, poly, activ):
    # Gat.c: poly ends in Activ
    ends = db.Region()
    for edge in poly.edges().inside_part(activ).each():
        for point in (edge.p1, edge.p2):
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            if (probe - activ).is_empty():
                ends.insert(db.Box(point, point).enlarged(measure.limit("Gat.c"), measure.limit("Gat.c")))
    for group in ends.merged().each():
        measure.add("Gat.c", group.bbox().enlarged(-measure.limit("Gat.c"), -measure.limit("Gat.c")),
                    finding="GatPoly ends inside Activ")


def check_cut_size(measure, name, cuts, what):
    # square of exactly the limit
    size = measure.limit(name)
    for polygon in cuts.each():
        box = polygon.bbox()
        if not polygon.is_box():
            measure.add(name, box, finding=f"{what} is not a rectangle")
        elif box.width() != size or box.height() != size:
            off = max((box.width(), box.height()), key=lambda side: abs(side - size))
            measure.add(name, box, measured=off * measure.dbu)


def check_endcap_cover(measure, name, cuts, metal):
    # cover on opposite sides
    limit = measure.limit(name)
    reach = 4 * limit
    for polygon in cuts.each():
        box = polygon.bbox()
        local = metal & db.Region(box.enlarged(reach, reach))
        bare = db.Region(box) - local
        if not bare.is_empty():
            depth = max(min(part.bbox().width(), part.bbox().height()) for part in bare.each())
            measure.add(name, bare.bbox(), measured=-depth * measure.dbu)
            continue
        left, right, bottom, top = (side_cover(local, box, side, reach) for side in ("left", "right", "bottom", "top"))
        best = max(min(left, right), min(bottom, top))
        if best < limit:
            measure.add(name, box, measured=best * measure.dbu)


def side_cover(metal, box, side, reach):
    strips = {
        "left": db.Box(box.left - reach, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + reach, box.top),
        "bottom": db.Box(box.left, box.bottom - reach, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + reach),
    }
    bare = list((db.Region(strips[side]) - metal).each())
    if not bare:
        return reach
    if side == "left":
        return box.left - max(part.bbox().right for part in bare)
    if side == "right":
        return min(part.bbox().left for part in bare) - box.right
    if side == "bottom":
        return box.bottom - max(part.bbox().top for part in bare)
    return min(part.bbox().bottom for part in bare) - box.top
