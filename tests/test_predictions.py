"""Predictions of the closed forms held against ngspice, on the extracted ppf_core."""

import os
import subprocess
from pathlib import Path

import pytest

from snipsize import analytic, extracted, kit, phase, ppf, sim, sizes

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ppf_core.spice"

# The closed forms leave out the extracted node capacitance (a few percent of
# C_tot, which shrinks the step by C_tot/(C_tot + C_p)), the driver delay and
# the resistor's own parasitic capacitance, so 10 % holds them while a factor
# of two, or a crossing taken from the wrong edge, fails.
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def design():
    return sizes.load(ROOT / "design" / "sizes.toml")


@pytest.fixture(scope="module")
def extracted_run(design, tmp_path_factory):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run `make extract` first")
    folder = tmp_path_factory.mktemp("phase_extracted")
    sim.run((ROOT / "benches" / "phase.sp").read_text(), [EXTRACTED], folder, "tt", design.vdd, 25.0)
    time, (clock, diff, temp, outp, outn) = phase.read_wrdata((folder / "phase.dat").read_text(), 5)
    phase.check_temperature(sum(temp) / len(temp), 25.0)
    return time, clock, diff, outp, outn


def test_agreement_limits():
    assert analytic.agrees(1.099, 1.0, 0.10)
    assert analytic.agrees(0.901, 1.0, 0.10)
    assert not analytic.agrees(1.101, 1.0, 0.10)
    assert not analytic.agrees(0.899, 1.0, 0.10)
    assert not analytic.agrees(2.0, 1.0, 0.10)
    assert not analytic.agrees(float("nan"), 1.0, 0.10)


@pytest.fixture(scope="module")
def wired_tau(design):
    """Tau with the extracted wiring capacitance of ppf_outp added to the drawn C_tot."""
    wiring = extracted.node_capacitance(EXTRACTED.read_text(), "ppf_outp", mirror="ppf_outn")
    r1, r2 = design.n_r1 * design.r_unit_ohm, design.n_r2 * design.r_unit_ohm
    drawn = (design.n_c1 + design.n_c2) * design.c_unit_f
    return r1 * r2 / (r1 + r2) * (drawn + wiring)


def node_range_error(design, run, tau):
    time, _, _, outp, outn = run
    low, high = phase.node_range(time, outp, outn, 1 / design.f_drive_hz)
    excursion = analytic.node_excursion(design.k_drawn, design.vdd, analytic.decay(design.f_drive_hz, tau))
    assert abs((high + low) / 2 - design.vdd / 2) < TOLERANCE * excursion
    return (high - low) / 2, excursion


# Listed miss: the layout adds about 45 fF to each node, which the drawn tau leaves out.
@pytest.mark.xfail(strict=True, reason="listed miss: extracted node range 11 % below the closed form with the drawn tau")
def test_node_range_of_the_extracted_core_with_the_drawn_tau(design, extracted_run):
    measured, predicted = node_range_error(design, extracted_run, design.tau_s)
    assert analytic.agrees(measured, predicted, TOLERANCE), (measured, predicted)


def test_node_range_of_the_extracted_core_with_its_wiring(design, extracted_run, wired_tau):
    measured, predicted = node_range_error(design, extracted_run, wired_tau)
    assert analytic.agrees(measured, predicted, TOLERANCE), (measured, predicted)


@pytest.mark.parametrize("which", ["drawn", "wired"])
def test_phase_of_the_extracted_core_at_25c(design, extracted_run, wired_tau, which):
    time, clock, diff, _, _ = extracted_run
    result = phase.measure(time, clock, diff, design.vdd, 1 / design.f_drive_hz)
    tau = design.tau_s if which == "drawn" else wired_tau
    predicted = analytic.crossing_phase_deg(design.f_drive_hz, tau)
    assert analytic.agrees(result["zc"], predicted, TOLERANCE), (result, predicted)
    # the crossing taken from the other edge would read half a period away
    assert not analytic.agrees(result["zc"] + 180.0, predicted, TOLERANCE)


RON_DECK = """\
* driver on-resistance
vg gate 0 {vdd}
vdn dn 0 0.05
vdp dp 0 {vdd_minus}
{devices}
.control
op
print 0.05/(-i(vdn)) 0.05/i(vdp)
.endc
.end
"""


def test_driver_on_resistance_at_the_slow_hot_corner(design, tmp_path):
    core = ppf.ppf_core(design)
    lines = []
    for device in core.group("drv_p"):
        if "nfet" in device.model:
            nodes = "dn gate 0 0"
        else:
            nodes = "dp 0 gate gate"
        lines.append(f"x{device.name} {nodes} {device.model} w={device.params['w']} l={device.params['l']}")
    vdd = 3.0
    deck = RON_DECK.format(vdd=vdd, vdd_minus=vdd - 0.05, devices="\n".join(lines))
    log = sim.run(deck, [], tmp_path, "ss", vdd, 125.0)
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("0.05/")]
    assert len(values) == 2, log[-1000:]
    r1 = design.n_r1 * design.r_unit_ohm
    assert max(values) < sizes.DRIVER_RON_SHARE_MAX * r1, values


RES_DECK = """\
* resistor unit
v1 a 0 1
x1 a 0 0 {model} l={length}
.control
op
print 1/(-i(v1))
.endc
.end
"""


def test_resistor_unit_against_the_kit_figure(design, tmp_path):
    deck = RES_DECK.format(model=kit.RES_HIGH_PO.model, length=design.res_length_um)
    log = sim.run(deck, [], tmp_path, "tt", 3.3, 25.0)
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("1/(-i(v1))")]
    assert len(values) == 1, log[-1000:]
    assert values[0] == pytest.approx(design.r_unit_ohm, rel=0.002)


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run("* broken\nx1 a b nomodel\n.op\n.end\n", [], tmp_path)
