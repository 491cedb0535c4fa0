"""Input specification of the front end."""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEVICES = {
    "resistor": ("res_high_po", "res_xhigh_po"),
    "capacitor": ("cap_mim_m3_1",),
    "nfet": ("nfet_g5v0d10v5",),
    "pfet": ("pfet_g5v0d10v5",),
}

NUMBERS = {
    "sensor": ("temp_min_c", "temp_max_c", "vdd", "conversion_ms", "trim_c"),
}


class SpecError(ValueError):
    """A specification that the tool cannot size from."""


@dataclass(frozen=True)
class Spec:
    temp_min_c: float
    temp_max_c: float
    vdd: float
    conversion_ms: float
    trim_c: float
    kit: str
    resistor: str
    capacitor: str
    nfet: str
    pfet: str
    path: Path


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise SpecError("PDK_ROOT is not set, so no kit can be found")
    return Path(os.environ["PDK_ROOT"])


def _table(data, name):
    if name not in data:
        raise SpecError(f"missing key '{name}'")
    if not isinstance(data[name], dict):
        raise SpecError(f"key '{name}' must be a table")
    return data[name]


def _number(table, section, key):
    if key not in table:
        raise SpecError(f"missing key '{section}.{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"key '{section}.{key}' must be a number, not {value!r}")
    return float(value)


def parse(data, path=Path("<spec>")):
    sensor = _table(data, "sensor")
    kit = _table(data, "kit")
    numbers = {key: _number(sensor, "sensor", key) for key in NUMBERS["sensor"]}

    if numbers["temp_min_c"] >= numbers["temp_max_c"]:
        raise SpecError(
            "key 'sensor.temp_min_c' must lie below 'sensor.temp_max_c' "
            f"({numbers['temp_min_c']} >= {numbers['temp_max_c']})")
    if not numbers["temp_min_c"] <= numbers["trim_c"] <= numbers["temp_max_c"]:
        raise SpecError(f"key 'sensor.trim_c' ({numbers['trim_c']}) lies outside the temperature range")
    for key in ("vdd", "conversion_ms"):
        if numbers[key] <= 0:
            raise SpecError(f"key 'sensor.{key}' must be positive")

    if "name" not in kit:
        raise SpecError("missing key 'kit.name'")
    kit_name = str(kit["name"])
    if not (pdk_root() / kit_name / "libs.tech" / "combined").is_dir():
        raise SpecError(f"key 'kit.name': kit '{kit_name}' is not installed under {pdk_root()}")

    devices = {}
    for role, known in DEVICES.items():
        if role not in kit:
            raise SpecError(f"missing key 'kit.{role}'")
        if kit[role] not in known:
            raise SpecError(f"key 'kit.{role}': unknown device '{kit[role]}' (known: {', '.join(known)})")
        devices[role] = kit[role]

    return Spec(kit=kit_name, path=Path(path), **numbers, **devices)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"cannot read specification {path}: {error.strerror}") from error
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path} is not valid TOML: {error}") from error
    return parse(data, path)
