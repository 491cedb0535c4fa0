"""Drawing canvas that every layout block paints on, in nm."""

GRID = 5  # nm

# tap rings
RING_WIDTH = {"psd": 170, "mvpsd": 290, "mvnsd": 290}
RING_CONTACT = {"psd": "psc", "mvpsd": "mvpsc", "mvnsd": "mvnsc"}
WELL_OVER_TAP = 330
PTAP_TO_NTAP = 1000

# g5v0d10v5 transistors with nf 1, as the generator draws them
MOS_DIFF = 540  # half width of the diffusion
MOS_GATE_PAD = {"nfet": 390, "pfet": 435}  # outer edge of the gate contact metal1, beyond w/2

# transistor spacings of our own
HV_MARGIN = 700  # transistor diffusion to its ring, along the gate
RING_SPACE = 400  # transistor diffusion to its ring, across the gate
MOS_GAP = {"nfet": 1100, "pfet": 1200}  # stacked transistors, poly heads included

# wire landings
VIA_PAD = 180  # via1 landing, half length along its wire
PAD_SPACE = 500  # two landings on one track

PAINT_ORDER = ("nwell", "psd", "mvpsd", "mvnsd", "li", "m1", "m2", "m3", "m4",
               "psc", "mvpsc", "mvnsc", "mcon", "via1", "via2", "via3")


def nm(value_um):
    value = round(value_um * 1000)
    if value % (2 * GRID):
        raise ValueError(f"{value_um} um is off the 10 nm grid that the layout needs")
    return value


def um(value):
    return f"{value / 1000:.3f}um"


class Canvas:
    def __init__(self, origin=(0, 0)):
        self.origin = origin
        self.shapes = []
        self.instances = []
        self.ports = []

    def shifted(self, dx, dy):
        """The same canvas with its origin moved to (dx, dy), so a block can draw in its own coordinates."""
        view = Canvas((self.origin[0] + dx, self.origin[1] + dy))
        view.shapes, view.instances, view.ports = self.shapes, self.instances, self.ports
        return view

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0 + self.origin[0], x1 + self.origin[0]))
        y0, y1 = sorted((y0 + self.origin[1], y1 + self.origin[1]))
        if any(value % GRID for value in (x0, y0, x1, y1)):
            raise ValueError(f"{layer} box {(x0, y0, x1, y1)} is off the {GRID} nm grid")
        self.shapes.append((layer, x0, y0, x1, y1))

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width // 2, x1, y + width // 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width // 2, y0, x + width // 2, y1)

    def pad(self, layer, x, y, width, height):
        self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    # vias, sized as the kit's own drawing procedures size them
    def mcon(self, x, y):
        self.pad("li", x, y, 170, 170)
        self.pad("m1", x, y, 230, 290)
        self.pad("mcon", x, y, 170, 170)

    def via1(self, x, y):
        self.pad("m1", x, y, 260, 360)
        self.pad("m2", x, y, 360, 260)
        self.pad("via1", x, y, 260, 260)

    def via2(self, x, y, along="y"):
        self.pad("m2", x, y, *((280, 380) if along == "y" else (380, 280)))
        self.pad("m3", x, y, 380, 330)
        self.pad("via2", x, y, 280, 280)

    def via3(self, x, y):
        self.pad("m3", x, y, 420, 320)
        self.pad("m4", x, y, 330, 330)
        self.pad("via3", x, y, 320, 320)

    def ring(self, diffusion, x0, y0, x1, y1, inset=300):
        """Tap ring along the box (x0, y0, x1, y1), contacts stopping short of the corners."""
        half = RING_WIDTH[diffusion] // 2
        contact = RING_CONTACT[diffusion]
        for y in (y0, y1):
            self.rect(diffusion, x0 - half, y - half, x1 + half, y + half)
            self.rect("li", x0 - 85, y - 85, x1 + 85, y + 85)
            self.rect(contact, x0 + inset, y - 85, x1 - inset, y + 85)
        for x in (x0, x1):
            self.rect(diffusion, x - half, y0 - half, x + half, y1 + half)
            self.rect("li", x - 85, y0 - 85, x + 85, y1 + 85)
            self.rect(contact, x - 85, y0 + inset, x + 85, y1 - inset)

    def device(self, device, x, y, orient=0):
        self.instances.append((device, x + self.origin[0], y + self.origin[1], orient))

    def port(self, net, layer, x, y, width, height):
        x, y = x + self.origin[0], y + self.origin[1]
        self.ports.append((net, layer, (x - width // 2, y - height // 2, x + width // 2, y + height // 2)))

    def bbox(self, first=0):
        """Box round the shapes painted from shapes[first] on, in this view's coordinates.

        Generator cells are not counted, so a block must keep its devices inside its own
        painted rings and buses for the box to hold them.
        """
        shapes = self.shapes[first:]
        if not shapes:
            raise ValueError("nothing is painted to take a box round")
        return (min(shape[1] for shape in shapes) - self.origin[0],
                min(shape[2] for shape in shapes) - self.origin[1],
                max(shape[3] for shape in shapes) - self.origin[0],
                max(shape[4] for shape in shapes) - self.origin[1])


# placement helpers

def pack_tracks(spans, twin=lambda net: None):
    """Track of each net's span (lo, hi), packed from the left. A net and its twin share one when they can."""
    tracks = []
    assigned = {}

    def fits(track, lo, hi):
        return all(hi + PAD_SPACE <= a or b + PAD_SPACE <= lo for a, b in track)

    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        if net in assigned:
            continue
        group = [net]
        other = twin(net)
        if other in spans and other not in assigned and fits([spans[net]], *spans[other]):
            group.append(other)
        for index, track in enumerate(tracks):
            if all(fits(track, *spans[name]) for name in group):
                break
        else:
            index = len(tracks)
            tracks.append([])
        for name in group:
            tracks[index].append(spans[name])
            assigned[name] = index
    return assigned, len(tracks)


def mos_kind(device):
    return "nfet" if "nfet" in device.model else "pfet"


def stack(devices, bottom, kind):
    """Centres of transistors stacked upward from the diffusion edge at bottom."""
    centres = []
    y = bottom
    for device in devices:
        width = nm(device.params["w"])
        centres.append(y + width // 2)
        y += width + MOS_GAP[kind]
    return centres
