"""Closed forms of the split-element PPF that the benches are held against."""

import math


def decay(f_drive_hz, tau_s):
    """x, what is left of a step after one half period."""
    return math.exp(-1 / (2 * f_drive_hz * tau_s))


def node_excursion(k, vdd, x):
    """Largest distance of a filter node from VDD/2: A/2 + A(1-x)/(1+x), with A = k VDD."""
    amplitude = k * vdd
    return amplitude / 2 + amplitude * (1 - x) / (1 + x)


def crossing_delay(tau_s, x):
    """Time from the drive toggle to the differential zero crossing."""
    return tau_s * math.log(4 / (1 + x))


def crossing_phase_deg(f_drive_hz, tau_s):
    return 360.0 * f_drive_hz * crossing_delay(tau_s, decay(f_drive_hz, tau_s))


def agrees(measured, predicted, tolerance):
    """True when the measured figure lies within a relative tolerance of the prediction."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        return False
    return abs(measured - predicted) <= tolerance * abs(predicted)
