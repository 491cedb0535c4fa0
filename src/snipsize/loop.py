"""Seeded behavioural model of the readout's crossing-tracking loop, against a free-running comparator clock."""

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCH_RECORD = Path("design/noise.toml")

F_DRIVE_HZ = 1.794e6
CLOCK_RATIO = 16.37
WINDOW_S = (110e-9, 184e-9)
UNLOCKED_OFFSET_S = 35e-9
TRIALS = 2000
SEED = 1

# The true crossing is placed uniformly within this many max(sigma_t, step) either side of its
# nominal place, so the edge's step grid meets it at every alignment.
SPREAD = 2.0

# trials per block of the free-running model, to bound its arrays
BLOCK = 256


@dataclass(frozen=True)
class Tracking:
    rms_s: float
    mean_s: float
    step_s: float
    search: int
    trials: int


def positive(value, name):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


def count(value, name, least):
    if value is None or isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole count, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return int(value)


def span(window):
    try:
        low, high = (float(edge) for edge in window)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the crossing window must be two times, not {window!r}") from error
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"the crossing window must run from an earlier to a later finite time, not {window!r}")
    return low, high


def split(crossings):
    """Decisions of the rising and the falling crossing, the rising one taking any odd decision."""
    return np.array([[(crossings + 1) // 2], [crossings // 2]])


def formula(sigma_t, crossings):
    """Rms error of the mean edge when every decision is taken at its crossing."""
    sigma_t = positive(sigma_t, "sigma_t")
    crossings = count(crossings, "crossings", 2)
    return math.sqrt(math.pi / 2) * sigma_t / math.sqrt(crossings)


def search_decisions(window, step):
    low, high = span(window)
    return max(1, math.ceil(math.log2((high - low) / step)))


def tracking(sigma_t, crossings, step=None, trials=TRIALS, seed=SEED, start_offset=0.0, acquire=False,
             window=WINDOW_S, search=None):
    """Conversion error of the sign-sign loop, each crossing direction with its own edge.

    The nominal crossing sits at the middle of the window and the edge starts start_offset after it.
    With acquire, each edge first bisects the window for search decisions and then takes steps.
    The estimate is the mean edge position over every stepping decision of both directions (search
    decisions are left out), against the true crossings weighted by the same decision counts.
    """
    sigma_t = positive(sigma_t, "sigma_t")
    crossings = count(crossings, "crossings", 2)
    step = sigma_t / 3 if step is None else positive(step, "step")
    trials = count(trials, "trials", 1)
    low, high = span(window)
    if (isinstance(start_offset, bool) or not isinstance(start_offset, numbers.Real)
            or not math.isfinite(start_offset)):
        raise ValueError(f"start_offset must be a finite time, not {start_offset!r}")
    if not acquire:
        search = 0
    elif search is None:
        search = search_decisions(window, step)
    else:
        search = count(search, "search", 1)
    stepping = split(crossings) - search
    if stepping.min() < 1:
        raise ValueError(f"{crossings} crossings leave no stepping decisions after {search} search decisions "
                         "per direction")

    rng = np.random.default_rng(seed)
    shape = (2, trials)
    middle = (low + high) / 2
    reach = SPREAD * max(sigma_t, step)
    crossing = middle - start_offset + rng.uniform(-reach, reach, shape)

    # bisection of the window
    edge = np.full(shape, middle)
    if search:
        earliest, latest = np.full(shape, low), np.full(shape, high)
        for _ in range(search):
            late = edge > crossing + sigma_t * rng.standard_normal(shape)
            latest = np.where(late, edge, latest)
            earliest = np.where(late, earliest, edge)
            edge = (earliest + latest) / 2

    # stepping
    total = np.zeros(shape)
    for index in range(stepping.max()):
        active = index < stepping
        late = edge > crossing + sigma_t * rng.standard_normal(shape)
        total += np.where(active, edge, 0.0)
        edge = np.where(active, edge + np.where(late, -step, step), edge)

    decisions = stepping.sum()
    error = total.sum(axis=0) / decisions - (crossing * stepping).sum(axis=0) / decisions
    return Tracking(rms_s=float(np.sqrt(np.mean(error ** 2))), mean_s=float(np.mean(error)), step_s=step,
                    search=search, trials=trials)


def free_running(sigma_t, crossings, clock_ratio=CLOCK_RATIO, trials=TRIALS, seed=SEED, f_drive=F_DRIVE_HZ,
                 window=WINDOW_S):
    """Rms conversion error with the comparator clocked at clock_ratio times the drive frequency.

    Each direction's crossing is read as the fraction of its half periods' clock instants that came
    before the crossing, pooled over the conversion, times the half period. The conversion weights
    the two directions by their crossing counts.
    """
    sigma_t = positive(sigma_t, "sigma_t")
    crossings = count(crossings, "crossings", 2)
    clock_ratio = positive(clock_ratio, "clock_ratio")
    trials = count(trials, "trials", 1)
    f_drive = positive(f_drive, "f_drive")
    low, high = span(window)
    period = 1 / f_drive
    half = period / 2
    tick = period / clock_ratio
    if low < 0 or high > half:
        raise ValueError(f"the crossing window {low * 1e9:g} to {high * 1e9:g} ns does not fit the "
                         f"{half * 1e9:.4g} ns half period")
    counts = split(crossings)[:, 0]

    rng = np.random.default_rng(seed)
    crossing = rng.uniform(low, high, (2, trials))
    phase = rng.uniform(0, tick, trials)
    error = np.zeros(trials)
    for direction, periods in enumerate(counts):
        starts = np.arange(periods) * period + direction * half
        for first in range(0, trials, BLOCK):
            rows = slice(first, min(first + BLOCK, trials))
            moment = crossing[direction, rows, None]
            clock = phase[rows, None]
            noise = sigma_t * rng.standard_normal((moment.shape[0], periods))

            # instants t = clock + j * tick counted over each half period
            opening = np.ceil((starts - clock) / tick)
            within = np.ceil((starts + half - clock) / tick) - opening
            before = np.clip(np.ceil((starts + moment + noise - clock) / tick) - opening, 0, within)
            estimate = before.sum(axis=1) / within.sum(axis=1) * half
            error[rows] += periods * (estimate - moment[:, 0])
    error /= crossings
    return float(np.sqrt(np.mean(error ** 2)))


def within(model, reference, tolerance):
    """True when model lies within the relative tolerance of reference."""
    model = positive(model, "model")
    reference = positive(reference, "reference")
    tolerance = positive(tolerance, "tolerance")
    return abs(model / reference - 1) <= tolerance


def worse_by(model, reference, factor):
    """True when model is at least factor times reference."""
    model = positive(model, "model")
    reference = positive(reference, "reference")
    factor = positive(factor, "factor")
    return model >= factor * reference


def bench_figures(path=BENCH_RECORD):
    """Timing noise in seconds and crossing count of the noise bench's worst point."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from error
    worst = data.get("worst")
    if not isinstance(worst, dict):
        raise ValueError(f"{path}: missing table [worst]")
    for key in ("sigma_t_ps", "crossings"):
        if key not in worst:
            raise ValueError(f"{path}: missing key 'worst.{key}'")
    try:
        sigma_t = positive(worst["sigma_t_ps"], "worst.sigma_t_ps") * 1e-12
        crossings = count(worst["crossings"], "worst.crossings", 2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return sigma_t, crossings


def summary(sigma_t, crossings, trials=TRIALS, seed=SEED):
    """Table of every readout model against the formula."""
    reference = formula(sigma_t, crossings)
    locked = tracking(sigma_t, crossings, trials=trials, seed=seed)
    unlocked = tracking(sigma_t, crossings, trials=trials, seed=seed, start_offset=UNLOCKED_OFFSET_S)
    acquired = tracking(sigma_t, crossings, trials=trials, seed=seed, start_offset=UNLOCKED_OFFSET_S, acquire=True)
    free = free_running(sigma_t, crossings, trials=trials, seed=seed)
    offset = f"{UNLOCKED_OFFSET_S * 1e9:g} ns"
    rows = [("formula, sqrt(pi/2) sigma_t / sqrt(N)", reference),
            ("tracked, locked start", locked.rms_s),
            (f"free-running clock at {CLOCK_RATIO:g} f_drive", free),
            (f"unlocked start {offset} off, steps only", unlocked.rms_s),
            (f"unlocked start {offset} off, {acquired.search} search decisions then steps", acquired.rms_s)]
    lines = [f"Conversion error at sigma_t {sigma_t * 1e12:g} ps and {crossings} crossings:",
             "| readout | rms | to formula |", "|---|---|---|"]
    lines += [f"| {name} | {value * 1e12:.4g} ps | {value / reference:.4g} |" for name, value in rows]
    lines.append(f"step {locked.step_s * 1e12:.4g} ps (sigma_t / 3), {trials} trials, seed {seed}")
    return "\n".join(lines)
