import math
from pathlib import Path

import pytest

from snipsize import cli, loop

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# 2000 trials hold the rms of a Gaussian error to about 1 / sqrt(2 * 2000), 1.6 %
TRIALS = 2000
TOLERANCE = 0.10

# pytest.approx adds an absolute tolerance of 1e-12, which would pass any figure in seconds here,
# so figures are compared with loop.within or in ps

PLAN_SIGMA_S = 60e-12
PLAN_CROSSINGS = 3820


# against the formula

def test_record_worst_point_tracks_formula():
    sigma_t, crossings = loop.bench_figures(ROOT / loop.BENCH_RECORD)
    model = loop.tracking(sigma_t, crossings, trials=TRIALS)
    assert loop.within(model.rms_s, loop.formula(sigma_t, crossings), TOLERANCE)


def test_plan_case_tracks_formula():
    model = loop.tracking(PLAN_SIGMA_S, PLAN_CROSSINGS, trials=TRIALS)
    assert model.step_s * 1e12 == pytest.approx(20.0)
    assert loop.within(model.rms_s, loop.formula(PLAN_SIGMA_S, PLAN_CROSSINGS), TOLERANCE)


def test_free_running_clock_is_five_times_worse():
    model = loop.free_running(PLAN_SIGMA_S, PLAN_CROSSINGS, clock_ratio=16.37, trials=TRIALS)
    assert loop.worse_by(model, loop.formula(PLAN_SIGMA_S, PLAN_CROSSINGS), 5)


def test_unlocked_start_misses_with_steps_only():
    # a miss is more than 5 times the formula, the edge still walking in at the end of the conversion
    model = loop.tracking(PLAN_SIGMA_S, PLAN_CROSSINGS, trials=TRIALS, start_offset=loop.UNLOCKED_OFFSET_S)
    assert loop.worse_by(model.rms_s, loop.formula(PLAN_SIGMA_S, PLAN_CROSSINGS), 5)


@pytest.mark.parametrize("offset", [35e-9, -35e-9])
def test_unlocked_start_lands_after_search(offset):
    model = loop.tracking(PLAN_SIGMA_S, PLAN_CROSSINGS, trials=TRIALS, start_offset=offset, acquire=True)
    assert model.search == 12
    assert loop.within(model.rms_s, loop.formula(PLAN_SIGMA_S, PLAN_CROSSINGS), TOLERANCE)


def test_search_needs_stepping_decisions():
    with pytest.raises(ValueError, match="no stepping decisions"):
        loop.tracking(PLAN_SIGMA_S, 24, acquire=True)


# by hand

def test_noise_free_loop_alternates_about_crossing():
    # Without noise each edge settles to alternate between the two grid points about its crossing,
    # so its mean sits off by a - step / 2 with a uniform over one step, rms step / sqrt(12).
    # Two independent directions give step / sqrt(24).
    step = 1e-12
    model = loop.tracking(1e-18, PLAN_CROSSINGS, step=step, trials=TRIALS)
    assert loop.within(model.rms_s, step / math.sqrt(24), 0.05)


def test_noise_free_clock_at_whole_ratio_quantises():
    # At 16 ticks a drive period every half period holds 8 instants at one phase p, so a direction
    # reads tick * v - p with v and p uniform over one tick. The two directions share p, which gives
    # tick^2 (1/24 + 1/12) = tick^2 / 8. The window spans two ticks to keep v uniform for every p.
    tick = 1 / loop.F_DRIVE_HZ / 16
    model = loop.free_running(1e-18, PLAN_CROSSINGS, clock_ratio=16, trials=TRIALS,
                              window=(100e-9, 100e-9 + 2 * tick))
    assert loop.within(model, tick / math.sqrt(8), 0.05)


def test_formula_by_hand():
    assert loop.formula(60e-12, 1910) * 1e12 == pytest.approx(1.72, rel=0.01)


