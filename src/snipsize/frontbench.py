"""Testbenches of test_mux4 and ppf_frontend."""

import math

from . import bufbench, mux, netlist

# Pinned steps. On the extracted front end at tt and 25 C the phase read 89.1479, 89.1489
# and 89.1485 deg at 100, 200 and 400 ps. The two benches that compare instances in one deck
# take 1 ns, which fits their share of the sign-off time: at ss and -40 C the pad figure read
# 7.5382, 7.5382 and 7.5379 deg at 400 ps, 800 ps and 1 ns, and at ff and 125 C mux_leak read
# 0.0453, 0.0450 and 0.0463 C.
STEP = "400p"
PAIR_STEP = "1n"
PERIODS = 2
# the supply current is averaged over the first whole period after the analytic start
CURRENT_PERIODS = 1
RON_CURRENT = "10u"
RON_STEP_V = 0.05
PAD_FIXED_V = (0.0, 3.3)

# the channel's own off load, 3.74 fF at 4/8 um in the kit figures, and its wiring
OFF_LOAD_PER_UM_F = 3.74e-15 / 12.0
ROUTE_ESTIMATE_F = 3e-15
# A reference whose load misses the front end's by more than this at 25 C would rest on the
# derivation's slope too far from the point where both were matched.
LEAK_REACH_F = 2e-15
# The pad is held at 0 V through the stand-in while the buffer is off. Left floating on the
# stand-in's diodes, amux took ngspice about ten Newton iterations a step at 25 C and below.
PAD_HELD_OHM = 1.0
PAD_FREE_OHM = 1e12
# load of a selected channel on its node, over the off load: the far side's junctions, the
# other channels, the buffer's input and mux_out's wiring, at 4/8 um
SELECTED_EXTRA_F = 44e-15

SINGLE_ENDED_SKIP_DEG = 10.0


def _number(value):
    return f"{value:.6g}"


def _frontend(name, clk_cmp, cmp_outp, cmp_outn, en, amux):
    nets = ("vdd", "vss", "vdd_test", "clk_drive", clk_cmp, cmp_outp, cmp_outn, "sel[1]", "sel[0]", en, amux)
    return f"x{name} {' '.join(nets)} ppf_frontend"


def _probe(instance, net):
    return f"v(x{instance}.{net})"


def channel_load_f(sizes=mux.SIZES):
    """Estimate of a deselected channel's own load on its node."""
    return OFF_LOAD_PER_UM_F * (sizes.gate_n_w + sizes.gate_p_w)


def selected_load_f(sizes=mux.SIZES):
    """Estimate of the selected channel's load on its node, with the wiring."""
    return channel_load_f(sizes) + ROUTE_ESTIMATE_F + SELECTED_EXTRA_F * (sizes.gate_n_w + sizes.gate_p_w) / 12.0


def loaded_start(sizes, load_f):
    """Analytic steady state, as a fraction of VDD about VDD/2, of a node with load_f more to ground."""
    c_total = sizes.c_tot_f
    beta = c_total / (c_total + load_f)
    tau = sizes.tau_s * (c_total + load_f) / c_total
    x = math.exp(-1 / (2 * sizes.f_drive_hz * tau))
    return sizes.k_drawn * (1 - x - 2 * beta * x) / (2 * (1 + x))


def _times(sizes, periods=PERIODS):
    period = 1 / sizes.f_drive_hz
    return {"fdrv": _number(sizes.f_drive_hz), "stop": f"{netlist.TDEL_S + netlist.TEDGE_S + periods * period:.6e}"}


# the front end's supplies, its drive clock and sel[1:0] = 00; the clock line is the bench's own
SUPPLIES = """\
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtest vdd_test 0 {{vdd}}
{clock}
btemp temp_c 0 v=temper
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
"""
DRIVE_CLOCK = "vclk clk_drive 0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tper/2-tedge} {tper})"

# supplies with the drive clock, as a template that the decks below format once more
CLOCKED = SUPPLIES.replace("{clock}", DRIVE_CLOCK.replace("{", "{{").replace("}", "}}"))
DRIVE_PARAMS = ".param fdrv={fdrv} tper={{1/fdrv}} tdel=1n tedge=200p\n"

HEAD = """\
{title}
{generated}

""" + DRIVE_PARAMS + """.param ustart={ustart}

""" + CLOCKED


