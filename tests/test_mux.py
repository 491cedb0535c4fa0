import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from snipsize import bufbench, buffer, frontbench, kitfigures, mux, netlist, phase, sim, sizes

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
FRONTEND = [CELLS / f"{name}.spice" for name in ("ppf_frontend", "ppf_core", "test_mux4", "test_buf")]
# a factor of two fails every comparison below
RON_TOLERANCE = 0.30
PAD_TOLERANCE = 0.30
LOAD_TOLERANCE = 0.30
NULL_LIMIT_C = 0.01


@pytest.fixture(scope="module")
def design():
    return sizes.load(ROOT / "design" / "sizes.toml")


@pytest.fixture(scope="module")
def figures():
    return kitfigures.load(ROOT / "design" / "kit.toml")


@pytest.fixture(scope="module")
def cell():
    return mux.test_mux4()


# circuit

def test_ports_and_channels(cell):
    assert cell.ports == ("vdd", "vss", "en", "sel[1]", "sel[0]", "ppf_outp", "ppf_outn", "drv_p", "drv_n", "mux_out")
    gates = [device for device in cell.devices if device.group == "channels"]
    assert len(gates) == 2 * len(mux.CHANNELS)
    for index, node in enumerate(mux.CHANNELS):
        pair = [device for device in gates if device.name.startswith(f"mgate{index}_")]
        assert {device.nodes[0] for device in pair} == {"mux_out"}
        assert {device.nodes[2] for device in pair} == {node}
        assert sorted(device.params["w"] for device in pair) == [mux.SIZES.gate_n_w, mux.SIZES.gate_p_w]


def test_every_device_is_thick_oxide(cell):
    assert all("g5v0d10v5" in device.model for device in cell.devices)
    assert {device.nodes[3] for device in cell.devices if "pfet" in device.model} == {"vdd"}
    assert {device.nodes[3] for device in cell.devices if "nfet" in device.model} == {"vss"}


def test_frontend_wires_the_blocks():
    top = mux.ppf_frontend()
    assert top.ports == ("vdd", "vss", "vdd_test", "clk_drive", "clk_cmp", "cmp_outp", "cmp_outn", "sel[1]", "sel[0]",
                         "en", "amux")
    blocks = {device.model: device.nodes for device in top.devices}
    assert blocks["test_buf"] == ("vdd_test", "vss", "en", "mux_out", "amux")
    assert blocks["test_mux4"][-1] == "mux_out"
    # vdd_test feeds the buffer alone
    assert [model for model, nodes in blocks.items() if "vdd_test" in nodes] == ["test_buf"]


def test_committed_netlists_are_current():
    assert (CELLS / "test_mux4.spice").read_text() == netlist.subckt(
        mux.test_mux4(), source="src/snipsize/mux.py", title="4:1 analog test mux", titles=mux.TITLES)


DECODER_DECK = """\
* decoder: gate drives of every channel for each en and sel
xdut vdd vss en sel[1] sel[0] ppf_outp ppf_outn drv_p drv_n mux_out test_mux4
vvdd vdd 0 3.3
vvss vss 0 0
ven en 0 0
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
vp ppf_outp 0 1.65
vn ppf_outn 0 1.65
vdp drv_p 0 3.3
vdn drv_n 0 0
rout mux_out 0 1e9
.control
foreach enable 0 3.3
  foreach high 0 3.3
    foreach low 0 3.3
      alter ven dc = $enable
      alter vsel1 dc = $high
      alter vsel0 dc = $low
      op
      print v(xdut.on0) v(xdut.on_b0) v(xdut.on1) v(xdut.on_b1) v(xdut.on2) v(xdut.on_b2) v(xdut.on3) v(xdut.on_b3) v(xdut.en_b)
    end
  end
end
.endc
.end
"""


def test_decoder_selects_the_coded_channel_and_en_low_selects_none(tmp_path):
    log = sim.run(DECODER_DECK, [CELLS / "test_mux4.spice"], tmp_path)
    names = [f"v(xdut.{name}{index})" for index in range(4) for name in ("on", "on_b")] + ["v(xdut.en_b)"]
    rows = []
    for name in names:
        values = [float(value) for line in log.splitlines() if line.startswith(f"{name} = ")
                  for value in line.split()[2:3]]
        rows.append(values)
    assert all(len(values) == 8 for values in rows)
    for case in range(8):
        enable, code = case >> 2, case & 3
        for index in range(4):
            on, on_b = rows[2 * index][case], rows[2 * index + 1][case]
            chosen = enable and index == code
            assert (on > 3.0 and on_b < 0.3) if chosen else (on < 0.3 and on_b > 3.0), (case, index, on, on_b)
        # the shunt holds mux_out while en is low
        assert (rows[-1][case] < 0.3) if enable else (rows[-1][case] > 3.0)


