"""Double-tail comparator of ppf_core, drawn above the MIM array between the filter's output risers."""

from dataclasses import dataclass

from .. import ppf
from .canvas import HV_MARGIN, PTAP_TO_NTAP, RING_SPACE, RING_WIDTH, WELL_OVER_TAP, mos_kind, pack_tracks
from .filter import OUT_RISER
from .mos import GATE_PAD_INSET, SPACING, TRACK_END, Mos, Wires, track_extent

# our own spacings (nm)
COLUMN_GAP = 600
FILTER_CLEAR = 300
FIRST_TRACK = 200
CHANNEL_CLEAR = 300
TRACK_PITCH = 700
TRACK = 300
LANDING = 500  # metal3 where a via stack lands on no track
STUB = 260
STRIP_VIA = 180  # via on a source or drain strip, from the strip's end
SPINE = 300
SPINE_PAD = 330
SUPPLY_RISER = 600
INPUT_CLEAR = 2000  # metal4 spines keep this far from an input riser
SUPPLIES = ("vss", "vdd")
SHIELD_CLEAR = 450  # shield tie to a stub into the middle channel, centre to centre
PORT_MARGIN = 600

# channels of horizontal metal3 tracks, and the levels a metal4 spine can pass
BELOW, NFET_ROW, MIDDLE, PFET_ROW, ABOVE, TOP = range(6)
CHANNELS = (BELOW, MIDDLE, ABOVE)


@dataclass(frozen=True)
class Roles:
    """Comparator devices by role. Side -1 is the half whose input is ppf_outp, drawn on the left."""
    inputs: dict
    precharge: dict
    reset: dict
    supply: dict
    latch_p: dict
    latch_n: dict
    tail: object
    stages: list
    twins: dict


def only(devices, what):
    devices = list(devices)
    if len(devices) != 1:
        raise ValueError(f"expected one comparator {what}, found {len(devices)}")
    return devices[0]


def find_roles(cell):
    """Roles of the comparator devices, found from how they connect."""
    stage1, latch, clock = (cell.group(group) for group in ("cmp_stage1", "cmp_latch", "cmp_clock"))
    if not (stage1 and latch and clock):
        raise ValueError("ppf_core holds no complete comparator to draw")

    def of(devices, kind, test):
        return (device for device in devices if mos_kind(device) == kind and test(device))

    sides = {-1: ppf.HALVES["p"]["out"], 1: ppf.HALVES["n"]["out"]}
    inputs = {side: only(of(stage1, "nfet", lambda d, net=net: d.nodes[1] == net), f"input on {net}")
              for side, net in sides.items()}
    node = {side: device.nodes[0] for side, device in inputs.items()}
    sources = {device.nodes[2] for device in inputs.values()}
    if len(sources) != 1:
        raise ValueError("the comparator inputs do not share a tail node")
    tail = only(of(stage1, "nfet", lambda d: d.nodes[0] in sources), "tail")

    precharge, supply, reset, latch_p, latch_n = {}, {}, {}, {}, {}
    for side in sides:
        precharge[side] = only(of(stage1, "pfet", lambda d: d.nodes[0] == node[side]), f"precharge of {node[side]}")
        supply[side] = only(of(latch, "pfet", lambda d: d.nodes[1] == node[side]), f"latch supply of {node[side]}")
        reset[side] = only(of(latch, "nfet", lambda d: d.nodes[1] == node[side]), f"reset of {node[side]}")
        out = reset[side].nodes[0]
        latch_p[side] = only(of(latch, "pfet", lambda d: d.nodes[0] == out), f"latch pfet on {out}")
        latch_n[side] = only(of(latch, "nfet", lambda d: d.nodes[0] == out and d is not reset[side]),
                             f"latch nfet on {out}")

    # clock buffer, in order from the stage whose input nothing in the buffer drives
    by_output = {}
    for device in clock:
        by_output.setdefault(device.nodes[0], []).append(device)
    gates = {device.nodes[1] for device in clock}
    net = only(gates - by_output.keys(), "clock buffer input")
    stages = []
    while True:
        stage = [device for devices in by_output.values() for device in devices if device.nodes[1] == net]
        if not stage:
            break
        stages.append((only(of(stage, "nfet", bool), f"nfet driven by {net}"),
                       only(of(stage, "pfet", bool), f"pfet driven by {net}")))
        net = stage[0].nodes[0]
    if sum(len(pair) for pair in stages) != len(clock):
        raise ValueError("the comparator clock buffer is not one chain of inverters")

    twins = {}
    for left, right in ((sides[-1], sides[1]), (node[-1], node[1]), (reset[-1].nodes[0], reset[1].nodes[0]),
                        (supply[-1].nodes[0], supply[1].nodes[0])):
        twins[left], twins[right] = right, left
    return Roles(inputs, precharge, reset, supply, latch_p, latch_n, tail, stages, twins)