def supplies(clock=DRIVE_CLOCK):
    """The front end's supplies and sel[1:0] = 00, with clock as the line that drives clk_drive."""
    return SUPPLIES.format(clock=clock)


def head(sizes, generated, title):
    """Title, drive parameters and supplies of a clocked front-end deck."""
    ustart, _ = netlist.steady_state_start(sizes)
    return HEAD.format(title=title, generated=generated, fdrv=_number(sizes.f_drive_hz), ustart=_number(ustart))

STANDIN = bufbench.PAD_STANDIN

# Sensing mode: the mux and the buffer off, the pad stand-in with the probe on it and the pad
# held at 0 V through the tester. Every bench of the front end in sensing mode starts with it.
SENSING = """\
{instance}
ven en 0 0
xpad amux pad vddio vss pad_standin
vddio vddio 0 {{vdd}}
cprobe pad vss {probe}
rtester pad vss {held}
"""


def sensing():
    """The front end xdut in sensing mode; the deck adds STANDIN, for the pad_standin subcircuit."""
    return SENSING.format(instance=_frontend("dut", "clk_cmp", "cmp_outp", "cmp_outn", "en", "amux"),
                          probe=bufbench.PROBE, held=_number(PAD_HELD_OHM))


# sensing mode with the readout stand-in, as the phase bench of ppf_core
FRONT_CLOCKED = """\
{sensing}{readout}
{standin}
* analytic steady state at the end of the low half period
.ic v(xdut.ppf_outp)={{vdd*(0.5-ustart)}} v(xdut.ppf_outn)={{vdd*(0.5+ustart)}}

.option reltol=1e-4
.tran {step} {stop} 0 {step}
"""

PHASE_CONTROL = """\
.control
run
let diff = v(xdut.ppf_outp) - v(xdut.ppf_outn)
let supply = -i(vvdd)
wrdata phase.dat v(clk_drive) diff v(temp_c) v(xdut.ppf_outp) v(xdut.ppf_outn) supply v(clk_cmp) v(cmp_outp) v(cmp_outn)
.endc
.end
"""

# The second run selects ppf_outp and powers the buffer, which then drives the pad.
CURRENT_CONTROL = """\
.control
run
let supply = -i(vvdd)
let test_supply = -i(vtest)
wrdata sense.dat v(clk_drive) supply test_supply v(temp_c) v(clk_cmp) v(cmp_outp) v(cmp_outn)
let level = vecmax(v(vdd))
alter ven dc = $&level
alter rtester = {free}
run
let supply = -i(vvdd)
let test_supply = -i(vtest)
wrdata test.dat v(clk_drive) supply test_supply v(temp_c) v(clk_cmp) v(cmp_outp) v(cmp_outn)
.endc
.end
"""


def _readout():
    text = netlist.readout()
    return text.replace("v(ppf_outp)", "v(xdut.ppf_outp)").replace("v(ppf_outn)", "v(xdut.ppf_outn)")


def phase_deck(sizes, generated, title, control, periods=PERIODS, step=STEP, readout=None):
    """The front end in sensing mode, its comparator clocked at each crossing by the readout stand-in
    unless readout gives other lines for clk_cmp and the comparator's outputs."""
    body = FRONT_CLOCKED.format(sensing=sensing(), readout=_readout() if readout is None else readout,
                                standin=STANDIN, step=step, stop=_times(sizes, periods)["stop"])
    return head(sizes, generated, title) + body + control.replace("{free}", _number(PAD_FREE_OHM))


RON_DECK = """\
* mux_ron: on-resistance of each test_mux4 channel, its input swept over the supply with a test current into mux_out
{generated}

xdut vdd vss en sel[1] sel[0] in0 in1 in2 in3 mux_out test_mux4
vvdd vdd 0 {{vdd}}
vvss vss 0 0
ven en 0 {{vdd}}
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
vin0 in0 0 {{vdd/2}}
vin1 in1 0 {{vdd/2}}
vin2 in2 0 {{vdd/2}}
vin3 in3 0 {{vdd/2}}
itest mux_out 0 {current}
btemp temp_c 0 v=temper

* The buffer's input on mux_out is a gate, so in dc the channel carries the test current alone.
.control
op
let temp_c = v(temp_c)
print temp_c
let supply = v(vdd)
set supply = "$&supply"
set worst = 0
foreach channel 0 1 2 3
  if $channel = 0
    alter vsel1 dc = 0
    alter vsel0 dc = 0
  end
  if $channel = 1
    alter vsel0 dc = $supply
  end
  if $channel = 2
    alter vsel1 dc = $supply
    alter vsel0 dc = 0
  end
  if $channel = 3
    alter vsel0 dc = $supply
  end
  dc vin$channel 0 $supply {step}
  let ron = (v(in$channel) - v(mux_out))/{current}
  let ron_kohm = vecmax(ron)/1000
  print ron_kohm
  if ron_kohm > $worst
    set worst = "$&ron_kohm"
  end
end
let ron_max_kohm = $worst
print ron_max_kohm
.endc
.end
"""