def test_channel_code_covers_each_channel_once():
    assert sorted(mux.channel_code(index) for index in range(4)) == [(0, 0), (0, 1), (1, 0), (1, 1)]


# on-resistance, predicted against simulated

def test_on_resistance_prediction_scales_with_width(figures):
    full = frontbench.predicted_ron_kohm(figures.switch)
    assert full == pytest.approx(figures.switch.ron_peak_ohm_ss_125c_3v3 / 1000 * 4.0 / mux.SIZES.gate_n_w)
    quarter = replace(mux.SIZES, gate_n_w=mux.SIZES.gate_n_w / 4, gate_p_w=mux.SIZES.gate_p_w / 4)
    assert frontbench.predicted_ron_kohm(figures.switch, quarter) == pytest.approx(4 * full)
    with pytest.raises(frontbench.BenchError):
        frontbench.predicted_ron_kohm(figures.switch, replace(mux.SIZES, gate_n_w=0.0))
    with pytest.raises(frontbench.BenchError):
        frontbench.predicted_ron_kohm(figures.switch, replace(mux.SIZES, gate_l=1.0))


@pytest.fixture(scope="module")
def simulated_ron(tmp_path_factory):
    # the generator's own cell, so that a change in it shows here whatever the committed netlist says
    folder = tmp_path_factory.mktemp("mux_ron")
    cell = folder / "test_mux4.spice"
    cell.write_text(netlist.subckt(mux.test_mux4(), titles=mux.TITLES))
    deck = frontbench.decks(sizes.load(ROOT / "design" / "sizes.toml"), "* generated")["mux_ron"]
    log = sim.run(deck, [cell], folder / "run", "ss", 3.3, 125.0, "high", "high")
    return frontbench.on_resistances(log), phase.printed(log, "ron_max_kohm")


def test_on_resistance_against_the_prediction(figures, simulated_ron):
    predicted = frontbench.predicted_ron_kohm(figures.switch)
    channels, _ = simulated_ron
    for index, simulated in enumerate(channels):
        assert bufbench.within(predicted, simulated, RON_TOLERANCE), (index, predicted, simulated)


def test_bench_prints_the_largest_channel(simulated_ron):
    channels, largest = simulated_ron
    assert largest == pytest.approx(max(channels), rel=1e-5)


def test_on_resistances_need_every_channel():
    log = "ron_kohm = 2.1\nron_kohm = 2.2\nron_kohm = 2.3\n"
    with pytest.raises(frontbench.BenchError):
        frontbench.on_resistances(log)
    assert frontbench.on_resistances(log + "ron_kohm = 2.0\n") == [2.1, 2.2, 2.3, 2.0]
    with pytest.raises(frontbench.BenchError):
        frontbench.on_resistances(log + "ron_kohm = nan\n")


# mux_leak arithmetic

def test_bracketed_load_by_hand():
    # the front end leads the light reference by 0.1 deg and trails the heavy one by 0.3 deg
    load = frontbench.bracketed_load(4e-15, 8e-15, 0.1, -0.3)
    assert load == pytest.approx(5e-15)
    assert frontbench.at_load(4e-15, 8e-15, 0.1, -0.3, load) == pytest.approx(0.0, abs=1e-12)


def test_bracketed_load_just_past_its_reach():
    # 0.1 deg per fF: the load lies one span (4 fF) past the heavy reference, then a little more
    assert frontbench.bracketed_load(4e-15, 8e-15, 0.79, 0.39) == pytest.approx(11.9e-15)
    with pytest.raises(frontbench.BenchError):
        frontbench.bracketed_load(4e-15, 8e-15, 0.81, 0.41)
    assert frontbench.bracketed_load(4e-15, 8e-15, -0.39, -0.79) == pytest.approx(0.1e-15)
    with pytest.raises(frontbench.BenchError):
        frontbench.bracketed_load(4e-15, 8e-15, -0.41, -0.81)


@pytest.mark.parametrize("arguments", [(8e-15, 4e-15, 0.1, -0.3), (4e-15, 8e-15, -0.3, 0.1),
                                       (4e-15, 8e-15, 0.1, 0.1), (4e-15, 8e-15, math.nan, -0.3),
                                       (4e-15, 8e-15, "0.1", -0.3)])
