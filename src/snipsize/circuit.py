"""Devices and cells as the netlist and layout writers see them."""

from dataclasses import dataclass, field

from . import kit


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    params: dict = field(default_factory=dict)
    group: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    def group(self, name):
        return [device for device in self.devices if device.group == name]


def mos(name, kind, drain, gate, source, bulk, width, length, group):
    """A g5v0d10v5 transistor named m<name>."""
    return Device(f"m{name}", kit.model(f"{kind}_g5v0d10v5"), (drain, gate, source, bulk),
                  {"w": width, "l": length}, group)