def ron_deck(generated):
    return RON_DECK.format(generated=generated, current=RON_CURRENT, step=_number(RON_STEP_V))


LEAK_DECK = """\
* mux_leak: the front end in sensing mode beside its own netlist with each channel a fixed capacitor, at the run's temperature and at 25 C
{generated}

""" + DRIVE_PARAMS + """.param ustart={ustart}

""" + CLOCKED + """ven en 0 0
* every comparator held in reset
vclkcmp clk_cmp 0 0

* front ends with the pad held at {pad_low} V and at {pad_high} V
{front_low}
xpad_low amux_low pad_low vddio vss pad_standin
vpad_low pad_low 0 {pad_low}
{front_high}
xpad_high amux_high pad_high vddio vss pad_standin
vpad_high pad_high 0 {pad_high}
vddio vddio 0 {{vdd}}

* The reference and its load are written next to this deck from the netlist under test,
* without the channel devices and with channel_f from each channel node to vss in their place.
.include {reference_file}
.include {load_file}
xreference vdd vss vdd_test clk_drive clk_cmp reference_cmp_outp reference_cmp_outn sel[1] sel[0] en amux_reference
+ {reference_cell} cref={{channel_f}}
xpad_reference amux_reference pad_reference vddio vss pad_standin
vpad_reference pad_reference 0 {pad_low}
{loads}
{standin}
* analytic steady state at the end of the low half period
.ic {initial}

.option reltol=1e-4
.tran {step} {stop} 0 {step}

.control
run
wrdata hot.dat v(clk_drive) v(temp_c) {diffs}
option temp = {trim_c}
run
wrdata trim.dat v(clk_drive) v(temp_c) {diffs}
.endc
.end
"""

LEAK_INSTANCES = ("low", "high", "reference")
REFERENCE_FILE = "reference.spice"
LOAD_FILE = "channel_load.spice"

# The channels' own capacitance on the filter nodes at 25 C and VDD/2, as the front end's
# node current less its reference's with no capacitor in the channels' place. Both
# instances see the same sources, so the filter, the comparator and the wiring cancel.
LOAD_DECK = """\
* mux_leak load: the channels' capacitance on each filter node at 25 C
{supplies}vclkcmp clk_cmp 0 0
ven en 0 0
vddio vddio 0 {{vdd}}
.include {reference_file}
{instances}
{standin}
.control
option temp = {trim_c}
ac lin 1 {frequency} {frequency}
{lets}
.endc
.end
"""
LOAD_SIDES = ("p", "n")


def leak_deck(sizes, generated, trim_c=25.0):
    ustart, _ = netlist.steady_state_start(sizes)
    loads = [f"c{instance}_load_{side} {instance}_cmp_out{side} 0 {netlist.READOUT_LOAD}"
             for instance in LEAK_INSTANCES for side in "pn"]
    initial, diffs = [], []
    for instance in LEAK_INSTANCES:
        outp, outn = _probe(instance, "ppf_outp"), _probe(instance, "ppf_outn")
        initial.append(f"{outp}={{vdd*(0.5-ustart)}} {outn}={{vdd*(0.5+ustart)}}")
        diffs.append(f"{outp}-{outn}")
    return LEAK_DECK.format(
        generated=generated, ustart=_number(ustart), pad_low=_number(PAD_FIXED_V[0]),
        pad_high=_number(PAD_FIXED_V[1]),
        front_low=_frontend("low", "clk_cmp", "low_cmp_outp", "low_cmp_outn", "en", "amux_low"),
        front_high=_frontend("high", "clk_cmp", "high_cmp_outp", "high_cmp_outn", "en", "amux_high"),
        reference_file=REFERENCE_FILE, load_file=LOAD_FILE, reference_cell="ppf_frontend" + REFERENCE_SUFFIX,
        loads="\n".join(loads), standin=STANDIN,
        initial="\n+ ".join(initial), step=PAIR_STEP, trim_c=_number(trim_c), diffs=" ".join(diffs), **_times(sizes))


