"""Figures read from an extracted netlist."""

import re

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
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][:1].lower() == "c":
            continue
        if len(fields) < 4:
            raise ExtractedError(f"line {number}: a capacitor needs two nodes and a value")
        ends = fields[1:3]
        if node not in ends:
            continue
        found = True
        other = ends[1] if ends[0] == node else ends[0]
        farads = value(fields[3])
        if opposite is not None and other == opposite:
            loads["opposite"] += farads
        elif inphase is not None and other == inphase:
            loads["inphase"] += farads
        else:
            loads["ground"] += 2 * farads if other == mirror else farads
    if not found:
        raise ExtractedError(f"no wiring capacitance on {node}")
    return loads
