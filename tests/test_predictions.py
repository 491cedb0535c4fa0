"""Predictions of the derivation held against ngspice on ppf_core, schematic and extracted."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from snipsize import analytic, extracted, kitfigures, netlist, phase, ppf, sim, sizes, solve

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "ppf_core.spice"
WORKERS = 2

# The derivation leaves out the resistors' own capacitance and the delay from clk_drive
# to the drives (about 1.5 % of the phase together) and the drivers' own current, which
# the current test takes from a second run of the drivers alone. A factor of two and a
# crossing taken from the wrong edge (180 deg away) fail every one of these.
TOLERANCE = {"phase": 0.025, "sensitivity": 0.05, "current": 0.03, "node_range": 0.05}
TEMPERATURES = (-40.0, 25.0, 125.0)
SENSITIVITY_STEP = 10.0




def bench_figures(folder, design, temp):
    """Phase, supply current and node range of one phase bench run."""
    time, waves = phase.read_bench((Path(folder) / "phase.dat").read_text())
    phase.check_temperature(sum(waves["temp"]) / len(waves["temp"]), temp)
    period = 1 / design.f_drive_hz
    start = phase.last_period_start(time, waves["clock"], design.vdd, period)
    low, high = phase.node_range(time, waves["outp"], waves["outn"], period)
    return {"phase": phase.measure(time, waves["clock"], waves["diff"], design.vdd, period)["zc"],
            "current": phase.average(time, waves["supply"], start, period),
            "low": low, "high": high}


def core_without(design, *groups, tied=()):
    """ppf_core with the groups whose names start as given taken out, and nets tied down through 1 Gohm."""
    core = ppf.ppf_core(design)
    kept = tuple(device for device in core.devices if not device.group.startswith(groups))
    text = netlist.subckt(ppf.Cell(core.name, core.ports, kept))
    ties = "".join(f"rtie_{net} {net} vss 1e9\n" for net in tied)
    return text.replace(".ends", ties + ".ends")


def drivers_alone(design):
    return core_without(design, "r", "c", tied=("ppf_outp", "ppf_outn", "cmp_outp", "cmp_outn"))


def filter_and_drivers(design):
    """The derivation knows nothing of the comparator, so its devices are taken out here."""
    return core_without(design, "cmp", tied=("cmp_outp", "cmp_outn"))


@pytest.fixture(scope="module")
def schematic(design, tmp_path_factory):
    deck = (ROOT / "benches" / "phase.sp").read_text()
    root = tmp_path_factory.mktemp("predictions")
    (root / "drivers.spice").write_text(drivers_alone(design))
    (root / "filter.spice").write_text(filter_and_drivers(design))
    runs = [(temp, root / "filter.spice") for temp in
            sorted({*TEMPERATURES, 25.0 - SENSITIVITY_STEP, 25.0 + SENSITIVITY_STEP})]
    runs.append(("drivers", root / "drivers.spice"))

    def run(case):
        name, cell = case
        temp = 25.0 if name == "drivers" else name
        folder = root / f"run_{name}"
        sim.run(deck, [cell], folder, "tt", design.vdd, temp)
        return name, bench_figures(folder, design, temp)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(run, runs))


@pytest.mark.parametrize("figure", sorted(TOLERANCE))
def test_each_tolerance_stops_just_past_its_limit(figure):
    tolerance = TOLERANCE[figure]
    for sign in (1, -1):
        assert analytic.agrees(100 * (1 + sign * 0.99 * tolerance), 100, tolerance)
        assert not analytic.agrees(100 * (1 + sign * 1.01 * tolerance), 100, tolerance)
    assert not analytic.agrees(200, 100, tolerance)
    assert not analytic.agrees(50, 100, tolerance)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_crossing_phase_on_the_schematic(design, figures, schematic, temp):
    measured = schematic[temp]["phase"]
    predicted = solve.predict(design, figures, "none", "tt", temp)["phase"]
    assert analytic.agrees(measured, predicted, TOLERANCE["phase"]), (measured, predicted)
    assert not analytic.agrees(measured + 180.0, predicted, TOLERANCE["phase"])


def test_phase_sensitivity_against_two_transients(design, figures, schematic):
    low, high = 25.0 - SENSITIVITY_STEP, 25.0 + SENSITIVITY_STEP
    measured = (schematic[high]["phase"] - schematic[low]["phase"]) / (high - low)
    predicted = solve.predict(design, figures, "none", "tt", 25.0)["sensitivity"]
    assert analytic.agrees(measured, predicted, TOLERANCE["sensitivity"]), (measured, predicted)
    assert not analytic.agrees(-measured, predicted, TOLERANCE["sensitivity"])


def test_supply_current_against_a_transient_average(design, figures, schematic):
    measured = schematic[25.0]["current"]
    filter_current = solve.predict(design, figures, "none", "tt", 25.0)["current"]
    predicted = filter_current + schematic["drivers"]["current"]
    assert analytic.agrees(measured, predicted, TOLERANCE["current"]), (measured, predicted)
    # the drivers' own share is small against the filter's
    assert schematic["drivers"]["current"] < 0.2 * filter_current


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_node_range_against_transient_extremes(design, figures, schematic, temp):
    result = schematic[temp]
    excursion = solve.predict(design, figures, "none", "tt", temp)["excursion"]
    measured = (result["high"] - result["low"]) / 2
    assert analytic.agrees(measured, excursion, TOLERANCE["node_range"]), (measured, excursion)
    centre = (result["high"] + result["low"]) / 2
    assert abs(centre - design.vdd / 2) < TOLERANCE["node_range"] * excursion


def test_missing_bench_output_fails(design, tmp_path):
    with pytest.raises(OSError):
        bench_figures(tmp_path, design, 25.0)


def test_garbled_bench_output_fails(design, tmp_path):
    (tmp_path / "phase.dat").write_text("0 0 0 0 0 25 0 1 0 1 0 1e-5\n1e-9 garbled\n")
    with pytest.raises(phase.MeasureError):
        bench_figures(tmp_path, design, 25.0)


# extracted core

@pytest.fixture(scope="module")
def extracted_text():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing: run `make extract` first")
    return EXTRACTED.read_text()


@pytest.fixture(scope="module")
def extracted_run(design, extracted_text, tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase_extracted")
    sim.run((ROOT / "benches" / "phase.sp").read_text(), [EXTRACTED], folder, "tt", design.vdd, 25.0)
    return bench_figures(folder, design, 25.0)


@pytest.fixture(scope="module")
def extracted_loads(extracted_text):
    return extracted.node_loads(extracted_text, "ppf_outp", mirror="ppf_outn", opposite="drv_n", inphase="drv_p")


def predicted_with(design, figures, loads):
    point = solve.drawn_point(design)
    ratio = figures.segment_ratio(design.res_length_um, 25.0)
    return solve.figures_at(point, design.vdd, ratio, 1.0, loads,
                            tc=figures.segment_alpha(design.res_length_um, 25.0))


# Listed miss: the extraction now holds the comparator's input wiring and gate heads, which
# the sizes still carry inside the planned comparator input.
@pytest.mark.parametrize("part", [
    pytest.param("ground", marks=pytest.mark.xfail(strict=True, reason="listed miss: 23.4 fF to ground "
                                                   "against the 19.9 fF the sizes carry")),
    "opposite", "inphase"])
def test_wiring_the_sizes_carry_against_the_extraction(design, extracted_loads, part):
    # the solver sized with these, so they must stay near what the layout gives
    estimate = solve.loads_of(design, "built")[part]
    assert analytic.agrees(estimate, extracted_loads[part], 0.10), (estimate, extracted_loads[part])


def node_range_error(design, run, predicted):
    measured = (run["high"] - run["low"]) / 2
    assert abs((run["high"] + run["low"]) / 2 - design.vdd / 2) < TOLERANCE["node_range"] * predicted["excursion"]
    return measured, predicted["excursion"]


# Listed miss: the drawn tau leaves out about 50 fF of wiring on each node.
@pytest.mark.xfail(strict=True, reason="listed miss: extracted node range about 14 % below the closed form "
                                       "with the drawn tau")
def test_node_range_of_the_extracted_core_with_the_drawn_tau(design, figures, extracted_run):
    predicted = solve.predict(design, figures, "none", "tt", 25.0)
    measured, excursion = node_range_error(design, extracted_run, predicted)
    assert analytic.agrees(measured, excursion, 0.10), (measured, excursion)


# Listed miss: see snipsize:miss:extracted_core_comparator_gate.
@pytest.mark.xfail(strict=True, reason="listed miss: the extracted core now holds the comparator, whose "
                                       "input gate the built loads leave out")
@pytest.mark.parametrize("source", ["sizes", "extraction"])
def test_node_range_of_the_extracted_core_with_its_wiring(design, figures, extracted_run, extracted_loads, source):
    loads = solve.loads_of(design, "built") if source == "sizes" else extracted_loads
    measured, excursion = node_range_error(design, extracted_run, predicted_with(design, figures, loads))
    assert analytic.agrees(measured, excursion, TOLERANCE["node_range"]), (measured, excursion)


# Listed miss: see snipsize:miss:extracted_core_comparator_gate.
@pytest.mark.xfail(strict=True, reason="listed miss: the extracted core now holds the comparator, whose "
                                       "input gate the built loads leave out")
@pytest.mark.parametrize("source", ["sizes", "extraction"])
def test_phase_of_the_extracted_core_at_25c(design, figures, extracted_run, extracted_loads, source):
    loads = solve.loads_of(design, "built") if source == "sizes" else extracted_loads
    predicted = predicted_with(design, figures, loads)["phase"]
    measured = extracted_run["phase"]
    assert analytic.agrees(measured, predicted, TOLERANCE["phase"]), (measured, predicted)
    assert not analytic.agrees(measured + 180.0, predicted, TOLERANCE["phase"])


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
    deck = RES_DECK.format(model=ppf.kit.RES_HIGH_PO.model, length=design.res_length_um)
    log = sim.run(deck, [], tmp_path, "tt", 3.3, 25.0)
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("1/(-i(v1))")]
    assert len(values) == 1, log[-1000:]
    assert values[0] == pytest.approx(design.r_unit_ohm, rel=0.002)


def test_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run("* broken\nx1 a b nomodel\n.op\n.end\n", [], tmp_path)


def test_res_corner_with_cap_at_nominal_is_refused(tmp_path):
    with pytest.raises(sim.SimError, match="no model set"):
        sim.header("tt", res="high", cap="nom")


def test_floating_node_is_a_failed_run(tmp_path):
    # a node with no DC path leaves the operating point singular, which must not pass as a result
    deck = "* floating\nv1 a 0 1\nc1 a b 1p\nc2 b 0 1p\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(sim.SimError):
        sim.run(deck, [], tmp_path)