PAD_DECK = """\
* pad_phase: the pad's crossing with ppf_outp selected against the same node's with the mux deselected
{generated}

""" + DRIVE_PARAMS + """.param ustart={ustart} uloaded={uloaded}

""" + CLOCKED + """* both comparators held in reset
vclkcmp clk_cmp 0 0

* test mode, ppf_outp on the pad
{front_selected}
ven_selected en_selected 0 {{vdd}}
xpad amux pad vddio vss pad_standin
vddio vddio 0 {{vdd}}
cprobe pad vss {probe}
* sensing mode
{front_idle}
ven_idle en_idle 0 0
cidle_amux idle_amux 0 {probe}
{loads}
{standin}
* each from its own analytic steady state, the selected node and the pad with its load
.ic v(xselected.ppf_outp)={{vdd*(0.5-uloaded)}} v(xselected.ppf_outn)={{vdd*(0.5+ustart)}}
+ v(xselected.mux_out)={{vdd*(0.5-uloaded)}} v(amux)={{vdd*(0.5-uloaded)}} v(pad)={{vdd*(0.5-uloaded)}}
+ v(xidle.ppf_outp)={{vdd*(0.5-ustart)}} v(xidle.ppf_outn)={{vdd*(0.5+ustart)}}

.option reltol=1e-4
.tran {step} {stop} 0 {step}

.control
run
wrdata pad.dat v(clk_drive) v(temp_c) v(pad) v(xidle.ppf_outp) v(xselected.ppf_outp)
.endc
.end
"""


def pad_deck(sizes, generated, mux_sizes=mux.SIZES, step=PAIR_STEP, periods=PERIODS):
    ustart, _ = netlist.steady_state_start(sizes)
    times = _times(sizes, periods)
    loads = "\n".join(f"c{name}_{side} {name}_cmp_out{side} 0 {netlist.READOUT_LOAD}"
                      for name in ("selected", "idle") for side in "pn")
    return PAD_DECK.format(
        generated=generated, ustart=_number(ustart), uloaded=_number(loaded_start(sizes, selected_load_f(mux_sizes))),
        front_selected=_frontend("selected", "clk_cmp", "selected_cmp_outp", "selected_cmp_outn", "en_selected",
                                 "amux"),
        front_idle=_frontend("idle", "clk_cmp", "idle_cmp_outp", "idle_cmp_outn", "en_idle", "idle_amux"),
        probe=bufbench.PROBE, loads=loads, standin=STANDIN, step=step, **times)


# the phase bench of ppf_core keeps benches/phase.sp, which the predictions and studies use
FILES = {"phase": "frontend_phase"}

TITLES = {
    "phase": "* phase: zero-crossing phase of ppf_frontend in sensing mode after the clk_drive edge, comparator clocked at each crossing",
    "current": "* current: supply current of ppf_frontend in sensing mode and with ppf_outp on the pad, comparator clocked at each crossing",
}


def decks(sizes, generated):
    """Text of every front-end and mux bench, by name."""
    return {
        "phase": phase_deck(sizes, generated, TITLES["phase"], PHASE_CONTROL),
        "current": phase_deck(sizes, generated, TITLES["current"], CURRENT_CONTROL, CURRENT_PERIODS),
        "mux_ron": ron_deck(generated),
        "mux_leak": leak_deck(sizes, generated),
        "pad_phase": pad_deck(sizes, generated),
    }


# measurements

class BenchError(ValueError):
    """A front-end bench whose output cannot be measured."""


def _finite(*values):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"a figure is not a finite number: {values}")


