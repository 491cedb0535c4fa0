import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from snipsize import buffer, bufbench, netlist, phase, sim, sizes

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "test_buf.spice"


@pytest.fixture(scope="module")
def cell():
    return buffer.test_buf()


@pytest.fixture(scope="module")
def decks():
    return bufbench.decks(sizes.load(ROOT / "design" / "sizes.toml"), "* generated")


# circuit

def test_ports_and_no_vdd(cell):
    assert cell.ports == ("vdd_test", "vss", "en", "in", "out")
    nets = {net for device in cell.devices for net in device.nodes}
    assert "vdd" not in nets
    assert {device.nodes[3] for device in cell.devices if "pfet" in device.model} == {"vdd_test"}
    assert {device.nodes[3] for device in cell.devices if "nfet" in device.model} == {"vss"}


def test_input_sees_gates_only(cell):
    touching = [(device, index) for device in cell.devices for index, net in enumerate(device.nodes) if net == "in"]
    assert len(touching) == 2
    assert all("fet" in device.model and index == 1 for device, index in touching)


def test_every_bias_and_output_gate_is_held_off(cell):
    # with en low each of these is pulled to the rail that turns its devices off
    held = {device.nodes[0]: device.nodes[2] for device in cell.devices
            if ("pfet" in device.model and device.nodes[1] == "en")
            or ("nfet" in device.model and device.nodes[1] == "en_b")}
    assert held == {"en_b": "vdd_test", "nb": "vss", "pb": "vdd_test", "st": "vss", "abp": "vdd_test", "abn": "vss", "pcas": "vdd_test",
                    "gp": "vdd_test", "gn": "vss"}


def test_extracted_input_sees_gates_only():
    extracted = ROOT / "build" / "extracted" / "test_buf.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing; run signoff extract signoff/ppf_frontend.toml test_buf")
    for line in extracted.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0][0].lower() in "xm":
            continue
        if "fet" in line and "in" in fields[1:5]:
            assert fields[1:5].index("in") == 1, line


def test_written_netlist_is_the_cell(cell):
    assert SCHEMATIC.read_text() == netlist.subckt(cell, source="src/snipsize/buffer.py",
                                                   title="rail-to-rail unity-gain test buffer",
                                                   titles=buffer.TITLES)


# decks

def test_every_deck_loads_the_pad_and_probe(decks):
    assert set(decks) == {"buf_dc", "buf_vos", "buf_ac", "buf_off", "buf_tran"}
    for name, text in decks.items():
        assert text.startswith(f"* {name}: ")
        assert text.count(".subckt pad_standin") == 1
        assert "xpad out pad vddio vss pad_standin" in text
        assert "cprobe pad vss 10p" in text
        assert "vddio vddio 0 {vdd}" in text
        assert "xdut vdd_test vss en in out test_buf" in text
        netlist.unfilled(text)


def test_decks_sweep_the_filter_node_range(decks):
    assert f"dc vin {bufbench.RAIL_MARGIN_V} $high $step" in decks["buf_dc"]
    assert f"let step = (high - {bufbench.RAIL_MARGIN_V})/{bufbench.FOLLOW_STEPS}" in decks["buf_dc"]
    assert f"let high = v(vdd_test) - {bufbench.RAIL_MARGIN_V}" in decks["buf_dc"]
    # the driver table's lowest node is 0.240 V above vss and its highest 0.248 V under the supply
    assert bufbench.RAIL_MARGIN_V <= 0.240


def test_ac_deck_covers_the_hand_over_of_the_pairs(decks):
    start, step, count = bufbench.DENSE_LEVELS
    levels = [round(start + index * step, 6) for index in range(count)]
    assert levels[0] <= 1.25 and levels[-1] >= 1.57
    indices = re.search(r"^foreach index (.*)$", decks["buf_ac"], re.MULTILINE)[1].split()
    assert indices == [str(index) for index in range(bufbench.AC_LEVELS + count)]
    # the bandwidth is read at the middle of the nine even levels, which is VDD/2
    assert f"if $index = {(bufbench.AC_LEVELS - 1) // 2}" in decks["buf_ac"]


def test_off_deck_counts_both_supplies(decks):
    assert "let forced_drawn = abs(1e9*i(vforced_supply))" in decks["buf_off"]
    assert "alter vforce dc = $&level" in decks["buf_off"]


def test_tran_deck_times_crossings_after_ten_degrees(decks):
    period = 1 / sizes.load(ROOT / "design" / "sizes.toml").f_drive_hz
    starts = [float(value) for value in re.findall(r"from=(\S+)", decks["buf_tran"])]
    assert starts == pytest.approx([period + period / 36] * 2 + [1.5 * period + period / 36] * 2, rel=1e-5)


# hand calculations

def test_loop_model_refuses_bad_figures():
    for bad in (0, -1e-4, math.nan, math.inf, "1e-4", None):
        with pytest.raises(ValueError):
            bufbench.loop_model(bad, 1e-12, 1e-2, 1e-11)
    with pytest.raises(ValueError):
        bufbench.loop_model(1e-4, 1e-12, 1e-2, 0)
    with pytest.raises(ValueError):
        bufbench.closed_loop(0, 1e8)


def test_loop_model_by_hand():
    unity, pole = bufbench.loop_model(2 * math.pi * 1e-4, 1e-12, 2 * math.pi * 1e-3, 4e-11)
    assert (unity, pole) == pytest.approx((1e8, 2.5e7), rel=1e-12)


def test_closed_loop_with_a_far_second_pole_is_first_order():
    bandwidth, margin, delay = bufbench.closed_loop(50e6, 1e12)
    assert bandwidth == pytest.approx(50e6, rel=1e-4)
    assert margin == pytest.approx(90, abs=0.01)
    assert delay == pytest.approx(1 / (2 * math.pi * 50e6), rel=1e-12)


