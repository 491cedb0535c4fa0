import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from snipsize import buffer
from snipsize.circuit import Cell
from snipsize.layout import MagicError
from snipsize.layout import buffer as layout
from snipsize.layout.canvas import Canvas
from snipsize.layout.mos import Wires


@pytest.fixture(scope="module")
def cell():
    return buffer.test_buf()


@pytest.fixture(scope="module")
def text(cell):
    return layout.script(cell, Path("test_buf.gds"))


@pytest.fixture(scope="module")
def drawing(cell):
    return layout.draw_buffer(Canvas(), cell)


def test_script_draws_every_device_once(cell, text):
    drawn = Counter(re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", text, re.MULTILINE))
    assert drawn == Counter((device.model, device.name) for device in cell.devices)


def test_script_labels_ports_in_order(cell, text):
    labels = re.findall(r"^label (\S+) c \S+\nport make (\d+)$", text, re.MULTILINE)
    assert labels == [(port, str(index + 1)) for index, port in enumerate(cell.ports)]
    assert re.search(r"^gds write \S*test_buf\.gds$", text, re.MULTILINE)


def test_input_sits_on_the_west_edge_away_from_the_output(drawing):
    x0, _, x1, _ = drawing.bbox
    assert drawing.ports["in"][0] == x0
    assert drawing.ports["out"][2] == x1
    assert max(shape[3] for shape in drawing.wires["in"]) - x0 < 5000

    def apart(a, b):
        dx = max(a[1] - b[3], b[1] - a[3], 0)
        dy = max(a[2] - b[4], b[2] - a[4], 0)
        return (dx * dx + dy * dy) ** 0.5

    for net, least in (("out", 1000), ("gp", 20000), ("gn", 20000)):
        assert min(apart(a, b) for a in drawing.wires["in"] for b in drawing.wires[net] if a[0] == b[0]) >= least


def test_output_and_supply_wires_are_one_micron_wide(drawing):
    for net in ("out", "vss", "vdd_test"):
        port = drawing.ports[net]
        assert port[3] - port[1] >= 1000, net
        long_wires = [shape for shape in drawing.wires[net] if shape[0] in ("m3", "m4")
                      and max(shape[3] - shape[1], shape[4] - shape[2]) > 2000
                      and not any(inside(shape, plate) for plate in drawing.plates.values())]
        assert long_wires and all(min(s[3] - s[1], s[4] - s[2]) >= 1000 for s in long_wires), net


def inside(shape, plate, margin=2000):
    return plate[0] - margin <= shape[1] and shape[3] <= plate[2] + margin and \
        plate[1] - margin <= shape[2] and shape[4] <= plate[3] + margin


def test_pairs_stand_side_by_side(drawing):
    placed = drawing.placed
    pairs = [("min_n1", "min_n2"), ("min_p1", "min_p2"), ("mtop1", "mtop2"), ("mcasp1", "mcasp2"),
             ("mcasn1", "mcasn2"), ("mbot1", "mbot2"), ("mfn1", "mfn2"), ("mfp1", "mfp2")]
    for left, right in pairs:
        (xa, ya), (xb, yb) = placed[left], placed[right]
        assert ya == yb, left
        between = [name for name, (x, y) in placed.items() if y == ya and min(xa, xb) < x < max(xa, xb)]
        assert not between, (left, right, between)


# Listed miss: the capacitors now stand over the output devices, east of the bias rows.
@pytest.mark.xfail(strict=True, reason="listed miss snipsize:miss:buffer_capacitors_between")
def test_capacitors_stand_between_the_summing_stage_and_the_output(drawing):
    placed = drawing.placed
    summing = max(placed[name][0] for name in ("mtop2", "mbot2", "mfp2", "mfn2"))
    output = min(placed[name][0] for name in ("mout_p", "mout_n"))
    assert all(summing < placed[name][0] < output for name in ("ccp", "ccn"))


def test_capacitors_stand_over_the_output_east_of_the_bias_rows(drawing):
    placed = drawing.placed
    bias = max(placed[name][0] for name in (*layout.BIAS_PFETS, *layout.BIAS_NFETS, layout.RESISTOR))
    plates = drawing.plates.values()
    for name in layout.OUTPUT:
        x, y = placed[name]
        assert min(plate[0] for plate in plates) < x < max(plate[2] for plate in plates)
        assert all(y < plate[1] for plate in plates)
    assert all(bias < plate[0] for plate in plates)


# corners of the sizes that the layout must take, and a side whose half is off the 10 nm grid
SWEEP = [(12.0, 4.0, 8.0), (12.0, 8.0, 16.0), (16.0, 4.0, 16.0), (16.0, 8.0, 8.0), (14.0, 6.0, 12.0),
         (15.01, 7.0, 14.0)]


@pytest.mark.parametrize("side, n_width, p_width", SWEEP)
def test_sizes_only_move_the_drawing(side, n_width, p_width):
    sizes = replace(buffer.SIZES, miller_side=side, input_n_w=n_width, input_p_w=p_width)
    drawing = layout.draw_buffer(Canvas(), buffer.test_buf(sizes))
    x0, y0, x1, y1 = drawing.bbox
    for name, (a0, b0, a1, b1) in drawing.plates.items():
        assert (a1 - a0, b1 - b0) == (round(side * 1000), round(side * 1000)), name
        assert x0 < a0 and a1 < x1 and y0 < b0 and b1 < y1, name
    for shape in drawing.wires["out"]:
        assert x0 <= shape[1] and shape[3] <= x1 and y0 <= shape[2] and shape[4] <= y1
    assert drawing.ports["in"][0] == x0


def test_capacitor_off_the_grid_is_refused():
    sizes = replace(buffer.SIZES, miller_side=13.335)
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        layout.draw_buffer(Canvas(), buffer.test_buf(sizes))


# 12.5 um as in the layout that passed sign-off at that size, 14 um as read back from Magic's GDS
@pytest.mark.parametrize("side, plate, top, strip", [
    (12.5, (-6980, -6250, 5520, 6250), (-6785, -6055, 5325, 6055), (6680, -6390, 7160, 6390)),
    (14.0, (-7730, -7000, 6270, 7000), (-7535, -6805, 6075, 6805), (7430, -7140, 7910, 7140))])
def test_capacitor_shapes_follow_the_generator(side, plate, top, strip):
    device, = [device for device in buffer.test_buf().devices if device.name == "ccn"]
    cap = layout.Capacitor(replace(device, params={"w": side, "l": side}))
    assert (cap.plate(), cap.top_metal(), cap.bottom_strip()) == (plate, top, strip)
    assert cap.m3() == (plate[0] - 200, plate[1] - 200, strip[2] + 20, plate[3] + 200)


@pytest.mark.parametrize("gap, fails", [(290, True), (300, False)])
def test_wire_check_refuses_a_planted_pair(drawing, gap, fails):
    wires = Wires(Canvas(), "test_buf")
    wires.by_net = {net: list(shapes) for net, shapes in drawing.wires.items()}
    x0, y0, _, y1 = drawing.ports["in"]
    wires.rect("planted", "m3", x0 - gap - 500, y0, x0 - gap, y1)
    if fails:
        with pytest.raises(ValueError, match="m3 of .* too close"):
            wires.check()
    else:
        wires.check()


@pytest.mark.parametrize("gap, fails", [(1330, True), (1340, False)])
def test_capacitor_check_keeps_capm_11(drawing, gap, fails):
    x0, y0, x1, y1 = drawing.plates["ccp"]
    by_net = {"planted": [("m3", x0 + 1000, y1 + gap, x0 + 2000, y1 + gap + 500)]}
    if fails:
        with pytest.raises(ValueError, match="too close to the plate of ccp"):
            layout.check_capacitors(by_net, drawing.plates)
    else:
        layout.check_capacitors(by_net, drawing.plates)


@pytest.mark.parametrize("order", [1, -1])
def test_spine_takes_the_nearest_free_place(order):
    taken = [(order * 1000, (0, 2), 165)]
    # 0.3 um of metal4 between the via pads, and a tie goes west
    assert layout.choose_x(order * 1000, -5000, 5000, (2, 4), 300, taken) == order * 1000 - 630
    assert layout.choose_x(order * 1000 + 10, -5000, 5000, (2, 4), 300, taken) == order * 1000 + 630
    assert layout.choose_x(order * 1000, -5000, 5000, (4, 6), 300, taken) == order * 1000
    with pytest.raises(ValueError, match="no room"):
        layout.choose_x(0, order * 1000 - 100, order * 1000 + 100, (0, 0), 300, taken)


def test_a_net_from_both_rows_takes_the_meeting_track():
    pins = [layout.Pin("in", 1000, 0, 1, True, 0), layout.Pin("in", 1400, 0, 1, False, 1),
            layout.Pin("out", 2000, 0, 1, True, 0), layout.Pin("out", 2400, 0, 1, False, 1),
            layout.Pin("pb", 3000, 0, 1, False, 1)]
    halves = layout.halves_of(pins, (10000, 20000))
    assert halves[(1, "w"), "in"] == {layout.MEETING}
    assert halves[(1, "w"), "out"] == {layout.LOWER, layout.UPPER}
    assert halves[(1, "w"), "pb"] == {layout.UPPER}


def test_devices_must_match_the_plan(cell):
    short = Cell(cell.name, cell.ports, tuple(d for d in cell.devices if d.name != "mref2"))
    with pytest.raises(ValueError, match="lacks: \\['mref2'\\]"):
        layout.draw_buffer(Canvas(), short)
    extra = replace(cell.devices[0], name="mspare")
    with pytest.raises(ValueError, match="no place in the layout: \\['mspare'\\]"):
        layout.draw_buffer(Canvas(), Cell(cell.name, cell.ports, cell.devices + (extra,)))


def test_build_raises_when_magic_fails(tmp_path):
    assert shutil.which("magic"), "Magic is not on PATH"
    with pytest.raises(MagicError, match="magic failed"):
        layout.build(tmp_path, rcfile=tmp_path / "missing.magicrc", timeout=60)
    assert not (tmp_path / "gds" / "test_buf.gds").exists()


def test_script_does_not_depend_on_the_hash_seed():
    code = "import hashlib; from pathlib import Path; from snipsize import buffer; " \
           "from snipsize.layout import buffer as b; " \
           "print(hashlib.md5(b.script(buffer.test_buf(), Path('test_buf.gds')).encode()).hexdigest())"
    digests = set()
    for seed in ("1", "2"):
        env = {**os.environ, "PYTHONHASHSEED": seed}
        run = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True, check=True)
        digests.add(run.stdout)
    assert len(digests) == 1