def mux_error(cref_f, trim_deg, hot_deg, slope_trim, slope_hot, sensitivity_deg_k, reach_f=LEAK_REACH_F):
    """Change of the post-trim error caused by the mux at the hot temperature, in C, and the reference's load.

    trim_deg and hot_deg are the front end's phase minus the reference's with cref_f on each
    channel node. The load at which the two would cross together at the trim temperature
    follows from the derivation's slope of the phase with a node load there (deg/F), and the
    hot difference is moved to that load with the slope at the hot temperature. Both filters
    are then trimmed to one phase, so what is left hot is the difference over the sensitivity.
    """
    _finite(cref_f, trim_deg, hot_deg, slope_trim, slope_hot, sensitivity_deg_k)
    if sensitivity_deg_k <= 0 or slope_trim <= 0 or slope_hot <= 0:
        raise BenchError(f"the sensitivity and the load slopes must be positive, got {sensitivity_deg_k:g} deg/K, "
                         f"{slope_trim:g} and {slope_hot:g} deg/F")
    # a heavier reference crosses later, so the front end's lead over it falls with its load
    shift = trim_deg / slope_trim
    if abs(shift) > reach_f:
        raise BenchError(f"the reference's {cref_f * 1e15:.2f} fF misses the front end's load by "
                         f"{shift * 1e15:.2f} fF at the trim temperature, more than {reach_f * 1e15:g} fF")
    return (hot_deg - slope_hot * shift) / sensitivity_deg_k, cref_f + shift


def worst_magnitude(values):
    """The greatest magnitude of a set of signed figures, with the figure's own sign."""
    values = list(values)
    if not values:
        raise BenchError("no figure to take the worst of")
    _finite(*values)
    return max(values, key=abs)


def crossing_after(time, wave, level, edge, period, rising, skip_deg=SINGLE_ENDED_SKIP_DEG):
    """Single-ended crossing of level in the half period after edge, timed after its first skip_deg."""
    from . import phase
    shifted = [value - level for value in wave]
    found = phase.crossing(time, shifted, edge + period * skip_deg / 360.0, edge + period / 2, rising)
    if found is None:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V in the half period "
                         f"after {edge:g} s")
    return found


def pad_figures(time, clock, pad, idle, selected, vdd, period):
    """Pad against the deselected node, and its two parts, in degrees, over the last drive period.

    Each figure is the mean of the rising and the falling crossing, in which a fixed offset
    of the buffer cancels.
    """
    from . import phase
    rise = phase.last_period_start(time, clock, vdd, period)
    falls = [edge for edge in phase.edges(time, clock, vdd / 2, False) if rise < edge < rise + period]
    if not falls:
        raise BenchError("no falling drive edge in the last period")
    moments = {}
    for name, wave in (("pad", pad), ("idle", idle), ("selected", selected)):
        moments[name] = [crossing_after(time, wave, vdd / 2, rise, period, True),
                         crossing_after(time, wave, vdd / 2, falls[0], period, False)]

    def degrees(late, early):
        return [360.0 * (a - b) / period for a, b in zip(moments[late], moments[early])]

    total = degrees("pad", "idle")
    return {"pad_phase_error_deg": abs(sum(total) / 2), "pad_phase_rise_deg": total[0],
            "pad_phase_fall_deg": total[1],
            "pad_phase_load_deg": sum(degrees("selected", "idle")) / 2,
            "pad_phase_buffer_deg": sum(degrees("pad", "selected")) / 2}


LEAK_COLUMNS = ("clock", "temp", *LEAK_INSTANCES)
TRIM_C = 25.0


def load_deck(frequency, trim_c=TRIM_C):
    instances, lets = [], []
    for name, cell in (("front", "ppf_frontend"), ("bare", "ppf_frontend" + REFERENCE_SUFFIX + " cref=0")):
        instances += [f"x{name} vdd vss vdd_test clk_drive clk_cmp {name}_cmp_outp {name}_cmp_outn sel[1] sel[0] en "
                      f"amux_{name} {cell}",
                      f"xpad_{name} amux_{name} pad_{name} vddio vss pad_standin",
                      f"vpad_{name} pad_{name} 0 0"]
        for side in LOAD_SIDES:
            instances.append(f"vnode_{name}_{side} x{name}.ppf_out{side} 0 dc {{vdd/2}} ac 1")
    for side in LOAD_SIDES:
        lets += [f"let channel_{side}_ff = (imag(i(vnode_bare_{side})) - imag(i(vnode_front_{side})))"
                 f"/(2*pi*{frequency:.6g})*1e15",
                 f"print channel_{side}_ff"]
    return LOAD_DECK.format(supplies=supplies("vclk clk_drive 0 0"), reference_file=REFERENCE_FILE,
                            instances="\n".join(instances), standin=STANDIN,
                            trim_c=_number(trim_c), frequency=f"{frequency:.6g}", lets="\n".join(lets))