def test_seed_fixes_result():
    first = loop.tracking(PLAN_SIGMA_S, 200, trials=50, seed=3)
    assert loop.tracking(PLAN_SIGMA_S, 200, trials=50, seed=3) == first
    assert loop.tracking(PLAN_SIGMA_S, 200, trials=50, seed=4) != first
    assert loop.free_running(PLAN_SIGMA_S, 200, trials=50, seed=3) == loop.free_running(
        PLAN_SIGMA_S, 200, trials=50, seed=3)


# refused inputs

MODELS = [loop.formula, loop.tracking, loop.free_running]


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("sigma_t", [None, 0.0, -60e-12, math.nan, math.inf, "60e-12"])
def test_bad_sigma_fails(model, sigma_t):
    with pytest.raises(ValueError):
        model(sigma_t, PLAN_CROSSINGS)


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("crossings", [None, 0, -3820, 1, 3820.0, True])
def test_bad_crossings_fails(model, crossings):
    with pytest.raises(ValueError):
        model(PLAN_SIGMA_S, crossings)


@pytest.mark.parametrize("window", [(184e-9, 110e-9), (110e-9, math.nan), (110e-9,)])
def test_bad_window_fails(window):
    with pytest.raises(ValueError):
        loop.tracking(PLAN_SIGMA_S, PLAN_CROSSINGS, window=window)


def test_window_past_half_period_fails():
    with pytest.raises(ValueError, match="half period"):
        loop.free_running(PLAN_SIGMA_S, PLAN_CROSSINGS, window=(110e-9, 300e-9))


# record

def test_record_case_reads():
    sigma_t, crossings = loop.bench_figures(CASES / "noise_worst.toml")
    assert sigma_t * 1e12 == pytest.approx(60.0)
    assert crossings == 3588


@pytest.mark.parametrize("name", ["noise_garbled", "noise_no_worst", "noise_worst_not_table", "noise_no_sigma",
                                  "noise_no_crossings", "noise_text_sigma", "noise_zero_sigma", "noise_nan_sigma",
                                  "noise_negative_crossings", "noise_fraction_crossings"])
def test_bad_record_fails(name):
    with pytest.raises(ValueError):
        loop.bench_figures(CASES / f"{name}.toml")


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        loop.bench_figures(tmp_path / "noise.toml")


# comparisons

def test_within_at_its_limit():
    assert loop.within(1.099, 1.0, 0.1)
    assert not loop.within(1.101, 1.0, 0.1)
    assert loop.within(0.901, 1.0, 0.1)
    assert not loop.within(0.899, 1.0, 0.1)


def test_worse_by_at_its_limit():
    assert loop.worse_by(5.01, 1.0, 5)
    assert not loop.worse_by(4.99, 1.0, 5)
    assert not loop.worse_by(1.0, 5.01, 5)


@pytest.mark.parametrize("check", [loop.within, loop.worse_by])
@pytest.mark.parametrize("bad", [None, 0.0, -1.0, math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 1, 2])
def test_comparison_refuses_bad_input(check, bad, position):
    values = [1.0, 1.0, 0.1]
    values[position] = bad
    with pytest.raises(ValueError):
        check(*values)


# command

def test_command_prints_every_model(capsys):
    assert cli.main(["loop", "--sigma-ps", "60", "--crossings", "3820", "--trials", "100"]) == 0
    printed = capsys.readouterr().out
    for row in ("formula", "tracked, locked start", "free-running clock at 16.37 f_drive", "steps only",
                "12 search decisions then steps", "step 20 ps", "100 trials"):
        assert row in printed


def test_command_reads_record(capsys):
    assert cli.main(["loop", "--record", str(CASES / "noise_worst.toml"), "--trials", "50"]) == 0
    assert "3588 crossings" in capsys.readouterr().out


REFUSED = [["--record", "nowhere/noise.toml"], ["--sigma-ps", "60"], ["--crossings", "3820"],
           ["--record", str(CASES / "noise_worst.toml"), "--sigma-ps", "60", "--crossings", "3820"],
           ["--record", str(CASES / "noise_garbled.toml")]]


@pytest.mark.parametrize("argv", REFUSED)
def test_command_refuses(argv, capsys):
    assert cli.main(["loop", *argv, "--trials", "10"]) == 1
    assert "snipsize loop:" in capsys.readouterr().err
