import math
import re
from pathlib import Path

import pytest

from snipsize import limits, netlist, noise, phase, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = sizes.load(ROOT / "design" / "sizes.toml")

PERIOD = 1 / 1.794e6
VDD = 3.3
STEP = 0.5e-9


def noisy_wave(offsets_rise, offsets_fall, slope=10e6, vdd=VDD, period=PERIOD, step=STEP, delay=1e-9):
    """Clock and a differential wave that crosses zero at each edge plus its offset, with the given slope."""
    periods = len(offsets_rise)
    time, clock, diff = [], [], []
    for index in range(int((delay + periods * period) / step)):
        moment = index * step
        cycle = int((moment - delay) // period) if moment >= delay else -1
        into = (moment - delay) - cycle * period
        high = moment >= delay and into < period / 2
        if cycle < 0:
            value = -1.0
        elif high:
            value = slope * (into - offsets_rise[cycle])
        else:
            value = -slope * (into - period / 2 - offsets_fall[cycle])
        # the clock ramps over two steps, so it passes vdd/2 exactly at each edge
        nearest = delay + round((moment - delay) / (period / 2)) * period / 2
        ramp = max(0.0, min(1.0, 0.5 + (moment - nearest) / (2 * step)))
        rising = round((nearest - delay) / (period / 2)) % 2 == 0
        level = ramp if rising else 1 - ramp
        time.append(moment)
        clock.append(vdd * level if nearest >= delay else 0.0)
        diff.append(max(-1.0, min(1.0, value)))
    return time, clock, diff


def gaussian_offsets(count, mean, sigma, seed):
    import random
    draw = random.Random(seed)
    return [mean + draw.gauss(0, sigma) for _ in range(count)]


def offsets_of(spread_ps, count=noise.MIN_CROSSINGS // 2, slope=10e6):
    """Crossing offsets of a known sample spread, as crossing_offsets returns them."""
    values = [150e-9 + spread_ps * 1e-12 * (1 if index % 2 else -1) for index in range(count)]
    return {"rise": [(value, slope) for value in values], "fall": [(value, slope) for value in values]}


# sources

def test_source_rms_by_hand():
    # 4kT/R of 100 kOhm at 300 K held for 10 ns: sqrt(1.657e-25 / 2e-8) = 2.878 nA
    density = noise.thermal_density(100e3, 300 - 273.15)
    assert density * 1e27 == pytest.approx(165.68, rel=1e-3, abs=0)
    assert noise.source_sigma(density, 10e-9) * 1e9 == pytest.approx(2.8784, rel=1e-3, abs=0)
    assert noise.source_density(noise.source_sigma(density)) * 1e27 == pytest.approx(density * 1e27, rel=1e-9, abs=0)


@pytest.mark.parametrize("density", [0.0, -1e-25, math.nan, math.inf])
def test_source_needs_a_positive_density(density):
    with pytest.raises(noise.NoiseError):
        noise.source_sigma(density)


def test_crossings_of_one_conversion():
    assert noise.crossings(1.794e6) == 3588
    assert noise.crossings(DESIGN.f_drive_hz) == round(2 * DESIGN.f_drive_hz * 1e-3)


def _core_nets():
    """Each port of ppf_core by the front end's net that its instance in ppf_frontend puts on it."""
    core = (ROOT / "cells" / "ppf_core.spice").read_text()
    front = (ROOT / "cells" / "ppf_frontend.spice").read_text()
    ports = re.search(r"^\.subckt ppf_core (.*)$", core, re.MULTILINE).group(1).split()
    instance = re.search(rf"^{noise.CORE_INSTANCE} (.*) ppf_core$", front, re.MULTILINE).group(1).split()
    return dict(zip(ports, instance))


def test_sources_sit_across_the_strings_of_the_cell():
    """Each source's nodes are the ends of one resistor string of the schematic, as nets of the front end."""
    cell = (ROOT / "cells" / "ppf_core.spice").read_text()
    nets_of = _core_nets()
    ends = {}
    for name in ("r1p", "r2p", "r1n", "r2n"):
        lines = [line.split() for line in cell.splitlines() if re.match(rf"x{name}_\d+ ", line)]
        nets = [net for line in lines for net in line[1:3]]
        ends[name] = {noise.DUT + nets_of[net] for net in nets if nets.count(net) == 1}
    for deck in (noise.jitter_deck(DESIGN), noise.static_deck(DESIGN)):
        for name, nets in ends.items():
            source = re.search(rf"^inoise_{name} (\S+) (\S+) trrandom\(2 \{{tnoise\}} 0 \{{sig_{name[:2]}\}} 0\)",
                               deck, re.MULTILINE)
            assert source, name
            assert set(source.groups()) == nets, name


def test_comparator_held_on_the_front_ends_filter_outputs():
    """The sizing run holds the comparator's inputs, the core's ppf_outp and ppf_outn, 1 mV apart."""
    nets_of = _core_nets()
    deck = noise.sizing_deck(DESIGN)
    for port, level in (("ppf_outp", "vcm+0.5m"), ("ppf_outn", "vcm-0.5m")):
        assert re.search(rf"^v\S+ {re.escape(noise.DUT + nets_of[port])} 0 \{{{re.escape(level)}\}}$", deck,
                         re.MULTILINE), port
    assert re.search(r"^x\S+ .* ppf_frontend$", deck, re.MULTILINE)
    assert "ppf_core" not in deck


def _front_end_schematic():
    return "".join((ROOT / "cells" / f"{name}.spice").read_text()
                   for name in ("ppf_frontend", "ppf_core", "test_mux4", "test_buf"))


FLAT = """\
.subckt ppf_frontend vdd vss vdd_test clk_drive clk_cmp cmp_outp cmp_outn sel[1] sel[0] en amux
X0 xcore_cmp_dp ppf_outp xcore_cmp_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1
X1 xcore_cmp_tail xcore_cmp_clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends
"""


def test_comparator_nodes_of_the_schematic_and_the_flat_front_end():
    core = (ROOT / "cells" / "ppf_core.spice").read_text()
    assert re.search(r"^x\S+ cmp_dp ppf_outp cmp_tail ", core, re.MULTILINE)
    assert re.search(r"^x\S+ cmp_tail cmp_clk vss ", core, re.MULTILINE)
    assert noise.comparator_nodes(_front_end_schematic()) == {"CMP_CLK": "xdut.xcore.cmp_clk",
                                                              "CMP_DP": "xdut.xcore.cmp_dp"}
    assert noise.comparator_nodes(FLAT) == {"CMP_CLK": "xdut.xcore_cmp_clk", "CMP_DP": "xdut.xcore_cmp_dp"}
    filled = noise.fill(noise.sizing_deck(DESIGN), noise.comparator_nodes(FLAT))
    assert "v(xdut.xcore_cmp_clk)" in filled and "v(xdut.xcore_cmp_dp)" in filled
    # a blank line inside the subcircuit is no device
    spaced = FLAT.replace("X1 ", "\nX1 ")
    assert noise.comparator_nodes(spaced) == noise.comparator_nodes(FLAT)


@pytest.mark.parametrize("text", [FLAT.replace("xcore_cmp_clk", "cmp_clk"), FLAT.replace(".ends\n", ""),
                                  FLAT.replace("ppf_frontend", "ppf_core"), ""])
def test_comparator_nodes_missing_fail(text):
    with pytest.raises(noise.NoiseError):
        noise.comparator_nodes(text)


def test_sizing_strings_are_drawn_as_the_cell():
    deck = noise.sizing_deck(DESIGN)
    for name, count in (("r1", DESIGN.n_r1), ("r2", DESIGN.n_r2)):
        for side in "hl":
            units = re.findall(rf"^xs{name}{side}_\d+ .* l=(\S+)$", deck, re.MULTILINE)
            assert len(units) == count
            assert {float(length) for length in units} == {DESIGN.res_length_um}


def test_sizing_log_read():
    result = noise.sizing((CASES / "noise_sizing.txt").read_text())
    assert result["r1_ohm"] == pytest.approx(387094.7)
    assert result["r1_a2_hz"] * 1e27 == pytest.approx(33.263, rel=1e-4, abs=0)
    assert result["cmp_noise_v"] * 1e6 == pytest.approx(math.sqrt(5.136206e-17 / (2 * 2.84288e-10)) * 1e6,
                                                        rel=1e-6, abs=0)


@pytest.mark.parametrize("change", [("r2_low_a2_hz = 1.791080e-26", "r2_low_a2_hz = -1.791080e-26"),
                                    ("integration_s = 2.842880e-10", "integration_s = nan"),
                                    ("r1_high_ohm = 3.870947e+05\n", ""),
                                    ("cmp_density_v2_hz = 5.136206e-17", "cmp_density_v2_hz = abc")])
def test_sizing_log_with_a_bad_figure_fails(change):
    text = (CASES / "noise_sizing.txt").read_text()
    assert change[0] in text
    with pytest.raises(ValueError):
        noise.sizing(text.replace(*change))


# decks

def test_fill_needs_every_field():
    deck = noise.jitter_deck(DESIGN)
    with pytest.raises(noise.NoiseError):
        noise.fill(deck, {"SIGMA_R1": "1e-9"})
    with pytest.raises(noise.NoiseError):
        noise.fill(deck, {"SIGMA_R1": "1e-9", "SIGMA_R2": "1e-9", "SIGMA_R3": "1e-9"})
    assert "@" not in noise.fill(deck, {"SIGMA_R1": "1e-9", "SIGMA_R2": "1e-9"})


def test_jitter_run_holds_enough_crossings():
    assert 2 * noise.MEASURED_PERIODS >= noise.MIN_CROSSINGS
    stop = float(re.search(r"^\.tran \S+ (\S+)", noise.jitter_deck(DESIGN), re.MULTILINE).group(1))
    assert stop * DESIGN.f_drive_hz >= noise.SETTLE_PERIODS + noise.MEASURED_PERIODS


# crossings

def test_crossing_offsets_recovered():
    rise = gaussian_offsets(12, 150e-9, 20e-12, 1)
    fall = gaussian_offsets(12, 140e-9, 30e-12, 2)
    time, clock, diff = noisy_wave(rise, fall)
    found = noise.crossing_offsets(time, clock, diff, VDD, PERIOD)
    settle = noise.SETTLE_PERIODS
    assert len(found["rise"]) >= 12 - settle - 1
    # the last period's falling crossing needs the slope span after it, so it may be left out
    assert [offset * 1e12 for offset, _ in found["rise"]] == pytest.approx(
        [value * 1e12 for value in rise[settle:len(found["rise"]) + settle]], abs=0.01)
    assert [offset * 1e12 for offset, _ in found["fall"]] == pytest.approx(
        [value * 1e12 for value in fall[settle:len(found["fall"]) + settle]], abs=0.01)
    assert all(slope * 1e-6 == pytest.approx(10.0, rel=1e-6) for _, slope in found["rise"] + found["fall"])


def test_a_half_period_without_a_crossing_fails():
    rise = [150e-9] * 6
    fall = [140e-9] * 6
    time, clock, diff = noisy_wave(rise, fall)
    # hold the difference below zero through the fourth period's rising half
    start, stop = 1e-9 + 3 * PERIOD, 1e-9 + 3.5 * PERIOD
    diff = [-1.0 if start <= moment < stop else value for moment, value in zip(time, diff)]
    with pytest.raises(phase.MeasureError):
        noise.crossing_offsets(time, clock, diff, VDD, PERIOD)


def test_waveform_with_repeated_times_reads_and_decreasing_times_fail():
    text = "0 0 0 1\n1e-9 0 1e-9 2\n1e-9 0 1e-9 3\n2e-9 0 2e-9 4\n"
    time, (_, diff) = phase.read_wrdata(text, 2, repeats=True)
    assert time == [0, 1e-9, 2e-9] and diff == [1, 3, 4]
    with pytest.raises(phase.MeasureError):
        phase.read_wrdata(text, 2)
    with pytest.raises(phase.MeasureError):
        phase.read_wrdata("0 0 0 1\n2e-9 0 2e-9 2\n1e-9 0 1e-9 3\n", 2, repeats=True)


@pytest.mark.parametrize("text", ["", "0 0 0 1\n1e-9 0 1e-9\n2e-9 0 2e-9 4\n",
                                  "0 0 0 1\n1e-9 0 1e-9 x\n2e-9 0 2e-9 4\n",
                                  "0 0 0 1\n1e-9 0 1e-9 nan\n2e-9 0 2e-9 4\n"])
def test_missing_or_garbled_waveform_fails(text):
    with pytest.raises(phase.MeasureError):
        phase.read_wrdata(text, 2, repeats=True)


def test_noise_data_missing_fails(tmp_path):
    with pytest.raises(OSError):
        noise.phases((tmp_path / "phase_low.dat").read_text(), VDD, PERIOD, 20.0)


# the noise of one conversion

def test_spread_by_hand():
    assert noise.spread([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(noise.NoiseError):
        noise.spread([1.0])


def test_conversion_by_hand():
    # 50 ps of filter jitter and 0.5 mV over 10 mV/ns, 50 ps more, in quadrature 70.71 ps;
    # 0.034 deg/K at 1.794 MHz is 52.64 ps/K, so sqrt(pi/2) 70.71 / sqrt(3588) / 52.64 = 28.11 mK
    count = noise.MIN_CROSSINGS // 2
    offsets = offsets_of(50 * math.sqrt((count - 1) / count))
    result = noise.conversion(offsets, 0.5e-3, 0.034, 1.794e6)
    assert result["sigma_filter"] * 1e12 == pytest.approx(50.0, rel=1e-9, abs=0)
    assert result["sigma_cmp"] * 1e12 == pytest.approx(50.0, rel=1e-9, abs=0)
    assert result["sigma_t"] * 1e12 == pytest.approx(70.711, rel=1e-4, abs=0)
    assert result["sensitivity_s_k"] * 1e12 == pytest.approx(52.644, rel=1e-4, abs=0)
    assert result["crossings"] == 3588
    assert result["temp_noise_k"] * 1e3 == pytest.approx(28.11, rel=1e-3, abs=0)


def test_sensitivity_sign_does_not_change_the_noise():
    offsets = offsets_of(20)
    falling = noise.conversion(offsets, 0.3e-3, -0.034, 1.794e6)
    rising = noise.conversion(offsets, 0.3e-3, 0.034, 1.794e6)
    assert falling["temp_noise_k"] == rising["temp_noise_k"]
    assert noise.sensitivity(10.0, 10.34) == pytest.approx(0.034)
    assert noise.sensitivity(10.34, 10.0) == pytest.approx(-0.034)


def test_directions_weigh_equally_in_either_order():
    quiet, loud = offsets_of(10), offsets_of(40)
    one = noise.conversion({"rise": quiet["rise"], "fall": loud["fall"]}, 0.0, 0.034, 1.794e6)
    other = noise.conversion({"rise": loud["rise"], "fall": quiet["fall"]}, 0.0, 0.034, 1.794e6)
    assert one["sigma_t"] == pytest.approx(other["sigma_t"], rel=1e-12, abs=0)
    assert one["sigma_t"] > noise.conversion(quiet, 0.0, 0.034, 1.794e6)["sigma_t"]
    assert one["sigma_t"] < noise.conversion(loud, 0.0, 0.034, 1.794e6)["sigma_t"]


def _noise_mk(spread_ps):
    return noise.conversion(offsets_of(spread_ps), 0.0, 0.034, 1.794e6)["temp_noise_k"] * 1e3


def test_a_case_just_past_the_row_reads_past_it():
    _, most = limits.row("temperature_noise")
    # the filter spread that puts the figure exactly on the row, from the hand formula
    on_row = most * 1e-3 * 0.034 / 360 / 1.794e6 * math.sqrt(3588) / math.sqrt(math.pi / 2) * 1e12
    count = noise.MIN_CROSSINGS // 2
    on_row *= math.sqrt((count - 1) / count)
    assert _noise_mk(on_row * 1.005) > most
    assert _noise_mk(on_row * 0.995) < most


HALF = noise.MIN_CROSSINGS // 2


@pytest.mark.parametrize("rises, falls", [(HALF, HALF - 1), (HALF - 1, HALF), (2 * HALF, HALF - 1), (2 * HALF, 0)])
def test_too_few_crossings_fail(rises, falls):
    offsets = offsets_of(20, count=2 * HALF)
    offsets = {"rise": offsets["rise"][:rises], "fall": offsets["fall"][:falls]}
    with pytest.raises(noise.NoiseError):
        noise.conversion(offsets, 0.3e-3, 0.034, 1.794e6)


def test_just_enough_crossings_hold():
    assert noise.conversion(offsets_of(20, count=HALF), 0.3e-3, 0.034, 1.794e6)["measured"] == 2 * HALF


@pytest.mark.parametrize("cmp_noise, sensitivity", [(-1e-3, 0.034), (math.nan, 0.034), (0.3e-3, 0.0),
                                                    (0.3e-3, math.inf)])
def test_bad_comparator_noise_or_sensitivity_fails(cmp_noise, sensitivity):
    with pytest.raises(noise.NoiseError):
        noise.conversion(offsets_of(20), cmp_noise, sensitivity, 1.794e6)


def test_flat_crossings_fail():
    offsets = offsets_of(20, slope=0.0)
    with pytest.raises(noise.NoiseError):
        noise.conversion(offsets, 0.3e-3, 0.034, 1.794e6)


# the static check

def test_variance_of_a_sine_by_hand():
    time = [index * 1e-9 for index in range(20001)]
    wave = [1.5 + 0.2 * math.sin(2 * math.pi * 1e6 * moment) for moment in time]
    assert noise.variance(time, wave, 0.0 + 1e-12) * 1e3 == pytest.approx(0.02 * 1e3, rel=1e-3, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.variance(time, wave, time[-2])


@pytest.mark.parametrize("tolerance", [noise.NOISE_AGAINST_TRANSIENT, noise.HAND_AGAINST_NOISE,
                                       noise.HAND_AGAINST_TRANSIENT])
def test_agreement_just_past_each_tolerance(tolerance):
    reference = 1.0e-8
    assert noise.agree(reference * (1 + tolerance * 0.99), reference, tolerance)
    assert noise.agree(reference * (1 - tolerance * 0.99), reference, tolerance)
    assert not noise.agree(reference * (1 + tolerance * 1.01), reference, tolerance)
    assert not noise.agree(reference * (1 - tolerance * 1.01), reference, tolerance)


@pytest.mark.parametrize("tolerance", [noise.NOISE_AGAINST_TRANSIENT, noise.HAND_AGAINST_NOISE,
                                       noise.HAND_AGAINST_TRANSIENT])
def test_each_tolerance_catches_a_factor_of_two(tolerance):
    assert not noise.agree(2e-8, 1e-8, tolerance)
    assert not noise.agree(1e-8, 2e-8, tolerance)


@pytest.mark.parametrize("values", [(0.0, 1e-8), (1e-8, -1e-8), (math.nan, 1e-8), (1e-8, math.inf)])
def test_agreement_needs_positive_figures(values):
    with pytest.raises(noise.NoiseError):
        noise.agree(*values, 0.2)