@dataclass
class Pin:
    net: str
    x: int
    channel: int
    mos: Mos
    gate: bool


@dataclass(frozen=True)
class ComparatorDrawing:
    """The comparator as drawn, in its own coordinates: y = 0 lies base above the filter's origin.

    bbox holds the rings, tracks, spines and ports, but not the input and supply wires that
    come up from the filter. wires holds every shape drawn for a net, so that a test can
    compare the two halves. placed maps each device name to its x and generator origin y.
    """
    base: int
    bbox: tuple
    wires: dict
    placed: dict
    ports: dict


def columns_of(roles):
    """Columns of each half from the outer edge inward, the middle group from left to right, and
    the index of the tail in the middle group.

    A column holds an nfet below and a pfet above with the same gate net, so their gate
    stubs meet on one track and never cross a stub of another net.
    """
    halves = {}
    for side in (-1, 1):
        halves[side] = [[Mos(roles.inputs[side], "bottom", side)],
                        [Mos(roles.precharge[side], "bottom", side)],
                        [Mos(roles.reset[side], "top", side), Mos(roles.supply[side], "bottom", side)],
                        [Mos(roles.latch_n[side], "top", side), Mos(roles.latch_p[side], "bottom", side)]]
    split = len(roles.stages) // 2
    middle = [[Mos(nfet, "top", 0), Mos(pfet, "bottom", 0)] for nfet, pfet in roles.stages]
    middle.insert(split, [Mos(roles.tail, "top", 0)])
    return halves, middle, split


