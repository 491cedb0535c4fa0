"""Agreement of a simulated figure with its prediction."""

import math


def agrees(measured, predicted, tolerance):
    """True when the measured figure lies within a relative tolerance of the prediction."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        return False
    return abs(measured - predicted) <= tolerance * abs(predicted)
