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
ESCAPE_OVER_CORE = 180  # lowest metal3 track over the core's top edge
PITCH = 700  # metal3 tracks over the core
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
CLOCK_CLEAR = 1500

CLOCKS = ("clk_cmp", "cmp_clk", "cmp_clk_b")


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


def on_edge(box, bbox):
    """box lies inside bbox and touches at least one of its sides."""
    inside = bbox[0] <= box[0] and bbox[1] <= box[1] and box[2] <= bbox[2] and box[3] <= bbox[3]
    return inside and (box[0] == bbox[0] or box[1] == bbox[1] or box[2] == bbox[2] or box[3] == bbox[3])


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

    # Tracks over the core, from its top edge: the comparator outputs, a vss shield, clk_cmp and
    # the drives. The shield keeps the clock off the latch outputs, which the comparator keeps
    # balanced to within 0.01 fF.
    escape_y = {net: core_box[3] + ESCAPE_OVER_CORE + step * PITCH
                for step, net in enumerate(("cmp_out", "shield", "clk_cmp"))}
    drive_y = escape_y["clk_cmp"] + PITCH

    # the mux placed with its two filter inputs equally far from the core's centre line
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
    vss_riser = core_box[0] - OUTSIDE - OUTSIDE_PITCH
    east = [core_box[2] + OUTSIDE + OUTSIDE_PITCH * step for step in (1, 2)]
    vdd_riser = east[0]

    x0, _, y = tracks["vss"]
    wires.hline("vss", "m3", x0, vss_riser, y, WIRE)
    wires.via3("vss", vss_riser, y)
    top = mux_track(mux_layout.BELOW, "vss")
    wires.vline("vss", "m4", vss_riser, y, top, WIRE)
    wires.via3("vss", vss_riser, top)

    _, x1, y = tracks["vdd"]
    wires.hline("vdd", "m3", x1, east[0], y, WIRE)
    wires.via3("vdd", east[0], y)
    top = mux_track(mux_layout.ABOVE, "vdd")
    wires.vline("vdd", "m4", east[0], y, top, WIRE)
    wires.via3("vdd", east[0], top)
    wires.hline("vdd", "m3", east[0], mux_box[2] - PORT, top, mux_layout.TRACK)
    vdd_label = (mux_box[1] + mux_box[3]) // 2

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

    # sides of the cell, from the blocks and the wires so far
    boxes_all = [core_box, mux_box, buffer_box, canvas.bbox()]
    west = min(box[0] for box in boxes_all)
    east = max(box[2] for box in boxes_all)

    # Each comparator output rises off its port to the lowest track and leaves on its own side,
    # so the two stay mirror images as far as the core's edges. The sides lie at different
    # distances, and the output with the nearer side also runs a dead-end piece of its track
    # toward the centre line, so that both carry about the same length of wire. The piece
    # stops short of the comparator's clock wires at the core's top edge, which would
    # otherwise couple to one output only.
    sides = {"cmp_outp": west, "cmp_outn": east}
    reach = {net: abs(side - centre(core_ports[net])[0]) for net, side in sides.items()}
    clocks = [shape for net in CLOCKS for shape in comparator_drawing.wires.get(net, ())
              if shape[0] in ("m3", "m4") and shape[4] + comparator_drawing.base > core_box[3] - CLOCK_CLEAR]
    for net, side in sides.items():
        x, _ = centre(core_ports[net])
        y = escape_y["cmp_out"]
        inward = max(reach.values()) - reach[net]
        if side > x:
            end = max([x - inward] + [shape[3] + CLOCK_CLEAR for shape in clocks if shape[3] < x])
        else:
            end = min([x + inward] + [shape[1] - CLOCK_CLEAR for shape in clocks if shape[1] > x])
        wires.vline(net, "m4", x, core_ports[net][1], y, WIRE)
        wires.via3(net, x, y)
        wires.hline(net, "m3", end, side, y, WIRE)
    wires.hline("vss", "m3", west, east, escape_y["shield"], WIRE)
    wires.via3("vss", vss_riser, escape_y["shield"])
    x, _ = centre(core_ports["clk_cmp"])
    wires.vline("clk_cmp", "m4", x, core_ports["clk_cmp"][1], escape_y["clk_cmp"], WIRE)
    wires.via3("clk_cmp", x, escape_y["clk_cmp"])
    wires.hline("clk_cmp", "m3", x, west, escape_y["clk_cmp"], WIRE)

    # clk_drive out of the core's lower west corner, the mux's control inputs out of its west edge
    clock = core_ports["clk_drive"]
    wires.hline("clk_drive", "m2", west, clock[2], (clock[1] + clock[3]) // 2, clock[3] - clock[1])
    for net in (*mux.SELECT, "en"):
        box = shifted(mux_drawing.ports[net], mux_at)
        wires.hline(net, "m3", west, box[2], (box[1] + box[3]) // 2, mux_layout.TRACK)

    # vdd across the vss riser to the east side
    wires.via3("vdd", vdd_riser, vdd_label)
    wires.hline("vdd", "m3", vdd_riser, east, vdd_label, WIDE)

    # ports at the cell's sides: the buffer's own at the top, a stub end of ours elsewhere
    def stub(net, side, layer):
        shape = max((shape for shape in wires.by_net[net] if shape[0] == layer
                     and shape[1 if side == west else 3] == side), key=lambda shape: shape[4] - shape[2])
        _, x0, y0, x1, y1 = shape
        return (x0, y0, x0 + PORT, y1) if side == west else (x1 - PORT, y0, x1, y1)

    boxes = {"vss": buffer_ports["vss"], "vdd_test": buffer_ports["vdd_test"], "amux": buffer_ports["out"],
             "vdd": stub("vdd", east, "m3"), "clk_drive": stub("clk_drive", west, "m2"),
             "cmp_outn": stub("cmp_outn", east, "m3")}
    for net in ("clk_cmp", "cmp_outp", *mux.SELECT, "en"):
        boxes[net] = stub(net, west, "m3")
    layers = {net: "m3" for net in boxes}
    layers["clk_drive"] = "m2"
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
    inside = sorted(net for net, box in boxes.items() if not on_edge(box, bbox))
    if inside:
        raise ValueError(f"ppf_frontend ports off the cell's sides: {inside}")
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
