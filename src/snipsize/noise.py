"""Transient noise sources for the filter's resistors, and the noise of one conversion from the crossings."""

import bisect
import math
from pathlib import Path

from . import comparator, frontbench, kit, netlist, phase, sim

BOLTZMANN = 1.380649e-23

# trrandom holds each gaussian draw for one step, so well below 1/step it is white with a
# one-sided density of 2 sigma^2 step. The filter nodes roll off near 1.8 MHz, where a
# 10 ns hold is white to 0.1 %. The transient's own step stays short, so that a crossing
# read between two points is off by less than 2 ps.
NOISE_STEP_S = 10e-9
JITTER_STEP = "1n"
SETTLE_PERIODS = 2
MEASURED_PERIODS = 55
# crossings of both directions together, at least half of them of each
MIN_CROSSINGS = 100
CONVERSION_S = 1e-3
SENSITIVITY_SPAN_K = 10.0
# differential slope at a crossing, from the difference this far either side
SLOPE_SPAN_S = 2e-9
# The two phase runs differ only in temperature, so a step error common to both cancels. They
# take the front end's pinned step, at which its phase read within 0.0006 deg of 100 ps.
SENSITIVITY_STEP = "400p"
STRINGS = ("r1", "r2")
SIDES = ("high", "low")


class NoiseError(ValueError):
    """A noise run or figure that cannot be used."""


def source_sigma(density_a2_hz, step_s=NOISE_STEP_S):
    """Rms of a trrandom current whose low-frequency one-sided density is density_a2_hz."""
    if not (density_a2_hz > 0 and step_s > 0 and math.isfinite(density_a2_hz)):
        raise NoiseError("a noise source needs a positive, finite density and step")
    return math.sqrt(density_a2_hz / (2 * step_s))


def source_density(sigma_a, step_s=NOISE_STEP_S):
    """One-sided low-frequency density of a trrandom current of rms sigma_a held for step_s."""
    return 2 * sigma_a ** 2 * step_s


def thermal_density(resistance_ohm, temp_c):
    """4kT/R, in A^2/Hz."""
    if not (resistance_ohm > 0 and temp_c > -273.15):
        raise NoiseError("the thermal density needs a positive resistance and temperature")
    return 4 * BOLTZMANN * (temp_c + 273.15) / resistance_ohm


def crossings(f_drive_hz, conversion_s=CONVERSION_S):
    """Decisions in one conversion: one at each rising and each falling crossing."""
    return round(2 * f_drive_hz * conversion_s)


# decks

# The filter's inner nets, by their names in ppf_frontend, which the schematic and the flat
# extracted front end share.
DUT = "xdut."

def _string(name, top, bottom, count, length_um):
    nets = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    return [f"x{name}_{index} {nets[index]} {nets[index + 1]} vss {kit.RES_HIGH_PO.model} l={length_um:g}"
            for index in range(count)]


