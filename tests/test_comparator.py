import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from snipsize import comparator, decision, phase, ppf, sizes

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


@pytest.fixture(scope="module")
def parts():
    return comparator.devices()


def by_name(parts):
    return {device.name: device for device in parts}


def test_input_pair_takes_the_filter_outputs_on_n_devices(parts):
    devices = by_name(parts)
    for side, out in (("p", "ppf_outp"), ("n", "ppf_outn")):
        device = devices[f"mcmp_in{side}"]
        assert device.nodes == (f"cmp_d{side}", out, "cmp_tail", "vss")
        assert "nfet" in device.model


def test_halves_mirror_each_other(parts):
    swap = {"p": "n", "n": "p"}

    def mirrored(name):
        for side in ("p", "n"):
            for marker in (f"in{side}", f"pre{side}", f"sup{side}", f"lat{side}", f"rst{side}"):
                if marker in name:
                    return name.replace(marker, marker[:-1] + swap[side])
        return name

    devices = by_name(parts)
    for name, device in devices.items():
        twin = devices[mirrored(name)]
        assert twin.params == device.params and twin.model == device.model


def test_latch_output_rises_on_the_side_whose_input_is_higher(parts):
    # ppf_outp higher discharges cmp_dp first, which turns on the supply of cmp_outp
    devices = by_name(parts)
    assert devices["mcmp_supp"].nodes[:2] == ("cmp_sp", "cmp_dp")
    assert devices["mcmp_latpp"].nodes[:3] == ("cmp_outp", "cmp_outn", "cmp_sp")
    assert devices["mcmp_rstp"].nodes[:2] == ("cmp_outp", "cmp_dp")


def test_ppf_core_carries_the_comparator_ports():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    core = ppf.ppf_core(design)
    assert core.ports == ("vdd", "vss", "clk_drive", "clk_cmp", "ppf_outp", "ppf_outn", "drv_p", "drv_n",
                          "cmp_outp", "cmp_outn")
    nets = {node for device in core.devices for node in device.nodes}
    assert set(core.ports) <= nets


# decision bench

STEP = 0.05e-9


def clipped(value):
    return min(max(value, 0.0), 1.0)


