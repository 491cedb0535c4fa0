from pathlib import Path

import pytest

from snipsize import cli, netlist, ppf, sizes

ROOT = Path(__file__).resolve().parents[1]



@pytest.fixture(scope="module")
def core(design):
    return ppf.ppf_core(design)


def ends(devices):
    """Outer nodes of a series chain, and the substrate nodes."""
    nodes = [node for device in devices for node in device.nodes[:2]]
    outer = {node for node in nodes if nodes.count(node) == 1}
    return outer, {device.nodes[2] for device in devices}


@pytest.mark.parametrize("half, inphase, opposite", [("p", "drv_p", "drv_n"), ("n", "drv_n", "drv_p")])
def test_split_elements_go_to_the_right_drive(core, design, half, inphase, opposite):
    out = ppf.HALVES[half]["out"]
    assert ends(core.group(f"r1{half}")) == ({inphase, out}, {"vss"})
    assert ends(core.group(f"r2{half}")) == ({opposite, out}, {"vss"})
    assert {device.nodes for device in core.group(f"c1{half}")} == {(out, opposite)}
    assert {device.nodes for device in core.group(f"c2{half}")} == {(out, inphase)}
    assert len(core.group(f"r1{half}")) == design.n_r1
    assert len(core.group(f"r2{half}")) == design.n_r2
    assert len(core.group(f"c1{half}")) == design.n_c1
    assert len(core.group(f"c2{half}")) == design.n_c2


def test_drivers_take_opposite_phases(core):
    gates = {device.group: device.nodes[1] for device in core.devices if device.group.startswith("drv")}
    assert gates == {"drv_p": "clk_b", "drv_n": "clk_d"}
    # clk_b is one inversion of clk_drive, clk_d two
    inverters = {device.group: device.nodes[:2] for device in core.devices if device.group.startswith("pre")}
    assert inverters["pre_b"] == ("clk_b", "clk_drive")
    assert inverters["pre_m"] == ("clk_m", "clk_drive")
    assert inverters["pre_d"] == ("clk_d", "clk_m")


def test_committed_netlists_are_current(design):
    assert (ROOT / "cells" / "ppf_core.spice").read_text() == netlist.subckt(
        ppf.ppf_core(design), title="split-element PPF, its drivers and the comparator")
    assert (ROOT / "benches" / "phase.sp").read_text() == netlist.phase_deck(design)
    assert (ROOT / "benches" / "kickback.sp").read_text() == netlist.kickback_deck(design)
    assert (ROOT / "benches" / "sampling.sp").read_text() == netlist.sampling_deck(design)


def test_subckt_ports_and_models(core):
    text = netlist.subckt(core)
    assert ".subckt ppf_core vdd vss clk_drive clk_cmp ppf_outp ppf_outn drv_p drv_n cmp_outp cmp_outn" in text
    lines = [line for line in text.splitlines() if line.startswith("x")]
    assert len(lines) == len(core.devices)
    assert all("sky130_fd_pr__" in line for line in lines)
    assert len({line.split()[0] for line in lines}) == len(lines)


def test_steady_state_start_matches_the_node_formula(design):
    # the start point is the node at the end of a half period, A(1-3x)/(2(1+x)) below VDD/2
    ustart, x = netlist.steady_state_start(design)
    k = design.k_drawn
    assert ustart == pytest.approx(k * (1 - 3 * x) / (2 * (1 + x)))
    # one step of A later the node sits at its extreme, A/2 + A(1-x)/(1+x) from VDD/2
    assert ustart + k == pytest.approx(k / 2 + k * (1 - x) / (1 + x))


def test_phase_deck_times_from_the_clk_drive_port():
    # the reference edge is the port, so the clock phases and drivers inside ppf_core are part of the phase
    deck = (ROOT / "benches" / "phase.sp").read_text().splitlines()
    instance = next(line.split() for line in deck if line.startswith("xdut "))
    assert instance[-1] == "ppf_core" and instance[3] == "clk_drive"
    source = next(line.split() for line in deck if line.startswith("vclk "))
    assert source[1] == "clk_drive"
    written = next(line.split() for line in deck if line.startswith("wrdata "))
    assert written[2] == "v(clk_drive)"
    assert not any("drv_p" in field or "drv_n" in field for field in written)


@pytest.mark.parametrize("name", ["driver_delay", "pad_load"])
def test_study_decks_are_filled_from_the_sizes(design, name):
    text = cli.study_deck((ROOT / "benches" / "studies" / f"{name}.sp").read_text(), design, 3.3)
    assert "@" not in text
    assert f"fdrv={design.f_drive_hz:.6g}" in text


def test_study_deck_with_an_unknown_field_fails(design):
    with pytest.raises(ValueError, match="@PERIOD@"):
        cli.study_deck("* study\n.param tper=@PERIOD@\n.end\n", design, 3.3)


@pytest.mark.parametrize("net, image", [("ppf_outp", "ppf_outn"), ("drv_n", "drv_p"), ("r2p_11", "r2n_11"),
                                        ("c1n_3", "c1p_3"), ("cmp_outn", "cmp_outp"), ("cmp_dp", "cmp_dn"),
                                        ("cmp_sn", "cmp_sp"), ("cmp_tail", None), ("vss", None),
                                        ("clk_b", None), ("cmp_clk", None)])
def test_mirror_net_swaps_the_halves_only(net, image):
    assert ppf.mirror_net(net) == image
    if image is not None:
        assert ppf.mirror_net(image) == net


def test_subcircuits_in_order_and_an_unended_one_refused():
    text = ".subckt b x y\nr1 x y 1k\n.ends\n* between\n.subckt a x\n.ends a\n"
    blocks = netlist.subcircuits(text)
    assert list(blocks) == ["b", "a"]
    assert blocks["b"] == [".subckt b x y", "r1 x y 1k", ".ends"]
    with pytest.raises(ValueError, match="b has no .ends"):
        netlist.subcircuits(".subckt b x y\nr1 x y 1k\n")