def channel_loads(log):
    """The channels' capacitance in F on ppf_outp and ppf_outn from the load run's log."""
    from . import phase
    values = [phase.printed(log, f"channel_{side}_ff") * 1e-15 for side in LOAD_SIDES]
    _finite(*values)
    if min(values) <= 0:
        raise BenchError(f"the channels' capacitance must be positive, got {values}")
    return values


def load_file(load_f):
    _finite(load_f)
    if load_f <= 0:
        raise BenchError(f"the reference's load must be positive, got {load_f}")
    return f"* the channels' mean capacitance on the filter nodes at 25 C, from the load run\n.param channel_f={load_f:.6e}\n"


def reference_load(text):
    """The reference's load on each channel node, read from the load file."""
    import re
    match = re.search(r"^\.param channel_f=(\S+)$", text, re.MULTILINE)
    if not match:
        raise BenchError("the load file gives the reference no channel_f")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise BenchError(f"the reference's channel_f is no number: {match.group(1)}") from error
    _finite(value)
    return value


def leak_phases(text, vdd, period, intended):
    """Temperature of a mux_leak run and each instance's phase, the mean of its rising and falling crossing."""
    from . import phase
    time, values = phase.read_wrdata(text, len(LEAK_COLUMNS))
    waves = dict(zip(LEAK_COLUMNS, values))
    ran_at = phase.run_temperature(waves["temp"], intended)
    found = {}
    for instance in LEAK_INSTANCES:
        result = phase.measure(time, waves["clock"], waves[instance], vdd, period)
        if result["zc"] == phase.NO_CROSSING_DEG:
            raise BenchError(f"{instance} did not cross in the last period")
        found[instance] = result["zc"]
    return ran_at, found


def leak_figures(folder, vdd, period, intended, derivation):
    """Every figure of one mux_leak run.

    derivation maps a temperature to the sensitivity (deg/K) and the phase's slope with a
    load on both filter nodes (deg/F) there.
    """
    from pathlib import Path
    folder = Path(folder)
    cref = reference_load((folder / LOAD_FILE).read_text())
    loads = channel_loads((folder / "load" / "ngspice.log").read_text())
    hot_c, hot = leak_phases((folder / "hot.dat").read_text(), vdd, period, intended)
    _, trim = leak_phases((folder / "trim.dat").read_text(), vdd, period, TRIM_C)
    sensitivity, slope_hot = derivation(hot_c)
    _, slope_trim = derivation(TRIM_C)
    figures = {"temp_c": hot_c, "sensitivity_deg_k": sensitivity, "channel_p_ff": loads[0] * 1e15,
               "channel_n_ff": loads[1] * 1e15}
    errors = []
    for pad in ("low", "high"):
        error, load = mux_error(cref, trim[pad] - trim["reference"], hot[pad] - hot["reference"], slope_trim,
                                slope_hot, sensitivity)
        figures[f"mux_error_pad_{pad}_c"] = error
        figures[f"mux_load_pad_{pad}_ff"] = load * 1e15
        errors.append(error)
    figures["mux_error_c"] = abs(worst_magnitude(errors))
    return figures


def _derivation_scales(design, figures, corner, temp_c):
    """The derivation's resistor and capacitor scales and the resistor's TC at a corner and temperature."""
    from . import solve
    r_scale, c_scale = solve.corner_scale(figures, corner)
    r_scale *= figures.segment_ratio(design.res_length_um, temp_c)
    return r_scale, c_scale, figures.segment_alpha(design.res_length_um, temp_c)


def derivation_at(design, figures, corner, step_f=1e-15):
    """Sensitivity (deg/K) and the phase's slope with a load on both filter nodes (deg/F), by temperature."""
    from . import solve

    def at(temp_c):
        r_scale, c_scale, tc = _derivation_scales(design, figures, corner, temp_c)
        phases = []
        for extra in (-step_f, step_f):
            loads = solve.loads_of(design, "planned")
            loads["ground"] += extra
            phases.append(solve.figures_at(solve.drawn_point(design), design.vdd, r_scale, c_scale, loads, tc=tc,
                                           temp_c=temp_c))
        return (phases[0]["sensitivity"] + phases[1]["sensitivity"]) / 2, (phases[1]["phase"] - phases[0]["phase"]) / (2 * step_f)

    return at