SIZING_DECK = """\
* noise_sizing: the filter's resistor strings and the comparator's input pair at their bias in operation
{generated}

.param vcm={{vdd/2}} itail=100u tedge=200p
{supplies}vmid mid 0 dc {{vdd/2}} ac 1

* R1 and R2 of one half as drawn, each with VDD/2 across it as at a crossing, once from VDD
* and once to ground. Both ends sit on sources, so the whole noise current of a string
* flows through its zero-volt source and shows on its sense output.
{strings}
* the comparator's input pair at the start of a decision, tail on and first-stage nodes at VDD
xtail tail gate vss vss {nfet} w={tail_w} l={tail_l}
xinp dp inp tail vss {nfet} w={input_w} l={input_l}
xinn dn inn tail vss {nfet} w={input_w} l={input_l}
vgate gate 0 {{vdd}}
vdp vdd dp 0
vdn vdd dn 0
vinp inp 0 {{vcm}}
vinn inn 0 {{vcm}}

* The same pair with its tail as an ideal current at that bias, because the kit gives a
* fully-on tail switch negative thermal noise. Its loads are noiseless.
xnp np ninp ntail vss {nfet} w={input_w} l={input_l}
xnn nn ninn ntail vss {nfet} w={input_w} l={input_l}
ibias ntail 0 {{itail}}
rnp vdd np 500 noisy=0
rnn vdd nn 500 noisy=0
vninp ninp 0 dc {{vcm}} ac 1
vninn ninn 0 {{vcm}}

* the comparator of the front end deciding 1 mV, for the time its first stage integrates, with
* clk_drive low. Its inputs are the filter's outputs, held by sources, so the filter, the mux's
* channels and the buffer's input load only the sources.
{sensing}vcinp {d}ppf_outp 0 {{vcm+0.5m}}
vcinn {d}ppf_outn 0 {{vcm-0.5m}}
vclkcmp clk_cmp 0 pulse(0 {{vdd}} 5n {{tedge}} {{tedge}} 40n 100n)
cloadp cmp_outp 0 {load}
cloadn cmp_outn 0 {load}
{standin}

.control
op
let temp_c = v(temp_c)
print temp_c
{resistances}
* Every analysis makes a new plot, and a noise run's densities are in the plot before its last,
* so each density is kept in a shell variable.
{densities}
op
let itail_a = i(vdp) + i(vdn)
alterparam itail = $&itail_a
reset
op
let gm_s = @m.xnp.m{nfet}[gm]
print gm_s
noise v(np,nn) vninp dec 10 1e8 1e9
setplot previous
let cmp_density_v2_hz = inoise_spectrum[length(inoise_spectrum)-1]^2
print cmp_density_v2_hz
tran 10p 20n 0 10p
let vcm_level = mean(v(vdd))/2
let release = mean(v(vdd)) - {swing}
meas tran t_tail when v(@CMP_CLK@)=$&vcm_level rise=1
meas tran t_node when v(@CMP_DP@)=$&release fall=1
let integration_s = t_node - t_tail
print integration_s
{summary}
.endc
.end
"""


def sizing_deck(sizes, source="design/sizes.toml"):
    strings, resistances, densities, summary = [], [], [], []
    for name, count in (("r1", sizes.n_r1), ("r2", sizes.n_r2)):
        for side, top, bottom in (("high", "vdd", f"s{name}h_end"), ("low", "mid", f"s{name}l_end")):
            tag = f"s{name}{side[0]}"
            strings += _string(tag, top, bottom, count, sizes.res_length_um)
            end = "mid" if side == "high" else "vss"
            strings += [f"v{tag} {bottom} {end} 0", f"h{tag} sense_{tag} 0 v{tag} 1"]
            resistances.append(f"let {name}_{side}_ohm = (v(vdd)/2)/abs(i(v{tag}))\nprint {name}_{side}_ohm")
            densities.append(f"noise v(sense_{tag}) vmid lin 2 1k 2k\n"
                             f"setplot previous\nlet density = onoise_spectrum[0]^2\nset {name}_{side} = \"$&density\"")
            summary.append(f"let {name}_{side}_a2_hz = ${name}_{side}\nprint {name}_{side}_a2_hz")
    return SIZING_DECK.format(
        generated=netlist.GENERATED.format(source=source), strings="\n".join(strings),
        resistances="\n".join(resistances), densities="\n".join(densities), summary="\n".join(summary),
        supplies=frontbench.supplies("vclk clk_drive 0 0"), sensing=frontbench.sensing(), d=DUT,
        standin=frontbench.STANDIN,
        nfet=kit.model("nfet_g5v0d10v5"), tail_w=f"{comparator.SIZES.tail_w_um:g}",
        tail_l=f"{comparator.SIZES.tail_l_um:g}", input_w=f"{comparator.SIZES.input_w_um:g}",
        input_l=f"{comparator.SIZES.input_l_um:g}", load=netlist.READOUT_LOAD, swing=f"{comparator.LATCH_SWING_V:g}")


JITTER_DECK = """\
* noise_jitter: crossings of ppf_frontend in sensing mode with a transient noise source across each resistor string, comparator in reset
{generated}

.param fdrv={fdrv} tper={{1/fdrv}} tdel=1n tedge=200p
.param ustart={ustart}
.param tnoise={tnoise}
* rms of the sources, from the .noise run of the strings at this corner and temperature
.param sig_r1=@SIGMA_R1@ sig_r2=@SIGMA_R2@

{supplies}{sensing}
* The comparator is held in reset, as it is up to its edge at each crossing. Clocked at every
* crossing, its fast edges need a step well under the 1 ns used here; at 1 ns about one
* crossing in ten came some 90 ps early, and a 0.25 ns step removed those.
vclkcmp clk_cmp 0 0
{loads}
* the resistors' noise, a Norton source across each string of each half
{sources}

{standin}
* analytic steady state at the end of the low half period
.ic v({d}ppf_outp)={{vdd*(0.5-ustart)}} v({d}ppf_outn)={{vdd*(0.5+ustart)}}

.option reltol=1e-4
.tran {step} {stop} 0 {step}

.control
set numdgt=12
run
meas tran temp_c avg v(temp_c)
let diff = v({d}ppf_outp) - v({d}ppf_outn)
wrdata noise.dat v(clk_drive) diff
.endc
.end
"""

