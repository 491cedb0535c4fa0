import pytest

# pytest.approx also takes anything within 1e-12 of the expected value unless abs is given,
# so a rel tolerance alone cannot fail on figures in farads, seconds or V^2/Hz


def test_rel_alone_passes_a_factor_of_two_below_a_picounit():
    assert 4e-13 == pytest.approx(2e-13, rel=0.05)


def test_abs_zero_rejects_a_factor_of_two():
    assert 4e-13 != pytest.approx(2e-13, rel=0.05, abs=0)
    assert 1e-13 != pytest.approx(2e-13, rel=0.05, abs=0)


def test_abs_zero_keeps_the_rel_limit():
    assert 2.09e-13 == pytest.approx(2e-13, rel=0.05, abs=0)
    assert 2.11e-13 != pytest.approx(2e-13, rel=0.05, abs=0)
    assert 1.89e-13 != pytest.approx(2e-13, rel=0.05, abs=0)


def test_scaled_units_reject_a_factor_of_two():
    # 400 fF against 200 fF and 4 ps against 2 ps
    assert 4e-13 * 1e15 != pytest.approx(2e-13 * 1e15)
    assert 4e-12 * 1e12 != pytest.approx(2e-12 * 1e12)
    assert (2e-13 + 1e-19) * 1e15 == pytest.approx(2e-13 * 1e15)


def test_abs_zero_without_rel_is_an_exact_compare():
    # abs alone drops the default rel of 1e-6, so abs=0 needs its rel with it
    assert 0.1 + 0.2 != pytest.approx(0.3, abs=0)
    assert 0.1 + 0.2 == pytest.approx(0.3, rel=1e-6, abs=0)
