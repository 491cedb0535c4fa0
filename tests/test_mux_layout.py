import re
import shutil
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from snipsize import mux, sizes
from snipsize.circuit import Cell
from snipsize.layout import MagicError, frontend
from snipsize.layout import mux as layout
from snipsize.layout.canvas import Canvas

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return mux.test_mux4()


@pytest.fixture(scope="module")
def text(cell):
    return layout.script(cell, Path("test_mux4.gds"))


@pytest.fixture(scope="module")
def drawing(cell):
    return layout.draw_mux(Canvas(), cell)


@pytest.fixture(scope="module")
def top():
    parts = frontend.blocks(sizes.load(ROOT / "design" / "sizes.toml"))
    return parts, frontend.draw_frontend(Canvas(), parts)


def labels(text):
    return [(port.strip("{}"), index) for port, index in
            re.findall(r"^label (\S+) c \S+\nport make (\d+)$", text, re.MULTILINE)]


def length(shape):
    return max(shape[3] - shape[1], shape[4] - shape[2])


def quartered(cell, channel):
    """cell with the gate of one channel cut to a quarter of its width."""
    names = {f"mgate{channel}_n", f"mgate{channel}_p"}
    devices = tuple(replace(device, params={**device.params, "w": device.params["w"] / 4})
                    if device.name in names else device for device in cell.devices)
    return Cell(cell.name, cell.ports, devices)


def test_script_draws_every_device_once(cell, text):
    drawn = Counter(re.findall(r"^magic::gencell sky130::(\S+) (\S+) ", text, re.MULTILINE))
    assert drawn == Counter((device.model, device.name) for device in cell.devices)


def test_script_labels_ports_in_order(cell, text):
    assert labels(text) == [(port, str(index + 1)) for index, port in enumerate(cell.ports)]
    assert re.search(r"^label \{sel\[1\]\} c m3$", text, re.MULTILINE)
    assert re.search(r"^gds write \S*test_mux4\.gds$", text, re.MULTILINE)


# At 4/8 um the four gates and the shunt stand in 11.5 um. A gate outside that cluster would
# stretch mux_out's track past 12 um, and every micron of it loads the selected filter node.
def test_mux_out_stays_inside_the_gate_cluster(drawing):
    gates = [drawing.placed[name][0] for name in drawing.placed if name.startswith("mgate")]
    track = max((shape for shape in drawing.wires["mux_out"] if shape[0] == "m3"), key=length)
    assert length(track) <= 12000
    assert all(min(gates) - 2000 <= shape[1] and shape[3] <= max(gates) + 2000 for shape in drawing.wires["mux_out"])
    assert not [shape for shape in drawing.wires["mux_out"] if shape[0] == "m4"]


def test_channel_inputs_are_local_to_their_gates(drawing):
    for index, net in enumerate(mux.CHANNELS):
        x = drawing.placed[f"mgate{index}_n"][0]
        assert all(abs(shape[1] - x) < 2000 and abs(shape[3] - x) < 2000 for shape in drawing.wires[net]), net
        assert drawing.ports[net][0] < drawing.lanes[net].x < drawing.ports[net][2]


@pytest.mark.parametrize("channel", range(4))
def test_quarter_width_channel_still_draws(cell, channel):
    small = quartered(cell, channel)
    text = layout.script(small, Path("test_mux4.gds"))
    nfet, pfet = (f"mgate{channel}_n", f"mgate{channel}_p")
    widths = {device.name: device.params["w"] for device in small.devices}
    assert re.search(rf"^magic::gencell \S+ {nfet} w {widths[nfet]:g} l 0\.5 nf 1 ", text, re.MULTILINE)
    assert re.search(rf"^magic::gencell \S+ {pfet} w {widths[pfet]:g} l 0\.5 nf 1 ", text, re.MULTILINE)
    drawn = Counter(re.findall(r"^magic::gencell sky130::\S+ (\S+) ", text, re.MULTILINE))
    assert drawn == Counter(device.name for device in small.devices)


@pytest.mark.parametrize("n_width, p_width, fingers", [(3.0, 6.0, 2), (4.0, 8.0, 2), (6.0, 12.0, 3), (1.0, 2.0, 1)])
def test_gate_widths_only_move_the_drawing(n_width, p_width, fingers):
    cell = mux.test_mux4(replace(mux.SIZES, gate_n_w=n_width, gate_p_w=p_width))
    text = layout.script(cell, Path("test_mux4.gds"))
    for channel in range(4):
        for name, width in ((f"mgate{channel}_n", n_width), (f"mgate{channel}_p", p_width)):
            assert re.search(rf"^magic::gencell \S+ {name} w {width / fingers:g} l 0\.5 nf {fingers} ", text,
                             re.MULTILINE), name


def test_strips_of_each_gate_line_up(cell):
    columns, first = layout.plan_columns(cell)
    for column in columns[first:]:
        if len(column) == 2:
            nfet, pfet = column
            nfet.x = pfet.x = 0
            assert nfet.strips() == pfet.strips()


def test_devices_must_match_the_plan(cell):
    short = Cell(cell.name, cell.ports, tuple(d for d in cell.devices if d.name != "mdec2_p1"))
    with pytest.raises(ValueError, match="lacks: mdec2_p1"):
        layout.draw_mux(Canvas(), short)
    extra = replace(cell.devices[0], name="mspare")
    with pytest.raises(ValueError, match="no place in the layout: \\['mspare'\\]"):
        layout.draw_mux(Canvas(), Cell(cell.name, cell.ports, cell.devices + (extra,)))