def run_leak(deck, header, netlist_path, folder, frequency, timeout=3600):
    """Write the reference beside the deck, measure the channels' load, and run the deck.

    Both runs take the header file and the netlist under test. Returns the deck's log.
    """
    from pathlib import Path
    from . import sim
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, top = reference_netlist(Path(netlist_path).read_text())
    if top != "ppf_frontend" + REFERENCE_SUFFIX:
        raise BenchError(f"the reference's top is {top}, not ppf_frontend{REFERENCE_SUFFIX}")
    netlists = [Path(header), Path(netlist_path)]
    for run in (folder, folder / "load"):
        run.mkdir(parents=True, exist_ok=True)
        (run / REFERENCE_FILE).write_text(text)
    log = sim.run_composed(sim.compose(load_deck(frequency), netlists, None), folder / "load", timeout)
    loads = channel_loads(log)
    (folder / LOAD_FILE).write_text(load_file(sum(loads) / len(loads)))
    return sim.run_composed(sim.compose(deck, netlists, None), folder, timeout)


def on_resistances(log):
    """Peak on-resistance of each channel in kOhm, in the order the mux_ron deck sweeps them."""
    import re
    found = [float(value) for value in re.findall(r"^ron_kohm = (\S+)$", log, re.MULTILINE)]
    if len(found) != len(mux.CHANNELS):
        raise BenchError(f"the run printed {len(found)} channel resistances, expected {len(mux.CHANNELS)}")
    _finite(*found)
    return found


def pad_result(text, vdd, period, intended):
    from . import phase
    columns = ("clock", "temp", "pad", "idle", "selected")
    time, values = phase.read_wrdata(text, len(columns))
    waves = dict(zip(columns, values))
    ran_at = phase.run_temperature(waves["temp"], intended)
    figures = pad_figures(time, waves["clock"], waves["pad"], waves["idle"], waves["selected"], vdd, period)
    return {"temp_c": ran_at, **figures}


# predictions

def predicted_ron_kohm(switch, sizes=mux.SIZES):
    """Peak on-resistance of one channel at ss, 125 C and 3.3 V, from the kit's gate scaled by width.

    switch holds the kit figures of one gate (design/kit.toml, [switch]), whose pfet is
    twice its nfet as in the channel.
    """
    widths = (switch.n_width_um, switch.p_width_um, sizes.gate_n_w, sizes.gate_p_w)
    _finite(*widths, switch.ron_peak_ohm_ss_125c_3v3)
    if min(widths) <= 0 or switch.length_um != sizes.gate_l:
        raise BenchError("the kit's gate and the channel must have positive widths and one length")
    return switch.ron_peak_ohm_ss_125c_3v3 * switch.n_width_um / sizes.gate_n_w / 1000


# The load on ppf_outp at 1.65 V and the drive frequency, with the mux deselected and with
# channel 0 selected; the buffer is on its own supply and drives the pad stand-in and probe.
CAP_DECK = """\
* mux_cap: load of test_mux4 and test_buf on ppf_outp, deselected and selected
xmux vdd vss en sel[1] sel[0] node ppf_outn drv_p drv_n mux_out test_mux4
xbuf vdd_test vss en mux_out amux test_buf
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtest vdd_test 0 {{vdd}}
ven en 0 0
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
vnode node 0 dc {{vdd/2}} ac 1
vother ppf_outn 0 {{vdd/2}}
vdrive_p drv_p 0 {{vdd}}
vdrive_n drv_n 0 0
xpad amux pad vddio vss pad_standin
vddio vddio 0 {{vdd}}
cprobe pad vss {probe}
{standin}
.control
op
let level = v(vdd)
set level = $&level
ac lin 1 {frequency} {frequency}
let off_ff = -imag(i(vnode))/(2*pi*{frequency})*1e15
print off_ff
alter ven dc = $level
ac lin 1 {frequency} {frequency}
let selected_ff = -imag(i(vnode))/(2*pi*{frequency})*1e15
print selected_ff
.endc
.end
""".format(probe=bufbench.PROBE, standin=bufbench.PAD_STANDIN, frequency=bufbench.AC_FREQUENCY)


