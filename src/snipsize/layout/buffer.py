"""Test buffer test_buf: rows of transistors with metal3 channels between them, the Miller
capacitors over the output devices beside the bias rows."""

from dataclasses import dataclass

from .. import buffer
from . import session
from .canvas import HV_MARGIN, PTAP_TO_NTAP, RING_SPACE, RING_WIDTH, WELL_OVER_TAP, Canvas, nm, pack_tracks
from .filter import HV_GAP, RES_TO_RING
from .mos import Mos, Wires, track_extent

CELL = "test_buf"

# placement, west to east: the main rows in columns of an nfet under a pfet, then the output
MAIN_COLUMNS = (("min_n2", "min_p2"), ("min_n1", "min_p1"), ("mtail_n", "mtail_p"), ("mtail_sd", "mtail_sw"),
                ("mbot1", "mtop1"), ("mbot2", "mtop2"), ("mcasn1", "mcasp1"), ("mcasn2", "mcasp2"),
                ("mfn1", "mfp1"), ("mfn2", "mfp2"), ("mgn_off", "mgp_off"))
OUTPUT = ("mout_n", "mout_p")
BIAS_PFETS = ("men_p", "mpb_off", "mref3", "mref4", "mst_p", "mpcas", "mpcas_off", "mncas_p", "mabn_p",
              "mabp_off", "mabp1", "mabp2", "mvref_p")
BIAS_NFETS = ("men_n", "mnb_off", "mst_off", "mst", "mst_n", "mref1", "mpcas_n", "mabp_n", "mncas", "mvref",
              "mabn_off", "mabn2", "mabn1", "mref2")
RESISTOR = "rref"
# West to east. The gp track reaches the output pfet's gate anyway, so ccn takes the place
# nearer the summing stage.
CAPACITORS = ("ccn", "ccp")
# The output devices take wider fingers than the rest, so that they stay about as wide as the
# summing stage. The widths are drawing choices only.
FINGER = {"mout_p": 7500, "mout_n": 10000, "mfn1": 7500, "mfn2": 7500}

# nets that carry the output current
WIDE = ("out", "vss", "vdd_test")
WIDE_TRACK = 1000
# Nets of the output devices leave their channel on a spine to this channel, which runs the full width.
HUB = {"out": 2, "vss": 0, "vdd_test": 2}
# port: channel, region and edge
PORT_PLACES = {"in": (1, "w", "west"), "en": (3, "", "west"), "out": (1, "e", "east"),
               "vss": (1, "e", "east"), "vdd_test": (1, "e", "east")}

# res_high_po_0p35, l = 5 um, turned by 90 degrees: its heads lie along x
RES_LENGTH_UM = 5.0
RES_HALF = 4580  # poly end from the centre
RES_PIN = 3500  # via on each head's metal1, from the centre

# Miller capacitors
CAP_SHIFT = 730  # capm centre west of the generator's origin
CAP_M3_CLEAR = 1340  # capm.11
CAP_VIA3_CLEAR = 140  # capm.5, the wider of KLayout's and Magic's figures
CAP_CLEAR = 600  # metal3 of the capacitors to the bias rows' wells
CAP_STRAP = 400
CAP_CHANNEL = 2  # over the main pfets, under the capacitors

# our own spacings (nm)
COLUMN_GAP = 600
# Beside a finger narrower than this the thick-oxide regions of two devices leave a notch
# under 0.7 um (hvi.2a) instead of merging, so we keep them apart.
NARROW = 1000
NARROW_GAP = 1100
VIA_MERGE = 700  # stubs of one net closer than this on one track share a via
TRACK = 340  # holds the metal3 of both via pads, which leave notches on a narrower track
TRACK_SPACE = 400
RING_TO_TRACK = 150  # ring centre to the edge of the nearest track
STUB = 260
STRIP_VIA = 180
SPINE = 300
SPINE_PAD = 330
SPINE_SPACE = 300
WIDE_VIA = 250  # the two vias of a wide spine, either side of its centre
NWELL_SPACE = 2000
PORT_MARGIN = 600
PORT_LABEL = 600