def decision_waves(times=(3e-9, 3e-9, 3.5e-9, 3.5e-9), signs=(1, -1, 1, -1), reset=0.8e-9, period=100e-9,
                   high=40e-9, wrong=None, stuck=None, temp=25.0):
    """Waveforms of the decision bench with 1 ns ramps.

    The winner of edge k ends its rise times[k] after the edge, and both outputs end their
    fall reset after the falling clock edge. The first-stage nodes are low from the edge
    until 1 ns before that.
    """
    time = [index * STEP for index in range(int(len(times) * period / STEP) + 1)]
    waves = {name: [] for name in decision.COLUMNS}
    for moment in time:
        cycle = min(int(moment // period), len(times) - 1)
        edge = cycle * period + period / 2
        release = edge + high
        waves["clock"].append(VDD if edge <= moment < release else 0.0)
        sign = signs[cycle] * (-1 if wrong == cycle else 1)
        rise = clipped((moment - (edge + times[cycle] - 1e-9)) / 1e-9)
        fall = clipped((moment - (release + reset - 1e-9)) / 1e-9)
        level = VDD * rise * (1 - fall) if moment >= edge else 0.0
        if stuck == cycle and moment >= edge:
            level = VDD / 2
        waves["outp"].append(level if sign > 0 else 0.0)
        waves["outn"].append(level if sign < 0 else 0.0)
        discharged = edge <= moment < release + reset - 1e-9
        waves["dp"].append(0.0 if discharged else VDD)
        waves["dn"].append(0.0 if discharged else VDD)
        waves["temp"].append(temp)
    return time, waves


def test_decision_times_by_hand():
    time, waves = decision_waves()
    worst, reset, wrong = decision.measure(time, waves, VDD)
    assert wrong == 0
    # the winner passes 90 % of VDD 0.1 ns before the end of its ramp, the outputs 10 % as well
    assert worst[1e-3] == pytest.approx(2.9e-9, abs=STEP)
    assert worst[1e-4] == pytest.approx(3.4e-9, abs=STEP)
    assert reset == pytest.approx(0.7e-9, abs=STEP)


@pytest.mark.parametrize("times", [(3e-9, 4e-9, 3.5e-9, 3.5e-9), (4e-9, 3e-9, 3.5e-9, 3.5e-9)])
def test_decision_takes_the_slower_sign_in_either_order(times):
    time, waves = decision_waves(times=times)
    worst, _, _ = decision.measure(time, waves, VDD)
    assert worst[1e-3] == pytest.approx(3.9e-9, abs=2 * STEP)


def test_wrong_decision_is_counted_and_leaves_no_time():
    time, waves = decision_waves(wrong=1)
    worst, _, wrong = decision.measure(time, waves, VDD)
    assert wrong == 1 and 1e-3 in worst
    time, waves = decision_waves(signs=(-1, 1, -1, 1))
    worst, _, wrong = decision.measure(time, waves, VDD)
    assert wrong == 4 and worst == {}


def test_undecided_comparator_fails():
    time, waves = decision_waves(stuck=2)
    with pytest.raises(phase.MeasureError, match="not taken"):
        decision.measure(time, waves, VDD)


def test_missing_clock_edge_fails():
    time, waves = decision_waves()
    cut = len(time) * 3 // 4
    with pytest.raises(phase.MeasureError, match="expected 4"):
        decision.measure(time[:cut], {name: wave[:cut] for name, wave in waves.items()}, VDD)


def test_slow_reset_is_measured_and_one_that_never_ends_fails():
    time, waves = decision_waves(reset=8e-9)
    _, reset, _ = decision.measure(time, waves, VDD)
    assert reset == pytest.approx(7.9e-9, abs=STEP)
    time, waves = decision_waves(reset=70e-9)
    with pytest.raises(phase.MeasureError, match="not reset"):
        decision.measure(time, waves, VDD)


def test_decision_just_inside_and_just_past_the_rails():
    time = [0.0, 1e-9, 2e-9]
    assert decision.decision_time(time, 0.0, 2e-9, [0.0, 2.97, 2.97], [0.0, 0.33, 0.33], VDD) == 1e-9
    assert decision.decision_time(time, 0.0, 2e-9, [0.0, 2.96, 2.96], [0.0, 0.33, 0.33], VDD) is None
    assert decision.decision_time(time, 0.0, 2e-9, [0.0, 2.97, 2.97], [0.0, 0.34, 0.34], VDD) is None


def write_decision(folder, **options):
    time, waves = decision_waves(**options)
    rows = [" ".join(f"{moment:.6e} {waves[name][index]:.6e}" for name in decision.COLUMNS)
            for index, moment in enumerate(time)]
    (folder / "decision.dat").write_text("\n".join(rows) + "\n")


def run_decision_post(folder, **env):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **env)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "decision.py")], env=environment,
                          capture_output=True, text=True)


def test_decision_post_prints_the_figures(tmp_path):
    write_decision(tmp_path)
    result = run_decision_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["decision_1mv_ns"]) == pytest.approx(2.9, abs=0.06)
    assert float(figures["reset_ns"]) == pytest.approx(0.7, abs=0.06)
    assert figures["wrong_decisions"] == "0"


def test_decision_post_reports_a_comparator_that_decides_backwards(tmp_path):
    write_decision(tmp_path, signs=(-1, 1, -1, 1))
    result = run_decision_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["wrong_decisions"] == "4" and "decision_1mv_ns" not in figures


@pytest.mark.parametrize("options, env, message", [
    ({"temp": 30.0}, {"SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"}, "void"),
    ({}, {"SIGNOFF_TEMP": "25"}, "SIGNOFF_VDD"),
    ({"stuck": 0}, {"SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25"}, "not taken"),
])
def test_decision_post_fails(tmp_path, options, env, message):
    write_decision(tmp_path, **options)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "decision.py")],
                            env=dict(environment, SIGNOFF_DIR=str(tmp_path), **env), capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr and "decision_1mv_ns" not in result.stdout


def test_decision_post_fails_on_garbled_output(tmp_path):
    (tmp_path / "decision.dat").write_text("0 1 2\n")
    result = run_decision_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode != 0 and "fields" in result.stderr


# free clock study

def test_charge_per_decision_of_two_clockings(tmp_path):
    from snipsize import cli, sim
    design = sizes.load(ROOT / "design" / "sizes.toml")
    deck = cli.study_deck((ROOT / "benches" / "studies" / "free_clock.sp").read_text(), design, VDD)
    log = sim.run(deck, [ROOT / "cells" / "ppf_core.spice"], tmp_path, "tt", VDD, 25.0)
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("charge_track_fc", "charge_free_fc", "idle_ua", "track_ua", "free_ua"):
            values[name.strip()] = float(value)
    assert len(values) == 5, log[-1500:]
    # both clockings pay for their decisions, the free clock eight times as often
    assert values["idle_ua"] < values["track_ua"] < values["free_ua"]
    # A decision at the crossing starts from a near-zero input, so both sides conduct for
    # longer and it costs somewhat more than a free one, never less. A count of decisions
    # off by two in either clocking falls outside.
    ratio = values["charge_track_fc"] / values["charge_free_fc"]
    assert 1.0 < ratio < 1.6, values


