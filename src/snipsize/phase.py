"""Zero-crossing phase of the differential PPF output, from a transient."""

import math
import os
import re
import sys
from pathlib import Path

BAND_V = 0.010
NO_CROSSING_DEG = 180.0

# columns of the phase bench's wrdata file, after time
COLUMNS = ("clock", "diff", "temp", "outp", "outn", "supply", "cmp_clock", "cmp_outp", "cmp_outn")


class MeasureError(ValueError):
    """A waveform that cannot be measured."""


def read_wrdata(text, columns=3, repeats=False):
    """Time and the listed vectors from ngspice `wrdata` output (time, value pairs).

    With repeats, a point printed at the same time as the one before replaces it, because
    wrdata rounds the times of a long run with many breakpoints.
    """
    time, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise MeasureError(f"line {number}: {len(fields)} fields, expected {2 * columns}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"line {number}: {error}") from error
        if any(not math.isfinite(value) for value in numbers):
            raise MeasureError(f"line {number}: value is not finite")
        if repeats and time and numbers[0] == time[-1]:
            time.pop()
            for column in values:
                column.pop()
        if time and numbers[0] <= time[-1]:
            raise MeasureError(f"line {number}: time does not increase")
        time.append(numbers[0])
        for column in range(columns):
            values[column].append(numbers[2 * column + 1])
    if len(time) < 3:
        raise MeasureError("fewer than three time points")
    return time, values


def read_bench(text):
    """The phase bench's waveforms by name."""
    time, values = read_wrdata(text, len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def _cross(time, wave, index, level):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, clock, level, rising):
    """Times at which the clock passes the level, in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = clock[index - 1] - level, clock[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(_cross(time, clock, index, level))
    return found


def crossing(time, diff, start, stop, rising, band=BAND_V):
    """First crossing of zero inside [start, stop] that passes through the whole ±band.

    The difference must lie beyond -band (for a rising crossing) and then reach +band;
    the crossing time is the last pass through zero before it reached +band. Returns
    None when no such crossing lies in the window.
    """
    sign = 1.0 if rising else -1.0
    armed = False
    last_zero = None
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index] > stop:
            break
        value, before = sign * diff[index], sign * diff[index - 1]
        if value <= -band:
            armed = True
            last_zero = None
        if armed and before < 0 <= value and time[index - 1] >= start:
            last_zero = _cross(time, diff, index, 0.0)
        if armed and value >= band:
            return last_zero
    return None


def measure(time, clock, diff, vdd, period, band=BAND_V):
    """Phase of the rising and falling crossings after the last full drive period's edges.

    A half period without a crossing through the band gives 180 degrees, and so does
    the average, because a readout would see no crossing there.
    """
    fall_edges = edges(time, clock, vdd / 2, False)
    if not fall_edges:
        raise MeasureError("no drive edge in the transient")

    rise = last_period_start(time, clock, vdd, period)
    following = [edge for edge in fall_edges if rise < edge < rise + period]
    if not following:
        raise MeasureError("no falling drive edge in the last period")
    fall = following[0]

    result = {}
    for name, edge, rising in (("rise", rise, True), ("fall", fall, False)):
        found = crossing(time, diff, edge, edge + period / 2, rising, band)
        result[name] = NO_CROSSING_DEG if found is None else 360.0 * (found - edge) / period
    missing = NO_CROSSING_DEG in (result["rise"], result["fall"])
    result["zc"] = NO_CROSSING_DEG if missing else (result["rise"] + result["fall"]) / 2
    return result


def printed(log, name):
    """The last value a run printed as `name = value`."""
    values = re.findall(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)
    if not values:
        raise MeasureError(f"the run printed no {name}")
    try:
        value = float(values[-1])
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {values[-1]}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {values[-1]}")
    return value


def check_log(bench, check):
    """Run a bench's check on the run.log of $SIGNOFF_DIR at its intended temperature; 0 when it holds."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    intended = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    try:
        log = (folder / "run.log").read_text()
        check_temperature(printed(log, "temp_c"), intended)
        check(log)
    except (OSError, MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    print(f"{bench}_checked = 1")
    return 0


def check_temperature(measured, intended, tolerance=0.01):
    if intended is None:
        raise MeasureError("the intended temperature is not known, so the run cannot be judged")
    if abs(measured - intended) > tolerance:
        raise MeasureError(f"the run is void: it ran at {measured:g} C, not at {intended:g} C")


def run_temperature(temps, intended, tolerance=0.01):
    """Mean of a run's temp_c column, which must lie within tolerance of the intended temperature."""
    temps = list(temps)
    if not temps:
        raise MeasureError("the run wrote no temperature")
    measured = sum(temps) / len(temps)
    check_temperature(measured, intended, tolerance)
    return measured


def node_range(time, outp, outn, period):
    """Lowest and highest filter node voltage over the last drive period."""
    start = time[-1] - period
    inside = [index for index, moment in enumerate(time) if moment >= start]
    if len(inside) < 3:
        raise MeasureError("the transient is shorter than one drive period")
    values = [outp[index] for index in inside] + [outn[index] for index in inside]
    return min(values), max(values)


def average(time, wave, start, period):
    """Mean of a waveform over [start, start + period], by the trapezoid rule."""
    stop = start + period
    if period <= 0 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("the averaging window does not lie inside the transient")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = wave[index - 1] + (wave[index] - wave[index - 1]) * (left - time[index - 1]) / span
        at_right = wave[index - 1] + (wave[index] - wave[index - 1]) * (right - time[index - 1]) / span
        area += (at_left + at_right) / 2 * (right - left)
    return area / period


def last_period_start(time, clock, vdd, period):
    """Rising drive edge that begins the last whole period of the transient."""
    complete = [edge for edge in edges(time, clock, vdd / 2, True) if edge + period <= time[-1] * (1 + 1e-9)]
    if not complete:
        raise MeasureError("the transient holds no whole drive period after an edge")
    return complete[-1]


DECISION_WINDOW_S = 20e-9
RAIL_SHARE = 0.10


def decided(high, low, vdd, share=RAIL_SHARE):
    """True when one output is within share of VDD and the other within share of ground."""
    return high >= (1 - share) * vdd and low <= share * vdd


def value_at(time, wave, moment):
    """Waveform value at a moment inside the transient, by linear interpolation."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the transient")
    for index in range(1, len(time)):
        if time[index] >= moment:
            t0, t1 = time[index - 1], time[index]
            return wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - t0) / (t1 - t0)
    return wave[-1]


def decisions(time, cmp_clock, outp, outn, vdd, window=DECISION_WINDOW_S):
    """Each comparator clock edge with the sign of its decision, or None where it was not complete in time."""
    found = []
    for edge in edges(time, cmp_clock, vdd / 2, True):
        if edge + window > time[-1]:
            continue
        high, low = value_at(time, outp, edge + window), value_at(time, outn, edge + window)
        if decided(high, low, vdd):
            found.append((edge, 1))
        elif decided(low, high, vdd):
            found.append((edge, -1))
        else:
            found.append((edge, None))
    return found


def edge_offsets(time, clock, cmp_clock, diff, vdd, period, band=BAND_V):
    """Comparator clock edge minus the crossing, in seconds, for the rising and falling crossings of the last period."""
    rise = last_period_start(time, clock, vdd, period)
    fall = [edge for edge in edges(time, clock, vdd / 2, False) if rise < edge < rise + period]
    if not fall:
        raise MeasureError("no falling drive edge in the last period")
    cmp_edges = edges(time, cmp_clock, vdd / 2, True)
    result = {}
    for name, edge, rising in (("rise", rise, True), ("fall", fall[0], False)):
        found = crossing(time, diff, edge, edge + period / 2, rising, band)
        if found is None:
            raise MeasureError(f"no {name} crossing to place the comparator clock at")
        near = [moment for moment in cmp_edges if edge < moment < edge + period / 2]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} comparator clock edges in the {name} half period, expected one")
        result[name] = near[0] - found
    return result
