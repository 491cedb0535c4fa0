"""Multi-finger g5v0d10v5 transistors and the net-tagged wiring that the row blocks draw with."""

import math
from dataclasses import replace

from .canvas import MOS_GATE_PAD, mos_kind, nm

# g5v0d10v5 generator geometry (nm), read from cells drawn here with the gate contacted on one side
FINGER_SPACE = 290  # diffusion between two gates and beyond the outer ones
GATE_PAD_INNER = {"nfet": 160, "pfet": 205}  # gate contact metal1, from the diffusion edge
GATE_PAD_INSET = 20  # gate contact metal1 inside the ends of the gate
ORIGIN_SHIFT = {"nfet": 155, "pfet": 180}  # diffusion centre from the cell origin, away from the contact
FINGER_MAX = 4000
FINGER_MIN = 420

# wiring
TRACK_END = 210  # beyond the last via on a track
TRACK_MIN = 900  # metal3 area of at least 0.24 um2
SPACING = {"m2": 140, "m3": 300, "m4": 300}
# Metal 4 at least 3 um wide needs 0.4 um to other metal 4 (m4.5ab, met4.5b), such as a MIM top plate.
WIDE_SPACING = {"m4": (3000, 400)}


def finger_count(device, most=FINGER_MAX):
    """Fingers of at most `most` nm, each on the 10 nm grid."""
    width = nm(device.params["w"])
    count = math.ceil(width / most)
    while width % count or (width // count) % 10:
        count += 1
    if width // count < FINGER_MIN:
        raise ValueError(f"{device.name}: w = {device.params['w']} um splits into no fingers on the 10 nm grid")
    return count


class Mos:
    """One generator transistor, its fingers side by side, the gate contacted on one side."""

    def __init__(self, device, gate, side, x=0, bottom=0, most=FINGER_MAX):
        self.kind = mos_kind(device)
        self.count = finger_count(device, most)
        self.length = nm(device.params["l"])
        self.finger = nm(device.params["w"]) // self.count
        self.gate, self.side = gate, side
        self.x, self.y0 = x, bottom
        self.device = replace(device, params={**device.params, "nf": self.count, "gate": gate})

    @property
    def half(self):
        return (self.count * self.length + (self.count + 1) * FINGER_SPACE) // 2

    @property
    def pitch(self):
        return self.length + FINGER_SPACE

    @property
    def y1(self):
        return self.y0 + self.finger

    def fingers(self):
        return [self.x + (2 * index - self.count + 1) * self.pitch // 2 for index in range(self.count)]

    def strips(self):
        """(x, net) of each source and drain strip, left to right, with the source outermost."""
        drain, _, source, _ = self.device.nodes
        result = []
        for index in range(self.count + 1):
            away = self.count - index if self.side > 0 else index
            result.append((self.x + (2 * index - self.count) * self.pitch // 2, source if away % 2 == 0 else drain))
        return result

    def origin_y(self):
        centre = (self.y0 + self.y1) // 2
        return centre + ORIGIN_SHIFT[self.kind] if self.gate == "top" else centre - ORIGIN_SHIFT[self.kind]

    def gate_pad(self):
        inner, outer = GATE_PAD_INNER[self.kind], MOS_GATE_PAD[self.kind]
        return (self.y1 + inner, self.y1 + outer) if self.gate == "top" else (self.y0 - outer, self.y0 - inner)

    def gate_finger(self, outer=False):
        """x of the finger whose gate contact takes the via: the outermost or the one nearest the middle."""
        fingers = self.fingers()
        if outer:
            return fingers[-1] if self.side > 0 else fingers[0]
        if self.count % 2:
            return fingers[self.count // 2]
        return fingers[self.count // 2] if self.side > 0 else fingers[self.count // 2 - 1]


class Wires:
    """Canvas view that also records every shape by net, to check spacing and symmetry."""

    def __init__(self, canvas, block="comparator"):
        self.canvas = canvas
        self.block = block
        self.by_net = {}

    def rect(self, net, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, x0, y0, x1, y1)
        self.note(net, layer, x0, y0, x1, y1)

    def note(self, net, layer, x0, y0, x1, y1):
        """Record a shape that something else draws, such as a generator cell's own metal."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.by_net.setdefault(net, []).append((layer, x0, y0, x1, y1))

    def vline(self, net, layer, x, y0, y1, width):
        self.rect(net, layer, x - width // 2, y0, x + width // 2, y1)

    def hline(self, net, layer, x0, x1, y, width):
        self.rect(net, layer, x0, y - width // 2, x1, y + width // 2)

    def pad(self, net, layer, x, y, width, height):
        self.rect(net, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    # vias with the metal2 landing along the stub, sized as on the canvas
    def via1(self, net, x, y):
        self.pad(net, "m1", x, y, 260, 360)
        self.pad(net, "m2", x, y, 260, 360)
        self.pad(net, "via1", x, y, 260, 260)

    def via2(self, net, x, y, along="y"):
        self.pad(net, "m2", x, y, *((280, 380) if along == "y" else (380, 280)))
        self.pad(net, "m3", x, y, 380, 330)
        self.pad(net, "via2", x, y, 280, 280)

    def via3(self, net, x, y):
        self.pad(net, "m3", x, y, 420, 320)
        self.pad(net, "m4", x, y, 330, 330)
        self.pad(net, "via3", x, y, 320, 320)

    def landings(self, landings, merge):
        """A via2 at each stub's landing on its track. Stubs of one net closer than merge share
        the first via, joined on metal 2."""
        for (net, y), xs in landings.items():
            groups = []
            for x in sorted(set(xs)):
                if groups and x - groups[-1][-1] < merge:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                self.via2(net, group[0], y)
                if len(group) > 1:
                    self.hline(net, "m2", group[0] - 140, group[-1] + 140, y, 380)

    def mcon(self, net, x, y):
        self.pad(net, "li", x, y, 170, 170)
        self.pad(net, "m1", x, y, 230, 290)
        self.pad(net, "mcon", x, y, 170, 170)

    def check(self):
        """Refuse metal of two nets closer than the spacing rule, which a change of sizes could bring."""
        for layer, narrow in SPACING.items():
            wide, wide_space = WIDE_SPACING.get(layer, (None, narrow))
            shapes = [(net, shape) for net, items in self.by_net.items() for shape in items if shape[0] == layer]
            for index, (net, a) in enumerate(shapes):
                for other, b in shapes[index + 1:]:
                    if other == net:
                        continue
                    space = narrow
                    if wide is not None and any(min(s[3] - s[1], s[4] - s[2]) >= wide for s in (a, b)):
                        space = wide_space
                    dx = max(a[1], b[1]) - min(a[3], b[3])
                    dy = max(a[2], b[2]) - min(a[4], b[4])
                    if (dx < 0 and dy < space) or (dy < 0 and dx < space) or \
                            (dx >= 0 and dy >= 0 and dx * dx + dy * dy < space * space):
                        raise ValueError(f"{self.block} {layer} of {net} and {other} too close at {a[1:]} and {b[1:]}")


def track_extent(xs):
    """Ends of the metal3 track through xs, lengthened evenly where it would be too short."""
    low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
    short = TRACK_MIN - (high - low)
    if short > 0:
        extra = -(-short // 20) * 10
        low, high = low - extra, high + extra
    return low, high
