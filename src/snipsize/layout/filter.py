"""Split-element PPF of ppf_core with its drivers and clock-phase inverters."""

import itertools
from dataclasses import dataclass
from typing import NamedTuple

from .. import ppf
from .canvas import (GRID, HV_MARGIN, MOS_DIFF, MOS_GATE_PAD, PTAP_TO_NTAP, RING_SPACE, RING_WIDTH, VIA_PAD,
                     WELL_OVER_TAP, mos_kind, nm, pack_tracks, stack)

# Generator geometry in nm, read from sky130A.tcl and from cells the generators drew
# here: res_high_po_0p35 (w 0.35) and cap_mim_m3_1.
RES_PITCH = 830  # 0.35 um body plus the generator's res_spacing
RES_DELTA = 80  # l_delta, taken off each end of the drawn body
RES_HEAD = 2160  # xpc head at each end
RES_HEAD_METAL = 25  # start of the head's metal1, past the end of the body
RES_TO_RING = 480  # generator's spacing from resistor to a psub guard ring
MIM_SHIFT = 730  # the plate sits this far left of the cell origin, beside its bottom contact
MIM_METAL3 = (930, 200)  # bottom plate metal3 beyond the plate, across and along
MIM_TOP_INSET = 195  # top-plate metal4 inside the plate edge

# our own spacings (nm)
TRACK = 420  # metal2 tracks over the resistor heads, room for a via2 landing
TRACK_START = 1925  # first track, from the end of the resistor body
CLOCK_TRACK = 440
HV_GAP = 1500  # resistor ring to the thick-oxide region
LANE = 1500  # two lanes on one source rail
RAIL = (460, 800)  # source and drain rails, from the lane centre
SLOT_FIRST = -1000  # metal3 slots over a column, from the driver lane
SLOT_PITCH = 700
SLOTS = 6
MIM_GAP = 1200  # capm.2b, between bottom plates of two nets
MIM_ROW_GAP = 1600  # plates of one column
MIM_UNRELATED = 1340  # Magic's capm.11, plate to metal3 that does not surround it
NECK = 300
OUT_BUS_GAP = 600
RISER_CLEAR = 1260  # output bus to drive riser, to keep their coupling small
COLUMN_CLEAR = 700  # inverter column to drive riser
BUS = 600
OUT_RISER = 400  # metal4 riser of each output


# placement and routing helpers

def resistor_order(n_r1, n_r2):
    """Chain of each resistor position, left to right.

    Position i and its mirror hold one unit each of the same chain in the two halves, so
    the halves see the same gradients. The first pair of each chain puts the P half on
    the left, which makes the two leftmost units the ends at ppf_outp. Every other pair
    takes the side that brings its chain's centroid closest to the middle.
    """
    pairs = n_r1 + n_r2
    kinds = ["r2"] * pairs
    for index in range(n_r1):
        kinds[int((index + 0.5) * pairs / n_r1)] = "r1"
    size = 2 * pairs
    middle = (size - 1) / 2
    p_left = [True] * pairs
    for kind in ("r1", "r2"):
        first, *rest = [index for index in range(pairs) if kinds[index] == kind]
        best = None
        for choice in itertools.product((True, False), repeat=len(rest)):
            offset = first - middle + sum((index - middle) if left else (middle - index)
                                          for index, left in zip(rest, choice))
            repeats = sum(a == b for a, b in zip(choice, choice[1:]))
            if best is None or (abs(offset), repeats) < best[0]:
                best = ((abs(offset), repeats), choice)
        for index, left in zip(rest, best[1]):
            p_left[index] = left
    order = [None] * size
    for index, kind in enumerate(kinds):
        p, n = (index, size - 1 - index) if p_left[index] else (size - 1 - index, index)
        order[p], order[n] = kind + "p", kind + "n"
    return order