def read_loads(log):
    """Deselected and selected load in F from the mux_cap deck's log."""
    from . import phase
    values = [phase.printed(log, name) * 1e-15 for name in ("off_ff", "selected_ff")]
    _finite(*values)
    if not 0 < values[0] < values[1]:
        raise BenchError(f"the selected load must exceed a positive deselected one, got {values}")
    return values


def predicted_pad_deg(design, figures, corner, temp_c, off_f, selected_f, delay_s):
    """pad_phase from the derivation: the selected node's crossing with its load, and the buffer's delay.

    Each half of the filter is its own network, so the selected node crosses VDD/2 as a
    filter with that load on both nodes would.
    """
    from . import solve
    _finite(off_f, selected_f, delay_s)
    r_scale, c_scale, tc = _derivation_scales(design, figures, corner, temp_c)
    point = solve.drawn_point(design)

    def crossing(load):
        loads = solve.loads_of(design, "built")
        loads["ground"] += load
        return solve.figures_at(point, design.vdd, r_scale, c_scale, loads, tc=tc, temp_c=temp_c)["phase"]

    return crossing(selected_f) - crossing(off_f) + 360.0 * design.f_drive_hz * delay_s


# The mux_leak reference: the front end's own netlist with every channel device taken out
# and a fixed capacitor from each channel's node to vss in its place, so the reference
# keeps every wire and coupling of the front end. A fixed load to ground matched at 25 C
# cannot stand in for wiring to the drives, which bends the phase curve: 1.4 fF to the
# in-phase drive, matched by a ground load at 25 C, leaves 0.23 C at ff and 125 C.
REFERENCE_SUFFIX = "_reference"


def _channel_device(fields):
    """True for a transistor line whose drain and source are mux_out and a channel's node."""
    if len(fields) < 6 or not fields[0][0] in "xXmM" or "fet" not in fields[5]:
        return False
    return {fields[1], fields[3]} in ({"mux_out", node} for node in mux.CHANNELS)


def reference_netlist(text):
    """Subcircuits of the reference, named with REFERENCE_SUFFIX, and the top one's name.

    Every subcircuit that holds a channel device is copied without it, with one capacitor
    of parameter cref from each channel node it touched to vss, and so is every subcircuit
    that calls a copied one, which passes cref down.
    """
    try:
        blocks = netlist.subcircuits(text)
    except ValueError as error:
        raise BenchError(str(error)) from error
    order = list(blocks)

    changed = {}
    for name in order:
        kept, nodes = [], []
        for line in blocks[name]:
            fields = line.split()
            if _channel_device(fields):
                nodes.append(fields[3] if fields[1] == "mux_out" else fields[1])
                continue
            kept.append(line)
        if nodes:
            changed[name] = (kept, sorted(set(nodes)))
    if not changed:
        raise BenchError("the netlist holds no channel device between mux_out and a filter or drive node")

    # callers of a copied subcircuit are copied too, up to the top
    renamed = set(changed)
    growing = True
    while growing:
        growing = False
        for name in order:
            if name in renamed:
                continue
            for line in blocks[name][1:]:
                fields = line.split()
                if fields and fields[0][0] in "xX" and any(field in renamed for field in fields[1:]):
                    renamed.add(name)
                    growing = True
                    break
    callers = [name for name in order if name in renamed]
    tops = [name for name in callers if not any(
        name in line.split()[1:] for other in callers if other != name for line in blocks[other][1:]
        if line.split() and line.split()[0][0] in "xX")]
    if len(tops) != 1:
        raise BenchError(f"the reference has {len(tops)} top subcircuits, expected one")

    out = []
    for name in callers:
        lines = changed[name][0] if name in changed else blocks[name]
        header = lines[0].split()
        out.append(" ".join([header[0], name + REFERENCE_SUFFIX, *header[2:], "cref=1f"]))
        for line in lines[1:-1]:
            fields = line.split()
            if fields and fields[0][0] in "xX" and any(field in renamed for field in fields[1:]):
                fields = [field + REFERENCE_SUFFIX if field in renamed else field for field in fields]
                line = " ".join(fields + ["cref={cref}"])
            out.append(line)
        for node in (changed[name][1] if name in changed else ()):
            out.append(f"cchannel_{node} {node} vss {{cref}}")
        out.append(lines[-1])
    return "\n".join(out) + "\n", tops[0] + REFERENCE_SUFFIX