# each string of each half: its name, the drive at its far end and the output it feeds
SOURCES = (("r1p", "drv_p", "ppf_outp"), ("r2p", "drv_n", "ppf_outp"), ("r1n", "drv_n", "ppf_outn"),
           ("r2n", "drv_p", "ppf_outn"))


def _sources():
    return "\n".join(f"inoise_{name} {DUT}{drive} {DUT}{out} trrandom(2 {{tnoise}} 0 {{sig_{name[:2]}}} 0)"
                     for name, drive, out in SOURCES)


def jitter_deck(sizes, source="design/sizes.toml"):
    ustart, _ = netlist.steady_state_start(sizes)
    periods = SETTLE_PERIODS + MEASURED_PERIODS
    # a little past the last period, for the slope after its falling crossing
    stop = netlist.TDEL_S + netlist.TEDGE_S + periods / sizes.f_drive_hz + 2.5 * SLOPE_SPAN_S
    return JITTER_DECK.format(generated=netlist.GENERATED.format(source=source), fdrv=netlist._number(sizes.f_drive_hz),
                              ustart=netlist._number(ustart), tnoise=f"{NOISE_STEP_S * 1e12:g}p",
                              supplies=frontbench.supplies(), sensing=frontbench.sensing(),
                              loads=netlist.LOADS.format(load=netlist.READOUT_LOAD), sources=_sources(),
                              standin=frontbench.STANDIN, d=DUT, stop=f"{stop:.6e}", step=JITTER_STEP)


# the phase bench of the front end at two temperatures either side of the run's own
PHASE_CONTROL = """\
.control
option temp=@TEMP_LOW@
run
let diff = v({d}ppf_outp) - v({d}ppf_outn)
wrdata phase_low.dat v(clk_drive) diff v(temp_c)
option temp=@TEMP_HIGH@
run
let diff = v({d}ppf_outp) - v({d}ppf_outn)
wrdata phase_high.dat v(clk_drive) diff v(temp_c)
.endc
.end
""".format(d=DUT)
PHASE_TITLE = ("* noise_phase: zero-crossing phase of ppf_frontend in sensing mode at two temperatures either side "
               "of the run's own, comparator in reset")
# The comparator is held in reset, as in the jitter run. At tt and -40 C the sensitivity read
# 0.025794 deg/K so and 0.025834 with it clocked at each crossing, on an earlier drawing.
PHASE_READOUT = "\n* the comparator held in reset, as in the jitter run\nvclkcmp clk_cmp 0 0\n" + netlist.LOADS.format(
    load=netlist.READOUT_LOAD)


def phase_deck(sizes, source="design/sizes.toml"):
    return frontbench.phase_deck(sizes, netlist.GENERATED.format(source=source), PHASE_TITLE, PHASE_CONTROL,
                                 netlist.PHASE_PERIODS, SENSITIVITY_STEP, PHASE_READOUT)


STATIC_DECK = """\
* noise_static: the filter's node noise with the drives held, from .noise and from a transient with the sources
{generated}

.param tnoise={tnoise}
* rms of the sources, from the .noise run of the strings at this corner and temperature
.param sig_r1=@SIGMA_R1@ sig_r2=@SIGMA_R2@

* ppf_frontend in sensing mode, clk_drive low and the comparator in reset; sources hold the
* drives where the drivers put them
{supplies}{sensing}vclkcmp clk_cmp 0 0
vdrv_p {d}drv_p 0 0
vdrv_n {d}drv_n 0 {{vdd}}
{loads}
{sources}

{standin}
.option reltol=1e-4

.control
op
let temp_c = v(temp_c)
print temp_c
set numdgt=12
noise v({d}ppf_outp) vclk dec 20 1e3 1e10
let noise_outp_v2 = onoise_total^2
set noise_outp = "$&noise_outp_v2"
noise v({d}ppf_outn) vclk dec 20 1e3 1e10
let noise_outn_v2 = onoise_total^2
set noise_outn = "$&noise_outn_v2"
tran {step} {stop} 0 {step}
wrdata static.dat v({d}ppf_outp) v({d}ppf_outn)
let noise_outp_v2 = $noise_outp
let noise_outn_v2 = $noise_outn
print noise_outp_v2 noise_outn_v2
.endc
.end
"""
# the transient's variance is read after the nodes settle, over about 800 node time constants
STATIC_SETTLE_S = 2e-6
STATIC_STOP_S = 150e-6