def test_bracketed_load_refuses_a_garbled_bracket(arguments):
    with pytest.raises(frontbench.BenchError):
        frontbench.bracketed_load(*arguments)


def test_mux_error_by_hand():
    # Trimmed alike at 5 fF. Hot, the front end leads the light reference by 0.202 deg and
    # trails the heavy one by 0.198 deg, so it leads a 5 fF one by 0.102 deg: 2.55 C at 0.04 deg/K.
    error, load = frontbench.mux_error(4e-15, 8e-15, (0.1, -0.3), (0.202, -0.198), 0.04)
    assert load == pytest.approx(5e-15)
    assert error == pytest.approx(2.55)
    for slope in (0.0, -0.04, math.nan):
        with pytest.raises(frontbench.BenchError):
            frontbench.mux_error(4e-15, 8e-15, (0.1, -0.3), (0.202, -0.198), slope)


def test_worst_magnitude_in_both_orders():
    assert frontbench.worst_magnitude([-0.09, 0.05]) == -0.09
    assert frontbench.worst_magnitude([0.05, -0.09]) == -0.09
    assert frontbench.worst_magnitude([0.09, -0.05]) == 0.09
    assert frontbench.worst_magnitude([-0.05, 0.09]) == 0.09
    with pytest.raises(frontbench.BenchError):
        frontbench.worst_magnitude([])
    with pytest.raises(frontbench.BenchError):
        frontbench.worst_magnitude([0.1, math.inf])


def test_reference_loads_from_the_deck(design):
    deck = frontbench.decks(design, "* generated")["mux_leak"]
    loads = frontbench.reference_loads(deck)
    estimate = frontbench.off_load_f()
    assert loads["light"] == pytest.approx(estimate - frontbench.LEAK_BRACKET_F, rel=1e-5)
    assert loads["heavy"] == pytest.approx(estimate + frontbench.LEAK_BRACKET_F, rel=1e-5)
    with pytest.raises(frontbench.BenchError):
        frontbench.reference_loads(deck.replace("cheavy_outp", "cweight_outp"))


# pad_phase arithmetic

F_PAD = 1.794e6


