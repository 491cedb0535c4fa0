import re
import shutil
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from snipsize import comparator, layout, ppf, sizes
from snipsize.layout.canvas import PAD_SPACE, Canvas, pack_tracks
from snipsize.layout.comparator import MIDDLE, Pin, draw_comparator, find_roles, lowest, shield_outputs, shield_tie
from snipsize.layout.filter import OUT_RISER, draw_filter
from snipsize.layout.mos import Wires, finger_count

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


# comparator

def comparator_cell(cell, **sizes):
    """ppf_core with the comparator rebuilt at other sizes."""
    devices = [device for device in cell.devices if not device.group.startswith("cmp_")]
    devices += comparator.devices(comparator.ComparatorSizes(**sizes))
    return ppf.Cell(cell.name, cell.ports, tuple(devices))


def draw_core(cell, values):
    canvas = Canvas()
    drawing = draw_filter(canvas, cell, values)
    return canvas, drawing, draw_comparator(canvas, cell, drawing)


def mirrored(shapes):
    return sorted((layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in shapes)


def metal_length(shapes):
    lengths = Counter()
    for layer, x0, y0, x1, y1 in shapes:
        if layer.startswith("m"):
            lengths[layer] += max(x1 - x0, y1 - y0)
    return lengths


def supply_lands_on_its_track(block, net):
    """The top of the supply's metal2 riser lies on a metal3 track of the same net."""
    riser = max((shape for shape in block.wires[net] if shape[0] == "m2"), key=lambda shape: shape[4] - shape[2])
    x, y = (riser[1] + riser[3]) // 2, riser[4]
    return any(layer == "m3" and x0 <= x <= x1 and y0 <= y <= y1 and x1 - x0 > 1000
               for layer, x0, y0, x1, y1 in block.wires[net])


@pytest.fixture(scope="module")
def core(design):
    values, cell = design
    return draw_core(cell, values)


def test_comparator_sits_above_the_filter_inside_the_cell(design, core):
    _, cell = design
    canvas, drawing, block = core
    x0, y0, x1, y1 = canvas.bbox()
    assert (x0, x1) == (drawing.bbox[0], drawing.bbox[2])
    assert block.base > drawing.bbox[3] and block.bbox[1] > 0
    assert x0 <= block.bbox[0] and block.bbox[2] <= x1 and block.base + block.bbox[3] == y1
    names = {device.name for device in cell.devices if device.group.startswith("cmp_")}
    placed = {device.name: y for device, _, y, _ in canvas.instances if device.name in names}
    assert placed.keys() == names
    assert min(placed.values()) > drawing.bbox[3]


def test_every_comparator_device_is_placed_exactly_once(design, core):
    _, cell = design
    canvas, _, block = core
    comparator_devices = [device for device in cell.devices if device.group.startswith("cmp_")]
    counts = Counter(device.name for device, *_ in canvas.instances)
    assert all(counts[device.name] == 1 for device in comparator_devices)
    assert block.placed.keys() == {device.name for device in comparator_devices}


def test_input_wiring_and_both_halves_are_mirror_images(core):
    _, _, block = core
    for left, right in (("ppf_outp", "ppf_outn"), ("cmp_dp", "cmp_dn"), ("cmp_sp", "cmp_sn")):
        assert mirrored(block.wires[left]) == sorted(block.wires[right]), left
    # the latch outputs cross over, so only their lengths can match
    assert metal_length(block.wires["cmp_outp"]) == metal_length(block.wires["cmp_outn"])
    assert metal_length(block.wires["ppf_outp"]) == metal_length(block.wires["ppf_outn"])


def long_tracks(block, net, least=1000):
    return sorted((y0, x0, x1) for layer, x0, y0, x1, _ in block.wires[net] if layer == "m3" and x1 - x0 > least)


def test_latch_outputs_run_between_two_vss_shields(core):
    _, _, block = core
    (low, *_), (high, *_) = sorted(long_tracks(block, net, 10000)[0] for net in ("cmp_outn", "cmp_outp"))
    assert high - low == 700
    shields = {y: (x0, x1) for y, x0, x1 in long_tracks(block, "vss")}
    for y in (low - 700, high + 700):
        x0, x1 = shields[y]
        assert x0 == -x1
        assert all(x0 < xa and xb < x1 for net in ("cmp_outn", "cmp_outp") for _, xa, xb in long_tracks(block, net, 10000))
    tail = long_tracks(block, "cmp_tail", 10000)
    assert all(abs(y - high) > 700 and abs(y - low) > 700 for y, *_ in tail)


def test_vss_runs_lowest_next_to_the_filter(core):
    _, _, block = core
    tracks = sorted((y, net) for net in block.wires for y, *_ in long_tracks(block, net))
    assert tracks[0][1] == "vss"


def test_output_shields_need_tracks_and_room():
    packed = ({"cmp_outn": 0, "cmp_outp": 1, "cmp_tail": 2, "cmp_dp": 3, "cmp_dn": 3}, 4)
    tracks, shields = shield_outputs(packed, ("cmp_outn", "cmp_outp"))
    assert tracks == ({"cmp_outn": 1, "cmp_outp": 2, "cmp_tail": 4, "cmp_dp": 5, "cmp_dn": 5}, 6)
    assert shields == (0, 3)
    with pytest.raises(ValueError, match="a middle track each"):
        shield_outputs(({"cmp_outn": 0, "cmp_outp": 1, "cmp_tail": 1}, 2), ("cmp_outn", "cmp_outp"))
    with pytest.raises(ValueError, match="shares its track"):
        lowest(({"vss": 0, "cmp_clk": 0, "vdd": 1}, 2), "vss")
    assert lowest(({"vdd": 0, "vss": 1, "cmp_clk": 2}, 3), "vss") == ({"vdd": 0, "cmp_clk": 1, "vss": 2}, 3)
    stubs = [Pin("cmp_outp", 1000, MIDDLE, None, True)]
    assert shield_tie(stubs, 600, 2000) == 1450
    with pytest.raises(ValueError, match="no room"):
        shield_tie(stubs, 600, 1440)


def test_inputs_rise_straight_from_the_risers(core):
    _, drawing, block = core
    for net, riser in drawing.risers.items():
        metal4 = [shape for shape in block.wires[net] if shape[0] == "m4"]
        assert {(x0 + x1) // 2 for _, x0, _, x1, _ in metal4} == {riser.x}
        assert min(y0 for _, _, y0, _, _ in metal4) + block.base < riser.top


def test_comparator_ports_are_labelled_at_the_top_edge(design, core):
    _, cell = design
    canvas, _, block = core
    top = canvas.bbox()[3]
    labels = Counter(net for net, *_ in canvas.ports)
    assert labels == Counter(cell.ports)
    for net in ("clk_cmp", "cmp_outp", "cmp_outn"):
        (layer, box), = [(layer, box) for name, layer, box in canvas.ports if name == net]
        assert layer.startswith("m") and box[3] == top, net


@pytest.mark.parametrize("sizes", [
    {"input_w_um": 4.0, "input_l_um": 0.5},
    {"input_w_um": 12.0, "input_l_um": 2.0, "tail_l_um": 4.0},
    {"input_w_um": 10.0, "input_l_um": 1.5, "tail_l_um": 1.0},
])
def test_comparator_sizes_only_move_the_drawing(design, sizes):
    values, cell = design
    changed = comparator_cell(cell, **sizes)
    canvas, drawing, block = draw_core(changed, values)
    assert block.base > drawing.bbox[3]
    assert mirrored(block.wires["ppf_outp"]) == sorted(block.wires["ppf_outn"])
    for net in ("vss", "vdd"):
        assert supply_lands_on_its_track(block, net), net
    text = layout.session.script(canvas, "ppf_core", changed.ports, Path("ppf_core.gds"))
    drawn = Counter(re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", text, re.MULTILINE))
    assert drawn == Counter((device.model, device.name) for device in changed.devices)


@pytest.mark.parametrize("tail_l_um, fits", [(23.8, True), (23.81, False)])
def test_comparator_that_does_not_fit_is_refused(design, tail_l_um, fits):
    # 0.6 um between the middle group and each half is the least the placement accepts
    values, cell = design
    changed = comparator_cell(cell, input_w_um=12.0, input_l_um=1.0, tail_l_um=tail_l_um)
    if fits:
        draw_core(changed, values)
    else:
        with pytest.raises(ValueError, match="does not fit"):
            draw_core(changed, values)


def test_comparator_roles_must_be_complete(design):
    values, cell = design
    no_comparator = ppf.Cell(cell.name, cell.ports, tuple(d for d in cell.devices if d.group != "cmp_latch"))
    with pytest.raises(ValueError, match="no complete comparator"):
        find_roles(no_comparator)
    doubled = [replace(d, nodes=(d.nodes[0], "ppf_outp", *d.nodes[2:])) if d.name == "mcmp_inn" else d
               for d in cell.devices]
    with pytest.raises(ValueError, match="input on ppf_outp"):
        find_roles(ppf.Cell(cell.name, cell.ports, tuple(doubled)))


def test_comparator_roles_follow_the_connections(design):
    _, cell = design
    roles = find_roles(cell)
    assert roles.inputs[-1].nodes[1] == "ppf_outp" and roles.inputs[1].nodes[1] == "ppf_outn"
    assert roles.tail.nodes[0] == roles.inputs[-1].nodes[2]
    assert [pair[0].nodes[1] for pair in roles.stages][0] == "clk_cmp"
    assert roles.twins["cmp_outp"] == "cmp_outn" and roles.twins["cmp_dn"] == "cmp_dp"


@pytest.mark.parametrize("gap, fails", [(290, True), (300, False)])
def test_wire_check_refuses_metal_closer_than_its_rule(gap, fails):
    wires = Wires(Canvas())
    wires.rect("a", "m3", 0, 0, 300, 300)
    wires.rect("b", "m3", 300 + gap, 0, 600 + gap, 300)
    wires.rect("a", "m3", 0, 300 + gap, 300, 600 + gap)
    if fails:
        with pytest.raises(ValueError, match="too close"):
            wires.check()
    else:
        wires.check()


def test_finger_count_keeps_fingers_on_the_grid(design):
    _, cell = design
    device = cell.devices[0]
    widths = {4.0: 1, 4.02: 2, 8.0: 2, 10.0: 4, 12.0: 3}
    for width, count in widths.items():
        assert finger_count(replace(device, params={**device.params, "w": width})) == count, width
    with pytest.raises(ValueError, match="fingers"):
        finger_count(replace(device, params={**device.params, "w": 4.01}))


def test_generator_params_leave_the_filter_devices_alone(design):
    _, cell = design
    driver = next(device for device in cell.devices if device.group == "drv_p")
    assert layout.session.generator_params(driver) == f"w {driver.params['w']} l {driver.params['l']} nf 1 m 1 guard 0"
    split = replace(driver, params={"w": 8.0, "l": 1.0, "nf": 2, "gate": "bottom"})
    assert layout.session.generator_params(split) == "w 4 l 1 nf 2 m 1 guard 0 topc 0 botc 1"


def test_comparator_only_adds_to_the_filter_script(design, text):
    values, cell = design
    canvas = Canvas()
    draw_filter(canvas, cell, values)
    alone = layout.session.script(canvas, "ppf_core", cell.ports, Path("ppf_core.gds")).splitlines()
    lines = iter(text.splitlines())
    assert all(any(line == other for other in lines) for line in alone)


def test_phase_inverters_that_feed_the_drivers_stand_beside_them(design):
    _, cell = design
    sides = layout.filter.inverter_sides(cell)
    bottom = {tiers[0][0]: tiers[0][1] for tiers in map(layout.filter.tiers_of, sides.values())}
    assert bottom == {"drv_p": "pre_b", "drv_n": "pre_d"}
    assert "pre_m" in sides[1]
