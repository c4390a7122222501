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
    if description["height"] != 1:
        raise CellError(f"{path}: the generator builds single-height cells only")
    schematic = cdl.read(Path(folder) / f"{name}.cdl", name)
    if sorted(schematic.ports) != sorted(description["pins"]):
        raise CellError(f"{path}: pins {description['pins']} differ from the schematic's ports {schematic.ports}")
    return Cell(name, description["height"], description["drive"], list(description["pins"]),
                dict(description["function"]), schematic.devices, schematic.directions,
                description.get("metal2", False))