def test_garbled_gates_are_refused(cell):
    def changed(name, **params):
        return tuple(replace(d, params={**d.params, **params}) if d.name == name else d for d in cell.devices)

    with pytest.raises(ValueError, match="differ in length"):
        layout.draw_mux(Canvas(), Cell(cell.name, cell.ports, changed("mgate1_p", l=1.0)))
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        layout.draw_mux(Canvas(), Cell(cell.name, cell.ports, changed("mgate3_n", w=4.005)))
    swapped = tuple(replace(d, nodes=(d.nodes[2], d.nodes[1], d.nodes[0], d.nodes[3])) if d.name == "mgate0_p" else d
                    for d in cell.devices)
    with pytest.raises(ValueError, match="do not share drain and source"):
        layout.draw_mux(Canvas(), Cell(cell.name, cell.ports, swapped))


@pytest.mark.parametrize("width, fails", [(0.84, False), (0.83, True)])
def test_narrow_gate_split_past_the_least_finger(width, fails):
    device = mux.test_mux4().devices[0]
    device = replace(device, params={**device.params, "w": width})
    if fails:
        with pytest.raises(ValueError, match="does not split"):
            layout.fingers_at_least(device, 2)
    else:
        assert layout.fingers_at_least(device, 2) == 2


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gap, fails", [(390, True), (400, False)])
def test_stubs_from_both_rows_keep_apart(order, gap, fails):
    pins = [layout.Pin("a", 0, 0, layout.MIDDLE, True), layout.Pin("b", order * gap, 0, layout.MIDDLE, False)]
    slots = {"a": 1, "b": 0}
    if fails:
        with pytest.raises(ValueError, match="stubs of a and b meet"):
            layout.check_stubs(pins, slots)
    else:
        layout.check_stubs(pins, slots)
    layout.check_stubs(pins, {"a": 0, "b": 1})


def test_build_raises_when_magic_fails(tmp_path):
    assert shutil.which("magic"), "Magic is not on PATH"
    with pytest.raises(MagicError, match="magic failed"):
        layout.build(tmp_path, rcfile=tmp_path / "missing.magicrc", timeout=60)
    assert not (tmp_path / "gds" / "test_mux4.gds").exists()


def test_frontend_places_the_mux_over_the_core_and_the_buffer_over_the_mux(top):
    parts, drawing = top
    core_box = parts["ppf_core"][0].bbox()
    (mux_x, mux_y), _ = drawing.placements["test_mux4"]
    mux_box = frontend.shifted(parts["test_mux4"][2].bbox, (mux_x, mux_y))
    buffer_at, turn = drawing.placements["test_buf"]
    buffer_box = frontend.turned(parts["test_buf"][2].bbox, buffer_at)
    assert turn == frontend.BUFFER_TURN
    assert core_box[3] + 1500 <= mux_box[1] and mux_box[3] + 1500 <= buffer_box[1]


# mux_out rises through the mux's pfet row and upper channel and the gap to the buffer, 18.4 um
# at these sizes. A route round the mux to the buffer's input would be 40 um or more.
def test_frontend_mux_out_route_is_short(top):
    _, drawing = top
    assert sum(length(shape) for shape in drawing.wires["mux_out"] if shape[0] in ("m3", "m4")) <= 20000


def test_frontend_filter_nodes_take_routes_of_one_length(top):
    _, drawing = top
    routes = [sum(length(shape) for shape in drawing.wires[net] if shape[0] == "m4" and length(shape) > 500)
              for net in ("ppf_outp", "ppf_outn")]
    assert abs(routes[0] - routes[1]) <= 1000 and max(routes) <= 60000


def test_frontend_script_labels_ports_in_order(top):
    text = frontend.script(sizes.load(ROOT / "design" / "sizes.toml"), Path("ppf_frontend.gds"))
    tail = text[text.index("load ppf_frontend -silent"):]
    assert labels(tail) == [(port, str(index + 1)) for index, port in enumerate(mux.FRONTEND_PORTS)]
    for cell, instance, turn in (("ppf_core", "core", 0), ("test_mux4", "mux", 0), ("test_buf", "buf", 270)):
        assert re.search(rf"^getcell {cell} {turn} child 0 0 parent \S+ \S+\nidentify {instance}$", tail, re.MULTILINE)


def test_frontend_refuses_a_missing_port(top):
    parts, _ = top
    with pytest.raises(ValueError, match="ports drawn"):
        frontend.draw_frontend(Canvas(), parts, ports=(*mux.FRONTEND_PORTS, "spare"))


def on_edge(box, bbox):
    """box lies inside bbox and touches at least one of its sides."""
    inside = bbox[0] <= box[0] and bbox[1] <= box[1] and box[2] <= bbox[2] and box[3] <= bbox[3]
    return inside and (box[0] == bbox[0] or box[1] == bbox[1] or box[2] == bbox[2] or box[3] == bbox[3])


@pytest.mark.xfail(strict=True, reason="listed miss snipsize:miss:frontend_ports_inside")
def test_frontend_ports_sit_on_the_cell_sides(top):
    _, drawing = top
    assert set(drawing.ports) == set(mux.FRONTEND_PORTS)
    for net, box in drawing.ports.items():
        assert on_edge(box, drawing.bbox), net


@pytest.mark.parametrize("box, touches", [((0, 10, 600, 310), True), ((5, 10, 605, 310), False),
                                          ((-5, 10, 595, 310), False), ((400, 10, 1000, 1000), True)])
def test_port_on_edge_just_inside_or_outside(box, touches):
    assert on_edge(box, (0, 0, 1000, 1000)) is touches