def chain_from_output(devices, out):
    """(device, node toward the output, node away from it), from the output end."""
    if devices[-1].nodes[1] == out:
        ordered = [(device, device.nodes[1], device.nodes[0]) for device in reversed(devices)]
    elif devices[0].nodes[0] == out:
        ordered = [(device, device.nodes[0], device.nodes[1]) for device in devices]
    else:
        raise ValueError(f"chain {devices[0].group} does not end at {out}")
    for (_, _, away), (_, toward, _) in zip(ordered, ordered[1:]):
        if away != toward:
            raise ValueError(f"chain {devices[0].group} is not a series chain")
    return ordered


def grid_shape(total):
    """Rows (odd, so the channels pair up under rotation) and columns of the MIM array."""
    shapes = [(rows, total // rows) for rows in range(1, total + 1, 2)
              if total % rows == 0 and (total // rows) % 2 == 0]
    if not shapes:
        raise ValueError(f"{total} MIM units do not fill an array of odd rows and even columns")
    return min(shapes, key=lambda shape: (abs(shape[1] - 1.6 * shape[0]), shape))


def column_centres(pattern, width):
    centres = [0]
    for left, right in zip(pattern, pattern[1:]):
        centres.append(centres[-1] + width + (0 if left == right else MIM_GAP))
    middle = (centres[0] + centres[-1]) // 2
    return [x - middle for x in centres]


def column_pattern(columns, width):
    """True for columns on the N plate. Column c and its image always take opposite plates.

    The first column runs along the ppf_outp bus, so it takes the N plate (C1 of the P
    half). The bus then couples to the larger bank, which keeps k closer to drawn than
    coupling to C2 does.
    """
    best = None
    for choice in itertools.product((True, False), repeat=columns // 2):
        pattern = list(choice) + [not value for value in reversed(choice)]
        centres = column_centres(pattern, width)
        offset = abs(sum(x for x, n_plate in zip(centres, pattern) if n_plate))
        key = (offset, centres[-1] - centres[0], not pattern[0], pattern)
        if best is None or key < best[0]:
            best = (key, pattern)
    return best[1]


def choose_sites(sites, count, tiebreak):
    """Indices of count sites whose centroid is closest to the middle of the array."""
    best = None
    for chosen in itertools.combinations(range(len(sites)), count):
        offset = abs(sum(sites[index][0] for index in chosen)) + abs(sum(sites[index][1] for index in chosen))
        if best is not None and offset > best[0][0]:
            continue
        key = (offset, tiebreak(set(chosen)), chosen)
        if best is None or key < best[0]:
            best = (key, chosen)
    return set(best[1])


def inverter_sides(cell):
    """Inverter groups of each column: the driver first, then its share of the clock phases."""
    groups = list(dict.fromkeys(device.group for device in cell.devices))
    phases = [group for group in groups if group.startswith("pre_")]
    left = (len(phases) + 1) // 2
    return {-1: [ppf.HALVES["p"]["inphase"]] + phases[:left],
            1: [ppf.HALVES["n"]["inphase"]] + phases[left:]}


def tiers_of(inverters):
    """Two lanes per tier: the driver and one clock phase at the bottom, further phases above."""
    tiers = [[inverters[0], inverters[1] if len(inverters) > 1 else None]]
    rest = inverters[2:]
    for index in range(0, len(rest), 2):
        pair = rest[index:index + 2]
        tiers.append(pair + [None] * (2 - len(pair)))
    return tiers


class Floorplan:
    """Coordinates of the filter in nm, centred on x = 0 and on the resistor array."""

    def __init__(self, cell, sizes):
        self.cell = cell
        length = nm(sizes.res_length_um) - 2 * RES_DELTA
        if length % (2 * GRID):
            raise ValueError("the resistor body is off the layout grid")
        self.half_body = length // 2
        self.cap_side = nm(sizes.cap_side_um)

        # resistor array
        count = sum(len(cell.group(group)) for group in ("r1p", "r2p", "r1n", "r2n"))
        self.res_x = [(2 * index - (count - 1)) * RES_PITCH // 2 for index in range(count)]
        self.res_ring_x = self.res_x[-1] + 175 + RES_TO_RING + 85
        self.res_ring_y = self.half_body + RES_HEAD + RES_TO_RING + 85
        self.floor = -self.res_ring_y - 85
        self.track_y = self.half_body + TRACK_START
        self.drive_low = -(self.track_y + 400)

        # inverter columns, measured outward from the centre line
        well = WELL_OVER_TAP + RING_WIDTH["mvnsd"] + RING_SPACE + MOS_DIFF
        self.u_drv = self.res_ring_x + 85 + HV_GAP + well
        self.u_outer = self.u_drv + LANE + well

        # MIM array
        side = self.cap_side
        self.cap_width = side + 2 * MIM_METAL3[0]
        self.cap_pitch = side + MIM_ROW_GAP
        total = sum(len(cell.group(group)) for group in ("c1p", "c2p", "c1n", "c2n"))
        self.cap_rows, self.cap_columns = grid_shape(total)
        self.cap_pattern = column_pattern(self.cap_columns, self.cap_width)
        self.cap_x = column_centres(self.cap_pattern, self.cap_width)
        self.cap_half = self.cap_x[-1] + self.cap_width // 2
        self.out_bus_x = self.cap_half + OUT_BUS_GAP
        self.riser_x = max(self.cap_half - MIM_METAL3[0] + MIM_SHIFT + MIM_UNRELATED + BUS // 2,
                           self.out_bus_x + RISER_CLEAR, self.u_outer + COLUMN_CLEAR)
        self.edge = self.riser_x + BUS // 2

        # drive bus, MIM rows and the top bus above the resistor array
        self.drive_bus_y = self.res_ring_y + 85 + BUS + BUS // 2
        self.cap_y0 = self.drive_bus_y + BUS // 2 + side // 2 + MIM_UNRELATED
        self.cap_y = [self.cap_y0 + row * self.cap_pitch for row in range(self.cap_rows)]
        self.top_bus_y = self.cap_y[-1] + side // 2 + MIM_UNRELATED + BUS // 2


class Riser(NamedTuple):
    x: int
    top: int


@dataclass(frozen=True)
class FilterDrawing:
    """The filter as the other blocks of ppf_core see it, in nm.

    bbox holds every shape and device of the filter. Each output's metal4 riser (OUT_RISER
    wide) can be extended upward from its top, because nothing else on metal4 lies above it.
    supplies holds the y of the vdd and vss metal2 tracks, which run across the whole width.
    """
    plan: Floorplan
    bbox: tuple
    risers: dict
    supplies: dict


def draw_filter(canvas, cell, sizes):
    plan = Floorplan(cell, sizes)
    first = len(canvas.shapes)
    clock_pins = []
    drives = {}

    for sign, groups in inverter_sides(cell).items():
        if {device.nodes[0] for device in cell.group(groups[0])} != {groups[0]}:
            raise ValueError(f"the fingers of {groups[0]} should all drive {groups[0]}")
        drives[groups[0]] = draw_column(canvas, plan, sign, [cell.group(group) for group in groups], clock_pins)
    ends = draw_resistors(canvas, plan, drives)
    risers = draw_capacitors(canvas, plan, ends)
    draw_drives(canvas, plan, drives)
    supplies = draw_clock_channel(canvas, plan, clock_pins)
    return FilterDrawing(plan, canvas.bbox(first), risers, supplies)


def draw_resistors(canvas, plan, drives):
    """Resistor array in its psub ring, series links on metal2 tracks over the heads."""
    cell = plan.cell
    order = resistor_order(len(cell.group("r1p")), len(cell.group("r2p")))
    pins = {1: {}, -1: {}}
    for group in ("r1p", "r2p", "r1n", "r2n"):
        devices = cell.group(group)
        positions = [index for index, name in enumerate(order) if name == group]
        if len(positions) != len(devices):
            raise ValueError(f"{group}: {len(devices)} units for {len(positions)} places")
        if group.endswith("n"):
            positions.reverse()

        # the output end is the outermost unit, and successive units link at alternate heads
        for step, (device, toward, away) in enumerate(chain_from_output(devices, ppf.HALVES[group[-1]]["out"])):
            x = plan.res_x[positions[step]]
            top, bottom = (toward, away) if step % 2 == 0 else (away, toward)
            canvas.device(device, x, 0)
            pins[1].setdefault(top, []).append(x)
            pins[-1].setdefault(bottom, []).append(x)

    canvas.ring("psd", -plan.res_ring_x, -plan.res_ring_y, plan.res_ring_x, plan.res_ring_y)

    # Outputs leave the top towards the output buses. A drive lands on its driver's drain
    # rail at the bottom, or on the driver's metal3 riser at the top.
    outputs = {ppf.HALVES["p"]["out"]: -plan.out_bus_x, ppf.HALVES["n"]["out"]: plan.out_bus_x}
    if outputs.keys() & pins[-1].keys():
        raise ValueError("an output of the resistor array ended on its bottom side")
    ends = {}
    for sign in (1, -1):
        exits = {net: (riser_x if sign > 0 else rail_x) for net, (rail_x, riser_x) in drives.items()}
        if sign > 0:
            exits.update(outputs)
        spans = {}
        for net, xs in pins[sign].items():
            xs = xs + ([exits[net]] if net in exits else [])
            spans[net] = (min(xs), max(xs))
        tracks, count = pack_tracks(spans, ppf.mirror_net)
        if count > 8:
            raise ValueError(f"the resistor array needs {count} tracks on one side")
        head = sign * (plan.half_body + RES_HEAD_METAL + 100)
        for net, track in tracks.items():
            y = sign * (plan.track_y - TRACK * track)
            lo, hi = spans[net]
            canvas.hline("m2", lo - VIA_PAD, hi + VIA_PAD, y, 260)
            for x in pins[sign][net]:
                canvas.via1(x, y)
                if sign * y < sign * head:
                    canvas.rect("m1", x - 130, y, x + 130, head)
            if net in outputs:
                ends[net] = (exits[net], y)
            elif net in exits and sign > 0:
                canvas.via2(exits[net], y, "x")
            elif net in exits:
                canvas.via1(exits[net], y)
    return ends


def draw_capacitors(canvas, plan, ends):
    """MIM array in common-centroid order, top plates on metal4 channels between the rows.

    Columns alternate between the two drive nets as bottom plates, and every unit of the
    P half has its point image in the N half. The channels between rows alternate between
    ppf_outp and ppf_outn, and each unit's top plate steps up or down to the channel of
    its own net. Returns the metal4 riser of each output.
    """
    cell = plan.cell
    side = plan.cap_side
    rows, columns = plan.cap_rows, plan.cap_columns
    p_top, n_top = ppf.HALVES["p"]["out"], ppf.HALVES["n"]["out"]
    n_plate, p_plate = ppf.HALVES["p"]["opposite"], ppf.HALVES["n"]["opposite"]
    banks = {"c1p": (p_top, n_plate), "c2n": (n_top, n_plate), "c1n": (n_top, p_plate), "c2p": (p_top, p_plate)}
    for group, nodes in banks.items():
        if any(device.nodes != nodes for device in cell.group(group)):
            raise ValueError(f"{group}: top and bottom plates should be {nodes}")

    channel_net = [p_top if channel % 2 == 0 else n_top for channel in range(rows + 1)]
    channel_y = [plan.cap_y0 + (2 * channel - 1) * plan.cap_pitch // 2 for channel in range(rows + 1)]
    middle_row = (rows - 1) / 2
    n_sites = [(plan.cap_x[column], (row - middle_row) * plan.cap_pitch, row, column)
               for row in range(rows) for column in range(columns) if plan.cap_pattern[column]]

    def banks_at(chosen):
        """Bank of every site when C1 of the P half takes the chosen N-plate sites."""
        groups = {}
        for index, (_, _, row, column) in enumerate(n_sites):
            here, image = ("c1p", "c1n") if index in chosen else ("c2n", "c2p")
            groups[(row, column)] = here
            groups[(rows - 1 - row, columns - 1 - column)] = image
        return groups

    def channel_of(row, net):
        return row if channel_net[row] == net else row + 1

    def facing(chosen):
        """Top plates beside a channel of the other output, the main coupling between the two."""
        tops = {site: banks[group][0] for site, group in banks_at(chosen).items()}
        reach = {}
        for (row, column), net in tops.items():
            reach.setdefault(channel_of(row, net), []).append(column)
        count = 0
        for (row, column), net in tops.items():
            for channel in (row, row + 1):
                if channel_net[channel] != net and channel in reach:
                    # ppf_outp channels start at the left edge, ppf_outn channels end at the right one
                    if channel_net[channel] == p_top:
                        count += column <= max(reach[channel])
                    else:
                        count += column >= min(reach[channel])
        return count

    # C1 of the P half takes the best-centred sites of the N plates and C2 of the N half the
    # rest. Every site of the P plates is the point image of one of them.
    chosen = choose_sites(n_sites, len(cell.group("c1p")), facing)
    if len(n_sites) - len(chosen) != len(cell.group("c2n")):
        raise ValueError("the C2 bank of the N half does not fill the rest of its plates")
    units = {group: iter(cell.group(group)) for group in banks}
    placement = {site: next(units[group]) for site, group in sorted(banks_at(chosen).items())}
    strips = {channel: [] for channel in range(rows + 1)}

    # P-plate columns are turned by 180 degrees, which keeps the array point-symmetric
    for (row, column), device in sorted(placement.items()):
        x, y = plan.cap_x[column], plan.cap_y[row]
        flip = 1 if plan.cap_pattern[column] else -1
        canvas.device(device, x, y, 0 if flip > 0 else 180)
        channel = channel_of(row, device.nodes[0])
        plate_x = x - flip * MIM_SHIFT
        edge = y + (1 if channel > row else -1) * (side // 2 - MIM_TOP_INSET)
        canvas.rect("m4", plate_x - 200, edge, plate_x + 200, channel_y[channel])
        strips[channel].append(plate_x)

    # bottom-plate necks and drive buses
    low = plan.cap_y[0] - side // 2 - MIM_METAL3[1]
    high = plan.cap_y[-1] + side // 2 + MIM_METAL3[1]
    reach = side // 2 + MIM_METAL3[0]
    necks = {True: [], False: []}
    for x, n_column in zip(plan.cap_x, plan.cap_pattern):
        x0 = x + reach - NECK if n_column else x - reach
        if n_column:
            canvas.rect("m3", x0, low, x0 + NECK, plan.top_bus_y)
        else:
            canvas.rect("m3", x0, plan.drive_bus_y, x0 + NECK, high)
        necks[n_column].append(x0)
    canvas.hline("m3", -plan.edge, max(necks[False]) + NECK, plan.drive_bus_y, BUS)
    canvas.hline("m3", min(necks[True]), plan.edge, plan.top_bus_y, BUS)

    # output channels and buses
    for channel, xs in strips.items():
        if not xs:
            continue
        if channel_net[channel] == p_top:
            canvas.hline("m4", -plan.out_bus_x - 200, max(xs) + 200, channel_y[channel], 300)
        else:
            canvas.hline("m4", min(xs) - 200, plan.out_bus_x + 200, channel_y[channel], 300)
    risers = {}
    for net in (p_top, n_top):
        x, y = ends[net]
        risers[net] = Riser(x, channel_y[-1] + 150)
        canvas.pad("m3", x, y, 500, 500)
        canvas.via2(x, y)
        canvas.via3(x, y)
        canvas.vline("m4", x, y - 200, risers[net].top, OUT_RISER)
        canvas.port(net, "m4", x, channel_y[0], OUT_RISER, 300)
    return risers


def draw_column(canvas, plan, sign, inverters, clock_pins):
    """Inverters beside the resistor array, the driver in the inner lane of the bottom tier.

    Clock-phase inverters take the outer lane of the bottom tier and both lanes of the
    tiers above. Those above bring their input and output down to the clock channel on
    metal3, over the bottom tier. Returns the x of the driver's drain rail and of its riser.
    """
    half_ring = RING_WIDTH["mvpsd"] // 2
    lanes = (plan.u_drv, plan.u_drv + LANE)
    ring_u = (lanes[0] - MOS_DIFF - RING_SPACE - half_ring, lanes[1] + MOS_DIFF + RING_SPACE + half_ring)
    source = (lanes[0] + RAIL[0], lanes[1] - RAIL[0])
    source_u = (source[0] + source[1]) // 2
    slots = [plan.u_drv + SLOT_FIRST + SLOT_PITCH * index for index in range(SLOTS)]
    riser_u = plan.u_drv + SLOT_FIRST - SLOT_PITCH

    def x(u):
        return sign * u

    def rail(u0, u1, y0, y1, layer="m1"):
        canvas.rect(layer, x(u0), y0, x(u1), y1)

    def take_slot(u):
        if not slots:
            raise ValueError("too many clock-phase inverters for one column")
        slot = min(slots, key=lambda candidate: abs(candidate - u))
        slots.remove(slot)
        return slot

    outer = plan.floor
    rings = {"nfet": [], "pfet": []}
    drive = None
    for level, tier in enumerate(tiers_of(inverters)):
        place = {}
        regions = {}
        for kind in ("nfet", "pfet"):
            bottom = outer + 2 * half_ring + HV_MARGIN
            top = bottom
            for u, devices in zip(lanes, tier):
                own = sorted((device for device in devices or () if mos_kind(device) == kind),
                             key=lambda device: device.name)
                for device, y in zip(own, stack(own, bottom, kind)):
                    place[device.name] = (device, u, y, kind)
                    top = max(top, y + nm(device.params["w"]) // 2)
            regions[kind] = (bottom - HV_MARGIN - half_ring, top + HV_MARGIN + half_ring)
            rings[kind].append(regions[kind])
            outer = regions[kind][1] + half_ring + PTAP_TO_NTAP

        # p-tap ring round the nfets, n-well and n-tap ring round the pfets
        for kind, diffusion in (("nfet", "mvpsd"), ("pfet", "mvnsd")):
            low, high = regions[kind]
            canvas.ring(diffusion, min(x(ring_u[0]), x(ring_u[1])), low, max(x(ring_u[0]), x(ring_u[1])), high)
        low, high = regions["pfet"]
        well = half_ring + WELL_OVER_TAP
        rail(ring_u[0] - well, ring_u[1] + well, low - well, high + well, "nwell")
        for device, u, y, kind in place.values():
            canvas.device(device, x(u), y)

        # both lanes' sources on one rail, tied to the rings
        for kind in ("nfet", "pfet"):
            low, high = regions[kind]
            rail(*source, low - 85, high + 85)
            for y in (low, high):
                canvas.mcon(x(source_u), y)
        if level == 0:
            clock_pins.append((x(source_u), "vss", regions["nfet"][0], "m1"))

        for lane, (u, devices) in enumerate(zip(lanes, tier)):
            if devices is None:
                continue
            gates = {device.nodes[1] for device in devices}
            outputs = {device.nodes[0] for device in devices}
            if len(gates) != 1 or len(outputs) != 1:
                raise ValueError(f"{devices[0].group}: one input and one output expected")
            gate, output = gates.pop(), outputs.pop()
            own = [place[device.name] for device in devices]
            top_device, _, top_y, top_kind = max(own, key=lambda item: item[2])
            low_device, _, low_y, low_kind = min(own, key=lambda item: item[2])
            diff_high = top_y + nm(top_device.params["w"]) // 2
            diff_low = low_y - nm(low_device.params["w"]) // 2
            gate_top = diff_high + MOS_GATE_PAD[top_kind]
            drain = (u - RAIL[1], u - RAIL[0]) if lane == 0 else (u + RAIL[0], u + RAIL[1])
            drain_u = (drain[0] + drain[1]) // 2

            if level == 0 and lane == 0:
                # driver drain rail and its riser to the drive bus
                jog = regions["pfet"][1] + half_ring + PTAP_TO_NTAP // 2
                rail(*drain, plan.drive_low, jog + 180)
                canvas.via1(x(drain_u), jog)
                canvas.hline("m2", x(drain_u), x(riser_u), jog, 280)
                canvas.via2(x(riser_u), jog)
                canvas.vline("m3", x(riser_u), jog, plan.drive_bus_y, 300)
                clock_pins.append((x(u), gate, gate_top, "m1"))
                drive = (x(drain_u), x(riser_u))
            elif level == 0:
                rail(*drain, diff_low, diff_high)
                clock_pins.append((x(u), gate, gate_top, "m1"))
                clock_pins.append((x(drain_u), output, diff_high, "m1"))
            else:
                # gate and drain down to the clock channel on metal3
                gate_low = diff_low - MOS_GATE_PAD[low_kind]
                rail(*drain, diff_low, diff_high)
                canvas.vline("m1", x(u), gate_low - 360, gate_top, 140)
                for net, at, y in ((gate, u, gate_low - 180), (output, drain_u, diff_low + 400)):
                    slot = take_slot(at)
                    canvas.via1(x(at), y)
                    canvas.hline("m2", x(at), x(slot), y, 280)
                    canvas.via2(x(slot), y, "x")
                    clock_pins.append((x(slot), net, y, "m3"))

    # p-tap rings to vss on the inner side, n-tap rings to vdd on the outer side
    for kind, u, net in (("nfet", ring_u[0], "vss"), ("pfet", ring_u[1], "vdd")):
        first, last = rings[kind][0][0], rings[kind][-1][1]
        if kind == "pfet":
            clock_pins.append((x(u), net, last + 85, "m1"))
        elif len(rings[kind]) > 1:
            canvas.vline("m1", x(u), first + 600, last - 600, 270)
        else:
            continue
        for low, _ in rings[kind]:
            canvas.mcon(x(u), low + 800)
    if rings["pfet"][-1][1] + half_ring + WELL_OVER_TAP > plan.half_body:
        raise ValueError("the inverter columns are taller than the resistor array")
    return drive


def draw_drives(canvas, plan, drives):
    """Drive risers at the cell edges, which also carry the drive from the right column to the top bus."""
    y = plan.drive_bus_y
    for net, (_, riser) in drives.items():
        sign = 1 if riser > 0 else -1
        canvas.hline("m3", riser, sign * plan.edge, y, BUS)
        canvas.vline("m3", sign * plan.riser_x, y - BUS // 2, plan.top_bus_y + BUS // 2, BUS)
        canvas.port(net, "m3", sign * plan.riser_x, (y + plan.top_bus_y) // 2, BUS, BUS)


def draw_clock_channel(canvas, plan, clock_pins):
    """Metal2 tracks under the resistor array for the clock phases and both supplies. Returns
    the y of each supply track."""
    top = plan.floor - 600
    pins = clock_pins + [(0, "vss", -plan.res_ring_y, "m1")]
    canvas.mcon(0, -plan.res_ring_y)
    nets = {}
    for xp, net, _, _ in pins:
        nets.setdefault(net, []).append(xp)
    nets["clk_drive"] = nets.get("clk_drive", []) + [-plan.edge]
    spans = {net: (min(xs), max(xs)) for net, xs in nets.items() if len(xs) > 1}
    for net in ("vdd", "vss"):
        spans[net] = (-plan.edge, plan.edge)
    tracks, _ = pack_tracks(spans, ppf.mirror_net)
    track_y = {net: top - CLOCK_TRACK * index for net, index in tracks.items()}
    for net, (lo, hi) in spans.items():
        canvas.hline("m2", max(lo - VIA_PAD, -plan.edge), min(hi + VIA_PAD, plan.edge), track_y[net], 280)

    for xp, net, y_top, layer in pins:
        if net not in track_y:
            # an output that nothing else uses still needs metal3 of legal area
            if layer == "m3":
                canvas.vline("m3", xp, y_top - 800, y_top, 300)
            continue
        y = track_y[net]
        if layer == "m1":
            canvas.vline("m1", xp, y - 180, y_top, 270 if net in ("vss", "vdd") else 140)
            canvas.via1(xp, y)
        else:
            canvas.vline("m3", xp, y - 165, y_top, 300)
            canvas.via2(xp, y, "x")
    for net, offset in (("clk_drive", 200), ("vdd", 700), ("vss", 700)):
        canvas.port(net, "m2", -plan.edge + offset, track_y[net], 400, 280)
    return {net: track_y[net] for net in ("vdd", "vss")}
