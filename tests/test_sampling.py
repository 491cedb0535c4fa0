import os
import subprocess
import sys
from pathlib import Path

import pytest

from snipsize import netlist, sizes

ROOT = Path(__file__).resolve().parents[1]

LOG = """\
temp_c              =  2.500000e+01 from=  0.000000e+00 to=  1.116000e-06
kickback_deg = {kickback}
slope_mv_per_ns = 9.836
sampling_delay_ps = {delay}
"""


def run_post(folder, temp="25", **figures):
    values = {"kickback": "0.1200", "delay": "230.0"}
    values.update(figures)
    (folder / "run.log").write_text(LOG.format(**values))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temp)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")], env=environment,
                          capture_output=True, text=True)


def test_post_accepts_a_search_inside_its_window(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("delay", ["9998.0", "-9999.4"])
def test_post_refuses_a_search_that_ran_to_its_edge(tmp_path, delay):
    result = run_post(tmp_path, delay=delay)
    assert result.returncode != 0 and "did not flip" in result.stderr


def test_post_accepts_a_delay_just_inside_the_edge(tmp_path):
    assert run_post(tmp_path, delay="-9997.0").returncode == 0


@pytest.mark.parametrize("figures, temp, message", [
    ({}, "27", "void"),
    ({"kickback": "nan-ish"}, "25", "not a number"),
])
def test_post_refuses_a_bad_run(tmp_path, figures, temp, message):
    result = run_post(tmp_path, temp=temp, **figures)
    assert result.returncode != 0 and message in result.stderr


def test_post_refuses_a_missing_figure(tmp_path):
    (tmp_path / "run.log").write_text("temp_c = 25\nsampling_delay_ps = 230\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "printed no" in result.stderr


def test_post_refuses_a_missing_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="25")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sampling.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_sampling_deck_ramps_through_zero_inside_its_search_window():
    design = sizes.load(ROOT / "design" / "sizes.toml")
    text = netlist.sampling_deck(design)
    assert f"let start = {netlist.RAMP_ZERO_S:.3e} - rise_time/2" in text
    assert f"set early = {netlist.RAMP_ZERO_S - netlist.SEARCH_SPAN_S:.3e}" in text
    assert f"set late = {netlist.RAMP_ZERO_S + netlist.SEARCH_SPAN_S:.3e}" in text
    # a later edge that flips the decision to positive moves the late bound
    assert "if outp > outn\n    set late = $middle" in text
    # the readout stand-in clocks the first instance from its own outputs
    assert f"repeat {netlist.SEARCH_PASSES}" in text and netlist.SEARCH_PASSES == 14
    assert "bsign cmp_sign 0 v={vdd/2*(1+tanh((v(ppf_outp)-v(ppf_outn))/vsharp))}" in text
