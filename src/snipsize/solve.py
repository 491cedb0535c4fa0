"""Starting point of the sizing: f/f_c, k, R_th and C_tot from the derivation."""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import kit, limits, sizes, theory

# Capacitance on each filter node in the extraction of ppf_core at the plan's sizes
# (20 units of 3.01 um MIM and 54.31 um segments). "ground" is the part that does
# not carry the drive step: 5.7 fF to vss plus twice the 7.1 fF to the other output.
WIRING_F = {"ground": 19.9e-15, "opposite": 19.2e-15, "inphase": 12.5e-15}

# Loads of blocks that are not built yet. Each step replaces its estimate with the
# figure of its own block.
PLANNED_F = {"mux": 3.7e-15, "comparator": 15e-15}

CORNERS = ("tt", "ss", "ff")
SOLVE_ROUNDS = 40
K_LARGEST = 0.95


class SolveError(ValueError):
    """Targets that the solver cannot meet together."""


@dataclass(frozen=True)
class Point:
    """The continuous operating point before it is cut into units."""
    k: float
    r_th_ohm: float
    c_tot_f: float
    f_drive_hz: float


def worst(values, sense):
    """The worst of a figure over the corners: the greatest for "max", the least for "min"."""
    values = list(values)
    if not values:
        raise SolveError("no corner to take the worst of")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"unknown sense '{sense}'")


def corner_scale(figures, corner):
    """Resistance and capacitance of a corner against tt."""
    if corner == "tt":
        return 1.0, 1.0
    side = "high" if corner == "ss" else "low"
    return figures.resistor_corner(side), figures.capacitor_corner(side)


def conditions(spec, figures):
    """Every corner and temperature the sizing must hold at."""
    temps = (spec.temp_min_c, spec.trim_c, spec.temp_max_c)
    for corner in CORNERS:
        r_scale, c_scale = corner_scale(figures, corner)
        for temp in temps:
            yield corner, temp, r_scale * figures.ratio(temp), c_scale


def effective(k, c_tot, loads):
    """Drawn split and loads folded into k_c, the capacitive total and the ground part."""
    c1 = c_tot * (1 + k) / 2 + loads["opposite"]
    c2 = c_tot * (1 - k) / 2 + loads["inphase"]
    return (c1 - c2) / (c1 + c2), c1 + c2, loads["ground"]


def figures_at(point, vdd, r_scale, c_scale, loads, tc=0.0, temp_c=25.0):
    r1 = 2 * point.r_th_ohm / (1 + point.k) * r_scale
    r2 = 2 * point.r_th_ohm / (1 - point.k) * r_scale
    k_c, c_total, c_ground = effective(point.k, point.c_tot_f * c_scale, loads)
    return theory.split_figures(vdd, r1, r2, c_total, point.f_drive_hz, c_p=c_ground, k_c=k_c,
                                tc=tc, temp_c=temp_c)


def loads_built():
    return dict(WIRING_F)


def loads_planned():
    loads = dict(WIRING_F)
    loads["ground"] += sum(PLANNED_F.values())
    return loads


def phase_span(point, spec, figures):
    phases = [figures_at(point, spec.vdd, r_scale, c_scale, loads_planned())["phase"]
              for _, _, r_scale, c_scale in conditions(spec, figures)]
    return worst(phases, "min"), worst(phases, "max")


def worst_current(point, spec, figures):
    return worst((figures_at(point, spec.vdd, r_scale, c_scale, loads_planned())["current"]
                  for _, _, r_scale, c_scale in conditions(spec, figures)), "max")


def node_headroom(point, spec, figures):
    """Least distance of a node from a rail over corners, temperatures and both supply ends.

    The loads of blocks not built yet are left out, because a lighter node swings wider.
    """
    return worst((vdd / 2 - figures_at(point, vdd, r_scale, c_scale, loads_built())["excursion"]
                  for vdd in (spec.supply_min_v, spec.supply_max_v)
                  for _, _, r_scale, c_scale in conditions(spec, figures)), "min")


