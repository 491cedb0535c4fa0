import tomllib
from pathlib import Path

import pytest

from snipsize import spec

DEFAULT = Path(__file__).resolve().parents[1] / "specs" / "default.toml"


def default_data():
    return tomllib.loads(DEFAULT.read_text())


def test_default_loads():
    loaded = spec.load(DEFAULT)
    assert (loaded.temp_min_c, loaded.temp_max_c) == (-40.0, 125.0)
    assert loaded.vdd == 3.3 and loaded.conversion_ms == 1.0 and loaded.trim_c == 25.0
    assert loaded.resistor == "res_high_po" and loaded.capacitor == "cap_mim_m3_1"
    assert (loaded.nfet, loaded.pfet) == ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


@pytest.mark.parametrize("section, key", [
    ("sensor", "temp_min_c"), ("sensor", "temp_max_c"), ("sensor", "vdd"),
    ("sensor", "conversion_ms"), ("sensor", "trim_c"), ("sizing", "supply_min_v"),
    ("sizing", "supply_max_v"), ("sizing", "node_margin_v"), ("sizing", "filter_current_max_ua"),
    ("sizing", "parasitic_ratio_max"), ("kit", "name"),
    ("kit", "resistor"), ("kit", "capacitor"), ("kit", "nfet"), ("kit", "pfet"),
])
def test_missing_key_is_named(section, key):
    data = default_data()
    del data[section][key]
    with pytest.raises(spec.SpecError, match=f"'{section}.{key}'"):
        spec.parse(data)


def test_missing_table_is_named():
    data = default_data()
    del data["kit"]
    with pytest.raises(spec.SpecError, match="'kit'"):
        spec.parse(data)


def test_reversed_temperature_range():
    data = default_data()
    data["sensor"]["temp_min_c"], data["sensor"]["temp_max_c"] = 125.0, -40.0
    with pytest.raises(spec.SpecError, match="'sensor.temp_min_c'"):
        spec.parse(data)


def test_equal_temperature_ends_are_refused():
    data = default_data()
    data["sensor"]["temp_min_c"] = data["sensor"]["temp_max_c"] = 25.0
    with pytest.raises(spec.SpecError, match="temp_min_c"):
        spec.parse(data)


def test_unknown_device():
    data = default_data()
    data["kit"]["resistor"] = "res_nokit_po"
    with pytest.raises(spec.SpecError, match="'kit.resistor'.*res_nokit_po"):
        spec.parse(data)


def test_kit_not_on_this_machine():
    data = default_data()
    data["kit"]["name"] = "nokit"
    with pytest.raises(spec.SpecError, match="'kit.name'.*nokit"):
        spec.parse(data)


def test_text_in_place_of_a_number():
    data = default_data()
    data["sensor"]["vdd"] = "3.3 V"
    with pytest.raises(spec.SpecError, match="'sensor.vdd'"):
        spec.parse(data)


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[sensor\ntemp_min_c = -40\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "absent.toml")


def test_trim_point_outside_range():
    data = default_data()
    data["sensor"]["trim_c"] = 130.0
    with pytest.raises(spec.SpecError, match="'sensor.trim_c'"):
        spec.parse(data)


def test_kit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spec.SpecError, match="PDK_ROOT"):
        spec.parse(default_data())


@pytest.mark.parametrize("key, value", [
    ("supply_min_v", 3.31), ("supply_max_v", 3.29), ("node_margin_v", 1.5),
    ("node_margin_v", -0.01), ("filter_current_max_ua", 0.0), ("parasitic_ratio_max", 1.0),
])
def test_sizing_targets_just_past_their_bounds(key, value):
    data = default_data()
    data["sizing"][key] = value
    with pytest.raises(spec.SpecError, match=f"'sizing.{key}'"):
        spec.parse(data)


@pytest.mark.parametrize("key, value", [
    ("supply_min_v", 3.3), ("supply_max_v", 3.3), ("node_margin_v", 1.49), ("parasitic_ratio_max", 0.99),
])
def test_sizing_targets_at_their_bounds(key, value):
    data = default_data()
    data["sizing"][key] = value
    assert getattr(spec.parse(data), key) == value
