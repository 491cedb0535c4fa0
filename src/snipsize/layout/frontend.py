"""Top cell ppf_frontend: ppf_core, with test_mux4 over it and test_buf turned on its side over the mux."""

from dataclasses import dataclass

from .. import buffer, mux, ppf
from . import buffer as buffer_layout
from . import core
from . import mux as mux_layout
from . import session
from .canvas import Canvas
from .filter import OUT_RISER
from .mos import Wires

CELL = "ppf_frontend"

# The buffer stands turned by 90 degrees counterclockwise, so its west edge with the input
# faces down onto the mux. Magic counts its turns clockwise.
BUFFER_TURN = 270

# our own spacings (nm)
DRIVE_OVER_CORE = 600  # drive wires over the core's top edge
NODE_OVER_DRIVE = 1300  # filter node wires over the drive wires
MUX_OVER_NODE = 750
BUFFER_GAP = 1200  # the mux's top and the buffer's bottom edge to the wires between them
WIRE = 300
WIDE = 1000
# Wires up the core's sides keep 2.5 um from its edge, then 1.5 um apart. At 1.2 um the drive
# wires put 0.3 fF more on each filter node.
OUTSIDE = 2500
OUTSIDE_PITCH = 1500
EN_OUTSIDE = 800
PORT = 600


@dataclass(frozen=True)
class FrontendDrawing:
    """ppf_frontend as drawn: the wires of the top cell by net, each block's offset and turn,
    the port boxes and the box of the whole cell."""
    wires: dict
    placements: dict
    ports: dict
    bbox: tuple


def turned(box, offset):
    """box of the buffer in the top cell's coordinates."""
    x0, y0, x1, y1 = box
    return (offset[0] - y1, offset[1] + x0, offset[0] - y0, offset[1] + x1)


def shifted(box, offset):
    return (box[0] + offset[0], box[1] + offset[1], box[2] + offset[0], box[3] + offset[1])


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def long_track(shapes, layer="m3"):
    """The longest horizontal wire of a net on layer."""
    tracks = [shape[1:] for shape in shapes if shape[0] == layer and shape[3] - shape[1] > shape[4] - shape[2]]
    if not tracks:
        raise ValueError(f"no horizontal {layer} wire to connect to")
    return max(tracks, key=lambda box: box[2] - box[0])


def blocks(sizes):
    core_cell = ppf.ppf_core(sizes)
    core_canvas, filter_drawing, comparator_drawing = core.draw_parts(core_cell, sizes)
    mux_cell = mux.test_mux4()
    mux_canvas = Canvas()
    mux_drawing = mux_layout.draw_mux(mux_canvas, mux_cell)
    buffer_cell = buffer.test_buf()
    buffer_canvas = Canvas()
    buffer_drawing = buffer_layout.draw_buffer(buffer_canvas, buffer_cell)
    return {
        core.CELL: (core_canvas, core_cell.ports, (filter_drawing, comparator_drawing)),
        mux_layout.CELL: (mux_canvas, mux_cell.ports, mux_drawing),
        buffer_layout.CELL: (buffer_canvas, buffer_cell.ports, buffer_drawing),
    }


