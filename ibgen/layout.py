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


def draw(cell, placement, routing, template, rules):
    width = placement.sites * template.site_width
    height = template.row_height
    shapes = Shapes(cell.name, width, height)
    contact = rules.nm("Cnt.a")
    half = contact // 2

    # FRAME
    shapes.add("prBoundary", (0, 0, width, height))
    shapes.add("Metal1", (0, -template.rail_half, width, template.rail_half), "VSS")
    shapes.add("Metal1", (0, height - template.rail_half, width, height + template.rail_half), "VDD")
    shapes.add("NWell", (-template.nwell_overhang, template.nwell_bottom, width + template.nwell_overhang,
                         template.nwell_top))
    shapes.add("pSD", (-template.select_overhang, template.pmos_select_bottom, width + template.select_overhang,
                       template.pmos_select_top))

    # TIES
    shapes.add("Activ", (0, -template.tie_half, width, template.tie_half))
    shapes.add("Activ", (0, height - template.tie_half, width, height + template.tie_half))
    shapes.add("pSD", (-template.select_overhang, -template.tie_select_half, width + template.select_overhang,
                       template.tie_select_half))
    for site in range(placement.sites):
        x = site * template.site_width + template.tie_contact_offset
        shapes.add("Cont", (x - half, -half, x + half, half))
        shapes.add("Cont", (x - half, height - half, x + half, height + half))

    # DEVICES
    for kind, rect in routing.grid.activ:
        shapes.add("Activ", rect)
    for _, rect in routing.grid.fixed_poly:
        shapes.add("GatPoly", rect)

    # CONTACTS ON DIFFUSION
    for kind, column, row, net in routing.contacts:
        x = diffusion_x(template, column)
        shapes.add("Cont", (x - half, row - half, x + half, row + half))

    # GATE PADS
    for pad in routing.pads:
        x = gate_x(template, pad.slot) + pad.jog
        for rect in pad.poly:
            shapes.add("GatPoly", rect)
        shapes.add("Cont", (x - half, pad.row - half, x + half, pad.row + half))

    # METAL1, VIA1 AND METAL2
    for name, net in routing.used.items():
        resource = routing.grid.by_name[name]
        shapes.add(resource.layer, resource.rect, net if resource.layer == "Metal1" else None)

    # LABELS
    ports = [pin for pin in cell.pins if pin not in SUPPLIES]
    for net in ports:
        shapes.labels.append((net, routing.pins[net][0]))
    shapes.labels.append(("VSS", (width // 2, 0)))
    shapes.labels.append(("VDD", (width // 2, height)))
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