def node_waves(delay_s=0.0, step=0.5e-9, periods=2, vdd=3.3, tau=100e-9, amplitude=0.99):
    """Clock and one ideal filter node about VDD/2, later by delay_s."""
    half = 1 / (2 * F_PAD)
    x = math.exp(-1 / (2 * F_PAD * tau))
    time, clock, node = [], [], []
    start = 1e-9
    for index in range(int((start + periods * 2 * half) / step) + 1):
        moment = index * step
        since = (moment - start) % half if moment >= start else moment + half - start
        high = moment >= start and int((moment - start) // half) % 2 == 0
        clock.append(vdd if high else 0.0)
        later = moment - delay_s
        since_late = (later - start) % half if later >= start else later + half - start
        high_late = later >= start and int((later - start) // half) % 2 == 0
        value = amplitude / 2 - 2 * amplitude / (1 + x) * math.exp(-since_late / tau)
        node.append(vdd / 2 + (value if high_late else -value))
        time.append(moment)
    return time, clock, node


def test_pad_figures_by_hand():
    time, clock, idle = node_waves()
    _, _, selected = node_waves(delay_s=6e-9)
    _, _, pad = node_waves(delay_s=9e-9)
    figures = frontbench.pad_figures(time, clock, pad, idle, selected, 3.3, 1 / F_PAD)
    assert figures["pad_phase_error_deg"] == pytest.approx(360 * F_PAD * 9e-9, abs=0.01)
    assert figures["pad_phase_load_deg"] == pytest.approx(360 * F_PAD * 6e-9, abs=0.01)
    assert figures["pad_phase_buffer_deg"] == pytest.approx(360 * F_PAD * 3e-9, abs=0.01)
    # an early pad reads as a magnitude, with its sign kept in the rising and falling figures
    early = frontbench.pad_figures(time, clock, idle, pad, selected, 3.3, 1 / F_PAD)
    assert early["pad_phase_error_deg"] == pytest.approx(360 * F_PAD * 9e-9, abs=0.01)
    assert early["pad_phase_rise_deg"] < 0


def test_pad_figures_fail_without_a_crossing():
    time, clock, idle = node_waves()
    flat = [1.0] * len(time)
    with pytest.raises(frontbench.BenchError):
        frontbench.pad_figures(time, clock, flat, idle, idle, 3.3, 1 / F_PAD)


def test_pad_figures_skip_the_first_ten_degrees():
    # a dip through VDD/2 just after the edge, as driver skew makes at ss, is not a crossing
    time, clock, idle = node_waves()
    period = 1 / F_PAD
    dipped = list(idle)
    rise = phase.last_period_start(time, clock, 3.3, period)
    for index, moment in enumerate(time):
        if rise + 1e-9 < moment < rise + 4e-9:
            dipped[index] = 3.3 / 2 + 0.05
    figures = frontbench.pad_figures(time, clock, dipped, idle, idle, 3.3, period)
    assert figures["pad_phase_error_deg"] == pytest.approx(0.0, abs=0.01)


def run_post(name, folder, **env):
    python = ROOT / ".venv" / "bin" / "python"
    command = [str(python) if python.exists() else sys.executable, str(ROOT / "benches" / f"{name}.py")]
    return subprocess.run(command, env=dict(os.environ, SIGNOFF_DIR=str(folder), **env), capture_output=True,
                          text=True)


def test_pad_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "pad.dat").write_text("0 1 0 25 0 1.65\n1e-9 x 1e-9 25 1e-9 1.65 1e-9 1.65 1e-9 1.65\n")
    result = run_post("pad_phase", tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="25")
    assert result.returncode != 0 and "pad_phase_error_deg" not in result.stdout


def test_leak_post_fails_without_its_runs(tmp_path):
    result = run_post("mux_leak", tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="125", SIGNOFF_CORNER="tt")
    assert result.returncode != 0 and "mux_error_c" not in result.stdout
    result = run_post("mux_leak", tmp_path, SIGNOFF_VDD="3.3", SIGNOFF_TEMP="125")
    assert result.returncode != 0 and "SIGNOFF_CORNER" in result.stderr


# simulations of the schematic front end

@pytest.fixture(scope="module")
def null_leak(design, tmp_path_factory):
    """The mux_leak deck with both front ends alike, the pad at 0 V on each."""
    folder = tmp_path_factory.mktemp("mux_leak_null")
    deck = frontbench.decks(design, "* generated")["mux_leak"]
    alike = deck.replace(f"vpad_high pad_high 0 {frontbench.PAD_FIXED_V[1]:g}", "vpad_high pad_high 0 0")
    assert alike != deck
    sim.run(alike, FRONTEND, folder, "tt", design.vdd, 125.0, timeout=1800)
    period = 1 / design.f_drive_hz
    hot_c, hot = frontbench.leak_phases((folder / "hot.dat").read_text(), design.vdd, period, 125.0)
    _, trim = frontbench.leak_phases((folder / "trim.dat").read_text(), design.vdd, period, frontbench.TRIM_C)
    return hot, trim, frontbench.leak_figures(folder, alike, design.vdd, period, 125.0, lambda temp: 0.04)


def test_two_alike_front_ends_read_below_the_floor(null_leak, design, figures):
    from snipsize import solve
    hot, trim, _ = null_leak
    slope = solve.predict(design, figures, "planned", "tt", 125.0)["sensitivity"]
    floor = abs((hot["high"] - hot["low"]) - (trim["high"] - trim["low"])) / slope
    assert floor < NULL_LIMIT_C, floor


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux_cap")
    return frontbench.read_loads(sim.run(frontbench.CAP_DECK, [CELLS / "test_mux4.spice", CELLS / "test_buf.spice"],
                                         folder))


def test_leak_bench_load_against_the_channel_capacitance(null_leak, loads):
    # the reference load that matches the front end at 25 C against the channel's own at 1.65 V
    _, _, figures = null_leak
    off_f, _ = loads
    assert bufbench.within(figures["mux_load_pad_low_ff"] * 1e-15, off_f, LOAD_TOLERANCE), (figures, off_f)


def test_pad_phase_against_the_prediction(design, figures, loads, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad_phase")
    sim.run(frontbench.decks(design, "* generated")["pad_phase"], FRONTEND, folder / "pad", "tt", design.vdd, 25.0,
            timeout=1800)
    bench = frontbench.pad_result((folder / "pad" / "pad.dat").read_text(), design.vdd, 1 / design.f_drive_hz, 25.0)
    op = bufbench.read_op(sim.run(bufbench.OP_DECK, [CELLS / "test_buf.spice"], folder / "op"))
    _, _, delay = bufbench.hand_figures(op, buffer.SIZES.miller_side)
    off_f, selected_f = loads
    predicted = frontbench.predicted_pad_deg(design, figures, "tt", 25.0, off_f, selected_f, delay)
    assert bufbench.within(predicted, bench["pad_phase_error_deg"], PAD_TOLERANCE), (predicted, bench)