NFET, PFET = "nfet", "pfet"
LOWER, MEETING, UPPER = range(3)


class Resistor:
    """The reference resistor lying along its row, inside a p-tap ring of its own."""
    kind = "res"

    def __init__(self, device):
        # the head positions below are read from the generator's cell at this length only
        if device.params["l"] != RES_LENGTH_UM:
            raise ValueError(f"{device.name}: the layout draws a {RES_LENGTH_UM} um resistor, "
                             f"not l = {device.params['l']} um")
        self.device = device
        self.x = self.y = 0

    @property
    def half(self):
        return RES_HALF

    def heads(self):
        return [(self.x - RES_PIN, self.device.nodes[0]), (self.x + RES_PIN, self.device.nodes[1])]


class Capacitor:
    """cap_mim_m3_1 as the generator draws it, with its origin at (x, y).

    The generator centres the cell on its bottom-plate metal3, which reaches 1.46 um further
    east than west of the capm to hold the bottom plate's via3 column, so the capm sits
    0.73 um west of the origin at every size.
    """

    def __init__(self, device):
        self.device = device
        self.half_x = nm(device.params["w"]) // 2
        self.half_y = nm(device.params["l"]) // 2
        self.x = self.y = 0

    @property
    def m3_half(self):
        return self.half_x + 930, self.half_y + 200

    @property
    def top_x(self):
        return self.x - CAP_SHIFT

    def plate(self):
        return (self.top_x - self.half_x, self.y - self.half_y, self.top_x + self.half_x, self.y + self.half_y)

    def top_metal(self):
        x0, y0, x1, y1 = self.plate()
        return x0 + 195, y0 + 195, x1 - 195, y1 - 195

    def bottom_strip(self):
        """metal4 over the column of via3 on the bottom plate"""
        x = self.x + self.half_x
        return x + 430, self.y - self.half_y - 140, x + 910, self.y + self.half_y + 140

    def m3(self):
        half_x, half_y = self.m3_half
        return self.x - half_x, self.y - half_y, self.x + half_x, self.y + half_y

    @property
    def bottom_x(self):
        """centre of the 1 um out strap, which overlaps the bottom strip"""
        return self.x + self.m3_half[0]


@dataclass
class Segment:
    items: list
    diffusion: str
    x0: int = 0  # ring centre lines
    x1: int = 0


@dataclass
class Row:
    kind: str
    segments: list
    y0: int = 0  # ring centre lines
    y1: int = 0

    def mos(self):
        return [item for segment in self.segments for item in segment.items if isinstance(item, Mos)]


@dataclass
class Pin:
    net: str
    x: int
    y: int  # start of the stub
    channel: int
    below: bool  # the stub comes up from the row under the channel
    row: int


@dataclass
class Spine:
    net: str
    x: int
    channels: tuple  # lowest and highest
    region: str
    width: int


@dataclass(frozen=True)
class BufferDrawing:
    """test_buf as drawn: the wires by net, the device positions, each port's box, the
    capacitor plates and the box of the whole cell."""
    wires: dict
    placed: dict
    ports: dict
    plates: dict
    bbox: tuple


def width_of(net):
    return WIDE_TRACK if net in WIDE else TRACK


def region_of(channel, x, gap):
    if channel != 1:
        return ""
    return "w" if x < (gap[0] + gap[1]) // 2 else "e"