def static_deck(sizes, source="design/sizes.toml"):
    return STATIC_DECK.format(generated=netlist.GENERATED.format(source=source), tnoise=f"{NOISE_STEP_S * 1e9:g}n",
                              supplies=frontbench.supplies("vclk clk_drive 0 dc 0 ac 1"),
                              sensing=frontbench.sensing(), d=DUT, sources=_sources(), standin=frontbench.STANDIN,
                              loads=netlist.LOADS.format(load=netlist.READOUT_LOAD), step=JITTER_STEP,
                              stop=f"{STATIC_STOP_S:.3e}")


# The comparator's clock and first-stage node lie inside ppf_core. The schematic keeps the
# core as an instance, so they are xdut.xcore.cmp_clk; Magic flattens the extracted front end
# and names them xcore_cmp_clk in it.
CORE_INSTANCE = "xcore"
COMPARATOR_NODES = {"CMP_CLK": "cmp_clk", "CMP_DP": "cmp_dp"}


def _front_end_lines(text):
    try:
        block = netlist.subcircuits(text).get("ppf_frontend")
    except ValueError as error:
        raise NoiseError(str(error)) from error
    if block is None:
        raise NoiseError("the netlist holds no complete subcircuit ppf_frontend")
    return [line.split() for line in block[1:-1] if line.split()]


def comparator_nodes(netlist_text):
    """Fields of the sizing deck: the comparator's inner nodes in xdut, hierarchical or flat."""
    lines = _front_end_lines(netlist_text)
    if any(fields[0].lower() == CORE_INSTANCE and fields[-1] == "ppf_core" for fields in lines):
        return {field: f"{DUT}{CORE_INSTANCE}.{net}" for field, net in COMPARATOR_NODES.items()}
    nets = {field for fields in lines for field in fields[1:]}
    flat = {field: f"{CORE_INSTANCE}_{net}" for field, net in COMPARATOR_NODES.items()}
    if all(net in nets for net in flat.values()):
        return {field: DUT + net for field, net in flat.items()}
    raise NoiseError(f"ppf_frontend has neither an instance {CORE_INSTANCE} of ppf_core nor the flat nets "
                     f"{', '.join(flat.values())}")


def fill(text, fields):
    """A deck with its @NAME@ fields filled in; every field must be given and used."""
    for name, value in fields.items():
        if f"@{name}@" not in text:
            raise NoiseError(f"the deck has no field {name}")
        text = text.replace(f"@{name}@", value)
    try:
        return netlist.unfilled(text)
    except ValueError as error:
        raise NoiseError(str(error)) from error


# figures

def sizing(log):
    """Resistances, densities and source rms of each string, and the comparator's figures, from the sizing run."""
    result = {"temp_c": phase.printed(log, "temp_c")}
    for name in STRINGS:
        for side in SIDES:
            resistance = phase.printed(log, f"{name}_{side}_ohm")
            density = phase.printed(log, f"{name}_{side}_a2_hz")
            if resistance <= 0 or density <= 0:
                raise NoiseError(f"{name} on the {side} side reads a resistance or density that is not positive")
            result[f"{name}_{side}_ohm"] = resistance
            result[f"{name}_{side}_a2_hz"] = density
        result[f"{name}_a2_hz"] = (result[f"{name}_high_a2_hz"] + result[f"{name}_low_a2_hz"]) / 2
        result[f"{name}_ohm"] = (result[f"{name}_high_ohm"] + result[f"{name}_low_ohm"]) / 2
        result[f"{name}_thermal_a2_hz"] = thermal_density(result[f"{name}_ohm"], result["temp_c"])
        result[f"{name}_sigma_a"] = source_sigma(result[f"{name}_a2_hz"])
        result[f"{name}_source_a2_hz"] = source_density(result[f"{name}_sigma_a"])
    density = phase.printed(log, "cmp_density_v2_hz")
    integration = phase.printed(log, "integration_s")
    result["cmp_density_v2_hz"] = density
    result["integration_s"] = integration
    result["cmp_noise_v"] = comparator.integrated_noise_v(density, integration)
    return result


