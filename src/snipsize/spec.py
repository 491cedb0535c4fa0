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
    "sizing": ("supply_min_v", "supply_max_v", "node_margin_v", "filter_current_max_ua",
               "parasitic_ratio_max"),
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
    supply_min_v: float
    supply_max_v: float
    node_margin_v: float
    filter_current_max_ua: float
    parasitic_ratio_max: float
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
    kit = _table(data, "kit")
    numbers = {}
    for section, keys in NUMBERS.items():
        table = _table(data, section)
        numbers.update({key: _number(table, section, key) for key in keys})

    if numbers["temp_min_c"] >= numbers["temp_max_c"]:
        raise SpecError(
            "key 'sensor.temp_min_c' must lie below 'sensor.temp_max_c' "
            f"({numbers['temp_min_c']} >= {numbers['temp_max_c']})")
    if not numbers["temp_min_c"] <= numbers["trim_c"] <= numbers["temp_max_c"]:
        raise SpecError(f"key 'sensor.trim_c' ({numbers['trim_c']}) lies outside the temperature range")
    for key in ("vdd", "conversion_ms"):
        if numbers[key] <= 0:
            raise SpecError(f"key 'sensor.{key}' must be positive")
    if not 0 < numbers["supply_min_v"] <= numbers["vdd"] <= numbers["supply_max_v"]:
        raise SpecError("keys 'sizing.supply_min_v' and 'sizing.supply_max_v' must bracket 'sensor.vdd'")
    if not 0 <= numbers["node_margin_v"] < numbers["supply_min_v"] / 2:
        raise SpecError("key 'sizing.node_margin_v' must lie between 0 and half the lowest supply")
    if numbers["filter_current_max_ua"] <= 0:
        raise SpecError("key 'sizing.filter_current_max_ua' must be positive")
    if not 0 < numbers["parasitic_ratio_max"] < 1:
        raise SpecError("key 'sizing.parasitic_ratio_max' must lie between 0 and 1")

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