def draw_frontend(canvas, parts, ports=mux.FRONTEND_PORTS):
    core_canvas, _, (filter_drawing, comparator_drawing) = parts[core.CELL]
    _, _, mux_drawing = parts[mux_layout.CELL]
    _, _, buffer_drawing = parts[buffer_layout.CELL]
    core_box = core_canvas.bbox()
    core_ports = {net: box for net, _, box in core_canvas.ports}
    wires = Wires(canvas, CELL)

    # heights of the wires over the core, and the mux placed with its two filter inputs
    # equally far from the core's centre line
    drive_y = core_box[3] + DRIVE_OVER_CORE
    node_y = drive_y + NODE_OVER_DRIVE
    lanes = mux_drawing.lanes
    outer = (lanes[ppf.HALVES["p"]["out"]].x + lanes[ppf.HALVES["n"]["out"]].x) // 2
    mux_at = (-outer // 10 * 10, (node_y + WIRE // 2 + MUX_OVER_NODE - mux_drawing.bbox[1]) // 10 * 10)
    mux_box = shifted(mux_drawing.bbox, mux_at)

    def lane_x(net):
        return lanes[net].x + mux_at[0]

    def mux_track(channel, net):
        return mux_drawing.tracks[channel, net] + mux_at[1]

    # the buffer's input right over mux_out's lane
    between_y = mux_box[3] + BUFFER_GAP + WIDE // 2
    buffer_bottom = between_y + WIDE // 2 + BUFFER_GAP
    input_box = buffer_drawing.ports["in"]
    buffer_at = (lane_x("mux_out") + (input_box[1] + input_box[3]) // 2, buffer_bottom - buffer_drawing.bbox[0])
    buffer_ports = {net: turned(box, buffer_at) for net, box in buffer_drawing.ports.items()}
    buffer_box = turned(buffer_drawing.bbox, buffer_at)

    # filter nodes: each riser straight up past the comparator, then in over the core to its gate
    for net in (ppf.HALVES["p"]["out"], ppf.HALVES["n"]["out"]):
        riser = filter_drawing.risers[net]
        wires.vline(net, "m4", riser.x, riser.top - OUT_RISER // 2, node_y + WIRE // 2, OUT_RISER)
        wires.hline(net, "m4", riser.x, lane_x(net), node_y, WIRE)
        top = mux_track(mux_layout.MIDDLE, net)
        wires.vline(net, "m4", lane_x(net), node_y - WIRE // 2, top, WIRE)
        wires.via3(net, lane_x(net), top)

    # drives: out of the drive risers, up the core's sides, in under the node wires
    for net, side in (("drv_p", -1), ("drv_n", 1)):
        x, y = centre(core_ports[net])
        out = core_box[2] + OUTSIDE if side > 0 else core_box[0] - OUTSIDE
        wires.hline(net, "m3", x, out, y, WIRE)
        wires.via3(net, out, y)
        wires.vline(net, "m4", out, y, drive_y, WIRE)
        wires.via3(net, out, drive_y)
        wires.hline(net, "m3", out, lane_x(net), drive_y, WIRE)
        wires.via3(net, lane_x(net), drive_y)
        top = mux_track(mux_layout.MIDDLE, net)
        wires.vline(net, "m4", lane_x(net), drive_y, top, WIRE)
        wires.via3(net, lane_x(net), top)

    # supplies from the comparator's tracks under its nfets: vss to the mux on the west side,
    # vdd to the mux and vss to the buffer on the east side
    base = comparator_drawing.base
    tracks = {}
    for net in ("vss", "vdd"):
        x0, y0, x1, y1 = long_track(comparator_drawing.wires[net])
        tracks[net] = (x0, x1, (y0 + y1) // 2 + base)
    west = core_box[0] - OUTSIDE - OUTSIDE_PITCH
    east = [core_box[2] + OUTSIDE + OUTSIDE_PITCH * step for step in (1, 2)]

    x0, _, y = tracks["vss"]
    wires.hline("vss", "m3", x0, west, y, WIRE)
    wires.via3("vss", west, y)
    top = mux_track(mux_layout.BELOW, "vss")
    wires.vline("vss", "m4", west, y, top, WIRE)
    wires.via3("vss", west, top)

    _, x1, y = tracks["vdd"]
    wires.hline("vdd", "m3", x1, east[0], y, WIRE)
    wires.via3("vdd", east[0], y)
    top = mux_track(mux_layout.ABOVE, "vdd")
    wires.vline("vdd", "m4", east[0], y, top, WIRE)
    wires.via3("vdd", east[0], top)
    wires.hline("vdd", "m3", east[0], mux_box[2] - PORT, top, mux_layout.TRACK)
    vdd_label = (east[0], (y + top) // 2)

    # The buffer's widest vss track runs along its edge next to the mux; it is taken out across
    # that edge to the wire between the two blocks.
    _, x1, y = tracks["vss"]
    wires.hline("vss", "m3", x1, east[1], y, WIRE)
    wires.via3("vss", east[1], y)
    wires.vline("vss", "m4", east[1], y, between_y, WIRE)
    wires.via3("vss", east[1], between_y)
    track = min((shape[1:] for shape in buffer_drawing.wires["vss"] if shape[0] == "m3" and shape[4] - shape[2] == WIDE
                 and shape[3] - shape[1] > WIDE), key=lambda box: box[1])
    edge = turned(track, buffer_at)
    vss_x = (edge[0] + edge[2]) // 2
    wires.hline("vss", "m3", vss_x - WIDE // 2, east[1], between_y, WIDE)
    wires.vline("vss", "m3", vss_x, between_y - WIDE // 2, edge[1] + WIDE, WIDE)

    # en: from the mux's port out past its west edge and up to the buffer's en
    mux_en = shifted(mux_drawing.ports["en"], mux_at)
    en_x = mux_box[0] - EN_OUTSIDE
    en_y = (mux_en[1] + mux_en[3]) // 2
    wires.hline("en", "m3", en_x, mux_en[2], en_y, mux_layout.TRACK)
    wires.via3("en", en_x, en_y)
    wires.vline("en", "m4", en_x, en_y, between_y, WIRE)
    wires.via3("en", en_x, between_y)
    buffer_en = buffer_ports["en"]
    en_to = (buffer_en[0] + buffer_en[2]) // 2
    wires.hline("en", "m3", en_x, en_to + WIRE // 2, between_y, WIRE)
    wires.vline("en", "m3", en_to, between_y, buffer_en[1] + PORT // 2, WIRE)

    # mux_out straight up its lane to the buffer's input
    bottom = mux_track(mux_layout.MIDDLE, "mux_out")
    top = buffer_ports["in"][1] + PORT // 2
    wires.via3("mux_out", lane_x("mux_out"), bottom)
    wires.vline("mux_out", "m4", lane_x("mux_out"), bottom, top, WIRE)
    wires.via3("mux_out", lane_x("mux_out"), top)

    # ports, each labelled over a block's own port or on a wire of ours
    boxes = {
        "vss": buffer_ports["vss"], "vdd_test": buffer_ports["vdd_test"], "amux": buffer_ports["out"],
        "clk_drive": core_ports["clk_drive"], "clk_cmp": core_ports["clk_cmp"],
        "cmp_outp": core_ports["cmp_outp"], "cmp_outn": core_ports["cmp_outn"],
        "vdd": (vdd_label[0] - WIRE // 2, vdd_label[1] - PORT // 2, vdd_label[0] + WIRE // 2, vdd_label[1] + PORT // 2),
    }
    for net in (*mux.SELECT, "en"):
        boxes[net] = shifted(mux_drawing.ports[net], mux_at)
    layers = {net: layer for net, layer, _ in core_canvas.ports}
    layers.update({"vdd": "m4", "vss": "m3", "vdd_test": "m3", "amux": "m3", "en": "m3", "sel[1]": "m3",
                   "sel[0]": "m3"})
    if set(boxes) != set(ports):
        raise ValueError(f"ppf_frontend ports drawn {sorted(boxes)} are not {sorted(ports)}")
    for net in ports:
        x0, y0, x1, y1 = boxes[net]
        canvas.rect(layers[net], x0, y0, x1, y1)
        canvas.port(net, layers[net], (x0 + x1) // 2, (y0 + y1) // 2, x1 - x0, y1 - y0)

    wires.check()
    placements = {core.CELL: ((0, 0), 0), mux_layout.CELL: (mux_at, 0), buffer_layout.CELL: (buffer_at, BUFFER_TURN)}
    boxes_all = [core_box, mux_box, buffer_box, canvas.bbox()]
    bbox = (min(box[0] for box in boxes_all), min(box[1] for box in boxes_all),
            max(box[2] for box in boxes_all), max(box[3] for box in boxes_all))
    return FrontendDrawing(wires.by_net, placements, boxes, bbox)


INSTANCES = {core.CELL: "core", mux_layout.CELL: "mux", buffer_layout.CELL: "buf"}


def script(sizes, gds_path):
    parts = blocks(sizes)
    canvas = Canvas()
    drawing = draw_frontend(canvas, parts)
    cells = {name: (part[0], part[1]) for name, part in parts.items()}
    placements = [(INSTANCES[name], name, x, y, turn) for name, ((x, y), turn) in drawing.placements.items()]
    return session.hierarchy_script(cells, CELL, canvas, mux.FRONTEND_PORTS, placements, gds_path)


def build(sizes, out_dir, rcfile=None, timeout=600):
    """Draw ppf_frontend with its blocks, run its Magic script, and return the script and GDS paths."""
    return session.run_magic(CELL, lambda gds_path: script(sizes, gds_path), out_dir, rcfile, timeout)
