import math
from dataclasses import replace
from pathlib import Path

import pytest

from snipsize import kitfigures, sim, spec
from snipsize.kitfigures import KitError

ROOT = Path(__file__).resolve().parents[1]

# sky130_fd_pr__res_high_po at tt, from $PDK_ROOT/sky130A/libs.tech/combined:
# continuous/models_resistors.spice gives rhead_ps, rbody_dw = -0.001 + sw_polycd * 2e6,
# weff = w + rbody_dw - 0.0672 * max(0.69 - w, 0) + 2 * sw_polycd, leff = l + 0.247,
# the head width weff + 0.1558 with no coefficient, the body's tnom = 30 and its
# tc1sky130_fd_pr__res_generic_pobody and tc2sky130_fd_pr__res_generic_pobody.
# continuous/parameters_res_nom.spice gives the body sheet resistance and the head factor
# (1.0), and continuous/parameters_fet_tt.spice gives sw_polycd = 0.
RHEAD_OHM = 345.8312
RSH_BODY_OHM = 325.0
TC1_BODY = 0.514e-3
TC2_BODY = 0.122e-5
TNOM_BODY_C = 30.0
WEFF_UM = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)
LEFF_EXTRA_UM = 0.247
HEAD_WIDTH_EXTRA_UM = 0.1558

# sky130_fd_pr__cap_mim_m3_1, from continuous/parameters_cap_{nom,high,low}.spice:
# sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in m, added to w and l.
MIM = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

TOLERANCE = 0.02


def agrees(measured, expected, rel=TOLERANCE):
    return abs(measured / expected - 1) <= rel


def hand_coefficients(length_um):
    """TC1 and TC2 at 25 C of a segment: a body with tc1/tc2 about tnom plus a flat head."""
    head = RHEAD_OHM / (WEFF_UM + HEAD_WIDTH_EXTRA_UM)
    body_at_tnom = RSH_BODY_OHM * (length_um + LEFF_EXTRA_UM) / WEFF_UM
    offset = 25.0 - TNOM_BODY_C
    at_25 = head + body_at_tnom * (1 + TC1_BODY * offset + TC2_BODY * offset ** 2)
    slope = body_at_tnom * (TC1_BODY + 2 * TC2_BODY * offset)
    return slope / at_25, body_at_tnom * TC2_BODY / at_25


@pytest.fixture(scope="module")
def specification():
    return spec.load(ROOT / "specs" / "default.toml")


@pytest.fixture(scope="module")
def figures(specification, tmp_path_factory):
    return kitfigures.measure(specification, tmp_path_factory.mktemp("kit"))


# measured against the model by hand

def test_tc1_by_hand(figures):
    tc1, _ = hand_coefficients(kitfigures.REFERENCE_LENGTH_UM)
    measured = figures.resistor.tc1_per_k
    assert agrees(measured, tc1)
    assert not agrees(measured * (1 + 1.05 * TOLERANCE), tc1)
    assert not agrees(measured * (1 - 1.05 * TOLERANCE), tc1)
    assert not agrees(2 * measured, tc1)
    assert not agrees(-measured, tc1)


def test_tc2_by_hand(figures):
    _, tc2 = hand_coefficients(kitfigures.REFERENCE_LENGTH_UM)
    assert agrees(figures.resistor.tc2_per_k2, tc2)
    assert not agrees(figures.resistor.tc2_per_k2 * (1 + 1.05 * TOLERANCE), tc2)


def test_segment_ratio_by_hand(figures):
    for length in (10.0, 200.0):
        tc1, tc2 = hand_coefficients(length)
        assert figures.segment_ratio(length, 125.0) == pytest.approx(1 + tc1 * 100 + tc2 * 100 ** 2, abs=1e-4)


def test_ratio_and_alpha(figures):
    resistor = figures.resistor
    assert figures.ratio(25.0) == 1.0
    assert figures.alpha(25.0) == resistor.tc1_per_k
    for index in (0, -1):
        celsius = resistor.temperatures_c[index]
        assert figures.ratio(celsius) == pytest.approx(resistor.ratio[index], abs=1e-5)
        assert figures.alpha(celsius) == pytest.approx(resistor.alpha_per_k[index], rel=1e-5)
        assert figures.segment_ratio(resistor.reference_length_um, celsius) == pytest.approx(
            resistor.ratio[index], abs=1e-5)
    assert figures.alpha(-40.0) < figures.alpha(125.0)
    with pytest.raises(ValueError, match="outside"):
        figures.ratio(126.0)


def test_capacitor_by_hand(figures):
    capacitor = figures.capacitor
    side = capacitor.reference_side_um

    def farads(corner):
        per_area, edge = MIM[corner]
        return per_area * (side + edge) ** 2

    # abs=0 because pytest.approx would otherwise take anything within 1e-12 F/um2
    assert capacitor.farad_per_um2 == pytest.approx(MIM["nom"][0], rel=1e-5, abs=0)
    assert capacitor.edge_um == pytest.approx(MIM["nom"][1], rel=1e-4)
    assert capacitor.corner_high == pytest.approx(farads("high") / farads("nom"), rel=1e-5)
    assert capacitor.corner_low == pytest.approx(farads("low") / farads("nom"), rel=1e-5)
    assert figures.capacitor_corner("high", side) == pytest.approx(capacitor.corner_high, rel=1e-5)
    assert capacitor.ratio_minus40 == pytest.approx(1.0, abs=1e-6)
    assert capacitor.ratio_125 == pytest.approx(1.0, abs=1e-6)


