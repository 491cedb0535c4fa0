import dataclasses
import math
from pathlib import Path

import pytest

from snipsize import report, sizes, solve, spec

ROOT = Path(__file__).resolve().parents[1]


class Figures:
    """Kit figures with a res_high_po-like curve and chosen corner spreads."""

    fixed_ohm, per_um_ohm, head_ohm = 963.1, 993.94, 717.6
    farad_per_um2, edge_um = 2.0e-15, 0.15

    def __init__(self, r_high=1.15, r_low=0.85, c_high=1.115, c_low=0.885):
        self.corners = {"resistor": {"high": r_high, "low": r_low}, "capacitor": {"high": c_high, "low": c_low}}

    def ratio(self, temp):
        def body(t):
            return 1 + 0.514e-3 * (t - 30) + 1.22e-6 * (t - 30) ** 2
        return 0.02 + 0.98 * body(temp) / body(25)

    def alpha(self, temp, step=0.01):
        return (self.ratio(temp + step) - self.ratio(temp - step)) / (2 * step) / self.ratio(temp)

    def segment_ratio(self, length, temp):
        return self.ratio(temp)

    def segment_alpha(self, length, temp):
        return self.alpha(temp)

    def resistor_corner(self, side):
        return self.corners["resistor"][side]

    def capacitor_corner(self, side):
        return self.corners["capacitor"][side]


@pytest.fixture(scope="module")
def default_spec():
    return spec.load(ROOT / "specs" / "default.toml")


@pytest.fixture(scope="module")
def solved(default_spec):
    return solve.build(default_spec, Figures())


def test_solution_meets_its_targets(default_spec, solved):
    figures = Figures()
    point = solve.drawn_point(solved)
    low, high = solve.phase_span(point, default_spec, figures)
    assert (low + high) / 2 == pytest.approx(90.0, abs=0.05)
    assert 20 < low < high < 160
    # the units are cut from the solved point, so the drawn design sits within a rounding of its targets
    assert solve.worst_current(point, default_spec, figures) == pytest.approx(
        default_spec.filter_current_max_ua * 1e-6, rel=0.003)
    assert solve.node_headroom(point, default_spec, figures) >= default_spec.node_margin_v
    ground = solved.wiring_ground_f + solved.planned_ground_f
    assert ground / solved.c_tot_f == pytest.approx(default_spec.parasitic_ratio_max, rel=0.01)


def test_units_realise_the_split(solved):
    assert solved.k_drawn == pytest.approx(solved.k, abs=1e-12)
    assert solved.n_r1 + solved.n_r2 == sizes.UNITS_PER_HALF
    assert (solved.n_c1, solved.n_c2) == (solved.n_r2, solved.n_r1)
    assert solved.n_r1 * solved.r_unit_ohm == pytest.approx(solved.r1_ohm)
    assert solved.f_ratio == pytest.approx(2 * math.pi * solved.f_drive_hz * solved.tau_s)


def test_heads_below_two_percent_of_a_segment(solved):
    assert 716.0 / solved.r_unit_ohm < sizes.HEAD_SHARE_MAX


def test_quantised_k_rounds_down_to_whole_units():
    assert solve.quantised_k(0.3) == pytest.approx(0.3)
    assert solve.quantised_k(0.2999) == pytest.approx(0.2)
    assert solve.quantised_k(0.3999) == pytest.approx(0.3)
    with pytest.raises(solve.SolveError, match="no split"):
        solve.quantised_k(0.0999)


def test_node_margin_just_past_the_split_drops_k(default_spec):
    # headroom at k = 0.3 is near 0.26 V, so a margin above it must take k down to 0.2
    figures = Figures()
    point = solve.solve_point(default_spec, figures)
    headroom = solve.node_headroom(point, default_spec, figures)
    tighter = dataclasses.replace(default_spec, node_margin_v=headroom + 0.005)
    assert solve.solve_point(tighter, figures).k == pytest.approx(point.k - 0.1)
    looser = dataclasses.replace(default_spec, node_margin_v=headroom - 0.005)
    assert solve.solve_point(looser, figures).k == pytest.approx(point.k)


def test_impossible_node_margin_is_refused(default_spec):
    with pytest.raises(solve.SolveError):
        solve.solve_point(dataclasses.replace(default_spec, node_margin_v=1.45), Figures())


@pytest.mark.parametrize("swap", [False, True])
def test_worst_cases_do_not_depend_on_which_corner_holds_them(default_spec, swap):
    # the slow and fast corners traded: the extremes must be found wherever they are
    figures = Figures(r_high=0.85, r_low=1.15, c_high=0.885, c_low=1.115) if swap else Figures()
    point = solve.Point(0.3, 250e3, 0.4e-12, 1.9e6)
    phases, currents, headroom = [], [], []
    for corner in solve.CORNERS:
        for temp in (-40.0, 25.0, 125.0):
            r_scale, c_scale = solve.corner_scale(figures, corner)
            for vdd in (3.0, 3.3, 3.6):
                result = solve.figures_at(point, vdd, r_scale * figures.ratio(temp), c_scale, solve.loads_planned())
                if vdd == 3.3:
                    phases.append(result["phase"])
                    currents.append(result["current"])
                if vdd != 3.3:
                    built = solve.figures_at(point, vdd, r_scale * figures.ratio(temp), c_scale, solve.loads_built())
                    headroom.append(vdd / 2 - built["excursion"])
    assert solve.phase_span(point, default_spec, figures) == pytest.approx((min(phases), max(phases)))
    assert solve.worst_current(point, default_spec, figures) == pytest.approx(max(currents))
    assert solve.node_headroom(point, default_spec, figures) == pytest.approx(min(headroom))


@pytest.mark.parametrize("swap", [False, True])
def test_budget_table_names_the_least_sensitivity(default_spec, solved, swap):
    figures = Figures(r_high=0.85, r_low=1.15, c_high=0.885, c_low=1.115) if swap else Figures()
    text = report.budget_table(default_spec, figures, solved)
    corner = "ss" if swap else "ff"
    assert f"The tightest budget is at {corner} and -40 C" in text


def test_unknown_load_set(solved):
    with pytest.raises(ValueError, match="unknown load set"):
        solve.loads_of(solved, "absent")


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_over_corners_in_any_order(values):
    assert solve.worst(values, "max") == 3.0
    assert solve.worst(values, "min") == 1.0


def test_worst_of_nothing_or_an_unknown_sense_fails():
    with pytest.raises(solve.SolveError):
        solve.worst([], "max")
    with pytest.raises(ValueError, match="unknown sense"):
        solve.worst([1.0], "largest")


def test_head_share_just_past_its_limit():
    solve.check_heads(199.0, 10e3)
    with pytest.raises(solve.SolveError, match="heads"):
        solve.check_heads(201.0, 10e3)


def test_segments_too_short_for_their_heads_are_refused(default_spec):
    # a filter current of 50 uA cuts the segments to about 13 kOhm, where the heads are 5 %
    with pytest.raises(solve.SolveError, match="heads"):
        solve.build(dataclasses.replace(default_spec, filter_current_max_ua=50.0), Figures())


def test_a_phase_span_wider_than_the_window_is_refused(default_spec):
    # resistor corners at 0.3 and 2.5 times nominal span more than the 140 deg window
    with pytest.raises(solve.SolveError, match="window"):
        solve.build(default_spec, Figures(r_high=2.5, r_low=0.3))


def test_filter_noise_just_past_the_row():
    solve.check_filter_noise(0.0999, 100.0)
    with pytest.raises(solve.SolveError):
        solve.check_filter_noise(0.1001, 100.0)
