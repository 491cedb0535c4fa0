import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from snipsize import layout, ppf, sizes

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    values = sizes.load(ROOT / "design" / "sizes.toml")
    return values, ppf.ppf_core(values)


@pytest.fixture(scope="module")
def text(design):
    values, cell = design
    return layout.script(cell, values, Path("ppf_core.gds"))


def test_script_draws_every_device_once(design, text):
    _, cell = design
    drawn = Counter(re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", text, re.MULTILINE))
    assert drawn == Counter((device.model, device.name) for device in cell.devices)


def test_script_labels_ports_in_order(design, text):
    _, cell = design
    labels = re.findall(r"^label (\S+) c \S+\nport make (\d+)$", text, re.MULTILINE)
    assert labels == [(port, str(index + 1)) for index, port in enumerate(cell.ports)]
    assert re.search(r"^gds write \S*ppf_core\.gds$", text, re.MULTILINE)


def test_driver_inputs_move_the_clock_wiring(design, text, monkeypatch):
    values, _ = design
    monkeypatch.setattr(ppf, "DRIVER_INPUTS", {"drv_p": "clk_b", "drv_n": "clk_b"})
    changed = layout.script(ppf.ppf_core(values), values, Path("ppf_core.gds"))
    assert changed != text


def test_build_raises_when_magic_fails(design, tmp_path):
    assert shutil.which("magic"), "Magic is not on PATH"
    values, _ = design
    with pytest.raises(layout.MagicError, match="magic failed"):
        layout.build(values, tmp_path, rcfile=tmp_path / "missing.magicrc", timeout=60)
    assert (tmp_path / "layout" / "ppf_core.tcl").exists()
    assert not (tmp_path / "gds" / "ppf_core.gds").exists()


def test_phase_inverters_that_feed_the_drivers_stand_beside_them(design):
    _, cell = design
    sides = layout.inverter_sides(cell)
    bottom = {tiers[0][0]: tiers[0][1] for tiers in map(layout.tiers_of, sides.values())}
    assert bottom == {"drv_p": "pre_b", "drv_n": "pre_d"}
    assert "pre_m" in sides[1]
