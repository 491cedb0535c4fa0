import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from snipsize import phase

ROOT = Path(__file__).resolve().parents[1]


# 263.2 ns half period, a whole number of 0.2 ns steps, so every edge falls midway between samples
F_TEST = 1 / 526.4e-9


def ppf_wave(tau=100e-9, f=F_TEST, amplitude=0.99, vdd=3.3, periods=2, step=0.2e-9, delay=1.1e-9):
    """Ideal differential PPF output after a clock edge at `delay`, from the closed form."""
    x = math.exp(-1 / (2 * f * tau))
    half = 1 / (2 * f)
    time, clock, diff = [], [], []
    count = int((delay + periods * 2 * half) / step) + 1
    for index in range(count):
        moment = index * step
        if moment < delay:
            since, high = moment + half - delay, False
        else:
            since = (moment - delay) % half
            high = int((moment - delay) // half) % 2 == 0
        # single-ended node about VDD/2 in the half period that started `since` ago
        node = amplitude / 2 - 2 * amplitude / (1 + x) * math.exp(-since / tau)
        sign = 1 if high else -1
        time.append(moment)
        clock.append(vdd if high else 0.0)
        diff.append(2 * sign * node)
    return time, clock, diff, x


def test_phase_of_the_closed_form():
    tau, f = 100e-9, F_TEST
    time, clock, diff, x = ppf_wave(tau, f)
    result = phase.measure(time, clock, diff, 3.3, 1 / f)
    expected = 360 * f * tau * math.log(4 / (1 + x))
    assert result["rise"] == pytest.approx(expected, abs=0.01)
    assert result["fall"] == pytest.approx(expected, abs=0.01)
    assert result["zc"] == pytest.approx(expected, abs=0.01)


def test_phase_scales_with_tau():
    f = F_TEST
    small = phase.measure(*ppf_wave(80e-9, f)[:3], 3.3, 1 / f)["zc"]
    large = phase.measure(*ppf_wave(120e-9, f)[:3], 3.3, 1 / f)["zc"]
    assert small < large


def test_swapped_clock_sense_reads_another_phase():
    tau, f = 100e-9, F_TEST
    time, clock, diff, x = ppf_wave(tau, f)
    inverted = [3.3 - value for value in clock]
    right = phase.measure(time, clock, diff, 3.3, 1 / f)["zc"]
    wrong = phase.measure(time, inverted, diff, 3.3, 1 / f)["zc"]
    assert abs(wrong - right) > 10


def band_wave(peak):
    """A difference that rises from -peak to +peak after each rising clock edge."""
    time = [index * 1e-9 for index in range(2100)]
    clock = [3.3 if (moment // 500e-9) % 2 == 0 else 0.0 for moment in time]
    diff = []
    for moment in time:
        since = moment % 500e-9
        ramp = -peak + 2 * peak * min(since / 200e-9, 1.0)
        diff.append(ramp if (moment // 500e-9) % 2 == 0 else -ramp)
    return time, clock, diff


def test_crossing_just_inside_the_band_counts():
    time, clock, diff = band_wave(0.0101)
    result = phase.measure(time, clock, diff, 3.3, 1e-6)
    assert result["rise"] == pytest.approx(36.0, abs=0.5)
    assert result["zc"] != phase.NO_CROSSING_DEG


def test_crossing_that_misses_the_band_reads_180():
    time, clock, diff = band_wave(0.0099)
    result = phase.measure(time, clock, diff, 3.3, 1e-6)
    assert result["rise"] == phase.NO_CROSSING_DEG
    assert result["zc"] == phase.NO_CROSSING_DEG


def test_one_missing_half_gives_180_even_when_the_other_crosses():
    tau, f = 100e-9, F_TEST
    time, clock, diff, _ = ppf_wave(tau, f)
    # flatten every falling crossing
    flat = [value if level > 1 else min(value, 0.0) for value, level in zip(diff, clock)]
    result = phase.measure(time, clock, flat, 3.3, 1 / f)
    assert result["fall"] == phase.NO_CROSSING_DEG
    assert result["rise"] < 120
    assert result["zc"] == phase.NO_CROSSING_DEG


def test_in_phase_drive_reads_180():
    time, clock, _, _ = ppf_wave()
    result = phase.measure(time, clock, [0.0] * len(time), 3.3, 1 / F_TEST)
    assert result["zc"] == phase.NO_CROSSING_DEG


def test_short_transient_fails():
    time, clock, diff, _ = ppf_wave(periods=0.4)
    with pytest.raises(phase.MeasureError):
        phase.measure(time, clock, diff, 3.3, 1 / F_TEST)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than three"),
    ("0 1 0 2\n", "fields"),
    ("0 0 0 1 0 25\n1e-9 0 1e-9 x 1e-9 25\n2e-9 0 2e-9 1 2e-9 25\n", "could not convert"),
    ("0 0 0 1 0 25\n0 0 0 1 0 25\n1e-9 0 1e-9 1 1e-9 25\n", "does not increase"),
    ("0 0 0 nan 0 25\n1e-9 0 1e-9 1 1e-9 25\n2e-9 0 2e-9 1 2e-9 25\n", "not finite"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(phase.MeasureError, match=message):
        phase.read_wrdata(text)


def test_temperature_check():
    phase.check_temperature(25.009, 25.0)
    phase.check_temperature(24.991, 25.0)
    with pytest.raises(phase.MeasureError, match="void"):
        phase.check_temperature(25.011, 25.0)
    with pytest.raises(phase.MeasureError, match="void"):
        phase.check_temperature(24.989, 25.0)
    with pytest.raises(phase.MeasureError, match="void"):
        phase.check_temperature(27.0, 25.0)
    with pytest.raises(phase.MeasureError, match="not known"):
        phase.check_temperature(25.0, None)


def test_node_range_takes_both_nodes():
    time = [index * 1e-9 for index in range(10)]
    outp = [1.0, 1.0, 1.0, 1.0, 1.0, 0.4, 1.0, 1.0, 1.0, 1.0]
    outn = [2.0, 2.0, 2.0, 2.0, 2.0, 2.0, 2.9, 2.0, 2.0, 2.0]
    assert phase.node_range(time, outp, outn, 6e-9) == (0.4, 2.9)
    assert phase.node_range(time, outn, outp, 6e-9) == (0.4, 2.9)


def run_post(folder, **env):
    command = [sys.executable, str(ROOT / "benches" / "phase.py")]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **env)
    return subprocess.run(command, env=environment, capture_output=True, text=True)


def deck_frequency():
    deck = (ROOT / "benches" / "phase.sp").read_text()
    return float(re.search(r"\bfdrv=([0-9.eE+-]+)", deck).group(1))


def comparator_waves(time, diff, vdd=3.3, high=40e-9, decide=3e-9, late=False):
    """Comparator clock raised at every crossing of diff, and outputs that follow the sign after decide."""
    edges = [time[index] for index in range(1, len(time)) if (diff[index - 1] < 0) != (diff[index] < 0)]
    signs = [1 if diff[time.index(edge)] > 0 else -1 for edge in edges]
    clock, outp, outn = [], [], []
    for moment in time:
        active = [(edge, sign) for edge, sign in zip(edges, signs) if edge <= moment < edge + high]
        clock.append(vdd if active else 0.0)
        if active and (moment - active[0][0] >= decide) and not late:
            outp.append(vdd if active[0][1] > 0 else 0.0)
            outn.append(0.0 if active[0][1] > 0 else vdd)
        else:
            outp.append(1.0 if late and active else 0.0)
            outn.append(1.0 if late and active else 0.0)
    return clock, outp, outn


def write_dat(folder, temp=25.0, supply=12e-6, drop_column=False, late=False):
    time, clock, diff, _ = ppf_wave(tau=100e-9, f=deck_frequency())
    cmp_clock, outp, outn = comparator_waves(time, diff, late=late)
    rows = []
    for index, (t, c, d) in enumerate(zip(time, clock, diff)):
        columns = [c, d, temp, 1.65 + d / 2, 1.65 - d / 2, supply, cmp_clock[index], outp[index], outn[index]]
        if drop_column:
            columns = columns[:-1]
        rows.append(" ".join(f"{t:.6e} {value:.6e}" for value in columns))
    (folder / "phase.dat").write_text("\n".join(rows) + "\n")


def test_post_prints_the_figures(tmp_path):
    write_dat(tmp_path)
    result = run_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["temp_c"]) == 25.0
    assert 80 < float(figures["zc_phase_deg"]) < 100
    assert float(figures["idd_core_ua"]) == pytest.approx(12.0, rel=1e-4)
    # the stand-in clock steps on the first sample past each crossing, so its edge lies within one 0.2 ns step
    assert abs(float(figures["cmp_edge_rise_ps"])) <= 200
    assert abs(float(figures["cmp_edge_fall_ps"])) <= 200
    assert figures["cmp_decisions"] == "4" and figures["cmp_late"] == "0"


def test_post_reads_180_without_a_crossing_to_clock_at(tmp_path):
    time, clock, diff, _ = ppf_wave(tau=100e-9, f=deck_frequency())
    rows = [" ".join(f"{t:.6e} {value:.6e}" for value in (c, 0.5, 25.0, 1.9, 1.4, 12e-6, 0.0, 0.0, 0.0))
            for t, c in zip(time, clock)]
    (tmp_path / "phase.dat").write_text("\n".join(rows) + "\n")
    result = run_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["zc_phase_deg"]) == 180.0
    assert "cmp_edge_rise_ps" not in figures and figures["cmp_decisions"] == "0"


def test_post_counts_late_decisions(tmp_path):
    write_dat(tmp_path, late=True)
    result = run_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["cmp_late"] == "4"


def write_current(folder, sense=15e-6, selected=16e-6, test=800e-6, clocked=True, modes=("sense", "test")):
    time, clock, diff, _ = ppf_wave(tau=100e-9, f=deck_frequency())
    cmp_clock, outp, outn = comparator_waves(time, diff)
    if not clocked:
        cmp_clock = outp = outn = [0.0] * len(time)
    for mode, supply, test_supply in (("sense", sense, 1e-12), ("test", selected, test)):
        if mode not in modes:
            continue
        rows = [" ".join(f"{t:.6e} {value:.6e}" for value in (c, supply, test_supply, 25.0, k, p, n))
                for t, c, k, p, n in zip(time, clock, cmp_clock, outp, outn)]
        (folder / f"{mode}.dat").write_text("\n".join(rows) + "\n")


def run_current(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "current.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25"),
                          capture_output=True, text=True)


def test_current_post_prints_both_modes_under_the_row_figure(tmp_path):
    write_current(tmp_path)
    result = run_current(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [float(value) for name, value in lines if name == "idd_avg_ua"] == pytest.approx([15.0, 16.0], rel=1e-4)
    figures = dict(lines)
    assert float(figures["idd_test_ua"]) == pytest.approx(800.0, rel=1e-4)
    assert float(figures["idd_selected_ua"]) == pytest.approx(16.0, rel=1e-4)


def test_current_post_fails_without_comparator_clock(tmp_path):
    write_current(tmp_path, clocked=False)
    result = run_current(tmp_path)
    assert result.returncode != 0
    assert "idd_avg_ua" not in result.stdout and "clocked 0 times" in result.stderr


def test_current_post_fails_without_the_test_mode_run(tmp_path):
    write_current(tmp_path, modes=("sense",))
    result = run_current(tmp_path)
    assert result.returncode != 0 and "idd_avg_ua" not in result.stdout


def test_edge_offsets_need_exactly_one_clock_edge_per_half():
    time, clock, diff, _ = ppf_wave(tau=100e-9, f=deck_frequency())
    cmp_clock, _, _ = comparator_waves(time, diff)
    period = 1 / deck_frequency()
    offsets = phase.edge_offsets(time, clock, cmp_clock, diff, 3.3, period)
    assert abs(offsets["rise"]) <= 0.2e-9 and abs(offsets["fall"]) <= 0.2e-9
    with pytest.raises(phase.MeasureError, match="0 comparator clock edges"):
        phase.edge_offsets(time, clock, [0.0] * len(time), diff, 3.3, period)
    # a second pulse 100 ns (500 samples) after each one
    shift = 500
    doubled = [max(value, cmp_clock[index - shift] if index >= shift else 0.0) for index, value in enumerate(cmp_clock)]
    with pytest.raises(phase.MeasureError, match="comparator clock edges"):
        phase.edge_offsets(time, clock, doubled, diff, 3.3, period)


@pytest.mark.parametrize("high, low, expected", [(2.97, 0.33, True), (2.969, 0.33, False), (2.97, 0.331, False),
                                                 (0.33, 2.97, False)])
def test_decided_within_ten_percent_of_the_rails(high, low, expected):
    assert phase.decided(high, low, 3.3) is expected


def test_post_fails_on_a_missing_column(tmp_path):
    write_dat(tmp_path, drop_column=True)
    result = run_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode != 0
    assert "fields" in result.stderr and "zc_phase_deg" not in result.stdout


def test_average_of_a_square_wave_by_hand():
    # 0 for the first 3 ns, 6 for the next 3 ns: the mean over 6 ns is 3, and over the
    # 4 ns from 1 ns it is (2 x 0 + 2 x 6)/4 = 3 with the edge taken as a 1 ns ramp
    time = [0.0, 3e-9, 4e-9, 7e-9, 8e-9]
    wave = [0.0, 0.0, 6.0, 6.0, 6.0]
    assert phase.average(time, [2.0] * 5, 1e-9, 5e-9) == pytest.approx(2.0)
    assert phase.average(time, wave, 0.0, 8e-9) == pytest.approx((3 * 0 + 1 * 3 + 4 * 6) / 8)
    assert phase.average(time, wave, 4e-9, 3e-9) == pytest.approx(6.0)


# unequal steps (1, 2, 1, 3 and 1 ns) on a ramp of 2 V + 0.5 V/ns
RAMP_TIME = [0.0, 1e-9, 3e-9, 4e-9, 7e-9, 8e-9]
RAMP_WAVE = [2.0 + 0.5 * moment * 1e9 for moment in RAMP_TIME]


def test_average_of_a_ramp_between_samples_by_hand():
    # The window runs from 1.5 ns to 6.5 ns, so both of its ends are interpolated, and
    # the mean of a ramp is its value at the middle of the window (4 ns).
    assert phase.average(RAMP_TIME, RAMP_WAVE, 1.5e-9, 5e-9) == pytest.approx(2.0 + 0.5 * (1.5 + 6.5) / 2)
    # by pieces: 1.5 to 3 ns, 3 to 4 ns and 4 to 6.5 ns
    pieces = (2.75 + 3.5) / 2 * 1.5 + (3.5 + 4.0) / 2 * 1.0 + (4.0 + 5.25) / 2 * 2.5
    assert phase.average(RAMP_TIME, RAMP_WAVE, 1.5e-9, 5e-9) == pytest.approx(pieces / 5)


@pytest.mark.parametrize("moment, expected", [(2e-9, 2.0 + 0.5 * 2), (5.5e-9, 2.0 + 0.5 * 5.5),
                                              (0.5e-9, 2.0 + 0.5 * 0.5), (7.25e-9, 2.0 + 0.5 * 7.25),
                                              (3e-9, 2.0 + 0.5 * 3)])
def test_value_of_a_ramp_between_samples_by_hand(moment, expected):
    assert phase.value_at(RAMP_TIME, RAMP_WAVE, moment) == pytest.approx(expected)


@pytest.mark.parametrize("start, period", [(-1e-9, 2e-9), (5e-9, 4e-9), (1e-9, 0.0)])
def test_average_outside_the_transient_fails(start, period):
    time = [0.0, 1e-9, 2e-9, 8e-9]
    with pytest.raises(phase.MeasureError, match="window"):
        phase.average(time, [1.0] * 4, start, period)


def test_post_voids_a_run_at_another_temperature(tmp_path):
    write_dat(tmp_path, temp=27.0)
    result = run_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode != 0
    assert "zc_phase_deg" not in result.stdout
    assert "void" in result.stderr


def test_post_fails_without_output(tmp_path):
    result = run_post(tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode != 0
    assert "zc_phase_deg" not in result.stdout


def test_post_fails_without_the_intended_temperature(tmp_path):
    write_dat(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_TEMP"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "phase.py")],
                            env=dict(environment, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3"),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "zc_phase_deg" not in result.stdout


def test_run_temperature_is_the_mean_within_its_tolerance():
    assert phase.run_temperature([124.995, 125.005], 125.0) == pytest.approx(125.0)
    with pytest.raises(phase.MeasureError):
        phase.run_temperature([125.011, 125.011], 125.0)
    with pytest.raises(phase.MeasureError):
        phase.run_temperature([], 125.0)