def build_rows(cell):
    devices = {device.name: device for device in cell.devices}
    planned = {name for pair in MAIN_COLUMNS for name in pair} | set(OUTPUT) | set(BIAS_PFETS) | set(BIAS_NFETS) \
        | {RESISTOR, *CAPACITORS}
    if set(devices) - planned:
        raise ValueError(f"test_buf devices with no place in the layout: {sorted(set(devices) - planned)}")
    if planned - set(devices):
        raise ValueError(f"the layout places devices that test_buf lacks: {sorted(planned - set(devices))}")

    def mos(name, gate):
        return Mos(devices[name], gate, 0, most=FINGER.get(name, 4000))

    columns = [(mos(n, "top"), mos(p, "bottom")) for n, p in MAIN_COLUMNS]
    rows = [Row(NFET, [Segment([n for n, _ in columns], "mvpsd"), Segment([mos(OUTPUT[0], "bottom")], "mvpsd")]),
            Row(PFET, [Segment([p for _, p in columns], "mvnsd"), Segment([mos(OUTPUT[1], "top")], "mvnsd")]),
            Row(PFET, [Segment([mos(name, "top") for name in BIAS_PFETS], "mvnsd")]),
            Row(NFET, [Segment([mos(name, "bottom") for name in BIAS_NFETS], "mvpsd"),
                       Segment([Resistor(devices[RESISTOR])], "psd")])]
    for row in rows:
        for item in row.mos():
            if item.kind != row.kind:
                raise ValueError(f"{item.device.name} is a {item.kind} in a row of {row.kind}s")
    return rows, columns, [Capacitor(devices[name]) for name in CAPACITORS]


def place_across(rows, columns, caps):
    """x of every device, ring and capacitor. Returns the gap between the main columns and the output devices."""
    half_ring = RING_WIDTH["mvpsd"] // 2
    inset = half_ring + RING_SPACE
    well = half_ring + WELL_OVER_TAP

    # main rows, column by column from x = 0
    cursor = inset
    for column in columns:
        half = max(mos.half for mos in column)
        for mos in column:
            mos.x = cursor + half
        cursor += 2 * half + COLUMN_GAP
    west_x1 = cursor - COLUMN_GAP + inset
    for row in rows[:2]:
        row.segments[0].x0, row.segments[0].x1 = 0, west_x1

    # output devices centred on one line, an n-well spacing east of the main columns
    gap = (west_x1 + well, west_x1 + well + NWELL_SPACE)
    east_x0 = gap[1] + well
    half = max(row.segments[1].items[0].half for row in rows[:2])
    for row in rows[:2]:
        segment = row.segments[1]
        segment.items[0].x = east_x0 + inset + half
        segment.x0, segment.x1 = east_x0, east_x0 + 2 * (inset + half)

    # bias rows packed from x = 0, the resistor past the nfets' ring
    for row in rows[2:]:
        segment = row.segments[0]
        cursor = inset
        for index, mos in enumerate(segment.items):
            mos.x = cursor + mos.half
            after = segment.items[index + 1:index + 2]
            narrow = any(item.finger < NARROW for item in [mos, *after])
            cursor += 2 * mos.half + (NARROW_GAP if narrow and after else COLUMN_GAP)
        segment.x0, segment.x1 = 0, cursor - COLUMN_GAP + inset
    resistor = rows[3].segments[1]
    res_ring = RES_HALF + RES_TO_RING + RING_WIDTH["psd"] // 2
    resistor.x0 = rows[3].segments[0].x1 + well + HV_GAP + RING_WIDTH["psd"] // 2
    resistor.x1 = resistor.x0 + 2 * res_ring
    resistor.items[0].x = resistor.x0 + res_ring

    # capacitors side by side east of the bias rows, capm.11 between the plate of one and the
    # metal3 of the other
    west = max(segment.x1 for row in rows[2:] for segment in row.segments) + well + CAP_CLEAR
    for index, cap in enumerate(caps):
        if index == 0:
            cap.x = west + cap.m3_half[0]
        else:
            cap.x = west + CAP_M3_CLEAR + CAP_SHIFT + cap.half_x
        west = cap.x + cap.m3_half[0]
    return gap


