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

def test_mux_error_by_hand():
    # The front end leads the 4 fF reference by 0.09 deg at 25 C and 0.1 deg hot, with
    # 0.09 deg/fF at 25 C and 0.085 deg/fF hot: matched at 5 fF, it leads by 0.015 deg hot,
    # which is 0.375 C at 0.04 deg/K.
    error, load = frontbench.mux_error(4e-15, 0.09, 0.1, 0.09e15, 0.085e15, 0.04)
    assert load == pytest.approx(5e-15)
    assert error == pytest.approx(0.375)
    # swapping the two slopes gives another figure, so neither is ignored
    assert frontbench.mux_error(4e-15, 0.09, 0.1, 0.085e15, 0.09e15, 0.04)[0] != pytest.approx(0.375)


def test_mux_error_just_past_its_reach():
    # 0.09 deg/fF at 25 C, so 0.18 deg is a 2 fF miss
    assert frontbench.mux_error(4e-15, 0.1799, 0.2, 0.09e15, 0.09e15, 0.04)[1] == pytest.approx(5.999e-15, rel=1e-4)
    with pytest.raises(frontbench.BenchError):
        frontbench.mux_error(4e-15, 0.1801, 0.2, 0.09e15, 0.09e15, 0.04)
    with pytest.raises(frontbench.BenchError):
        frontbench.mux_error(4e-15, -0.1801, 0.2, 0.09e15, 0.09e15, 0.04)


@pytest.mark.parametrize("arguments", [(4e-15, 0.09, 0.1, 0.09e15, 0.085e15, 0.0),
                                       (4e-15, 0.09, 0.1, 0.09e15, 0.085e15, -0.04),
                                       (4e-15, 0.09, 0.1, -0.09e15, 0.085e15, 0.04),
                                       (4e-15, 0.09, 0.1, 0.09e15, 0.0, 0.04),
                                       (4e-15, math.nan, 0.1, 0.09e15, 0.085e15, 0.04),
                                       (4e-15, "0.09", 0.1, 0.09e15, 0.085e15, 0.04)])
def test_mux_error_refuses_garbled_figures(arguments):
    with pytest.raises(frontbench.BenchError):
        frontbench.mux_error(*arguments)


def test_derivation_slope_by_hand(design, figures):
    # a load on both nodes moves the phase as the derivation's figures at two loads do
    from snipsize import solve
    at = frontbench.derivation_at(design, figures, "tt")
    sensitivity, slope = at(25.0)
    base = solve.predict(design, figures, "planned", "tt", 25.0)
    assert sensitivity == pytest.approx(base["sensitivity"], rel=1e-3)
    loads = solve.loads_of(design, "planned")
    loads["ground"] += 10e-15
    r_scale = figures.segment_ratio(design.res_length_um, 25.0)
    heavier = solve.figures_at(solve.drawn_point(design), design.vdd, r_scale, 1.0, loads,
                               tc=figures.segment_alpha(design.res_length_um, 25.0), temp_c=25.0)
    assert slope * 10e-15 == pytest.approx(heavier["phase"] - base["phase"], rel=0.02)
    assert 0 < slope


def test_worst_magnitude_in_both_orders():
    assert frontbench.worst_magnitude([-0.09, 0.05]) == -0.09
    assert frontbench.worst_magnitude([0.05, -0.09]) == -0.09
    assert frontbench.worst_magnitude([0.09, -0.05]) == 0.09
    assert frontbench.worst_magnitude([-0.05, 0.09]) == 0.09
    with pytest.raises(frontbench.BenchError):
        frontbench.worst_magnitude([])
    with pytest.raises(frontbench.BenchError):
        frontbench.worst_magnitude([0.1, math.inf])


def test_reference_load_from_the_load_file():
    text = frontbench.load_file(3.9e-15)
    assert frontbench.reference_load(text) == pytest.approx(3.9e-15, rel=1e-5)
    with pytest.raises(frontbench.BenchError):
        frontbench.reference_load(text.replace("channel_f", "cload"))
    with pytest.raises(frontbench.BenchError):
        frontbench.reference_load(text.replace("=3", "=x3"))


@pytest.mark.parametrize("load", [0.0, -1e-15, math.nan])
def test_load_file_refuses_a_load_that_is_not_positive(load):
    with pytest.raises(frontbench.BenchError):
        frontbench.load_file(load)


def test_channel_loads_from_the_log():
    log = "channel_p_ff = 3.9\nchannel_n_ff = 4.1\n"
    assert frontbench.channel_loads(log) == pytest.approx([3.9e-15, 4.1e-15])
    with pytest.raises(phase.MeasureError):
        frontbench.channel_loads(log.replace("channel_n_ff", "channel_m_ff"))
    with pytest.raises(phase.MeasureError):
        frontbench.channel_loads(log.replace("4.1", "nan"))
    with pytest.raises(frontbench.BenchError):
        frontbench.channel_loads(log.replace("4.1", "-0.2"))


def test_load_deck_holds_both_instances_at_the_trim_temperature():
    deck = frontbench.load_deck(1.794e6)
    assert "option temp = 25" in deck
    for name in ("front", "bare"):
        for side in "pn":
            assert f"vnode_{name}_{side} x{name}.ppf_out{side} 0 dc {{vdd/2}} ac 1" in deck
    assert "ppf_frontend_reference cref=0" in deck


FLAT = """\
.subckt ppf_frontend vdd vss en ppf_outp mux_out
X1 mux_out on0 ppf_outp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X2 ppf_outp on0 mux_out vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X3 mux_out onb0 ppf_outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X4 tp mux_out b2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
X5 mux_out en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C1 ppf_outp vss 2.5f
.ends
"""


