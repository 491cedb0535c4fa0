"""Test mux test_mux4: one row of nfets under one row of pfets, the decoder in columns at the
west end and the four transmission gates with the shunt in a cluster at the east end.

A decoder column holds an nfet under a pfet with one gate net, so its gate stubs meet in the
channel between the rows. A gate column turns both devices the other way, so their sources
and drains meet there instead, on mux_out and the channel's input, and the gates leave
through the outer channels.
"""

from dataclasses import dataclass

from .. import mux
from . import session
from .canvas import HV_MARGIN, PTAP_TO_NTAP, RING_SPACE, RING_WIDTH, WELL_OVER_TAP, Canvas, nm, pack_tracks
from .mos import FINGER_MAX, FINGER_MIN, Mos, Wires, track_extent

CELL = "test_mux4"

# channels, from the bottom: under the nfets, between the rows, over the pfets
BELOW, MIDDLE, ABOVE = range(3)
# levels that a metal4 wire can pass: channels at even levels, rows at odd ones, the top edge last
TOP = 5

# West to east. Each channel's gate sits next to the others, the channel inputs outermost and
# the shunt in the middle, so mux_out stays short.
INVERTERS = ("en_inv", "sel1_inv", "sel0_inv")
GATE_ORDER = (0, 2, 3, 1)
SHUNT = "mshunt"

# our own spacings (nm)
COLUMN_GAP = 600
NARROW = 1000  # beside a finger narrower than this, as in test_buf (hvi.2a)
NARROW_GAP = 1100
TRACK = 340
TRACK_SPACE = 400
RING_TO_TRACK = 150
STUB = 260
STRIP_VIA = 180
VIA_MERGE = 700
SPINE = 300
SPINE_PAD = 330
SPINE_SPACE = 300
STUB_CLEAR = 400  # stubs of two nets into the middle channel from opposite rows
PORT_MARGIN = 600
PORT_LABEL = 600


@dataclass
class Pin:
    net: str
    x: int
    y: int
    channel: int
    below: bool  # the stub comes up from the row under the channel


@dataclass(frozen=True)
class Lane:
    """Metal4 that the level above brings to a port: x and the levels it passes."""
    net: str
    x: int
    levels: tuple


@dataclass(frozen=True)
class MuxDrawing:
    """test_mux4 as drawn: wires by net, device origins, port boxes, the lanes kept free of our
    metal4 for the routes to the channel inputs and mux_out, the y of every track and the box."""
    wires: dict
    placed: dict
    ports: dict
    lanes: dict
    tracks: dict
    bbox: tuple


