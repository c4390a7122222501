import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cdl


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    height: int
    drive: int
    pins: list
    function: dict
    devices: list
    directions: dict
    metal2: bool = False


# A double-height cell is a row with its mirror above, so its rails from the bottom are these
DOUBLE_HEIGHT_RAILS = ["VSS", "VDD", "VSS"]


def load(name, folder="cells"):
    path = Path(folder) / f"{name}.toml"
    try:
        description = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"cell description not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}")
    for key in ("height", "drive", "pins", "function"):
        if key not in description:
            raise CellError(f"{path}: no {key}")
    if not isinstance(description.get("metal2", False), bool):
        raise CellError(f"{path}: metal2 must be true or false")
    height = description["height"]
    if height not in (1, 2):
        raise CellError(f"{path}: height must be 1 or 2 rows, not {height!r}")
    schematic = cdl.read(Path(folder) / f"{name}.cdl", name)
    if sorted(schematic.ports) != sorted(description["pins"]):
        raise CellError(f"{path}: pins {description['pins']} differ from the schematic's ports {schematic.ports}")
    if height == 2:
        double_height(path, description)
    return Cell(name, height, description["drive"], list(description["pins"]),
                dict(description["function"]), schematic.devices, schematic.directions,
                description.get("metal2", False))


def double_height(path, description):
    rails = description.get("rails")
    if rails != DOUBLE_HEIGHT_RAILS:
        raise CellError(f"{path}: a double-height cell has the rails {', '.join(DOUBLE_HEIGHT_RAILS)} from the "
                        f"bottom, and the description gives {rails if rails is not None else 'none'}")
    # A hand-written split cannot be shown least, so a description that still gives one is refused
    # rather than silently overruled.
    if "upper" in description:
        raise CellError(f"{path}: upper is not read, since the placer chooses the halves")