def row_height(row):
    half_ring = RING_WIDTH["mvpsd"] // 2
    fingers = [mos.finger for mos in row.mos()]
    return 2 * (half_ring + HV_MARGIN) + max(fingers)


def least_gap(below, above):
    """Least distance between the ring centre lines of two rows across a channel."""
    half_ring = RING_WIDTH["mvpsd"] // 2
    if any(segment.diffusion == "psd" for row in (below, above) for segment in row.segments):
        return half_ring + WELL_OVER_TAP + HV_GAP + RING_WIDTH["psd"] // 2
    if below.kind == above.kind == PFET:
        return 2 * (half_ring + WELL_OVER_TAP) + NWELL_SPACE
    return 2 * half_ring + PTAP_TO_NTAP


def pins_of(rows):
    pins = []
    for index, row in enumerate(rows):
        for segment in row.segments:
            for item in segment.items:
                if isinstance(item, Resistor):
                    centre = (row.y0 + row.y1) // 2
                    pins += [Pin(net, x, centre, index + 1, True, index) for x, net in item.heads()]
                    continue
                low, high = item.gate_pad()
                gate = item.device.nodes[1]
                if item.gate == "top":
                    pins.append(Pin(gate, item.gate_finger(), (low + high) // 2, index + 1, True, index))
                    pins += [Pin(net, x, item.y0 + STRIP_VIA, index, False, index) for x, net in item.strips()]
                else:
                    pins.append(Pin(gate, item.gate_finger(), (low + high) // 2, index, False, index))
                    pins += [Pin(net, x, item.y1 - STRIP_VIA, index + 1, True, index) for x, net in item.strips()]
    return pins


def halves_of(pins, gap):
    """Half of each net's track in each channel piece: under the others, between or over them.

    A net reached from both rows takes the one track between the halves, where no stub of
    another net crosses it. Nets that do not fit on that track are split into a lower and an
    upper track, which a spine joins.
    """
    sides = {}
    for pin in pins:
        piece = (pin.channel, region_of(pin.channel, pin.x, gap))
        sides.setdefault(piece, {}).setdefault(pin.net, set()).add(pin.below)
    halves = {}
    for piece, nets in sides.items():
        taken = []
        # the input first, so that it keeps the meeting track
        for net in sorted(nets, key=lambda name: (name != "in", name)):
            xs = [pin.x for pin in pins if pin.net == net and (pin.channel, region_of(pin.channel, pin.x, gap)) == piece]
            if len(nets[net]) == 2:
                low, high = min(xs) - 1000, max(xs) + 1000
                if all(high < a or b < low for a, b in taken):
                    taken.append((low, high))
                    halves[piece, net] = {MEETING}
                else:
                    halves[piece, net] = {LOWER, UPPER}
            else:
                halves[piece, net] = {LOWER if True in nets[net] else UPPER}
    return halves


def choose_x(preferred, low, high, levels, width, taken):
    """Nearest x to preferred in [low, high] where a spine of width clears every taken one."""
    half = max(width, SPINE_PAD) // 2

    def clear(x):
        for other_x, (a, b), other_half in taken:
            if a <= levels[1] and levels[0] <= b and abs(x - other_x) < half + other_half + SPINE_SPACE:
                return False
        return True

    preferred = min(max(preferred, low), high) // 10 * 10
    for step in range(0, high - low + 10, 10):
        for x in (preferred - step, preferred + step):
            if low <= x <= high and clear(x):
                return x
    raise ValueError(f"no room for a metal4 spine between {low} and {high}")


def plan_spines(pins, halves, straps, ranges, band):
    """Spines that join each net's tracks: one over the output devices for the nets there, down
    or up to their full-width hub, and one elsewhere that joins the rest."""
    keys = {}
    for (piece, net), chosen in halves.items():
        for half in chosen:
            keys.setdefault(net, set()).add((*piece, half))
    for net, x, channel, _ in straps:
        keys.setdefault(net, set())
        if not any(key[0] == channel for key in keys[net]):
            keys[net].add((channel, "", MEETING))

    taken = [(x, levels, width // 2) for x, levels, width in band]
    for net, x, channel, levels in straps:
        taken.append((x, levels, (WIDE_TRACK if net in WIDE else CAP_STRAP) // 2))
    spines = []
    for net in sorted(keys, key=lambda name: (name not in WIDE, name)):
        own = keys[net]
        xs = [pin.x for pin in pins if pin.net == net]
        east = {key for key in own if key[1] == "e"}
        if east:
            hub = HUB.get(net)
            if hub is None:
                raise ValueError(f"{net} reaches the output devices' channel but has no hub channel")
            if not any(key[0] == hub for key in own):
                own.add((hub, "", MEETING))
            channels = [key[0] for key in east] + [hub]
            spines.append(place_spine(net, channels, "e", xs, ranges["e"], taken))
        rest = own - east
        if len(rest) > 1:
            region = "w" if any(key[1] == "w" for key in rest) else ""
            spines.append(place_spine(net, [key[0] for key in rest], region, xs, ranges[region], taken))
    return spines, keys


def place_spine(net, channels, region, xs, limits, taken):
    levels = (2 * min(channels), 2 * max(channels))
    width = WIDE_TRACK if net in WIDE else SPINE
    inside = [x for x in xs if limits[0] <= x <= limits[1]] or [sum(limits) // 2]
    x = choose_x(sum(inside) // len(inside), *limits, levels, width, taken)
    taken.append((x, levels, max(width, SPINE_PAD) // 2))
    return Spine(net, x, (min(channels), max(channels)), region, width)


def spine_vias(spine):
    if spine.width == WIDE_TRACK:
        return [spine.x - WIDE_VIA, spine.x + WIDE_VIA]
    return [spine.x]


def draw_buffer(canvas, cell):
    rows, columns, caps = build_rows(cell)
    gap = place_across(rows, columns, caps)
    half_ring = RING_WIDTH["mvpsd"] // 2
    outer = [segment.x0 - half_ring - WELL_OVER_TAP for row in rows for segment in row.segments] + \
            [segment.x1 + half_ring + WELL_OVER_TAP for row in rows for segment in row.segments] + \
            [cap.x + cap.m3_half[0] for cap in caps]
    edges = {"west": min(outer) - PORT_MARGIN, "east": max(outer) + PORT_MARGIN}
    ranges = {"w": (rows[0].segments[0].x0 + 600, rows[0].segments[0].x1 - 600),
              "e": (rows[1].segments[1].x0 + 600, rows[1].segments[1].x1 - 600),
              "": (min(outer) + 600, max(outer) - 600)}

    # rows need their heights before the pins exist, and the pins only need x to plan the tracks
    for row in rows:
        row.y0, row.y1 = 0, row_height(row)
    place_in_row(rows)
    pins = pins_of(rows)
    halves = halves_of(pins, gap)
    for net, (channel, region, _) in PORT_PLACES.items():
        if not any(piece == (channel, region) and name == net for piece, name in halves):
            raise ValueError(f"port {net} has no track in channel {channel}{region}")

    # capacitor straps down to the channel under them: net, x, channel, levels
    levels = (2 * CAP_CHANNEL, 2 * CAP_CHANNEL + 1)
    straps = []
    for cap in caps:
        top, bottom = cap.device.nodes
        if bottom != "out" or top not in ("gp", "gn"):
            raise ValueError(f"{cap.device.name} should join gp or gn to out, not {top} to {bottom}")
        straps += [(top, cap.top_x, CAP_CHANNEL, levels), ("out", cap.bottom_x, CAP_CHANNEL, levels)]

    # no spine above that channel within capm.11 of the capacitors
    low = min(cap.x - cap.m3_half[0] for cap in caps) - CAP_M3_CLEAR
    high = max(cap.x + cap.m3_half[0] for cap in caps) + CAP_M3_CLEAR
    band = [((low + high) // 2, (levels[1], 2 * len(rows)), high - low)]
    spines, keys = plan_spines(pins, halves, straps, ranges, band)

    # tracks of each channel piece
    extent = {}
    for net, own in keys.items():
        for channel, region, half in sorted(own):
            xs = [pin.x for pin in pins if pin.net == net and pin.channel == channel
                  and region_of(channel, pin.x, gap) == region and half in halves.get(((channel, region), net), {half})
                  and (half == MEETING or (half == LOWER) == pin.below)]
            for spine in spines:
                if spine.net == net and spine.channels[0] <= channel <= spine.channels[1] \
                        and (not region or spine.region == region):
                    xs += spine_vias(spine)
            xs += [x for name, x, target, _ in straps if name == net and target == channel]
            if not xs:
                raise ValueError(f"{net} has an empty track in channel {channel}{region}")
            low, high = track_extent(xs)
            place = PORT_PLACES.get(net)
            if place and place[:2] == (channel, region):
                if place[2] == "west":
                    low = edges["west"]
                else:
                    high = edges["east"]
            extent[channel, region, half, net] = (low, high)
    tracks = {}
    for channel in range(len(rows) + 1):
        for region in ("", "w", "e"):
            for half in (LOWER, MEETING, UPPER):
                spans = {net: span for (c, r, h, net), span in extent.items() if (c, r, h) == (channel, region, half)}
                assigned, count = pack_tracks(spans)
                for slot in range(count):
                    nets = [net for net, index in assigned.items() if index == slot]
                    tracks.setdefault((channel, region), []).append(
                        (max(width_of(net) for net in nets), [(half, net) for net in nets]))
    track_y, _ = place_upward(rows, tracks, caps)
    y_at = {}
    for piece, items in tracks.items():
        for (_, members), y in zip(items, track_y[piece]):
            for half, net in members:
                y_at[(*piece, half, net)] = y
    pins = pins_of(rows)

    return draw_all(canvas, rows, caps, gap, pins, halves, spines, straps, extent, y_at, edges)


def place_in_row(rows):
    """y of every device inside its row, with its sources and drains toward their channel."""
    half_ring = RING_WIDTH["mvpsd"] // 2
    for row in rows:
        for mos in row.mos():
            if mos.gate == "top":
                mos.y0 = row.y0 + half_ring + HV_MARGIN
            else:
                mos.y0 = row.y1 - half_ring - HV_MARGIN - mos.finger
        for segment in row.segments:
            for item in segment.items:
                if isinstance(item, Resistor):
                    item.y = (row.y0 + row.y1) // 2


def place_upward(rows, tracks, caps):
    """y of every row, track and capacitor, from channel 0 at the bottom. The capacitors stand
    on CAP_CHANNEL with capm.11 to its tracks, and the channel between the bias rows grows
    until they end under the cell's top edge."""
    half_ring = RING_WIDTH["mvpsd"] // 2
    grown = len(rows) - 1
    extra = 0
    while True:
        cursor = 0
        track_y = {}
        span = {}
        for channel in range(len(rows) + 1):
            stacks = {piece: items for piece, items in tracks.items() if piece[0] == channel}
            height = max([sum(width for width, _ in items) + TRACK_SPACE * (len(items) - 1)
                          for items in stacks.values() if items] + [0])
            if channel == 0:
                start = cursor
                top = start + height
            else:
                below = rows[channel - 1]
                room = height + 2 * RING_TO_TRACK + (extra if channel == grown else 0)
                if channel < len(rows):
                    room = max(room, least_gap(below, rows[channel]))
                start = cursor + (room - height) // 2 // 10 * 10
                top = cursor + room
            for piece, items in stacks.items():
                y = start
                track_y[piece] = []
                for width, _ in items:
                    track_y[piece].append(y + width // 2)
                    y += width + TRACK_SPACE
            span[channel] = (start, start + height)
            if channel < len(rows):
                row = rows[channel]
                shift = (top + (RING_TO_TRACK if channel == 0 else 0)) - row.y0
                row.y0 += shift
                row.y1 += shift
                cursor = row.y1
        top = max(span[len(rows)][1], rows[-1].y1 + half_ring)
        plate = -(-(span[CAP_CHANNEL][1] + CAP_M3_CLEAR) // 10) * 10
        for cap in caps:
            cap.y = plate + cap.half_y
        short = max(cap.y + cap.m3_half[1] for cap in caps) - top
        if short <= 0:
            break
        extra += -(-short // 10) * 10
    place_in_row(rows)
    return track_y, span


def draw_all(canvas, rows, caps, gap, pins, halves, spines, straps, extent, y_at, edges):
    wires = Wires(canvas, "test_buf")
    half_ring = RING_WIDTH["mvpsd"] // 2
    placed = {}

    # devices, rings and wells
    for row in rows:
        for segment in row.segments:
            for item in segment.items:
                if isinstance(item, Resistor):
                    canvas.device(item.device, item.x, item.y, 90)
                    placed[item.device.name] = (item.x, item.y)
                else:
                    canvas.device(item.device, item.x, item.origin_y())
                    placed[item.device.name] = (item.x, item.origin_y())
            canvas.ring(segment.diffusion, segment.x0, row.y0, segment.x1, row.y1)
            if segment.diffusion == "mvnsd":
                well = half_ring + WELL_OVER_TAP
                canvas.rect("nwell", segment.x0 - well, row.y0 - well, segment.x1 + well, row.y1 + well)
    plates = {}
    for cap in caps:
        canvas.device(cap.device, cap.x, cap.y)
        placed[cap.device.name] = (cap.x, cap.y)
        plates[cap.device.name] = cap.plate()
        wires.note("out", "m3", *cap.m3())
        wires.note(cap.device.nodes[0], "m4", *cap.top_metal())
        wires.note("out", "m4", *cap.bottom_strip())

    # gate bars
    for row in rows:
        for mos in row.mos():
            if mos.count > 1:
                low, high = mos.gate_pad()
                reach = mos.length // 2 - 20
                wires.rect(mos.device.nodes[1], "m1", mos.fingers()[0] - reach, low, mos.fingers()[-1] + reach, high)

    # stubs, tying each ring to its supply where a supply stub crosses it
    ties = {}
    landings = {}
    for pin in pins:
        region = region_of(pin.channel, pin.x, gap)
        chosen = halves[(pin.channel, region), pin.net]
        half = MEETING if MEETING in chosen else (LOWER if pin.below else UPPER)
        end = y_at[pin.channel, region, half, pin.net]
        wires.via1(pin.net, pin.x, pin.y)
        wires.vline(pin.net, "m2", pin.x, pin.y, end, STUB)
        landings.setdefault((pin.net, end), []).append(pin.x)
        row = rows[pin.row]
        for segment in row.segments:
            if not segment.x0 < pin.x < segment.x1:
                continue
            supply = "vdd_test" if segment.diffusion == "mvnsd" else "vss"
            for ring_y in (row.y0, row.y1):
                if pin.net == supply and min(pin.y, end) < ring_y < max(pin.y, end):
                    wires.mcon(supply, pin.x, ring_y)
                    wires.via1(supply, pin.x, ring_y)
                    ties[id(segment)] = True
    wires.landings(landings, VIA_MERGE)
    for row in rows:
        for segment in row.segments:
            if id(segment) not in ties:
                raise ValueError(f"the {segment.diffusion} ring at x = {segment.x0} to {segment.x1}, y = {row.y0} to {row.y1} has no supply stub to tie it")

    # tracks
    for (channel, region, half, net), (low, high) in extent.items():
        wires.hline(net, "m3", low, high, y_at[channel, region, half, net], width_of(net))

    # spines
    for spine in spines:
        stops = [y for (channel, region, half, net), y in y_at.items()
                 if net == spine.net and spine.channels[0] <= channel <= spine.channels[1]
                 and (not region or region == spine.region)]
        for y in stops:
            for x in spine_vias(spine):
                wires.via3(spine.net, x, y)
        pad = SPINE_PAD // 2
        wires.vline(spine.net, "m4", spine.x, min(stops) - pad, max(stops) + pad, spine.width)

    # capacitor straps, down from the top plate and from the bottom plate's metal4 strip
    for cap in caps:
        top = cap.device.nodes[0]
        for net, x, start in ((top, cap.top_x, cap.top_metal()[1] + 200), ("out", cap.bottom_x, cap.y)):
            y = max(y for (c, r, h, n), y in y_at.items() if (c, r, n) == (CAP_CHANNEL, "", net))
            width = WIDE_TRACK if net in WIDE else CAP_STRAP
            wires.via3(net, x, y)
            wires.vline(net, "m4", x, y - SPINE_PAD // 2, start, width)

    # ports on the ends of their tracks
    ports = {}
    for net, (channel, region, edge) in PORT_PLACES.items():
        (half, y), = [(h, y) for (c, r, h, n), y in y_at.items() if (c, r, n) == (channel, region, net)][:1]
        x0 = edges[edge] if edge == "west" else edges[edge] - PORT_LABEL
        width = width_of(net)
        canvas.port(net, "m3", x0 + PORT_LABEL // 2, y, PORT_LABEL, width)
        ports[net] = (x0, y - width // 2, x0 + PORT_LABEL, y + width // 2)

    wires.check()
    check_capacitors(wires.by_net, plates)
    check_rows_clear(rows, caps)
    bbox = canvas.bbox()
    return BufferDrawing(wires.by_net, placed, ports, plates, bbox)


def check_capacitors(by_net, plates):
    """Refuse metal3 closer to a capacitor plate than capm.11 allows, other than the plate's own,
    and any via3 of ours closer than capm.5."""
    clear = {"m3": CAP_M3_CLEAR, "via3": CAP_VIA3_CLEAR}
    for name, (x0, y0, x1, y1) in plates.items():
        for net, shapes in by_net.items():
            for layer, a0, b0, a1, b1 in shapes:
                if layer not in clear or (layer == "m3" and a0 <= x0 and x1 <= a1 and b0 <= y0 and y1 <= b1):
                    continue
                dx = max(a0 - x1, x0 - a1, 0)
                dy = max(b0 - y1, y0 - b1, 0)
                if dx * dx + dy * dy < clear[layer] * clear[layer]:
                    raise ValueError(f"{layer} of {net} at {(a0, b0, a1, b1)} is too close to the plate of {name}")


def check_rows_clear(rows, caps):
    """Refuse a capacitor whose metal3 reaches into the well or ring of a row."""
    well = RING_WIDTH["mvpsd"] // 2 + WELL_OVER_TAP
    for cap in caps:
        x0, y0, x1, y1 = cap.m3()
        for row in rows:
            for segment in row.segments:
                if x0 < segment.x1 + well and segment.x0 - well < x1 and y0 < row.y1 + well and row.y0 - well < y1:
                    raise ValueError(f"{cap.device.name} reaches into the ring at x = {segment.x0} to {segment.x1}, "
                                     f"y = {row.y0} to {row.y1}")


def draw(cell):
    canvas = Canvas()
    draw_buffer(canvas, cell)
    return canvas


def script(cell, gds_path):
    return session.script(draw(cell), CELL, cell.ports, gds_path)


def build(out_dir, rcfile=None, timeout=600):
    """Draw test_buf, run its Magic script, and return the script and GDS paths."""
    cell = buffer.test_buf()
    return session.build(CELL, draw(cell), cell.ports, out_dir, rcfile, timeout)
