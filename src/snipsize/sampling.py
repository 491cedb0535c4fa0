"""The comparator's sampling delay in operation, from clock edges stepped across the filter's crossings."""

import re

from . import netlist
from .phase import MeasureError

# the coarse run spans the bench's window
COARSE_STEP_S = 50e-12
COARSE_EDGES = round((netlist.CONTEXT_LATE_S - netlist.CONTEXT_EARLY_S) / COARSE_STEP_S) + 1
# the fine run spans two coarse steps about the coarse flip
FINE_STEP_S = 5e-12
FINE_EDGES = round(2 * COARSE_STEP_S / FINE_STEP_S) + 1
WARM_EDGES = 2
# the hold study's edges, unless --set moves them
HOLD_OFFSET_S = -600e-12
HOLD_PERIODS = 8

# a decision counts when the winning output leads the other by this share of the supply
DECIDED_SHARE = 0.8

STEP_LINE = re.compile(r"^step\s+(coarse|up|down)\s+(.*)$", re.MULTILINE)


def study_fields(design):
    """The @NAME@ fields of the sampling studies."""
    period = 1 / design.f_drive_hz
    rise = netlist.TDEL_S + netlist.TEDGE_S / 2
    periods = netlist.SAMPLING_PERIODS
    return {"CLOCK_EDGE": f"{netlist.CLOCK_EDGE_S * 1e12:g}p", "CLOCK_EDGE_S": f"{netlist.CLOCK_EDGE_S:.3e}",
            "CLOCK_HIGH": f"{netlist.CLOCK_HIGH_S:.3e}",
            "REFERENCE_STOP": f"{netlist.TDEL_S + netlist.TEDGE_S + periods * period:.6e}",
            "REFERENCE_RISE": f"{rise + (periods - 1) * period:.6e}",
            "REFERENCE_FALL": f"{rise + (periods - 0.5) * period:.6e}",
            "COARSE_EARLY": f"{netlist.CONTEXT_EARLY_S:.3e}", "COARSE_STEP": f"{COARSE_STEP_S:.3e}",
            "COARSE_EDGES": str(COARSE_EDGES), "FINE_STEP": f"{FINE_STEP_S:.3e}", "FINE_EDGES": str(FINE_EDGES),
            "WARM": str(WARM_EDGES), "REFERENCE_PERIOD": str(periods - 1),
            "HOLD_OFFSET": f"{HOLD_OFFSET_S:.4e}", "HOLD_PERIODS": str(HOLD_PERIODS),
            "READOUT_TRAINS": netlist.train_readout().rstrip("\n")}


def read_steps(log, which):
    """Rows of (offset, gap, sign) at the rising and at the falling crossing, for one run of the study."""
    rise, fall = [], []
    for match in STEP_LINE.finditer(log):
        if match.group(1) != which:
            continue
        fields = match.group(2).split()
        if len(fields) != 7:
            raise MeasureError(f"step line with {len(fields)} fields, expected 7: '{match.group(0)}'")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"unreadable step line '{match.group(0)}'") from error
        if numbers[0] != len(rise):
            raise MeasureError(f"step {fields[0]} out of order in the {which} run")
        rise.append(tuple(numbers[1:4]))
        fall.append(tuple(numbers[4:7]))
    if len(rise) < 3:
        raise MeasureError(f"{len(rise)} steps in the {which} run, expected at least three")
    return rise, fall


def flip(rows, vdd):
    """Delay before the reference crossing and before the run's own crossing, midway across the flip.

    Each row holds the edge's offset from the reference crossing, the run's own crossing
    minus the edge, and the winning output's lead (positive when the decision came after the
    crossing). The offsets must rise from row to row, every decision must be complete, and the
    decisions must flip exactly once, from before the crossing to after it.
    """
    late = []
    for offset, _, sign in rows:
        if abs(sign) < DECIDED_SHARE * vdd:
            raise MeasureError(f"the decision at an offset of {offset * 1e12:.1f} ps is not complete")
        late.append(sign > 0)
    if any(after <= before for (before, _, _), (after, _, _) in zip(rows, rows[1:])):
        raise MeasureError("the edges do not step later from row to row")
    changes = [index for index in range(1, len(late)) if late[index] != late[index - 1]]
    if late[0] or len(changes) != 1:
        raise MeasureError(f"the decisions flip {len(changes)} times" + (", the first after its crossing" if late[0] else ""))
    index = changes[0]
    before, after = rows[index - 1], rows[index]
    return -(before[0] + after[0]) / 2, (before[1] + after[1]) / 2


def stepped(log, vdd):
    """Sampling delays in seconds, against the reference crossing and the run's own, from the two fine runs.

    The run that steps later reads each figure a little late, because every edge follows
    decisions taken a step earlier, and the run that steps earlier reads it early by about
    as much. The figures are their means, and `lag` is half their difference.
    """
    figures = {}
    for which in ("up", "down"):
        rise, fall = read_steps(log, which)
        if which == "down":
            rise, fall = rise[::-1], fall[::-1]
        figures[which] = {"rise": flip(rise, vdd), "fall": flip(fall, vdd), "step": abs(rise[1][0] - rise[0][0])}
    up, down = figures["up"], figures["down"]
    result = {name: (up[name][0] + down[name][0]) / 2 for name in ("rise", "fall")}
    result["delay"] = (result["rise"] + result["fall"]) / 2
    result["own"] = sum(figures[which][name][1] for which in ("up", "down") for name in ("rise", "fall")) / 4
    result["lag"] = sum(up[name][0] - down[name][0] for name in ("rise", "fall")) / 4
    result["step"] = max(up["step"], down["step"])
    return result