def _window(time, start, stop):
    first = max(bisect.bisect_left(time, start) - 1, 0)
    last = min(bisect.bisect_right(time, stop) + 1, len(time))
    return first, last


def _value_at(time, wave, moment):
    index = bisect.bisect_left(time, moment)
    if index <= 0 or index >= len(time):
        raise phase.MeasureError(f"{moment:g} s lies outside the transient")
    t0, t1 = time[index - 1], time[index]
    return wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - t0) / (t1 - t0)


def crossing_offsets(time, clock, diff, vdd, period, settle=SETTLE_PERIODS):
    """Crossing minus its drive edge, and the differential slope there, for each half period after settling.

    Returns {"rise": [(offset, slope), ...], "fall": [...]}. A half period without a
    crossing through the band fails, because the readout would lose its edge there.
    """
    begin = time[0] + settle * period
    result = {"rise": [], "fall": []}
    for name, rising in (("rise", True), ("fall", False)):
        for edge in phase.edges(time, clock, vdd / 2, rising):
            stop = edge + period / 2
            if edge < begin or stop + SLOPE_SPAN_S > time[-1]:
                continue
            first, last = _window(time, edge, stop)
            found = phase.crossing(time[first:last], diff[first:last], edge, stop, rising)
            if found is None:
                raise phase.MeasureError(f"no {name} crossing in the half period after {edge:.4e} s")
            slope = (_value_at(time, diff, found + SLOPE_SPAN_S) - _value_at(time, diff, found - SLOPE_SPAN_S)) \
                / (2 * SLOPE_SPAN_S)
            result[name].append((found - edge, abs(slope)))
    return result


def spread(values):
    """Sample standard deviation."""
    if len(values) < 2:
        raise NoiseError("a spread needs at least two values")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def sensitivity(phase_low_deg, phase_high_deg, span_k=SENSITIVITY_SPAN_K):
    """Change of the phase per kelvin, in degrees."""
    if span_k <= 0:
        raise NoiseError("the two temperatures must differ")
    return (phase_high_deg - phase_low_deg) / span_k


def conversion(offsets, cmp_noise_v, sensitivity_deg_k, f_drive_hz, conversion_s=CONVERSION_S,
               min_crossings=MIN_CROSSINGS):
    """The noise of one conversion from the crossings, with one decision taken at each.

    sigma_t of each crossing direction is the crossings' spread and the comparator's noise
    over the mean slope, in quadrature, and the two directions weigh equally.
    """
    if not (cmp_noise_v >= 0 and math.isfinite(cmp_noise_v)):
        raise NoiseError("the comparator's noise must be a finite figure of at least zero")
    if not (math.isfinite(sensitivity_deg_k) and sensitivity_deg_k != 0):
        raise NoiseError("the sensitivity must be finite and not zero")
    parts = {}
    counts = {name: len(offsets.get(name, [])) for name in ("rise", "fall")}
    if sum(counts.values()) < min_crossings or min(counts.values()) < min_crossings / 2:
        raise NoiseError(f"{counts['rise']} rising and {counts['fall']} falling crossings; at least {min_crossings} "
                         "are needed, half of them of each direction")
    for name in ("rise", "fall"):
        found = offsets[name]
        slope = sum(slope for _, slope in found) / len(found)
        if not slope > 0:
            raise NoiseError(f"the {name} crossings have no slope")
        parts[name] = {"filter": spread([offset for offset, _ in found]), "comparator": cmp_noise_v / slope,
                       "slope": slope, "count": len(found)}
        parts[name]["total"] = math.hypot(parts[name]["filter"], parts[name]["comparator"])

    def mean_square(key):
        return math.sqrt((parts["rise"][key] ** 2 + parts["fall"][key] ** 2) / 2)

    sigma_t = mean_square("total")
    count = crossings(f_drive_hz, conversion_s)
    period = 1 / f_drive_hz
    sensitivity_s_k = abs(sensitivity_deg_k) / 360 * period
    noise_k = math.sqrt(math.pi / 2) * sigma_t / math.sqrt(count) / sensitivity_s_k
    return {"sigma_t": sigma_t, "sigma_filter": mean_square("filter"), "sigma_cmp": mean_square("comparator"),
            "slope": (parts["rise"]["slope"] + parts["fall"]["slope"]) / 2, "crossings": count,
            "measured": parts["rise"]["count"] + parts["fall"]["count"], "sensitivity_s_k": sensitivity_s_k,
            "temp_noise_k": noise_k, "parts": parts}