def test_reference_of_a_flat_netlist_drops_the_channels_alone():
    text, top = frontbench.reference_netlist(FLAT)
    assert top == "ppf_frontend_reference"
    lines = text.splitlines()
    assert lines[0] == ".subckt ppf_frontend_reference vdd vss en ppf_outp mux_out cref=1f"
    assert not any(line.split()[0] in ("X1", "X2", "X3") for line in lines)
    # the buffer's gate on mux_out, the shunt and the wiring stay
    assert {"X4", "X5", "C1"} <= {line.split()[0] for line in lines}
    assert "cchannel_ppf_outp ppf_outp vss {cref}" in lines


def test_reference_of_the_schematic_passes_cref_down():
    text = "".join((CELLS / f"{name}.spice").read_text() for name in ("ppf_frontend", "ppf_core", "test_mux4",
                                                                       "test_buf"))
    reference, top = frontbench.reference_netlist(text)
    assert top == "ppf_frontend_reference"
    assert "xmux vdd vss en sel[1] sel[0] ppf_outp ppf_outn drv_p drv_n mux_out test_mux4_reference cref={cref}" \
        in reference
    assert sorted(line.split()[1] for line in reference.splitlines() if line.startswith("cchannel_")) == \
        sorted(mux.CHANNELS)
    assert "mgate" not in reference and ".subckt test_buf" not in reference


@pytest.mark.parametrize("text", [FLAT.replace("mux_out on0", "mux_in on0").replace("onb0 ppf_outp", "onb0 other")
                                  .replace("X2 ppf_outp on0 mux_out", "X2 ppf_outp on0 elsewhere"),
                                  FLAT.replace(".ends\n", ""), ""])
def test_reference_refuses_a_netlist_without_channels_or_ends(text):
    with pytest.raises(frontbench.BenchError):
        frontbench.reference_netlist(text)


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


def test_leak_command_fails_without_its_inputs(tmp_path):
    conditions = dict(SIGNOFF_VDD="3.3", SIGNOFF_TEMP="125", SIGNOFF_CORNER="tt", SIGNOFF_HEADER=str(tmp_path / "h"),
                      SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = run_post("mux_leak", tmp_path, **conditions)
    assert result.returncode != 0 and "mux_error_c" not in result.stdout
    del conditions["SIGNOFF_CORNER"]
    result = run_post("mux_leak", tmp_path, **conditions)
    assert result.returncode != 0 and "SIGNOFF_CORNER" in result.stderr


# simulations of the schematic front end

@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("frontend") / "cells.spice"
    path.write_text("".join(cell.read_text() for cell in FRONTEND))
    return path


@pytest.fixture(scope="module")
def null_leak(design, figures, schematic_netlist, tmp_path_factory):
    """The mux_leak deck with both front ends alike, the pad at 0 V on each, on the schematic at tt and 125 C."""
    folder = tmp_path_factory.mktemp("mux_leak_null")
    deck = frontbench.decks(design, "* generated")["mux_leak"]
    alike = deck.replace(f"vpad_high pad_high 0 {frontbench.PAD_FIXED_V[1]:g}", "vpad_high pad_high 0 0")
    assert alike != deck
    header = folder / "header.spice"
    header.write_text(sim.header("tt", design.vdd, 125.0) + "\n")
    frontbench.run_leak(alike, header, schematic_netlist, folder / "run", design.f_drive_hz, timeout=1800)
    period = 1 / design.f_drive_hz
    run = folder / "run"
    _, hot = frontbench.leak_phases((run / "hot.dat").read_text(), design.vdd, period, 125.0)
    _, trim = frontbench.leak_phases((run / "trim.dat").read_text(), design.vdd, period, frontbench.TRIM_C)
    result = frontbench.leak_figures(run, design.vdd, period, 125.0,
                                     frontbench.derivation_at(design, figures, "tt"))
    return hot, trim, result


def test_two_alike_front_ends_read_below_the_floor(null_leak):
    hot, trim, result = null_leak
    floor = abs((hot["high"] - hot["low"]) - (trim["high"] - trim["low"])) / result["sensitivity_deg_k"]
    assert floor < NULL_LIMIT_C, floor


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux_cap")
    return frontbench.read_loads(sim.run(frontbench.CAP_DECK, [CELLS / "test_mux4.spice", CELLS / "test_buf.spice"],
                                         folder))


def test_leak_bench_load_against_the_channel_capacitance(null_leak, loads):
    # the load that matches the front end at 25 C against the channel's own at 1.65 V
    _, _, result = null_leak
    off_f, _ = loads
    assert bufbench.within(result["mux_load_pad_low_ff"] * 1e-15, off_f, LOAD_TOLERANCE), (result, off_f)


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



def test_command_conditions_name_what_is_missing_or_garbled(tmp_path):
    environ = dict(SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3",
                   SIGNOFF_TEMP="125", SIGNOFF_CORNER="ff")
    header, netlist_path, folder, vdd, temp_c, corner = sim.command_conditions(environ)
    assert (header.name, netlist_path.name, folder, vdd, temp_c, corner) == ("h", "n", tmp_path, 3.3, 125.0, "ff")
    for name in environ:
        with pytest.raises(KeyError, match=name):
            sim.command_conditions({key: value for key, value in environ.items() if key != name})
    with pytest.raises(ValueError):
        sim.command_conditions(dict(environ, SIGNOFF_VDD="3.3V"))
