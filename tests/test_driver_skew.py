"""Skew between drv_n and drv_p at both edges, from the driver_delay study on the schematic."""

from pathlib import Path

import pytest

from snipsize import cli, sim, sizes, skew

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "studies" / "driver_delay.sp"
SCHEMATIC = ROOT / "cells" / "ppf_core.spice"


def study_log(**figures):
    lines = ["t_clk_rise          =  5.585136e-07", "delay_rise_ps = 6.349000e+02"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("edge", sorted(skew.EDGES))
def test_limit_stops_just_past_100_ps(edge, sign):
    calm = {name: 0.0 for name in skew.EDGES}
    assert skew.check({**calm, edge: sign * 99.9}) == (edge, sign * 99.9)
    with pytest.raises(skew.SkewError, match=edge):
        skew.check({**calm, edge: sign * 100.1})


def test_worst_edge_in_either_order():
    assert skew.worst({"skew_rise_ps": -80.0, "skew_fall_ps": 60.0}) == ("skew_rise_ps", -80.0)
    assert skew.worst({"skew_rise_ps": 60.0, "skew_fall_ps": -80.0}) == ("skew_fall_ps", -80.0)


def test_check_needs_both_edges():
    with pytest.raises(skew.SkewError, match="skew_fall_ps"):
        skew.check({"skew_rise_ps": 0.0})


def test_study_output_is_read():
    log = study_log(skew_rise_ps="-2.06000e+02", skew_fall_ps="2.161000e+02")
    assert skew.read(log) == {"skew_rise_ps": -206.0, "skew_fall_ps": 216.1}


@pytest.mark.parametrize("log", [
    study_log(skew_rise_ps="-2.06000e+02"),
    study_log(skew_rise_ps="-2.06000e+02", skew_fall_ps="nan"),
    study_log(skew_rise_ps="-2.06000e+02", skew_fall_ps="2.16e+02ps"),
    study_log(skew_rise_ps="-2.06000e+02", skew_fall_ps=""),
    study_log(skew_rise_ps="-2.06000e+02", skew_fall_ps="2.161000e+02") + "skew_fall_ps = 1.0\n",
    "",
], ids=["missing", "nan", "garbled", "blank", "twice", "empty"])
def test_missing_or_garbled_study_output_fails(log):
    with pytest.raises(skew.SkewError):
        skew.read(log)


def test_both_skews_within_the_limit_at_ss_and_cold(tmp_path):
    vdd = 3.0
    deck = cli.study_deck(STUDY.read_text(), sizes.load(ROOT / "design" / "sizes.toml"), vdd)
    log = sim.run(deck, [SCHEMATIC], tmp_path, "ss", vdd, -40.0, "high", "high")
    skews = skew.read(log)
    skew.check(skews)