# one point of the noise bench

def _run(compose, text, folder, timeout):
    return sim.run_composed(compose(text), folder, timeout)


def phases(text, vdd, period, intended_c):
    """Zero-crossing phase of a noise_phase output file, after checking the temperature it ran at."""
    time, (clock, diff, temp) = phase.read_wrdata(text, 3)
    phase.check_temperature(sum(temp) / len(temp), intended_c)
    result = phase.measure(time, clock, diff, vdd, period)
    if result["zc"] == phase.NO_CROSSING_DEG:
        raise phase.MeasureError(f"no crossing at {intended_c:g} C, so there is no sensitivity")
    return result["zc"]


DECKS = ("noise_sizing", "noise_jitter", "noise_phase", "noise_static")


def written(sizes, source="design/sizes.toml"):
    """The noise decks as `snipsize netlist` writes them into benches/."""
    return {"noise_sizing": sizing_deck(sizes, source), "noise_jitter": jitter_deck(sizes, source),
            "noise_phase": phase_deck(sizes, source), "noise_static": static_deck(sizes, source)}


def read_decks(folder):
    """The noise decks from benches/, which `snipsize netlist` wrote."""
    return {name: (Path(folder) / f"{name}.sp").read_text() for name in DECKS}


def sigma_fields(strings):
    return {"SIGMA_R1": f"{strings['r1_sigma_a']:.6e}", "SIGMA_R2": f"{strings['r2_sigma_a']:.6e}"}


def run_sizing(decks, compose, folder, nodes, timeout=600):
    """The sources' sizing run alone, in its own folder; nodes from comparator_nodes."""
    return sizing(_run(compose, fill(decks["noise_sizing"], nodes), Path(folder), timeout))


def run_static(decks, compose, folder, c_tot_f, nodes, timeout=1800):
    """The sizing run and the static check, each in a folder of its own under folder."""
    folder = Path(folder)
    strings = run_sizing(decks, compose, folder / "sizing", nodes, timeout)
    log = _run(compose, fill(decks["noise_static"], sigma_fields(strings)), folder / "static", timeout)
    return strings, static(log, (folder / "static" / "static.dat").read_text(), strings["temp_c"], c_tot_f)


def measure(sizes, decks, compose, folder, vdd, temp_c, nodes, timeout=1800):
    """Every figure of the noise bench at one corner and temperature.

    compose turns a deck into the text ngspice runs, with the models, conditions and the
    netlists of ppf_frontend, and nodes names the comparator's inner nodes in them
    (comparator_nodes). Each run has its own folder under folder.
    """
    folder = Path(folder)
    period = 1 / sizes.f_drive_hz

    strings = run_sizing(decks, compose, folder / "sizing", nodes, timeout)
    phase.check_temperature(strings["temp_c"], temp_c)

    log = _run(compose, fill(decks["noise_jitter"], sigma_fields(strings)), folder / "jitter", timeout)
    phase.check_temperature(phase.printed(log, "temp_c"), temp_c)
    time, (clock, diff) = phase.read_wrdata((folder / "jitter" / "noise.dat").read_text(), 2, repeats=True)
    offsets = crossing_offsets(time, clock, diff, vdd, period)

    low, high = temp_c - SENSITIVITY_SPAN_K / 2, temp_c + SENSITIVITY_SPAN_K / 2
    _run(compose, fill(decks["noise_phase"], {"TEMP_LOW": f"{low:g}", "TEMP_HIGH": f"{high:g}"}), folder / "phase",
         timeout)
    phase_low = phases((folder / "phase" / "phase_low.dat").read_text(), vdd, period, low)
    phase_high = phases((folder / "phase" / "phase_high.dat").read_text(), vdd, period, high)
    slope_deg_k = sensitivity(phase_low, phase_high)

    result = conversion(offsets, strings["cmp_noise_v"], slope_deg_k, sizes.f_drive_hz)
    result.update(strings=strings, phase_low=phase_low, phase_high=phase_high, sensitivity_deg_k=slope_deg_k,
                  temp_c=temp_c)
    return result