@pytest.mark.parametrize("gap, fails", [(-320, True), (130, True), (140, False)])
def test_capacitor_check_keeps_via3_off_the_plate(drawing, gap, fails):
    x0, y0, x1, y1 = drawing.plates["ccn"]
    by_net = {"planted": [("via3", x0 - gap - 320, y0 + 2000, x0 - gap, y0 + 2320)]}
    if fails:
        with pytest.raises(ValueError, match="via3 of planted .* too close to the plate of ccn"):
            layout.check_capacitors(by_net, drawing.plates)
    else:
        layout.check_capacitors(by_net, drawing.plates)


@pytest.mark.parametrize("clear, fails", [(-10, True), (0, False)])
def test_capacitors_must_clear_the_bias_rows(cell, monkeypatch, clear, fails):
    monkeypatch.setattr(layout, "CAP_CLEAR", clear)
    if fails:
        with pytest.raises(ValueError, match="ccn reaches into the ring"):
            layout.draw_buffer(Canvas(), cell)
    else:
        layout.draw_buffer(Canvas(), cell)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("width, gap, fails", [(3000, 390, True), (3000, 400, False), (2990, 390, False),
                                                (2990, 290, True)])
def test_wire_check_keeps_wide_metal4_apart(order, width, gap, fails):
    wires = Wires(Canvas(), "test_buf")
    shapes = [("wide", "m4", 0, 0, width, 5000), ("narrow", "m4", width + gap, 0, width + gap + 330, 330)]
    for net, layer, *box in shapes[::order]:
        wires.rect(net, layer, *box)
    if fails:
        with pytest.raises(ValueError, match="m4 of .* too close"):
            wires.check()
    else:
        wires.check()


def test_resistor_of_another_length_is_refused():
    cell = buffer.test_buf(replace(buffer.SIZES, ref_res_l=6.0))
    with pytest.raises(ValueError, match="5.0 um resistor"):
        layout.draw(cell)
