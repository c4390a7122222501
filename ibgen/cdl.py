import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALE = {"u": 1e3, "n": 1.0, "p": 1e-3, "m": 1e6}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)


def to_nm(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpm]?)", text.strip().lower())
    if not match:
        raise CdlError(f"{where}: cannot read the size {text!r}")
    value = float(match.group(1))
    return round(value * SCALE[match.group(2)] if match.group(2) else value * 1e9)


def parse_device(line, where):
    words = line.split()
    if len(words) < 6:
        raise CdlError(f"{where}: a MOS device needs drain, gate, source, bulk and model: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if model.lower() not in MODELS:
        raise CdlError(f"{where}: unknown device model {model!r}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise CdlError(f"{where}: cannot read {word!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise CdlError(f"{where}: device {name} has no {key}")
    try:
        multiplier = int(parameters.get("m", "1"))
        fingers = int(parameters.get("ng", "1"))
    except ValueError:
        raise CdlError(f"{where}: device {name} has an unreadable m or ng")
    if multiplier != 1 or fingers != 1:
        raise CdlError(f"{where}: device {name} must have m=1 and ng=1; write each device once with its total width")
    return Device(name, MODELS[model.lower()], drain, gate, source, bulk,
                  to_nm(parameters["w"], where), to_nm(parameters["l"], where))


def read(path, name=None):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CdlError(f"schematic not found: {path}")

    subcircuits = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line:
            continue
        if line.upper().startswith("*.PININFO") and current:
            for item in line.split()[1:]:
                pin, _, direction = item.partition(":")
                current.directions[pin] = direction
            continue
        if line.startswith("*"):
            continue
        upper = line.upper()
        if upper.startswith(".SUBCKT"):
            words = line.split()
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            current = Subcircuit(words[1], words[2:])
            continue
        if upper.startswith(".ENDS"):
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            subcircuits[current.name] = current
            current = None
            continue
        if current is None:
            raise CdlError(f"{where}: a line outside any .SUBCKT")
        if upper[0] == "M":
            current.devices.append(parse_device(line, where))
        else:
            raise CdlError(f"{where}: unknown device {line.split()[0]!r}; the generator takes MOS devices only")
    if current is not None:
        raise CdlError(f"{path}: .SUBCKT {current.name} has no .ENDS")
    if not subcircuits:
        raise CdlError(f"{path}: no .SUBCKT")
    if name is None:
        if len(subcircuits) != 1:
            raise CdlError(f"{path}: several subcircuits; name one")
        return next(iter(subcircuits.values()))
    if name not in subcircuits:
        raise CdlError(f"{path}: no subcircuit {name}")
    return subcircuits[name]