def figures(result):
    """The bench's printed figures, by name, in the units their names give."""
    strings = result["strings"]
    lines = {"temp_c": result["temp_c"], "temp_noise_mk": result["temp_noise_k"] * 1e3,
             "sigma_t_ps": result["sigma_t"] * 1e12, "sigma_filter_ps": result["sigma_filter"] * 1e12,
             "sigma_cmp_ps": result["sigma_cmp"] * 1e12}
    for name in ("rise", "fall"):
        part = result["parts"][name]
        lines[f"sigma_filter_{name}_ps"] = part["filter"] * 1e12
        lines[f"slope_{name}_mv_per_ns"] = part["slope"] * 1e-6
    lines.update({"cmp_noise_uv": strings["cmp_noise_v"] * 1e6, "cmp_integration_ps": strings["integration_s"] * 1e12,
                  "sensitivity_deg_per_k": result["sensitivity_deg_k"],
                  "sensitivity_ps_per_k": result["sensitivity_s_k"] * 1e12 * (1 if result["sensitivity_deg_k"] > 0 else -1),
                  "crossings": result["crossings"], "crossings_measured": result["measured"]})
    for name in STRINGS:
        lines[f"{name}_kohm"] = strings[f"{name}_ohm"] * 1e-3
        lines[f"{name}_noise_pa_rthz"] = math.sqrt(strings[f"{name}_a2_hz"]) * 1e12
        lines[f"{name}_thermal_pa_rthz"] = math.sqrt(strings[f"{name}_thermal_a2_hz"]) * 1e12
        lines[f"{name}_source_pa_rthz"] = math.sqrt(strings[f"{name}_source_a2_hz"]) * 1e12
        lines[f"{name}_source_na"] = strings[f"{name}_sigma_a"] * 1e9
    return lines


# the static check

# Relative tolerances on the variance. Each catches a factor of two. The transient holds
# about 600 independent samples of each node, which leaves its variance about 6 % rms.
NOISE_AGAINST_TRANSIENT = 0.20
HAND_AGAINST_NOISE = 0.25
HAND_AGAINST_TRANSIENT = 0.25


def variance(time, wave, start):
    """Time-weighted variance of a waveform from start to its end, by the trapezoid rule."""
    first = bisect.bisect_left(time, start)
    if first < 1 or len(time) - first < 3:
        raise NoiseError("the transient holds too little after the nodes settle")
    span = time[-1] - time[first]
    pieces = [((wave[index] + wave[index - 1]) / 2, time[index] - time[index - 1])
              for index in range(first + 1, len(time))]
    mean = sum(value * width for value, width in pieces) / span
    return sum((value - mean) ** 2 * width for value, width in pieces) / span


def agree(measured, reference, tolerance):
    """True when two variances differ by at most tolerance of the reference."""
    for value in (measured, reference, tolerance):
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"a variance comparison needs positive, finite figures, not {value!r}")
    return abs(measured / reference - 1) <= tolerance


def static(log, data_text, temp_c, c_tot_f):
    """Each node's variance from .noise, from the transient and by hand as kT/C_tot."""
    time, (outp, outn) = phase.read_wrdata(data_text, 2, repeats=True)
    hand = BOLTZMANN * (temp_c + 273.15) / c_tot_f
    result = {}
    for name, wave in (("outp", outp), ("outn", outn)):
        result[name] = {"noise": phase.printed(log, f"noise_{name}_v2"),
                        "transient": variance(time, wave, STATIC_SETTLE_S), "hand": hand}
    return result


def static_verdicts(result):
    """Each pair of the static check at each node, and whether it holds."""
    pairs = (("noise", "transient", NOISE_AGAINST_TRANSIENT), ("hand", "noise", HAND_AGAINST_NOISE),
             ("hand", "transient", HAND_AGAINST_TRANSIENT))
    return [(node, first, second, tolerance, agree(figures[second], figures[first], tolerance))
            for node, figures in result.items() for first, second, tolerance in pairs]
