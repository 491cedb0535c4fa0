import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from snipsize import cli, netlist, phase, sampling, sim, sizes

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3

LOG = """\
temp_c              =  2.500000e+01 from=  0.000000e+00 to=  1.116000e-06
slope_mv_per_ns = {slope}
sampling_rise_ps = {rise}
sampling_fall_ps = {fall}
sampling_delay_ps = 465.0
sampling_own_ps = 243.0
clk_edge_ps = 200
"""

# the search closes inside its window less two of its last steps
STEP_PS = (netlist.CONTEXT_LATE_S - netlist.CONTEXT_EARLY_S) * 1e12 / 2 ** netlist.CONTEXT_PASSES
EARLY_PS = netlist.CONTEXT_EARLY_S * 1e12
LATE_PS = netlist.CONTEXT_LATE_S * 1e12


def run_post(folder, temp="25", **figures):
    values = {"slope": "9.836", "rise": "464.0", "fall": "466.0"}
    values.update(figures)
    (folder / "run.log").write_text(LOG.format(**values))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")], env=environment,
                          capture_output=True, text=True)


def test_post_accepts_searches_inside_their_windows(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", ["rise", "fall"])
@pytest.mark.parametrize("delay, passes", [
    (-EARLY_PS - 2 * STEP_PS - 0.1, True), (-EARLY_PS - 2 * STEP_PS + 0.1, False),
    (-LATE_PS + 2 * STEP_PS + 0.1, True), (-LATE_PS + 2 * STEP_PS - 0.1, False)])
def test_post_judges_the_search_against_its_window(tmp_path, name, delay, passes):
    result = run_post(tmp_path, **{name: f"{delay:.3f}"})
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "did not flip" in result.stderr


@pytest.mark.parametrize("figures, temp, message", [
    ({}, "27", "void"),
    ({"slope": "nan-ish"}, "25", "not a number"),
    ({"rise": "nan"}, "25", "not finite"),
    ({"slope": "inf"}, "25", "not finite"),
])
def test_post_refuses_a_bad_run(tmp_path, figures, temp, message):
    result = run_post(tmp_path, temp=temp, **figures)
    assert result.returncode != 0 and message in result.stderr


def test_post_refuses_a_missing_figure(tmp_path):
    (tmp_path / "run.log").write_text("temp_c = 25\nsampling_rise_ps = 464\nsampling_fall_ps = 466\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "printed no" in result.stderr


def test_post_refuses_a_missing_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_sampling_deck_searches_where_the_readout_places_its_edges():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    text = netlist.sampling_deck(design)
    period = 1 / design.f_drive_hz
    # the readout's edge, 200 ps from 10 to 90 %, is a linear ramp of 250 ps
    assert ".param tclk=200p" in text and "let trise = clk_edge_ns*1e-9/0.8" in text
    # the trains place one edge per period, the first a period before the judged one
    assert f"let rise_start = rise_edge - 1*{period:.7e} - $trise/2" in text
    assert f"[ 0 $supply $&rise_start $trise $trise $twidth {period:.7e} ]" in text
    # a decision for ppf_outp at the rising crossing, or for ppf_outn at the falling one, came late
    assert "if rise_p > rise_n\n    set rise_late = $rise_offset" in text
    assert "if fall_p < fall_n\n    set fall_late = $fall_offset" in text
    # the judged decisions are those of the last period, the one the phase bench measures
    last_rise = netlist.TDEL_S + netlist.TEDGE_S / 2 + period
    assert f"meas tran run_rise when v(ppf_outp)=v(ppf_outn) rise=1 from={last_rise:.6e}" in text
    assert f"meas tran cross_rise when v(ppf_outp)=v(ppf_outn) rise=1 from={last_rise:.6e}" in text
    assert f"repeat {netlist.CONTEXT_PASSES}" in text


def run_kickback_post(folder, log, temp="25"):
    (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "kickback.py")], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("log, temp, passes", [
    ("temp_c = 25\nkickback_deg = 0.12\n", "25", True),
    ("temp_c = 25\nkickback_deg = 0.12\n", "27", False),
    ("temp_c = 25\n", "25", False),
    ("temp_c = 25\nkickback_deg = 0.1x2\n", "25", False),
])
def test_kickback_post(tmp_path, log, temp, passes):
    assert (run_kickback_post(tmp_path, log, temp).returncode == 0) == passes


# the stepped study

# pytest.approx also passes anything within 1e-12 of the expected value, a few ps here,
# so the times are compared in ps

def steps_log(rows, which="up"):
    lines = [f"step {which} {index} {' '.join(f'{value:g}' for value in row)}" for index, row in enumerate(rows)]
    return "\n".join(lines) + "\n"


def clean_rows(flip_at=5, count=10, lag=0.0):
    """Edges 4 ps apart from -500 ps, flipping at the row given; the own crossing 250 ps after the first edge."""
    rows = []
    for index in range(count):
        offset = -500e-12 + 4e-12 * index + lag
        gap = 250e-12 - 1.6e-12 * index
        sign = VDD if index >= flip_at else -VDD
        rows.append((offset, gap, sign, offset + 1e-12, gap, sign))
    return rows


def both_runs(up_rows, down_rows=None):
    down_rows = clean_rows(lag=-2e-12) if down_rows is None else down_rows
    return steps_log(up_rows, "up") + steps_log(down_rows[::-1], "down")


def test_stepped_delay_by_hand():
    # the later run flips between -482 and -478 ps, the earlier one between -486 and -482 ps
    stepped = sampling.stepped(both_runs(clean_rows(lag=2e-12)), VDD)
    figures = {name: seconds * 1e12 for name, seconds in stepped.items()}
    assert figures["rise"] == pytest.approx(482)
    assert figures["fall"] == pytest.approx(481)
    assert figures["delay"] == pytest.approx(481.5)
    assert figures["lag"] == pytest.approx(-2)
    # own gaps 250 - 1.6 * 4 and 250 - 1.6 * 5 in every run
    assert figures["own"] == pytest.approx(250 - 1.6 * 4.5)
    assert figures["step"] == pytest.approx(4)


def test_stepped_lag_is_half_the_later_run_less_the_earlier_one():
    # the later run flips at an earlier edge, so it reads the longer delay
    early = sampling.stepped(both_runs(clean_rows(lag=-3e-12), clean_rows(lag=1e-12)), VDD)
    late = sampling.stepped(both_runs(clean_rows(lag=1e-12), clean_rows(lag=-3e-12)), VDD)
    assert early["lag"] * 1e12 == pytest.approx(2) and late["lag"] * 1e12 == pytest.approx(-2)
    assert early["delay"] * 1e12 == pytest.approx(late["delay"] * 1e12)


def test_stepped_reads_only_the_fine_runs():
    log = steps_log([(0, 0, -VDD, 0, 0, -VDD)] * 3, "coarse") + both_runs(clean_rows(lag=2e-12))
    assert sampling.stepped(log, VDD)["rise"] * 1e12 == pytest.approx(482)


@pytest.mark.parametrize("change, message", [
    (lambda rows: [(o, g, -s, o2, g2, s2) if i == 7 else (o, g, s, o2, g2, s2)
                   for i, (o, g, s, o2, g2, s2) in enumerate(rows)], "flip 3 times"),
    (lambda rows: [(o, g, -VDD, o2, g2, s2) for o, g, s, o2, g2, s2 in rows], "flip 0 times"),
    (lambda rows: [(o, g, VDD, o2, g2, s2) for o, g, s, o2, g2, s2 in rows], "first after its crossing"),
    (lambda rows: [(o, g, 0.5 * VDD if i == 2 else s, o2, g2, s2) for i, (o, g, s, o2, g2, s2) in enumerate(rows)],
     "not complete"),
    (lambda rows: [(-o, g, s, o2, g2, s2) for o, g, s, o2, g2, s2 in rows], "do not step later"),
])
@pytest.mark.parametrize("run", ["up", "down"])
def test_stepped_refuses_a_bad_run(change, message, run):
    rows = change(clean_rows())
    log = both_runs(rows) if run == "up" else both_runs(clean_rows(), rows)
    with pytest.raises(phase.MeasureError, match=message):
        sampling.stepped(log, VDD)


@pytest.mark.parametrize("log, message", [
    ("step up 0 1 2 3\n", "7"),
    ("step up 0 -5e-10 2.5e-10 3.3 -5e-10 2.5e-10 x\n", "unreadable"),
    ("step up 1 -5e-10 2.5e-10 3.3 -5e-10 2.5e-10 3.3\n", "out of order"),
    ("", "0 steps"),
])
def test_stepped_refuses_a_garbled_log(log, message):
    with pytest.raises(phase.MeasureError, match=message):
        sampling.stepped(log, VDD)


def test_stepped_needs_both_fine_runs():
    with pytest.raises(phase.MeasureError, match="0 steps in the down run"):
        sampling.stepped(steps_log(clean_rows(), "up"), VDD)


def test_stepped_study_windows():
    assert sampling.COARSE_STEP_S * (sampling.COARSE_EDGES - 1) * 1e12 == pytest.approx(
        (netlist.CONTEXT_LATE_S - netlist.CONTEXT_EARLY_S) * 1e12)
    assert sampling.FINE_STEP_S * (sampling.FINE_EDGES - 1) * 1e12 == pytest.approx(2 * sampling.COARSE_STEP_S * 1e12)


# the bench against the stepped study at tt and 25 C, on the schematic and on the extracted core

EXTRACTED = ROOT / "build" / "extracted" / "ppf_core.spice"


@pytest.fixture(scope="module")
def both_methods(tmp_path_factory):
    design = sizes.load(ROOT / "design" / "sizes.toml")
    bench = netlist.sampling_deck(design)
    study = cli.study_deck((ROOT / "benches" / "studies" / "sampling_steps.sp").read_text(), design, VDD)
    cells = {"schematic": ROOT / "cells" / "ppf_core.spice", "extracted": EXTRACTED}
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = {(view, name): pool.submit(sim.run, text, [cell], tmp_path_factory.mktemp(f"{view}_{name}"), "tt",
                                          VDD, 25.0, timeout=cli.STUDY_TIMEOUT_S)
                for view, cell in cells.items() for name, text in (("bench", bench), ("steps", study))}
        logs = {key: run.result() for key, run in runs.items()}
    return {view: (logs[view, "bench"], sampling.stepped(logs[view, "steps"], VDD)) for view in cells}


def check_agreement(bench_log, steps):
    assert abs(steps["lag"]) < steps["step"]
    assert phase.printed(bench_log, "sampling_own_ps") == pytest.approx(steps["own"] * 1e12, abs=10.0)
    for name in ("rise", "fall", "delay"):
        bench_name = "sampling_delay_ps" if name == "delay" else f"sampling_{name}_ps"
        assert phase.printed(bench_log, bench_name) == pytest.approx(steps[name] * 1e12, abs=10.0), name


def test_bench_agrees_with_stepped_edges_on_the_schematic(both_methods):
    check_agreement(*both_methods["schematic"])


@pytest.mark.xfail(strict=True, reason="listed miss snipsize:miss:sampling_methods_extracted")
def test_bench_agrees_with_stepped_edges_on_the_extracted_core(both_methods):
    check_agreement(*both_methods["extracted"])


# the hold study's offset, moved from the command line

def test_study_deck_replaces_a_given_field():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    text = (ROOT / "benches" / "studies" / "sampling_hold.sp").read_text()
    assert f"+ {sampling.HOLD_OFFSET_S:.4e}" in cli.study_deck(text, design, VDD)
    assert "+ -672e-12" in cli.study_deck(text, design, VDD, {"HOLD_OFFSET": "-672e-12"})


def test_study_deck_refuses_an_unknown_field():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    with pytest.raises(ValueError, match="no field NOFIELD"):
        cli.study_deck("* title\n", design, VDD, {"NOFIELD": "1"})


@pytest.mark.parametrize("item", ["HOLD_OFFSET", "HOLD_OFFSET=", "NOFIELD=1"])
def test_study_command_refuses_a_bad_set(item, capsys):
    assert cli.main(["study", "sampling_hold", "--set", item]) == 1
    assert "snipsize study" in capsys.readouterr().err
