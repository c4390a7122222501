from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# kit layers
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
}


class InputError(Exception):
    pass


@dataclass
class CellLayout:
    layout: db.Layout
    cell: db.Cell
    path: Path

    @property
    def name(self):
        return self.cell.name

    @property
    def dbu(self):
        return self.layout.dbu

    def layer_index(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer_index(name)))

    def texts(self, name):
        return db.Texts(self.cell.begin_shapes_rec(self.layer_index(name)))


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"GDS not found: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable GDS ({error})")

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path}: needs exactly one top cell, found {len(tops)} ({names})")

    # flatten the cell
    cell = tops[0]
    cell.flatten(True)
    return CellLayout(layout, cell, path)
