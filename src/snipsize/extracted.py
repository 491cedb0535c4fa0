"""Figures read from an extracted netlist."""

import re

from . import ppf

COMPARATOR = ("cmp_", "clk_cmp")

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"'{text}' is not a number")
    suffix = match.group(2).lower()
    scale = UNITS.get(suffix[:1], None) if suffix else 1.0
    if scale is None or (suffix and suffix[:1] == "m" and suffix.startswith("meg")):
        raise ExtractedError(f"'{text}' has a unit this reader does not take")
    return float(match.group(1)) * scale


def capacitors(text):
    """(node, node, farads) of every C element of the netlist."""
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][:1].lower() == "c":
            continue
        if len(fields) < 4:
            raise ExtractedError(f"line {number}: a capacitor needs two nodes and a value")
        yield fields[1], fields[2], value(fields[3])


def node_capacitance(text, node, mirror=None):
    """Wiring capacitance on a node, summed over the C elements of the extracted netlist.

    A capacitor to `mirror`, a node that moves opposite to `node`, is counted twice,
    because the voltage across it changes twice as much.
    """
    return sum(node_loads(text, node, mirror).values())


def node_loads(text, node, mirror=None, opposite=None, inphase=None):
    """Wiring on a filter node split as the derivation carries it.

    The capacitance to the opposite and in-phase drives carries the drive step, and the
    rest is a load to ground, with the capacitance to the mirror node counted twice.
    """
    loads = {"ground": 0.0, "opposite": 0.0, "inphase": 0.0}
    found = False
    for first, second, farads in capacitors(text):
        if node not in (first, second):
            continue
        found = True
        other = second if first == node else first
        if opposite is not None and other == opposite:
            loads["opposite"] += farads
        elif inphase is not None and other == inphase:
            loads["inphase"] += farads
        else:
            loads["ground"] += 2 * farads if other == mirror else farads
    if not found:
        raise ExtractedError(f"no wiring capacitance on {node}")
    return loads


def mirror(net):
    """The net at the mirror image of net, which is net itself where the circuit has no image."""
    return ppf.mirror_net(net) or net


def couplings(text):
    """Capacitance between each pair of nets, summed over the C elements, keyed by the sorted pair."""
    pairs = {}
    for first, second, farads in capacitors(text):
        if first != second:
            pair = tuple(sorted((first, second)))
            pairs[pair] = pairs.get(pair, 0.0) + farads
    if not pairs:
        raise ExtractedError("the netlist holds no capacitance between two nets")
    return pairs


def mirror_pairs(text, prefixes=COMPARATOR):
    """Every pair of nets that involves a net starting with one of prefixes, against its mirror image.

    Returns (pair, farads, image, farads of the image), largest difference first, once for each
    pair and its image. A pair that is its own image is left out, and an image that the netlist
    does not hold reads 0 F.
    """
    pairs = couplings(text)
    wanted = [pair for pair in pairs if any(net.startswith(prefixes) for net in pair)]
    if not wanted:
        raise ExtractedError(f"no capacitance on a net starting with {', '.join(prefixes)}")
    rows, seen = [], set()
    for pair in wanted:
        image = tuple(sorted(mirror(net) for net in pair))
        if image == pair or pair in seen:
            continue
        seen.update((pair, image))
        rows.append((pair, pairs[pair], image, pairs.get(image, 0.0)))
    return sorted(rows, key=lambda row: (-abs(row[1] - row[3]), row[0]))


def unbalanced(text, tolerance, prefixes=COMPARATOR):
    """The rows of mirror_pairs whose two sides differ by more than tolerance (F)."""
    return [row for row in mirror_pairs(text, prefixes) if abs(row[1] - row[3]) > tolerance]
