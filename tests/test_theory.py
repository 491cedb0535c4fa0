import math

import pytest

from snipsize import report, theory

BOLTZMANN = 1.380649e-23

# the plan's operating point
VDD, K, R_TH, C_TOT, F_DRIVE = 3.3, 0.3, 250e3, 0.4e-12, 1909860.0
R1, R2 = 2 * R_TH / (1 + K), 2 * R_TH / (1 - K)
TAU = R_TH * C_TOT


def test_published_fom_and_the_other_reading():
    assert f"{theory.fom_lower_bound(theory.SINGLE_ENDED) * 1e15:.3g}" == "7.66"
    assert f"{theory.fom_lower_bound(theory.DIFFERENTIAL) * 1e15:.3g}" == "1.92"


def test_fom_lower_bound_by_hand():
    # 32 kT/(alpha ln 4)^2 for the single-ended reading, a quarter of it for the other
    hand = 32 * BOLTZMANN * 300 / (0.003 * math.log(4)) ** 2
    # abs=0 because pytest.approx would otherwise take anything within 1e-12 J K^2
    assert theory.fom_lower_bound(theory.SINGLE_ENDED) == pytest.approx(hand, rel=1e-9, abs=0)
    assert theory.fom_lower_bound(theory.DIFFERENTIAL) == pytest.approx(hand / 4, rel=1e-9, abs=0)


def test_fom_falls_towards_its_bound_as_the_drive_slows():
    values = [theory.fom(theory.SINGLE_ENDED, ratio) for ratio in (1.5, 1.0, 0.5, 0.25)]
    assert values == sorted(values, reverse=True)
    assert values[-1] == pytest.approx(theory.fom_lower_bound(theory.SINGLE_ENDED), rel=1e-3, abs=0)


def test_the_reproduction_is_printed_with_its_reading():
    text = report.reproduction()
    assert "7.66 fJK^2 with 2kT/C referred at the single-ended slope" in text
    assert "1.92 fJK^2 with 2kT/C referred at the differential slope" in text


def plan_point(**changes):
    values = dict(vdd=VDD, r1=R1, r2=R2, c_tot=C_TOT, f_drive=F_DRIVE, tc=0.0005)
    values.update(changes)
    return theory.split_figures(**values)


def test_split_filter_without_load_is_the_plain_filter():
    figures = plan_point()
    x = math.exp(-1 / (2 * F_DRIVE * TAU))
    assert figures["tau"] == pytest.approx(TAU)
    assert figures["delay"] == pytest.approx(TAU * math.log(4 / (1 + x)))
    assert figures["amplitude"] == pytest.approx(K * VDD)
    assert figures["excursion"] == pytest.approx(K * VDD * (3 - x) / (2 * (1 + x)))
    assert figures["slope_differential"] == pytest.approx(K * VDD / TAU)

    plain = theory.plain()
    values = {theory.A: K * VDD, theory.tau: TAU, theory.f: F_DRIVE, theory.alpha: 0.0005}
    assert figures["phase"] == pytest.approx(float(plain["phase"].subs(values)))
    assert figures["sensitivity"] == pytest.approx(float(plain["sensitivity"].subs(values)))


def test_sensitivity_against_a_finite_difference():
    # alpha tau dphi/dtau, with both resistors scaled by 1 +- h
    h = 1e-4
    up = plan_point(r1=R1 * (1 + h), r2=R2 * (1 + h))["phase"]
    down = plan_point(r1=R1 * (1 - h), r2=R2 * (1 - h))["phase"]
    assert plan_point()["sensitivity"] == pytest.approx(0.0005 * (up - down) / (2 * h), rel=1e-6)


def test_node_capacitance_stretches_tau_and_scales_the_step():
    c_p = 40e-15
    figures = plan_point(c_p=c_p)
    beta = C_TOT / (C_TOT + c_p)
    tau = R_TH * (C_TOT + c_p)
    x = math.exp(-1 / (2 * F_DRIVE * tau))
    assert figures["beta"] == pytest.approx(beta)
    assert figures["delay"] == pytest.approx(tau * math.log(2 * (1 + beta) / (1 + x)))
    end = K * VDD * ((1 - x) / 2 - beta * x) / (1 + x)
    assert figures["excursion"] == pytest.approx(end + beta * K * VDD)


def test_supply_current_by_hand():
    # static 2 VDD/(R1 + R2), and per half period C_tot VDD (1 + k^2 + 2 k^2 (1 - 3x)/(1 + x))
    x = math.exp(-1 / (2 * F_DRIVE * TAU))
    dynamic = C_TOT * VDD * (1 + K ** 2 + 2 * K ** 2 * (1 - 3 * x) / (1 + x))
    hand = 2 * VDD / (R1 + R2) + 2 * F_DRIVE * dynamic
    figures = plan_point()
    assert figures["current_static"] == pytest.approx(2 * VDD / (R1 + R2))
    assert figures["current"] == pytest.approx(hand)
    assert figures["current"] == pytest.approx(12.16e-6, rel=0.002)


def test_filter_noise_of_review_finding_r10():
    # 2kT/C at 0.4 pF is 143 uV, 14.5 ps at the differential slope and 4.2 mK in 1 ms at
    # 0.039 deg/K with exact timing, twice that at the single-ended slope
    figures = plan_point()
    assert figures["noise_v"] == pytest.approx(143e-6, rel=0.005)
    assert theory.jitter(figures, theory.DIFFERENTIAL) == pytest.approx(14.5e-12, rel=0.01, abs=0)
    assert figures["sensitivity"] == pytest.approx(0.039, rel=0.01)
    differential = theory.conversion_noise_k(figures, F_DRIVE, 1e-3, theory.DIFFERENTIAL)
    single = theory.conversion_noise_k(figures, F_DRIVE, 1e-3, theory.SINGLE_ENDED)
    assert differential == pytest.approx(4.2e-3, rel=0.03)
    assert single == pytest.approx(2 * differential)
    tracking = theory.conversion_noise_k(figures, F_DRIVE, 1e-3, theory.DIFFERENTIAL, theory.TRACKING_FACTOR)
    assert tracking == pytest.approx(differential * math.sqrt(math.pi / 2))