def test_resistor_corners_bracket_nominal(figures):
    assert figures.resistor_corner("high") > 1.05
    assert figures.resistor_corner("low") < 0.95


def test_switch_near_the_notes(figures):
    switch = figures.switch
    assert 1.5e3 < switch.ron_peak_ohm_ss_125c_3v3 < 3e3
    assert 1.5 < switch.ron_peak_input_v_ss_125c_3v3 < 2.8
    assert switch.ron_peak_ohm_ss_125c_3v0 > switch.ron_peak_ohm_ss_125c_3v3
    assert switch.leak_from_bias_a_125c > 10 * switch.leak_from_bias_a_25c > 0


def test_committed_kit_matches_the_models(figures):
    committed = (ROOT / "design" / "kit.toml").read_text()
    assert committed == kitfigures.dumps(figures, "specs/default.toml")


# runs that must stop

def test_xhigh_po_has_no_sensitivity(specification, tmp_path):
    xhigh = replace(specification, resistor="res_xhigh_po")
    with pytest.raises(KitError, match="res_xhigh_po.*no temperature sensitivity"):
        kitfigures.measure_resistor(xhigh, tmp_path)


def test_unknown_kit_is_refused(specification, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        kitfigures.measure(replace(specification, kit="nokit"), tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_ngspice_fails(specification, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(sim.SimError, match="not on PATH"):
        kitfigures.measure_resistor(specification, tmp_path)


# parser

def loop_log(points, names=("kit_r0",)):
    lines = ["Circuit: * resistor temperature sweep"]
    for intended, readback in points:
        lines += [f"Doing analysis at TEMP = {readback:f}", f"kitpoint {intended:g} {readback:g}"]
        lines += [f"{name} = {1000 + intended:.12e}" for name in names]
    return "\n".join(lines) + "\n"


def test_parser_reads_every_point():
    log = loop_log([(-40.0, -40.0), (25.0, 25.0)], ("kit_r0", "kit_r1"))
    points = kitfigures.parse_points(log, (-40.0, 25.0), ("kit_r0", "kit_r1"))
    assert points == {-40.0: (960.0, 960.0), 25.0: (1025.0, 1025.0)}


def test_parser_missing_temperature():
    with pytest.raises(KitError, match="no result at 125"):
        kitfigures.parse_points(loop_log([(25.0, 25.0)]), (25.0, 125.0), ("kit_r0",))


def test_parser_garbled_value():
    log = loop_log([(25.0, 25.0)]).replace("1.025", "1.0x5")
    with pytest.raises(KitError, match="cannot read a number"):
        kitfigures.parse_points(log, (25.0,), ("kit_r0",))


def test_parser_non_finite_value():
    log = "kitpoint 25 25\nkit_r0 = nan\n"
    with pytest.raises(KitError, match="non-finite"):
        kitfigures.parse_points(log, (25.0,), ("kit_r0",))


def test_parser_readback_limit():
    limit = kitfigures.READBACK_TOLERANCE_C
    kitfigures.parse_points(loop_log([(125.0, 125.0 + 0.9 * limit)]), (125.0,), ("kit_r0",))
    with pytest.raises(KitError, match="ran at 27 C instead of 125 C"):
        kitfigures.parse_points(loop_log([(125.0, 27.0)]), (125.0,), ("kit_r0",))
    with pytest.raises(KitError, match="instead of 125 C"):
        kitfigures.parse_points(loop_log([(125.0, 125.0 + 1.1 * limit)]), (125.0,), ("kit_r0",))


def test_parser_repeated_temperature():
    with pytest.raises(KitError, match="appears twice"):
        kitfigures.parse_points(loop_log([(25.0, 25.0), (25.0, 25.0)]), (25.0,), ("kit_r0",))


def test_parser_missing_value():
    with pytest.raises(KitError, match="expected kit_r0, kit_r1"):
        kitfigures.parse_points(loop_log([(25.0, 25.0)]), (25.0,), ("kit_r0", "kit_r1"))


def test_parser_value_before_temperature():
    with pytest.raises(KitError, match="before any temperature"):
        kitfigures.parse_points("kit_r0 = 1.0\nkitpoint 25 25\n", (25.0,), ("kit_r0",))


def test_sweep_file(tmp_path):
    path = tmp_path / "ron.txt"
    path.write_text(" 0.0  700.0 \n 0.5  900.0 \n 1.0  800.0 \n")
    assert kitfigures.read_sweep(path, 0.0, 1.0, 0.5) == [(0.0, 700.0), (0.5, 900.0), (1.0, 800.0)]
    with pytest.raises(KitError, match="2 points instead of 3"):
        path.write_text(" 0.0  700.0 \n 0.5  900.0 \n")
        kitfigures.read_sweep(path, 0.0, 1.0, 0.5)
    with pytest.raises(KitError, match="no sweep output"):
        kitfigures.read_sweep(tmp_path / "none.txt", 0.0, 1.0, 0.5)


# fits and limits on made-up curves

TEMPS = kitfigures.TEMPERATURES_C


def curve(tc1=5e-4, tc2=1.2e-6, extra=None):
    extra = extra or (lambda offset: 0.0)
    return [1 + tc1 * (t - 25) + tc2 * (t - 25) ** 2 + extra(t - 25) for t in TEMPS]


def test_fit_recovers_coefficients():
    tc1, tc2 = kitfigures.fit_ratio(TEMPS, curve(-3e-4, 2e-6))
    assert tc1 == pytest.approx(-3e-4, rel=1e-9, abs=0)
    assert tc2 == pytest.approx(2e-6, rel=1e-9, abs=0)


def test_fit_residual_limit():
    def cubic(offset):
        return (offset / 100) ** 3

    unit = kitfigures.quadratic_fit(TEMPS, curve(0, 0, cubic))[2]
    limit = kitfigures.FIT_RESIDUAL_MAX
    kitfigures.fit_ratio(TEMPS, curve(extra=lambda offset: 0.99 * limit / unit * cubic(offset)))
    with pytest.raises(KitError, match="quadratic fit"):
        kitfigures.fit_ratio(TEMPS, curve(extra=lambda offset: 1.01 * limit / unit * cubic(offset)))


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("at_end", (False, True))
def test_flat_curve_limit(sign, at_end):
    def made_up(span):
        ratios = [1.0] * len(TEMPS)
        ratios[-1 if at_end else 0] = 1 + sign * span
        ratios[0 if at_end else -1] = 1 + sign * span / 3
        return ratios

    limit = kitfigures.FLAT_SPAN_MIN
    assert kitfigures.require_sensitivity("dev", TEMPS, made_up(1.01 * limit)) == pytest.approx(1.01 * limit)
    with pytest.raises(KitError, match="dev: .*no temperature sensitivity under the sign-off models"):
        kitfigures.require_sensitivity("dev", TEMPS, made_up(0.99 * limit))


def test_square_fit():
    sides = kitfigures.CAP_SIDES_UM
    per_area, edge = kitfigures.square_fit(sides, [2e-15 * (side + 0.15) ** 2 for side in sides])
    assert per_area == pytest.approx(2e-15, rel=1e-9, abs=0)
    assert edge == pytest.approx(0.15, rel=1e-9)
    with pytest.raises(KitError, match="departs"):
        kitfigures.square_fit(sides, [2e-15 * side ** 2 + 0.4e-15 * side for side in sides])


def test_peak_in_both_orders():
    assert kitfigures.peak([0.0, 1.0, 2.0], [700.0, 2100.0, 900.0]) == (2100.0, 1.0)
    assert kitfigures.peak([0.0, 1.0], [800.0, 2100.0]) == (2100.0, 1.0)
    assert kitfigures.peak([0.0, 1.0], [2100.0, 800.0]) == (2100.0, 0.0)
    with pytest.raises(KitError):
        kitfigures.peak([], [])


# the generated file

def test_round_trip(figures, tmp_path):
    path = tmp_path / "kit.toml"
    path.write_text(kitfigures.dumps(figures, "specs/default.toml"))
    assert kitfigures.load(path) == figures
    assert path.read_text().startswith("# Generated by `snipsize kit` from specs/default.toml.")


def test_load_refuses_a_missing_key(figures, tmp_path):
    text = kitfigures.dumps(figures, "specs/default.toml")
    line = next(line for line in text.splitlines() if line.startswith("tc1_per_k = "))
    path = tmp_path / "kit.toml"
    path.write_text(text.replace(line + "\n", ""))
    with pytest.raises(ValueError, match="missing key 'resistor.tc1_per_k'"):
        kitfigures.load(path)


def test_load_refuses_a_missing_table(figures, tmp_path):
    text = kitfigures.dumps(figures, "specs/default.toml")
    path = tmp_path / "kit.toml"
    path.write_text(text[:text.index("[switch]")])
    with pytest.raises(ValueError, match=r"missing table \[switch\]"):
        kitfigures.load(path)


def test_load_refuses_a_wrong_type(figures, tmp_path):
    text = kitfigures.dumps(figures, "specs/default.toml")
    line = next(line for line in text.splitlines() if line.startswith("edge_um = "))
    path = tmp_path / "kit.toml"
    path.write_text(text.replace(line, 'edge_um = "0.15"'))
    with pytest.raises(ValueError, match="capacitor.edge_um"):
        kitfigures.load(path)


def test_rounding_is_six_digits(figures):
    assert all(value == float(f"{value:.6g}") for value in figures.resistor.ratio)
    assert not math.isnan(figures.resistor.tc1_per_k)
