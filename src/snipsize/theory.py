"""The PPF derivation of Section 2.2.2.3 of Compact Resistor-Based Temperature Sensors for
On-Chip Thermal Monitoring, coded in sympy, and the split-element filter built on it."""

import math
from functools import lru_cache

import sympy as sp

BOLTZMANN = 1.380649e-23

# the two readings of the noise step
SINGLE_ENDED = "single-ended slope"
DIFFERENTIAL = "differential slope"
READINGS = (SINGLE_ENDED, DIFFERENTIAL)
# The filter's jitter in the noise bench's transient follows the differential reading at
# every corner of the noise row, and the single-ended one reads twice the jitter.
SIZING_READING = DIFFERENTIAL

# decisions taken at the crossing carry 2/pi of the information of an exact timing
TRACKING_FACTOR = math.sqrt(math.pi / 2)

A, tau, f, C, T, alpha, t_conv = sp.symbols("A tau f C T alpha t_conv", positive=True)
x_sym = sp.Symbol("x", positive=True)


def plain():
    """The dissertation's single-resistor, single-capacitor PPF driven from 0 to A."""
    x = sp.exp(-1 / (2 * f * tau))
    charge_left = 2 * A * x / (1 + x)
    delay = tau * sp.log(4 / (1 + x))
    phase = 360 * f * delay
    slope = {SINGLE_ENDED: A / (2 * tau), DIFFERENTIAL: A / tau}
    sensitivity = alpha * tau * sp.diff(phase, tau)
    noise_v = sp.sqrt(2 * BOLTZMANN * T / C)
    charge = 2 * C * (A - charge_left)
    current = 4 * charge * f
    crossings = 2 * f * t_conv
    energy = A * current * t_conv

    figures = {"x": x, "charge_left": charge_left, "delay": delay, "phase": phase,
               "sensitivity": sensitivity, "noise_v": noise_v, "charge": charge,
               "current": current, "crossings": crossings, "energy": energy}
    for reading in READINGS:
        jitter = noise_v / slope[reading]
        temperature_noise = 360 * f * jitter / sp.sqrt(crossings) / sensitivity
        figures[f"slope, {reading}"] = slope[reading]
        figures[f"jitter, {reading}"] = jitter
        figures[f"temperature noise, {reading}"] = temperature_noise
        figures[f"fom, {reading}"] = energy * temperature_noise ** 2
    return figures


def fom_in_x(reading):
    """FoM as a function of x alone, with f = -1/(2 tau ln x)."""
    expression = plain()[f"fom, {reading}"]
    return sp.factor(sp.cancel(expression.subs(f, -1 / (2 * tau * sp.log(x_sym)))))


def fom_lower_bound(reading, temp_k=300.0, tc=0.003):
    """Limit of the FoM as f/f_c goes to zero, in J K^2."""
    bound = sp.limit(fom_in_x(reading), x_sym, 0, "+")
    return float(bound.subs({T: temp_k, alpha: tc}))


@lru_cache(maxsize=None)
def _plain_fom_function(reading):
    return sp.lambdify((x_sym, T, alpha), fom_in_x(reading), "math")


def fom(reading, f_ratio, temp_k=300.0, tc=0.003):
    """FoM at a drive frequency of f_ratio times the corner frequency 1/(2 pi tau)."""
    return _plain_fom_function(reading)(math.exp(-math.pi / f_ratio), temp_k, tc)


# split-element filter
vdd, k_r, k_c, r1, r2, c_tot, c_p, tc_sym = sp.symbols("vdd k_r k_c r1 r2 c_tot c_p tc", positive=True)
f_s = sp.Symbol("f_drive", positive=True)


def split():
    """Half of the split-element filter about VDD/2, with a node capacitance c_p to ground.

    k_r = (R2 - R1)/(R2 + R1) sets the resistive target, k_c = (C1 - C2)/(C1 + C2) the
    capacitive step. They are equal by design and differ only by wiring.
    """
    r_th = r1 * r2 / (r1 + r2)
    tau_node = r_th * (c_tot + c_p)
    beta = c_tot / (c_tot + c_p)
    x = sp.exp(-1 / (2 * f_s * tau_node))
    target = k_r * vdd / 2
    step = beta * k_c * vdd
    end = (target * (1 - x) - step * x) / (1 + x)
    delay = tau_node * sp.log((2 * target + step) / (target * (1 + x)))
    phase = 360 * f_s * delay

    # the resistor dominates, so scaling both resistors by s is scaling tau
    s = sp.Symbol("s", positive=True)
    sensitivity = tc_sym * sp.diff(phase.subs({r1: r1 * s, r2: r2 * s}, simultaneous=True), s).subs(s, 1)

    static = 2 * vdd / (r1 + r2)
    resistive = k_r * (c_tot + c_p) * (2 * end + step)
    capacitive = c_tot * (vdd + 2 * k_c * end)
    current = static + 2 * f_s * (resistive + capacitive)
    return {
        "r_th": r_th, "tau": tau_node, "beta": beta, "x": x, "amplitude": k_r * vdd,
        "end": end, "excursion": end + step, "delay": delay, "phase": phase,
        "sensitivity": sensitivity, "slope_single": target / tau_node,
        "slope_differential": 2 * target / tau_node,
        "noise_v": sp.sqrt(2 * BOLTZMANN * T / (c_tot + c_p)),
        "current_static": static, "current": current,
    }


SPLIT_ARGUMENTS = (vdd, k_r, k_c, r1, r2, c_tot, c_p, f_s, tc_sym, T)


@lru_cache(maxsize=None)
def _split_functions():
    return {name: sp.lambdify(SPLIT_ARGUMENTS, expression, "math") for name, expression in split().items()}


def split_figures(vdd, r1, r2, c_tot, f_drive, c_p=0.0, k_c=None, tc=0.0, temp_c=25.0):
    """Every figure of the split filter at one operating point, in SI units and degrees.

    k_r follows from R1 and R2, and k_c is k_r unless wiring to the drives sets it apart.
    """
    k_r = (r2 - r1) / (r2 + r1)
    k_c = k_r if k_c is None else k_c
    values = (vdd, k_r, k_c, r1, r2, c_tot, c_p, f_drive, tc, temp_c + 273.15)
    return {name: function(*values) for name, function in _split_functions().items()}


def jitter(figures, reading):
    slope = figures["slope_single"] if reading == SINGLE_ENDED else figures["slope_differential"]
    return figures["noise_v"] / slope


def conversion_noise_k(figures, f_drive, conversion_s, reading, factor=1.0):
    """Temperature noise of one conversion from the filter's kT/C alone.

    factor is 1 for exact timing of every crossing and TRACKING_FACTOR for one decision
    taken at each crossing.
    """
    crossings = 2 * f_drive * conversion_s
    phase_noise = 360 * f_drive * jitter(figures, reading) * factor / math.sqrt(crossings)
    return phase_noise / abs(figures["sensitivity"])