def fingers_at_least(device, least):
    """Finger count of at least `least`, each at most FINGER_MAX wide and on the 10 nm grid."""
    width = nm(device.params["w"])
    count = max(least, -(-width // FINGER_MAX))
    while width % count or (width // count) % 10:
        count += 1
    if width // count < FINGER_MIN:
        raise ValueError(f"{device.name}: w = {device.params['w']} um does not split into {least} or more fingers")
    return count


def fixed_fingers(mos, count):
    """Redraw mos with exactly count fingers."""
    fresh = Mos(mos.device, mos.gate, mos.side, mos.x, mos.y0, most=nm(mos.device.params["w"]) // count)
    if fresh.count != count:
        raise ValueError(f"{mos.device.name}: cannot draw {count} fingers")
    return fresh


def plan_columns(cell):
    """Columns west to east, each a list of Mos (nfet first), and the index of the first gate column."""
    devices = {device.name: device for device in cell.devices}
    placed = []

    def take(name):
        if name not in devices:
            raise ValueError(f"the layout places a device that test_mux4 lacks: {name}")
        placed.append(name)
        return devices[name]

    def logic(name):
        return [Mos(take(f"m{name}_n"), "top", 0), Mos(take(f"m{name}_p"), "bottom", 0)]

    columns = [logic(name) for name in INVERTERS]
    for index in GATE_ORDER:
        stage = f"dec{index}"
        count = len([name for name in devices if name.startswith(f"m{stage}_n")])
        for level in range(count):
            columns.append([Mos(take(f"m{stage}_n{level}"), "top", 0), Mos(take(f"m{stage}_p{level}"), "bottom", 0)])
        columns.append(logic(f"drv{index}"))
    first_gate = len(columns)

    # The gate's two devices take one finger count and one length, so that each source and
    # drain strip of the nfet lies under the strip of the pfet on the same net.
    for position, index in enumerate(GATE_ORDER):
        if position == 2:
            columns.append([Mos(take(SHUNT), "bottom", 0)])
        nfet, pfet = take(f"mgate{index}_n"), take(f"mgate{index}_p")
        if nfet.params["l"] != pfet.params["l"]:
            raise ValueError(f"channel {index}: the gate's nfet and pfet differ in length")
        if nfet.nodes[0] != pfet.nodes[0] or nfet.nodes[2] != pfet.nodes[2]:
            raise ValueError(f"channel {index}: the gate's nfet and pfet do not share drain and source")
        count = max(fingers_at_least(nfet, 1), fingers_at_least(pfet, 1))
        count = max(fingers_at_least(nfet, count), fingers_at_least(pfet, count))
        columns.append([fixed_fingers(Mos(nfet, "bottom", 0), fingers_at_least(nfet, count)),
                        fixed_fingers(Mos(pfet, "top", 0), fingers_at_least(pfet, count))])
        if columns[-1][0].count != columns[-1][1].count:
            raise ValueError(f"channel {index}: no finger count fits both devices of the gate")

    extra = set(devices) - set(placed)
    if extra:
        raise ValueError(f"test_mux4 devices with no place in the layout: {sorted(extra)}")
    for column in columns:
        for mos, kind in zip(column, ("nfet", "pfet")):
            if mos.kind != kind:
                raise ValueError(f"{mos.device.name} is not an {kind}")
    return columns, first_gate


def place_across(columns):
    half_ring = RING_WIDTH["mvpsd"] // 2
    cursor = half_ring + RING_SPACE
    for index, column in enumerate(columns):
        half = max(mos.half for mos in column)
        for mos in column:
            mos.x = cursor + half
        after = columns[index + 1] if index + 1 < len(columns) else []
        narrow = any(mos.finger < NARROW for mos in column + after)
        cursor += 2 * half + (NARROW_GAP if narrow else COLUMN_GAP)
    return cursor - COLUMN_GAP + RING_SPACE + half_ring


def pins_of(rows):
    """Stub starts of every device: gates and strips, each into the channel on its side."""
    pins = []
    for index, row in enumerate(rows):
        for mos in row:
            gate = mos.device.nodes[1]
            low, high = mos.gate_pad()
            if mos.gate == "top":
                pins.append(Pin(gate, mos.gate_finger(), (low + high) // 2, index + 1, True))
                pins += [Pin(net, x, mos.y0 + STRIP_VIA, index, False) for x, net in mos.strips()]
            else:
                pins.append(Pin(gate, mos.gate_finger(), (low + high) // 2, index, False))
                pins += [Pin(net, x, mos.y1 - STRIP_VIA, index + 1, True) for x, net in mos.strips()]
    return pins


def choose_x(preferred, low, high, levels, taken):
    """Nearest x to preferred in [low, high] where a spine clears every taken metal4 wire."""
    def clear(x):
        return all(not (a <= levels[1] and levels[0] <= b) or abs(x - other) >= SPINE_PAD + SPINE_SPACE
                   for other, (a, b) in taken)

    preferred = min(max(preferred, low), high) // 10 * 10
    for step in range(0, high - low + 10, 10):
        for x in (preferred - step, preferred + step):
            if low <= x <= high and clear(x):
                return x
    raise ValueError(f"no room for a metal4 spine between {low} and {high}")


def check_stubs(pins, order):
    """Refuse two nets whose stubs into the middle channel would meet, one from each row."""
    middle = [pin for pin in pins if pin.channel == MIDDLE]
    for up in (pin for pin in middle if pin.below):
        for down in (pin for pin in middle if not pin.below):
            if up.net != down.net and abs(up.x - down.x) < STUB_CLEAR and order[up.net] >= order[down.net]:
                raise ValueError(f"stubs of {up.net} and {down.net} meet in the middle channel at x = {up.x}")


def draw_mux(canvas, cell):
    columns, first_gate = plan_columns(cell)
    width = place_across(columns)
    rows = [[column[0] for column in columns], [column[1] for column in columns if len(column) > 1]]
    gates = columns[first_gate:]
    shunt = gates[2][0]
    half_ring = RING_WIDTH["mvpsd"] // 2
    edges = (-PORT_MARGIN - WELL_OVER_TAP - half_ring, width + PORT_MARGIN + WELL_OVER_TAP + half_ring)

    # The level above brings each channel input from below to the gate's centre and takes
    # mux_out up from the shunt's drain, so our own metal4 keeps off those lanes.
    lanes = {}
    for column in gates:
        nfet = column[0]
        if nfet is shunt:
            drain = [x for x, net in nfet.strips() if net == "mux_out"]
            lanes["mux_out"] = Lane("mux_out", drain[-1], (2 * MIDDLE, TOP))
        else:
            lanes[nfet.device.nodes[2]] = Lane(nfet.device.nodes[2], nfet.x, (0, 2 * MIDDLE))
    for net in mux.CHANNELS:
        if net not in lanes:
            raise ValueError(f"no gate carries {net}")

    # rows need heights before the pins, and the pins only need x to plan the tracks
    for index, row in enumerate(rows):
        tallest = max(mos.finger for mos in row)
        for mos in row:
            mos.y0 = half_ring + HV_MARGIN if mos.gate == "top" else half_ring + HV_MARGIN + tallest - mos.finger
    pins = pins_of(rows)

    # spines: every net with pins in more than one channel
    channels = {}
    for pin in pins:
        channels.setdefault(pin.net, set()).add(pin.channel)
    taken = [(lane.x, lane.levels) for lane in lanes.values()]
    spines = {}
    for net in sorted(channels, key=lambda name: (-len(channels[name]), name)):
        if len(channels[net]) < 2:
            continue
        levels = (2 * min(channels[net]), 2 * max(channels[net]))
        # near the channel with the fewest pins, which is where the net's own driver stands
        fewest = min(sorted(channels[net]), key=lambda channel: sum(pin.net == net and pin.channel == channel
                                                                     for pin in pins))
        inner = [pin.x for pin in pins if pin.net == net and pin.channel == fewest]
        x = choose_x(sum(inner) // len(inner), SPINE_PAD, width - SPINE_PAD, levels, taken)
        taken.append((x, levels))
        spines[net] = (x, levels)

    # tracks of each channel: spans of pins, spines, lanes and ports
    spans = {channel: {} for channel in (BELOW, MIDDLE, ABOVE)}
    for pin in pins:
        spans[pin.channel].setdefault(pin.net, []).append(pin.x)
    for net, (x, (low, high)) in spines.items():
        for channel in range(low // 2, high // 2 + 1):
            spans[channel].setdefault(net, []).append(x)
    for net, lane in lanes.items():
        spans[MIDDLE][net].append(lane.x)
    extent = {channel: {net: track_extent(xs) for net, xs in nets.items()} for channel, nets in spans.items()}
    for net in mux.SELECT + ("en",):
        extent[MIDDLE][net] = (edges[0], extent[MIDDLE][net][1])
    for channel, net in ((BELOW, "vss"), (ABOVE, "vdd")):
        extent[channel][net] = edges

    # vss lowest under the nfets and vdd highest over the pfets, where the level above meets
    # them; in the middle the channel inputs take the lower tracks and mux_out the one above,
    # so the routes from below and above cross no track of the other
    order = {}
    for channel, nets in extent.items():
        if channel == MIDDLE:
            lower = {net: span for net, span in nets.items() if net in mux.CHANNELS}
            upper = {net: span for net, span in nets.items() if net not in mux.CHANNELS}
            low_slots, low_count = pack_tracks(lower)
            high_slots, high_count = pack_tracks(upper)
            order[channel] = {**low_slots, **{net: slot + low_count for net, slot in high_slots.items()}}
            count = low_count + high_count
        else:
            edge = "vss" if channel == BELOW else "vdd"
            slots, count = pack_tracks({net: span for net, span in nets.items() if net != edge})
            order[channel] = {net: slot + (1 if channel == BELOW else 0) for net, slot in slots.items()}
            order[channel][edge] = 0 if channel == BELOW else count
            count += 1
        order[channel] = (order[channel], count)
    check_stubs(pins, order[MIDDLE][0])

    # placement upward
    pitch = TRACK + TRACK_SPACE
    track_y = {}
    cursor = 0
    row_box = []
    for channel in (BELOW, MIDDLE, ABOVE):
        slots, count = order[channel]
        height = count * TRACK + (count - 1) * TRACK_SPACE
        room = height + 2 * RING_TO_TRACK
        if channel == MIDDLE:
            room = max(room, 2 * half_ring + PTAP_TO_NTAP)
        start = cursor + (room - height) // 2 // 10 * 10 if channel else cursor
        track_y[channel] = {net: start + TRACK // 2 + slot * pitch for net, slot in slots.items()}
        cursor = cursor + room if channel else start + height + RING_TO_TRACK
        if channel < len(rows):
            tallest = max(mos.finger for mos in rows[channel])
            bottom = cursor
            top = bottom + 2 * (half_ring + HV_MARGIN) + tallest
            row_box.append((bottom, top))
            for mos in rows[channel]:
                mos.y0 += bottom
            cursor = top
    pins = pins_of(rows)

    wires = Wires(canvas, CELL)
    placed = {}

    # devices, rings and the n-well
    for row, (bottom, top), diffusion in zip(rows, row_box, ("mvpsd", "mvnsd")):
        for mos in row:
            canvas.device(mos.device, mos.x, mos.origin_y())
            placed[mos.device.name] = (mos.x, mos.origin_y())
        canvas.ring(diffusion, 0, bottom, width, top)
    well = half_ring + WELL_OVER_TAP
    canvas.rect("nwell", -well, row_box[1][0] - well, width + well, row_box[1][1] + well)

    # gate bars
    for row in rows:
        for mos in row:
            if mos.count > 1:
                low, high = mos.gate_pad()
                reach = mos.length // 2 - 20
                wires.rect(mos.device.nodes[1], "m1", mos.fingers()[0] - reach, low, mos.fingers()[-1] + reach, high)

    # stubs, tying each ring to its supply where a supply stub crosses it
    tied = set()
    landings = {}
    for pin in pins:
        end = track_y[pin.channel][pin.net]
        wires.via1(pin.net, pin.x, pin.y)
        wires.vline(pin.net, "m2", pin.x, pin.y, end, STUB)
        landings.setdefault((pin.net, end), []).append(pin.x)
        for index, ((bottom, top), supply) in enumerate(zip(row_box, ("vss", "vdd"))):
            for ring_y in (bottom, top):
                if pin.net == supply and min(pin.y, end) < ring_y < max(pin.y, end):
                    wires.mcon(supply, pin.x, ring_y)
                    wires.via1(supply, pin.x, ring_y)
                    tied.add(index)
    if tied != {0, 1}:
        raise ValueError("a tap ring of test_mux4 has no supply stub to tie it")
    wires.landings(landings, VIA_MERGE)

    # tracks and spines
    for channel, nets in extent.items():
        for net, (low, high) in nets.items():
            wires.hline(net, "m3", low, high, track_y[channel][net], TRACK)
    for net, (x, (low, high)) in spines.items():
        stops = [track_y[channel][net] for channel in range(low // 2, high // 2 + 1)]
        for y in stops:
            wires.via3(net, x, y)
        wires.vline(net, "m4", x, min(stops) - SPINE_PAD // 2, max(stops) + SPINE_PAD // 2, SPINE)

    # ports: control inputs at the west edge, supplies at the east edge, the rest on their lanes
    ports = {}
    for net in cell.ports:
        if net in lanes:
            x, channel = lanes[net].x, MIDDLE
        elif net in ("vss", "vdd"):
            x, channel = edges[1] - PORT_LABEL // 2, BELOW if net == "vss" else ABOVE
        else:
            x, channel = edges[0] + PORT_LABEL // 2, MIDDLE
        y = track_y[channel][net]
        canvas.port(net, "m3", x, y, PORT_LABEL, TRACK)
        ports[net] = (x - PORT_LABEL // 2, y - TRACK // 2, x + PORT_LABEL // 2, y + TRACK // 2)

    wires.check()
    tracks = {(channel, net): y for channel, nets in track_y.items() for net, y in nets.items()}
    return MuxDrawing(wires.by_net, placed, ports, lanes, tracks, canvas.bbox())


def draw(cell):
    canvas = Canvas()
    draw_mux(canvas, cell)
    return canvas


def script(cell, gds_path):
    return session.script(draw(cell), CELL, cell.ports, gds_path)


def build(out_dir, rcfile=None, timeout=600, cell=None):
    """Draw test_mux4, run its Magic script, and return the script and GDS paths."""
    cell = cell or mux.test_mux4()
    return session.build(CELL, draw(cell), cell.ports, out_dir, rcfile, timeout)