HEADROOM_DECK = """\
* input pair headroom at VDD/2 common mode
xn nd ng ns 0 {nfet} w=4 l=0.5
vnd nd 0 {half}
vng ng 0 {half}
vns ns 0 0.1
xp pd pg ps pb {pfet} w=4 l=0.5
vpd pd 0 {half}
vpg pg 0 {half}
vps ps 0 {source}
vpb pb 0 {vdd}
.control
op
print -i(vnd) i(vpd)
.endc
.end
"""


def test_n_input_pair_has_the_headroom_at_the_slow_cold_corner(tmp_path):
    from snipsize import kit, sim
    vdd = 3.0
    deck = HEADROOM_DECK.format(nfet=kit.model("nfet_g5v0d10v5"), pfet=kit.model("pfet_g5v0d10v5"),
                                half=vdd / 2, source=vdd - 0.1, vdd=vdd)
    log = sim.run(deck, [], tmp_path, "ss", vdd, -40.0)
    currents = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith(("-i(vnd)", "i(vpd)"))]
    assert len(currents) == 2, log[-1000:]
    nfet, pfet = currents
    # 160 uA against 21 uA in the design document; the nfet leads by far more than a factor of two
    assert nfet > 4 * pfet > 0, currents
    assert comparator.INPUT_KIND == "nfet"


# noise

def test_pair_density_by_hand():
    # 8 x 1.380649e-23 x 300 x (2/3) / 1e-3 = 2.209e-17 V^2/Hz
    # abs=0 because pytest.approx would otherwise take anything within 1e-12 V^2/Hz
    assert comparator.pair_density(1e-3) == pytest.approx(2.209e-17, rel=1e-3, abs=0)
    assert comparator.pair_density(2e-3) == pytest.approx(2.209e-17 / 2, rel=1e-3, abs=0)


def test_integrated_noise_by_hand():
    # S/(2T) = 2e-16/2e-10 = 1e-6 V^2, 1 mV
    assert comparator.integrated_noise_v(2e-16, 1e-10) == pytest.approx(1e-3)
    assert comparator.integrated_noise_v(2e-16, 4e-10) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1e-10), (2e-16, 0.0), (-2e-16, 1e-10), (float("nan"), 1e-10)])
def test_integrated_noise_refuses_nonsense(arguments):
    with pytest.raises(ValueError):
        comparator.integrated_noise_v(*arguments)


@pytest.mark.parametrize("arguments", [(0.0,), (1e-3, -1.0), (1e-3, 300.0, 0.0)])
def test_pair_density_refuses_nonsense(arguments):
    with pytest.raises(ValueError):
        comparator.pair_density(*arguments)


@pytest.fixture(scope="module")
def noise_study(tmp_path_factory):
    from snipsize import cli, sim
    design = sizes.load(ROOT / "design" / "sizes.toml")
    deck = cli.study_deck((ROOT / "benches" / "studies" / "cmp_noise.sp").read_text(), design, VDD)
    folder = tmp_path_factory.mktemp("cmp_noise")
    log = sim.run(deck, [ROOT / "cells" / "ppf_core.spice"], folder, "tt", VDD, 25.0)
    values = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("gm_s", "id_a", "density", "integration_s"):
            values[name.strip()] = float(value)
    assert len(values) == 4, log[-1500:]
    return values


def test_noise_study_integrates_for_part_of_a_decision(noise_study):
    # the first stage hands over to the latch well before the 1.13 ns decision at tt
    assert 0.05e-9 < noise_study["integration_s"] < 0.5e-9
    assert 2.0 < noise_study["gm_s"] / noise_study["id_a"] < 6.0


# Listed miss: the kit's holistic thermal noise model reads about twice the long-channel
# value for the pair at its large drain-source voltage.
@pytest.mark.xfail(strict=True, reason="listed miss: simulated input noise 1.44 times the long-channel "
                                       "hand value (0.483 against 0.335 mV at tt, 25 C)")
def test_comparator_noise_against_the_hand_calculation(noise_study):
    measured = comparator.integrated_noise_v(noise_study["density"], noise_study["integration_s"])
    hand = comparator.integrated_noise_v(comparator.pair_density(noise_study["gm_s"], 298.15),
                                         noise_study["integration_s"])
    assert measured == pytest.approx(hand, rel=0.3), (measured, hand)