def quantised_k(k_max, units=sizes.UNITS_PER_HALF):
    """Largest split of whole units that does not exceed k_max."""
    small = math.ceil(units * (1 - k_max) / 2 - 1e-9)
    k = (units - 2 * small) / units
    if k <= 0:
        raise SolveError(f"no split of {units} units keeps the nodes inside the rails (k at most {k_max:.3f})")
    return k


def solve_point(spec, figures):
    low, high = limits.row("zc_phase")
    centre = (low + high) / 2
    current_max = spec.filter_current_max_ua * 1e-6
    c_ground = loads_planned()["ground"]
    c_tot = c_ground / spec.parasitic_ratio_max
    point = Point(k=0.3, r_th_ohm=250e3, c_tot_f=c_tot, f_drive_hz=1.2 / (2 * math.pi * 250e3 * c_tot))

    for _ in range(SOLVE_ROUNDS):
        previous = point
        r_th = brentq(lambda r: worst_current(Point(point.k, r, c_tot, point.f_drive_hz), spec, figures)
                      - current_max, 10e3, 100e6, rtol=1e-10)
        point = Point(point.k, r_th, c_tot, point.f_drive_hz)
        point = Point(point.k, r_th, c_tot, centred_frequency(point, spec, figures, centre))

        def spare(k):
            return node_headroom(Point(k, r_th, c_tot, point.f_drive_hz), spec, figures) - spec.node_margin_v

        if spare(1e-3) < 0:
            raise SolveError(f"the nodes cannot stay {spec.node_margin_v} V inside the rails at any k")
        k_max = K_LARGEST if spare(K_LARGEST) >= 0 else brentq(spare, 1e-3, K_LARGEST, rtol=1e-10)
        point = Point(quantised_k(k_max), r_th, c_tot, point.f_drive_hz)
        if point.k == previous.k and abs(point.f_drive_hz / previous.f_drive_hz - 1) < 1e-7 \
                and abs(point.r_th_ohm / previous.r_th_ohm - 1) < 1e-7:
            return point
    raise SolveError(f"the operating point did not settle in {SOLVE_ROUNDS} rounds")


def centred_frequency(point, spec, figures, centre):
    """Drive frequency that puts the middle of the phase span at the centre of the window."""
    def offset(frequency):
        low, high = phase_span(Point(point.k, point.r_th_ohm, point.c_tot_f, frequency), spec, figures)
        return (low + high) / 2 - centre
    tau = point.r_th_ohm * point.c_tot_f
    return brentq(offset, 0.05 / (2 * math.pi * tau), 5.0 / (2 * math.pi * tau), rtol=1e-10)


def check_heads(head_ohm, segment_ohm):
    """The heads carry no temperature coefficient, so they must stay a small part of a segment."""
    if head_ohm / segment_ohm > sizes.HEAD_SHARE_MAX:
        raise SolveError(f"the heads are {head_ohm / segment_ohm:.2%} of a {segment_ohm / 1e3:.1f} kOhm segment, "
                         f"over {sizes.HEAD_SHARE_MAX:.0%}")


