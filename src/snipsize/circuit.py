"""Devices and cells as the netlist and layout writers see them."""

from dataclasses import dataclass, field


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
