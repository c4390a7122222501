from collections import defaultdict

import klayout.db as db

from .route import SUPPLIES, diffusion_x, gate_x

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


class Shapes:
    def __init__(self, name, width, height):
        self.name = name
        self.width = width
        self.height = height
        self.rects = defaultdict(list)
        self.nets = defaultdict(list)
        self.labels = []

    def add(self, layer, rect, net=None):
        self.rects[layer].append(tuple(rect))
        if net is not None:
            self.nets[net].append(tuple(rect))


def flipped(rect, axis):
    # mirror about y = axis / 2, for the upper half of a double-height cell
    if axis is None:
        return rect
    return (rect[0], axis - rect[3], rect[2], axis - rect[1])


def draw(cell, placement, routing, template, rules):
    width = placement.sites * template.site_width
    shapes = Shapes(cell.name, width, template.row_height)
    frame(shapes, template, rules, 1)
    body(shapes, placement, routing, template, rules)
    labels(shapes, cell, [(routing, None)], template)
    return shapes


def draw_double(cell, halves, crossings, template, rules):
    # halves: the lower and the upper placement with its routing, each in its own row's frame
    width = halves[0][0].sites * template.site_width
    axis = 2 * template.row_height
    shapes = Shapes(cell.name, width, axis)
    frame(shapes, template, rules, 2, [gate_x(template, slot) for slot in crossings])
    for (placement, routing), mirror in zip(halves, (None, axis)):
        body(shapes, placement, routing, template, rules, mirror)
    labels(shapes, cell, [(halves[0][1], None), (halves[1][1], axis)], template)
    return shapes


def frame(shapes, template, rules, rows, breaks=()):
    width, height = shapes.width, template.row_height
    half = rules.nm("Cnt.a") // 2

    # BOUNDARY AND RAILS
    shapes.add("prBoundary", (0, 0, width, rows * height))
    for row in range(rows + 1):
        net = "VSS" if row % 2 == 0 else "VDD"
        shapes.add("Metal1", (0, row * height - template.rail_half, width, row * height + template.rail_half), net)

    # WELLS AND IMPLANTS
    # A single row's NWell runs on past its top, where the mirrored row above continues it. The
    # double-height cell is that pair, so its NWell ends where the upper half's own would begin.
    top = template.nwell_top if rows == 1 else 2 * height - template.nwell_bottom
    shapes.add("NWell", (-template.nwell_overhang, template.nwell_bottom, width + template.nwell_overhang, top))
    for row in range(rows):
        rect = (-template.select_overhang, template.pmos_select_bottom, width + template.select_overhang,
                template.pmos_select_top)
        shapes.add("pSD", flipped(rect, 2 * height if row else None))

    # TIES
    # A net that crosses between the halves does so on GatPoly through a break in the middle well
    # tie, Gat.d clear of the poly on each side. A piece of tie left under Act.d is left out, and
    # the checker's LU.a and LU.b then judge the ties that remain.
    clear = template.gate_length // 2 + rules.nm("Gat.d")
    least = rules.area_nm2("Act.d")
    for row in range(rows + 1):
        y = row * height
        cuts = [(x - clear, x + clear) for x in breaks] if 0 < row < rows else []
        edges = [0] + [edge for cut in sorted(cuts) for edge in cut] + [width]
        pieces = [(left, right) for left, right in zip(edges[::2], edges[1::2])
                  if not cuts or (right - left) * 2 * template.tie_half >= least]
        for left, right in pieces:
            shapes.add("Activ", (left, y - template.tie_half, right, y + template.tie_half))
        if row % 2 == 0:
            shapes.add("pSD", (-template.select_overhang, y - template.tie_select_half,
                               width + template.select_overhang, y + template.tie_select_half))
        inside = rules.nm("Cnt.c") + half
        for site in range(width // template.site_width):
            x = site * template.site_width + template.tie_contact_offset
            if any(left + inside <= x <= right - inside for left, right in pieces):
                shapes.add("Cont", (x - half, y - half, x + half, y + half))


def body(shapes, placement, routing, template, rules, mirror=None):
    half = rules.nm("Cnt.a") // 2

    def add(layer, rect, net=None):
        shapes.add(layer, flipped(rect, mirror), net)

    # DEVICES
    for kind, rect in routing.grid.activ:
        add("Activ", rect)
    for _, rect in routing.grid.fixed_poly:
        add("GatPoly", rect)

    # CONTACTS ON DIFFUSION
    for kind, column, row, net in routing.contacts:
        x = diffusion_x(template, column)
        add("Cont", (x - half, row - half, x + half, row + half))

    # GATE PADS
    for pad in routing.pads:
        x = gate_x(template, pad.slot) + pad.jog
        for rect in pad.poly:
            add("GatPoly", rect)
        add("Cont", (x - half, pad.row - half, x + half, pad.row + half))

    # METAL1, VIA1 AND METAL2
    for name, net in routing.used.items():
        resource = routing.grid.by_name[name]
        if resource.kind == "rail":
            continue
        add(resource.layer, resource.rect, net if resource.layer == "Metal1" else None)


def labels(shapes, cell, routings, template):
    ports = [pin for pin in cell.pins if pin not in SUPPLIES]
    for net in ports:
        for routing, mirror in routings:
            if routing.pins.get(net):
                x, y = routing.pins[net][0]
                shapes.labels.append((net, (x, mirror - y if mirror else y)))
                break
    for row in range(shapes.height // template.row_height + 1):
        shapes.labels.append(("VSS" if row % 2 == 0 else "VDD", (shapes.width // 2, row * template.row_height)))
    for net in ports + list(SUPPLIES):
        for rect in shapes.nets[net]:
            shapes.add("Metal1.pin", rect)
    return shapes


def write_gds(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(shapes.name)
    for layer, rects in shapes.rects.items():
        index = layout.layer(*LAYERS[layer])
        region = db.Region()
        for rect in rects:
            region.insert(db.Box(*rect))
        region.merge()
        top.shapes(index).insert(region)
    text_layer = layout.layer(*LAYERS["Metal1.text"])
    for name, (x, y) in shapes.labels:
        top.shapes(text_layer).insert(db.Text(name, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