def build(spec, figures):
    """Sizes in whole units from the solved point, with the drive re-centred on what is drawn."""
    point = solve_point(spec, figures)
    n_r1, n_r2 = sizes.unit_split(point.k)
    n_c2, n_c1 = n_r1, n_r2
    units = sizes.UNITS_PER_HALF

    r1_target = 2 * point.r_th_ohm / (1 + point.k)
    res_length = round((r1_target / n_r1 - figures.fixed_ohm) / figures.per_um_ohm, 2)
    r_unit = figures.fixed_ohm + figures.per_um_ohm * res_length
    check_heads(figures.head_ohm, r_unit)
    cap_side = round(math.sqrt(point.c_tot_f / units / figures.farad_per_um2) - figures.edge_um, 2)
    c_unit = figures.farad_per_um2 * (cap_side + figures.edge_um) ** 2

    r1, r2 = n_r1 * r_unit, n_r2 * r_unit
    r_th, c_tot = r1 * r2 / (r1 + r2), units * c_unit
    low, high = limits.row("zc_phase")
    drawn = Point(point.k, r_th, c_tot, point.f_drive_hz)
    f_drive = float(f"{centred_frequency(drawn, spec, figures, (low + high) / 2):.4g}")
    first, last = phase_span(Point(point.k, r_th, c_tot, f_drive), spec, figures)
    if first < low or last > high:
        raise SolveError(f"the phase spans {first:.1f} to {last:.1f} deg over corners and temperature, "
                         f"wider than the {low:g} to {high:g} deg window")
    drv_n, drv_p = sizes.driver_fingers(spec.nfet, r1)

    design = sizes.Sizes(
        vdd=spec.vdd, f_drive_hz=f_drive, f_ratio=2 * math.pi * f_drive * r_th * c_tot, k=point.k,
        r_th_ohm=r_th, r1_ohm=r1, r2_ohm=r2, c_tot_f=c_tot, c1_f=n_c1 * c_unit, c2_f=n_c2 * c_unit,
        n_r1=n_r1, n_r2=n_r2, n_c1=n_c1, n_c2=n_c2, res_length_um=res_length, cap_side_um=cap_side,
        r_unit_ohm=r_unit, c_unit_f=c_unit,
        drv_n_fingers=drv_n, drv_p_fingers=drv_p,
        drv_n_finger_um=sizes.DRIVER_FINGER_UM["nfet"], drv_p_finger_um=sizes.DRIVER_FINGER_UM["pfet"],
        **sizes.phase_widths(),
        mos_length_um=kit.MOS_LENGTH_UM,
        wiring_ground_f=WIRING_F["ground"], wiring_opposite_f=WIRING_F["opposite"],
        wiring_inphase_f=WIRING_F["inphase"], planned_ground_f=sum(PLANNED_F.values()))
    check_filter_noise(worst_filter_noise(design, spec, figures, spec.conversion_ms * 1e-3),
                       limits.row("temperature_noise")[1])
    return design


def worst_filter_noise(design, spec, figures, conversion_s=1e-3):
    """Greatest noise of one conversion from the filter alone over corners and temperature, in K.

    It is counted in the reading the noise bench confirms, with one decision at each crossing.
    """
    return worst((theory.conversion_noise_k(predict(design, figures, "planned", corner, temp), design.f_drive_hz,
                                            conversion_s, theory.SIZING_READING, theory.TRACKING_FACTOR)
                  for corner in CORNERS for temp in (spec.temp_min_c, spec.trim_c, spec.temp_max_c)), "max")


def check_filter_noise(noise_k, limit_mk):
    """The filter alone must leave room in the noise row for the comparator."""
    if noise_k * 1e3 > limit_mk:
        raise SolveError(f"the filter alone gives {noise_k * 1e3:.1f} mK in one conversion, over the "
                         f"{limit_mk:g} mK row")


def drawn_point(design):
    return Point(design.k_drawn, design.r_th_ohm, design.c_tot_f, design.f_drive_hz)


def loads_of(design, which):
    """Node loads of a design: "none" for the schematic, "built" for the extracted core,
    "planned" with the blocks still to come."""
    if which == "none":
        return {"ground": 0.0, "opposite": 0.0, "inphase": 0.0}
    loads = {"ground": design.wiring_ground_f, "opposite": design.wiring_opposite_f,
             "inphase": design.wiring_inphase_f}
    if which == "planned":
        loads["ground"] += design.planned_ground_f
    elif which != "built":
        raise ValueError(f"unknown load set '{which}'")
    return loads


def predict(design, figures, which="none", corner="tt", temp_c=25.0, vdd=None):
    """Every derived figure of a sized design at one corner and temperature."""
    r_scale, c_scale = corner_scale(figures, corner)
    r_scale *= figures.segment_ratio(design.res_length_um, temp_c)
    return figures_at(drawn_point(design), design.vdd if vdd is None else vdd, r_scale, c_scale,
                      loads_of(design, which), tc=figures.segment_alpha(design.res_length_um, temp_c),
                      temp_c=temp_c)
