import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from snipsize import layout, ppf, sizes
from snipsize.layout.canvas import PAD_SPACE, Canvas, pack_tracks
from snipsize.layout.filter import OUT_RISER, draw_filter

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


def test_filter_reports_its_box_and_output_risers(design):
    values, cell = design
    canvas = Canvas()
    drawing = draw_filter(canvas, cell, values)
    assert drawing.bbox == canvas.bbox()
    x0, _, x1, y1 = drawing.bbox
    assert drawing.risers["ppf_outp"].x < 0 < drawing.risers["ppf_outn"].x
    for net, riser in drawing.risers.items():
        tops = [shape[4] for shape in canvas.shapes
                if shape[0] == "m4" and shape[1] == riser.x - OUT_RISER // 2 and shape[3] == riser.x + OUT_RISER // 2]
        assert max(tops) == riser.top, net
        assert x0 < riser.x < x1 and riser.top < y1


def test_shifted_canvas_draws_on_the_same_lists(design):
    _, cell = design
    canvas = Canvas()
    block = canvas.shifted(1000, -2000).shifted(10, 20)
    block.rect("m1", 0, 0, 100, 50)
    block.device(cell.devices[0], 5, 5, 180)
    block.port("vdd", "m1", 50, 25, 100, 50)
    assert canvas.shapes == [("m1", 1010, -1980, 1110, -1930)]
    assert canvas.instances == [(cell.devices[0], 1015, -1975, 180)]
    assert canvas.ports == [("vdd", "m1", (1010, -1980, 1110, -1930))]
    assert block.bbox() == (0, 0, 100, 50)
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        canvas.shifted(3, 0).rect("m1", 0, 0, 100, 50)
    with pytest.raises(ValueError, match="nothing is painted"):
        canvas.bbox(first=1)


def test_twins_share_a_track_only_with_room_between():
    spans = {"a": (0, 1000), "b": (1000 + 2 * PAD_SPACE, 3000), "x": (1000 + PAD_SPACE, 1200 + PAD_SPACE)}
    twin = {"a": "b", "b": "a"}.get
    assert pack_tracks(spans) == ({"a": 0, "x": 0, "b": 1}, 2)
    assert pack_tracks(spans, twin) == ({"a": 0, "b": 0, "x": 1}, 2)
    spans["b"] = (1000 + PAD_SPACE - 10, 3000)
    assert pack_tracks(spans, twin) == ({"a": 0, "b": 1, "x": 0}, 2)
