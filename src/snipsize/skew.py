"""Skew between the two drives at both clock edges, read from the driver_delay study."""

import math
import re

LIMIT_PS = 100.0

# drv_n - drv_p at each edge of clk_drive
EDGES = {"skew_rise_ps": "drv_p rising, drv_n falling",
         "skew_fall_ps": "drv_p falling, drv_n rising"}


class SkewError(ValueError):
    """A study run without both skews, or a skew beyond the limit."""


def read(log):
    """Both skews of one driver_delay run in ps, from the figures it printed."""
    found = {}
    for name in EDGES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise SkewError(f"the study printed {name} {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError as error:
            raise SkewError(f"{name} reads '{values[0]}', not a number") from error
        if not math.isfinite(value):
            raise SkewError(f"{name} reads {value}")
        found[name] = value
    return found


def worst(skews):
    """Name and value of the skew farthest from zero."""
    if not skews:
        raise SkewError("no skew to judge")
    return max(skews.items(), key=lambda item: abs(item[1]))


def check(skews, limit=LIMIT_PS):
    """The worst skew, or SkewError when it lies beyond +-limit."""
    missing = [name for name in EDGES if name not in skews]
    if missing:
        raise SkewError(f"no figure for {', '.join(missing)}")
    name, value = worst(skews)
    if abs(value) > limit:
        raise SkewError(f"{name} ({EDGES[name]}) is {value:+.1f} ps, beyond +-{limit:g} ps")
    return name, value