def test_closed_loop_with_the_second_pole_at_unity():
    # x^2 (1 + x^2) = 1 at the crossover, so x^2 = (sqrt(5) - 1)/2 and the margin is 90 - atan(x)
    bandwidth, margin, delay = bufbench.closed_loop(50e6, 50e6)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=1e-9)
    # zeta = 1/2, so the bandwidth is wn sqrt(1/2 + sqrt(5/4)) with wn = 50 MHz
    assert bandwidth == pytest.approx(50e6 * math.sqrt(0.5 + math.sqrt(1.25)), rel=1e-9)
    assert delay == pytest.approx(1 / (2 * math.pi * 50e6), rel=1e-12)


def test_within_at_its_edges():
    assert bufbench.within(1.299, 1.0, 0.30)
    assert not bufbench.within(1.301, 1.0, 0.30)
    assert bufbench.within(0.701, 1.0, 0.30)
    assert not bufbench.within(0.699, 1.0, 0.30)
    assert not bufbench.within(2.0, 1.0, bufbench.BANDWIDTH_TOLERANCE)
    assert not bufbench.within(0.5, 1.0, bufbench.DELAY_TOLERANCE)
    for bad in (0, -1.0, math.nan, None):
        with pytest.raises(ValueError):
            bufbench.within(bad, 1.0, 0.3)
        with pytest.raises(ValueError):
            bufbench.within(1.0, bad, 0.3)


OP_LOG = """\
@m.xdut.xmin_n2.msky130_fd_pr__nfet_g5v0d10v5[gm] = 3.0e-04
@m.xdut.xmin_p2.msky130_fd_pr__pfet_g5v0d10v5[gm] = 5.0e-06
@m.xdut.xmout_n.msky130_fd_pr__nfet_g5v0d10v5[gm] = 6.0e-03
@m.xdut.xmout_p.msky130_fd_pr__pfet_g5v0d10v5[gm] = 5.0e-03
"""


def test_read_op_sums_the_pairs():
    assert bufbench.read_op(OP_LOG) == pytest.approx({"gm_input": 3.05e-4, "gm_output": 1.1e-2}, rel=1e-12)


def test_read_op_refuses_a_missing_or_garbled_line():
    with pytest.raises(ValueError):
        bufbench.read_op(OP_LOG.replace("xmout_p", "xmout_q"))
    with pytest.raises(ValueError):
        bufbench.read_op(OP_LOG + OP_LOG.splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        bufbench.read_op(OP_LOG.replace("5.0e-03", "nan(ind)"))


def test_miller_capacitor_by_hand():
    # design/kit.toml: 2 fF/um2 over the side plus 0.15 um
    assert bufbench.miller_f(14.0) == pytest.approx(2e-15 * 14.15 ** 2, rel=1e-12)


# pad stand-in

def test_standin_verdict_at_its_limits():
    assert bufbench.standin_verdict(1.0, 5.0) == []
    assert len(bufbench.standin_verdict(1.01, 5.0)) == 1
    assert len(bufbench.standin_verdict(1.0, 5.01)) == 1
    assert len(bufbench.standin_verdict(2.0, 6.0)) == 2
    for bad in (-0.1, math.nan, None):
        with pytest.raises(ValueError):
            bufbench.standin_verdict(bad, 1.0)
        with pytest.raises(ValueError):
            bufbench.standin_verdict(0.1, bad)


@pytest.mark.parametrize("temp", [25, 125])
def test_pad_standin_is_a_fair_pad(tmp_path, temp):
    log = sim.run(bufbench.STANDIN_DECK, [], tmp_path, temp=temp)
    leak, capacitance = phase.printed(log, "leak_na"), phase.printed(log, "standin_pf")
    assert bufbench.standin_verdict(leak, capacitance) == []
    # ten diodes of about 38 fF each at 1.65 V
    assert 0.3 < capacitance < 0.45


def test_kit_sized_diodes_fail_the_standin_check(tmp_path):
    deck = bufbench.STANDIN_DECK.replace("area=50 perim=102", "area=5e+13 pj=1.02e+08")
    log = sim.run(deck, [], tmp_path)
    assert bufbench.standin_verdict(phase.printed(log, "leak_na"), phase.printed(log, "standin_pf"))


# hand figures against simulation, tt, 25 C, VDD/2, schematic

@pytest.fixture(scope="module")
def point(tmp_path_factory, decks):
    folder = tmp_path_factory.mktemp("buffer_point")
    op = bufbench.read_op(sim.run(bufbench.OP_DECK, [SCHEMATIC], folder / "op"))
    hand = bufbench.hand_figures(op, buffer.SIZES.miller_side)
    ac = sim.run(decks["buf_ac"], [SCHEMATIC], folder / "ac")
    tran = sim.run(decks["buf_tran"], [SCHEMATIC], folder / "tran", timeout=900)
    return hand, phase.printed(ac, "bw_mhz") * 1e6, phase.printed(tran, "delay_ns") * 1e-9


def test_bandwidth_by_hand(point):
    (bandwidth, _, _), simulated, _ = point
    assert bufbench.within(bandwidth, simulated, bufbench.BANDWIDTH_TOLERANCE), (bandwidth, simulated)


def test_crossing_delay_from_the_bandwidth(point):
    (_, _, delay), _, simulated = point
    assert bufbench.within(delay, simulated, bufbench.DELAY_TOLERANCE), (delay, simulated)


def test_sizes_are_drawable():
    # every width splits into fingers on the 10 nm grid
    from snipsize.layout.mos import finger_count
    for device in buffer.test_buf(replace(buffer.SIZES)).devices:
        if "fet" in device.model:
            assert finger_count(device) >= 1
