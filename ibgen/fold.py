import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Finger:
    name: str
    kind: str
    gate: str
    left: str
    right: str
    width: int
    length: int


class FoldError(Exception):
    pass


def fold(devices, template, grid=5):
    limits = {
        "nmos": template.nmos_top_limit - template.nmos_bottom,
        "pmos": template.pmos_top_limit - template.pmos_bottom,
    }
    fingers = []
    for device in devices:
        count = math.ceil(device.width / limits[device.kind])
        width = device.width // count
        if width % grid or width * count != device.width:
            raise FoldError(f"device {device.name}: {device.width} nm does not split into {count} equal fingers on the {grid} nm grid")
        for number in range(count):
            fingers.append(Finger(f"{device.name}.{number}" if count > 1 else device.name,
                                  device.kind, device.gate, device.source, device.drain, width, device.length))
    return fingers