def place_columns(halves, middle, centre, riser_x):
    """x of every column. The outer finger of each input sits under its output riser."""
    def put(column, x):
        for mos in column:
            mos.x = x

    for side, columns in halves.items():
        inputs = columns[0][0]
        put(columns[0], side * riser_x - side * (inputs.count - 1) * inputs.pitch // 2)
        inner = abs(inputs.x) - inputs.half
        for column in columns[1:]:
            half = max(mos.half for mos in column)
            put(column, side * (inner - COLUMN_GAP - half))
            inner -= COLUMN_GAP + 2 * half

    widths = [max(mos.half for mos in column) for column in middle]
    put(middle[centre], 0)
    for step in (-1, 1):
        edge = widths[centre]
        index = centre + step
        while 0 <= index < len(middle):
            put(middle[index], step * (edge + COLUMN_GAP + widths[index]))
            edge += COLUMN_GAP + 2 * widths[index]
            index += step
    for side in (-1, 1):
        halves_inner = min(abs(mos.x) - mos.half for mos in halves[side][-1])
        middle_outer = max(abs(mos.x) + mos.half for column in middle for mos in column if mos.x * side >= 0)
        if halves_inner - middle_outer < COLUMN_GAP:
            raise ValueError("the comparator does not fit between the filter's output risers")


def pins_of(transistors):
    pins = []
    for mos in transistors:
        if mos.gate == "top" or mos.kind == "pfet":
            pins.append(Pin(mos.device.nodes[1], mos.gate_finger(), MIDDLE, mos, True))
        strip_channel = BELOW if mos.gate == "top" else (MIDDLE if mos.kind == "nfet" else ABOVE)
        pins += [Pin(net, x, strip_channel, mos, False) for x, net in mos.strips()]
    return pins


def pack_symmetric(extent, twins):
    """Tracks of a channel, packed so that the two halves stay mirror images.

    A net whose twin overlaps it takes a track of its own, because anything sharing its
    track would have no image beside the twin. pack_tracks keeps 0.5 um between spans, so
    each span is packed 0.1 um short of its ends.
    """
    full = (min(low for low, _ in extent.values()), max(high for _, high in extent.values()))
    spans = {}
    for net, (low, high) in extent.items():
        twin = extent.get(twins.get(net))
        crossed = twin is not None and twin[0] < high and low < twin[1]
        spans[net] = full if crossed else (low + 100, high - 100)
    return pack_tracks(spans, twins.get)


def shield_outputs(packed, outputs):
    """Middle tracks with the latch outputs lowest, between two vss shields, and the shields' slots.

    The outputs cross over, so one runs above the other across the whole comparator. Without
    the shields only the upper one ran beside the tail track, which swings as the latch decides.
    """
    assigned, _ = packed
    slots = {assigned[net] for net in outputs}
    if len(slots) != 2 or any(index in slots for net, index in assigned.items() if net not in outputs):
        raise ValueError("the latch outputs do not have a middle track each")
    rest = sorted({index for net, index in assigned.items() if net not in outputs})
    shifted = {index: 4 + rank for rank, index in enumerate(rest)}
    result = {net: shifted[index] for net, index in assigned.items() if net not in outputs}
    result[outputs[0]], result[outputs[1]] = 1, 2
    return (result, 4 + len(rest)), (0, 3)


def lowest(packed, net):
    """Tracks of the channel under the nfets with net moved to the bottom one, next to the filter."""
    assigned, count = packed
    index = assigned[net]
    if any(other != net and slot == index for other, slot in assigned.items()):
        raise ValueError(f"{net} shares its track under the nfets")
    result = {other: slot - (slot > index) for other, slot in assigned.items()}
    result[net] = count - 1
    return result, count


def shield_tie(pins, start, limit):
    """x of the metal2 tie that joins the shields to the p-tap ring, the first from start outward
    that keeps clear of every stub into the middle channel."""
    stubs = [abs(pin.x) for pin in pins if pin.channel == MIDDLE]
    x = start
    while any(abs(x - stub) < SHIELD_CLEAR for stub in stubs):
        x += 10
    if x > limit:
        raise ValueError("no room to tie the latch output shields to the p-tap ring")
    return x


def choose_spines(pins, ports, twins, obstacles):
    """x and level range of the metal4 spine of every net that spans channels or leaves as a port."""
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    wanted = {net: (min(pin.channel for pin in items), TOP if net in ports else max(pin.channel for pin in items))
              for net, items in nets.items()}
    wanted = {net: levels for net, levels in wanted.items() if levels[0] != levels[1]}

    def clear(x, levels, chosen):
        for other_x, (low, high), half in chosen:
            if low <= levels[1] and levels[0] <= high and abs(x - other_x) < SPINE_PAD // 2 + SPACING["m4"] + half:
                return False
        return True

    spines = {}
    taken = list(obstacles)
    order = sorted(wanted, key=lambda net: (net not in ports, len({pin.x for pin in nets[net]}), net))
    for net in order:
        if net in spines:
            continue
        lowest = [pin.x for pin in nets[net] if pin.channel == wanted[net][0]]
        preferred = 0 if net in SUPPLIES else sum(lowest) // len(lowest)
        twin = twins.get(net) if twins.get(net) in wanted else None
        span = [pin.x for pin in nets[net]]
        def nearest(xs):
            return sorted(xs, key=lambda x: (abs(x - preferred), x))

        on_pins = [] if net in SUPPLIES else nearest({pin.x for pin in nets[net]})
        for x in on_pins + nearest(range(min(span), max(span) + 1, 10)):
            trial = [(x, wanted[net], SPINE_PAD // 2)]
            if twin:
                trial.append((-x, wanted[twin], SPINE_PAD // 2))
            apart = not twin or clear(x, wanted[net], trial[1:])
            if apart and all(clear(tx, levels, taken) for tx, levels, _ in trial):
                break
        else:
            raise ValueError(f"no room for the metal4 spine of {net}")
        spines[net] = (x, wanted[net])
        taken += trial
        if twin:
            spines[twin] = (-x, wanted[twin])
    return spines


def draw_comparator(canvas, cell, filter_drawing):
    """Draw the comparator of cell above the filter, on a view of canvas shifted up to its base."""
    roles = find_roles(cell)
    plan = filter_drawing.plan
    riser_x = filter_drawing.risers[ppf.HALVES["n"]["out"]].x
    if filter_drawing.risers[ppf.HALVES["p"]["out"]].x != -riser_x:
        raise ValueError("the filter's output risers are not mirror images")
    supply_x = plan.riser_x
    base = filter_drawing.bbox[3] + FILTER_CLEAR
    block = canvas.shifted(0, base)
    wires = Wires(block)
    first = len(canvas.shapes)

    # placement across
    halves, middle, centre = columns_of(roles)
    place_columns(halves, middle, centre, riser_x)
    transistors = [mos for columns in (*halves.values(), middle) for column in columns for mos in column]
    nfets = [mos for mos in transistors if mos.kind == "nfet"]
    pfets = [mos for mos in transistors if mos.kind == "pfet"]
    inputs = {side: columns[0][0] for side, columns in halves.items()}

    # wiring plan: stubs to channel tracks, spines between channels
    pins = pins_of(transistors)
    ports = {net for mos in transistors for net in mos.device.nodes[:3] if net in cell.ports} - {"vdd", "vss"}
    ports -= {mos.device.nodes[1] for mos in inputs.values()}
    # Both supplies cross the tracks below the nfets from edge to edge, so the two halves see
    # them alike. vdd rises from there on a spine near the centre line, among the clock nets,
    # and no supply runs on metal4 beside an input or a first-stage node.
    landings = [Pin(net, x, BELOW, None, False) for net in SUPPLIES for x in (-supply_x, supply_x)]
    obstacles = [(side * riser_x, (BELOW, NFET_ROW), INPUT_CLEAR) for side in (-1, 1)]
    spines = choose_spines(pins + landings, ports, roles.twins, obstacles)

    spans = {channel: {} for channel in CHANNELS}
    for pin in pins + landings:
        spans[pin.channel].setdefault(pin.net, []).append(pin.x)
    for net, (x, (low, high)) in spines.items():
        for channel in CHANNELS:
            if low <= channel <= high and net in spans[channel]:
                spans[channel][net].append(x)
    extent, tracks = {}, {}
    for channel, nets in spans.items():
        extent[channel] = {net: track_extent(xs) for net, xs in nets.items()}
        tracks[channel] = pack_symmetric(extent[channel], roles.twins)
    outputs = tuple(roles.reset[side].nodes[0] for side in (1, -1))
    tracks[MIDDLE], shields = shield_outputs(tracks[MIDDLE], outputs)
    # vss runs next to the filter, whose drv_n bus along the top edge has no drv_p twin there
    tracks[BELOW] = lowest(tracks[BELOW], "vss")

    # placement upward: tracks below, nfet row, middle tracks, pfet row, tracks above
    below_count = tracks[BELOW][1]
    track_y = {BELOW: {index: FIRST_TRACK + (below_count - 1 - index) * TRACK_PITCH for index in range(below_count)}}
    half_ring = RING_WIDTH["mvpsd"] // 2
    ptap = [track_y[BELOW][0] + CHANNEL_CLEAR]
    nfet_bottom = ptap[0] + half_ring + HV_MARGIN
    ptap.append(nfet_bottom + max(mos.finger for mos in nfets) + HV_MARGIN + half_ring)
    track_y[MIDDLE] = {index: ptap[1] + CHANNEL_CLEAR + index * TRACK_PITCH for index in range(tracks[MIDDLE][1])}
    ntap = [max(ptap[1] + 2 * half_ring + PTAP_TO_NTAP, track_y[MIDDLE][tracks[MIDDLE][1] - 1] + CHANNEL_CLEAR)]
    pfet_bottom = ntap[0] + half_ring + HV_MARGIN
    ntap.append(pfet_bottom + max(mos.finger for mos in pfets) + HV_MARGIN + half_ring)
    track_y[ABOVE] = {index: ntap[1] + CHANNEL_CLEAR + index * TRACK_PITCH for index in range(tracks[ABOVE][1])}
    top = track_y[ABOVE][tracks[ABOVE][1] - 1] + PORT_MARGIN
    for mos in nfets:
        mos.y0 = nfet_bottom
    for mos in pfets:
        mos.y0 = pfet_bottom

    def y_of(channel, net):
        return track_y[channel][tracks[channel][0][net]]

    # devices in their rings
    placed = {}
    for mos in transistors:
        block.device(mos.device, mos.x, mos.origin_y())
        placed[mos.device.name] = (mos.x, mos.origin_y())
    ring_n = max(abs(mos.x) + mos.half for mos in nfets) + RING_SPACE + half_ring
    ring_p = max(abs(mos.x) + mos.half for mos in pfets) + RING_SPACE + half_ring
    block.ring("mvpsd", -ring_n, ptap[0], ring_n, ptap[1])
    block.ring("mvnsd", -ring_p, ntap[0], ring_p, ntap[1])
    well = half_ring + WELL_OVER_TAP
    block.rect("nwell", -ring_p - well, ntap[0] - well, ring_p + well, ntap[1] + well)

    # gate contacts of fingers side by side are joined on metal1
    for mos in transistors:
        if mos.count > 1:
            low, high = mos.gate_pad()
            reach = mos.length // 2 - GATE_PAD_INSET
            wires.rect(mos.device.nodes[1], "m1", mos.fingers()[0] - reach, low, mos.fingers()[-1] + reach, high)

    # stubs from the devices to their tracks, tying the rings where a supply stub crosses them
    for pin in pins:
        mos = pin.mos
        if pin.gate:
            low, high = mos.gate_pad()
            start = (low + high) // 2
        else:
            start = mos.y0 + STRIP_VIA if pin.channel == BELOW else mos.y1 - STRIP_VIA
        end = y_of(pin.channel, pin.net)
        wires.via1(pin.net, pin.x, start)
        wires.vline(pin.net, "m2", pin.x, start, end, STUB)
        wires.via2(pin.net, pin.x, end)
        for net, ring_y in (("vss", ptap[0]), ("vdd", ntap[1])):
            if pin.net == net and min(start, end) < ring_y < max(start, end):
                wires.mcon(net, pin.x, ring_y)
                wires.via1(net, pin.x, ring_y)

    # tracks
    for channel, nets in extent.items():
        for net, (low, high) in nets.items():
            wires.hline(net, "m3", low, high, y_of(channel, net), TRACK)

    # output shields
    tie = shield_tie(pins, max(extent[MIDDLE][net][1] for net in outputs), ring_n - SHIELD_CLEAR)
    shield_y = [track_y[MIDDLE][slot] for slot in shields]
    for y in shield_y:
        wires.hline("vss", "m3", -tie - TRACK_END, tie + TRACK_END, y, TRACK)
    for x in (-tie, tie):
        wires.mcon("vss", x, ptap[1])
        wires.via1("vss", x, ptap[1])
        wires.vline("vss", "m2", x, ptap[1], max(shield_y), STUB)
        for y in shield_y:
            wires.via2("vss", x, y)

    # spines, and the ports at the top edge
    for net, (x, (low, high)) in spines.items():
        stops = [y_of(channel, net) for channel in CHANNELS if low <= channel <= high and net in spans[channel]]
        for y in stops:
            wires.via3(net, x, y)
        wires.vline(net, "m4", x, min(stops) - SPINE_PAD // 2, top if net in ports else max(stops) + SPINE_PAD // 2,
                    SPINE)
    port_boxes = {}
    for net in sorted(ports):
        x = spines[net][0]
        block.port(net, "m4", x, top - 150, SPINE, 300)
        port_boxes[net] = (x - SPINE // 2, top - 300, x + SPINE // 2, top)
    bbox = block.bbox(first)

    # inputs: each output riser goes straight up to the gate contact of its input's outer finger
    for side, mos in inputs.items():
        net = mos.device.nodes[1]
        riser = filter_drawing.risers[net]
        low, high = mos.gate_pad()
        y = (low + high) // 2
        x = mos.gate_finger(outer=True)
        if x != riser.x:
            raise ValueError(f"the input on {net} is not under its riser")
        wires.via1(net, x, y)
        wires.via2(net, x, y)
        wires.pad(net, "m3", x, y, LANDING, LANDING)
        wires.via3(net, x, y)
        wires.vline(net, "m4", x, riser.top - base - OUT_RISER // 2, y + SPINE_PAD // 2, OUT_RISER)

    # Supplies run up the cell edges on metal2, under the drive risers that shield them from
    # the output risers: on metal4 beside them they put 2.5 fF more on each output. Each
    # leaves its track under the resistors on a metal3 jumper over the clock tracks.
    for net, x in (("vss", -supply_x), ("vdd", supply_x)):
        start, jump, landing = filter_drawing.supplies[net] - base, plan.floor - base, y_of(BELOW, net)
        wires.via2(net, x, start, "x")
        wires.vline(net, "m3", x, start, jump, LANDING)
        wires.via2(net, x, jump)
        wires.vline(net, "m2", x, jump, landing, SUPPLY_RISER)
        wires.via2(net, x, landing)

    wires.check()
    return ComparatorDrawing(base, bbox, wires.by_net, placed, port_boxes)
