"""Testbenches of test_mux4 and ppf_frontend."""

import math

from . import bufbench, mux, netlist

# One pinned step for every transient of the front end. The step study moved the phase by
# less than 0.001 deg between 10 and 100 ps.
STEP = "100p"
PERIODS = 2
RON_CURRENT = "10u"
RON_STEP_V = 0.05
PAD_FIXED_V = (0.0, 3.3)

# The reference filters of the mux_leak bench carry the mux's load as fixed capacitors, one
# bracket either side of the estimate; the crossing is linear in the load over a few fF.
LEAK_BRACKET_F = 2e-15
# wiring from each filter node to its channel, and the channel's own off load at 4/8 um
ROUTE_ESTIMATE_F = 3e-15
OFF_LOAD_PER_UM_F = 3.74e-15 / 12.0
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


def off_load_f(sizes=mux.SIZES):
    """Estimate of the deselected channel's load on its node, with its route."""
    return OFF_LOAD_PER_UM_F * (sizes.gate_n_w + sizes.gate_p_w) + ROUTE_ESTIMATE_F


def selected_load_f(sizes=mux.SIZES):
    """Estimate of the selected channel's load on its node."""
    return off_load_f(sizes) + SELECTED_EXTRA_F * (sizes.gate_n_w + sizes.gate_p_w) / 12.0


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


HEAD = """\
{title}
{generated}

.param fdrv={fdrv} tper={{1/fdrv}} tdel=1n tedge=200p
.param ustart={ustart}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtest vdd_test 0 {{vdd}}
vclk clk_drive 0 pulse(0 {{vdd}} {{tdel}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
btemp temp_c 0 v=temper
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
"""

STANDIN = bufbench.PAD_STANDIN

# sensing mode with the readout stand-in, as the phase bench of ppf_core
FRONT_CLOCKED = """\
{instance}
ven en 0 0
xpad amux pad vddio vss pad_standin
vddio vddio 0 {{vdd}}
cprobe pad vss {probe}
{readout}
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


def phase_deck(sizes, generated, title, control):
    ustart, _ = netlist.steady_state_start(sizes)
    times = _times(sizes)
    head = HEAD.format(title=title, generated=generated, fdrv=times["fdrv"], ustart=_number(ustart))
    body = FRONT_CLOCKED.format(instance=_frontend("dut", "clk_cmp", "cmp_outp", "cmp_outn", "en", "amux"),
                                probe=bufbench.PROBE, readout=_readout(), standin=STANDIN, step=STEP,
                                stop=times["stop"])
    return head + body + control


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


LEAK_DECK = """\
* mux_leak: the front end in sensing mode against filters that carry the mux as fixed capacitors, at 25 C and the run's temperature
{generated}

.param fdrv={fdrv} tper={{1/fdrv}} tdel=1n tedge=200p
.param ustart={ustart}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtest vdd_test 0 {{vdd}}
vclk clk_drive 0 pulse(0 {{vdd}} {{tdel}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
btemp temp_c 0 v=temper
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
ven en 0 0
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

* reference filters, each node carrying a fixed capacitor in place of its channel
xlight vdd vss clk_drive clk_cmp light_outp light_outn light_drv_p light_drv_n light_cmp_outp light_cmp_outn ppf_core
xheavy vdd vss clk_drive clk_cmp heavy_outp heavy_outn heavy_drv_p heavy_drv_n heavy_cmp_outp heavy_cmp_outn ppf_core
{reference_caps}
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

LEAK_INSTANCES = ("low", "high", "light", "heavy")


def _leak_nets(instance):
    if instance in ("low", "high"):
        return f"v(x{instance}.ppf_outp)", f"v(x{instance}.ppf_outn)"
    return f"v({instance}_outp)", f"v({instance}_outn)"


def leak_deck(sizes, generated, trim_c=25.0, mux_sizes=mux.SIZES):
    ustart, _ = netlist.steady_state_start(sizes)
    estimate = off_load_f(mux_sizes)
    references = {"light": estimate - LEAK_BRACKET_F, "heavy": estimate + LEAK_BRACKET_F}
    caps = [f"c{instance}_{node} {instance}_{node} 0 {_number(value)}"
            for instance, value in references.items() for node in ("outp", "outn", "drv_p", "drv_n")]
    loads = [f"c{instance}_load_{side} {instance}_cmp_out{side} 0 {netlist.READOUT_LOAD}"
             for instance in LEAK_INSTANCES for side in "pn"]
    initial, diffs = [], []
    for instance in LEAK_INSTANCES:
        outp, outn = _leak_nets(instance)
        initial.append(f"{outp}={{vdd*(0.5-ustart)}} {outn}={{vdd*(0.5+ustart)}}")
        diffs.append(f"{outp}-{outn}")
    return LEAK_DECK.format(
        generated=generated, ustart=_number(ustart), pad_low=_number(PAD_FIXED_V[0]),
        pad_high=_number(PAD_FIXED_V[1]),
        front_low=_frontend("low", "clk_cmp", "low_cmp_outp", "low_cmp_outn", "en", "amux_low"),
        front_high=_frontend("high", "clk_cmp", "high_cmp_outp", "high_cmp_outn", "en", "amux_high"),
        reference_caps="\n".join(caps), loads="\n".join(loads), standin=STANDIN, initial="\n+ ".join(initial),
        step=STEP, trim_c=_number(trim_c), diffs=" ".join(diffs), **_times(sizes))


PAD_DECK = """\
* pad_phase: the pad's crossing with ppf_outp selected against the same node's with the mux deselected
{generated}

.param fdrv={fdrv} tper={{1/fdrv}} tdel=1n tedge=200p
.param ustart={ustart} uloaded={uloaded}

vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtest vdd_test 0 {{vdd}}
vclk clk_drive 0 pulse(0 {{vdd}} {{tdel}} {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
btemp temp_c 0 v=temper
vsel1 sel[1] 0 0
vsel0 sel[0] 0 0
* both comparators held in reset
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


def pad_deck(sizes, generated, mux_sizes=mux.SIZES):
    ustart, _ = netlist.steady_state_start(sizes)
    times = _times(sizes)
    loads = "\n".join(f"c{name}_{side} {name}_cmp_out{side} 0 {netlist.READOUT_LOAD}"
                      for name in ("selected", "idle") for side in "pn")
    return PAD_DECK.format(
        generated=generated, ustart=_number(ustart), uloaded=_number(loaded_start(sizes, selected_load_f(mux_sizes))),
        front_selected=_frontend("selected", "clk_cmp", "selected_cmp_outp", "selected_cmp_outn", "en_selected",
                                 "amux"),
        front_idle=_frontend("idle", "clk_cmp", "idle_cmp_outp", "idle_cmp_outn", "en_idle", "idle_amux"),
        probe=bufbench.PROBE, loads=loads, standin=STANDIN, step=STEP, **times)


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
        "current": phase_deck(sizes, generated, TITLES["current"], CURRENT_CONTROL),
        "mux_ron": RON_DECK.format(generated=generated, current=RON_CURRENT, step=_number(RON_STEP_V)),
        "mux_leak": leak_deck(sizes, generated),
        "pad_phase": pad_deck(sizes, generated),
    }


# measurements

class BenchError(ValueError):
    """A front-end bench whose output cannot be measured."""


def _finite(*values):
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BenchError(f"a figure is not a finite number: {values}")


def bracketed_load(light_f, heavy_f, trim_light_deg, trim_heavy_deg):
    """Fixed load at which a reference filter crosses with the front end at the trim temperature.

    The arguments are the two references' loads and the front end's phase minus each
    reference's at the trim temperature. A load found far outside the bracket would rest on
    an extrapolation, so it fails.
    """
    _finite(light_f, heavy_f, trim_light_deg, trim_heavy_deg)
    if heavy_f <= light_f:
        raise BenchError(f"the heavier reference ({heavy_f:g} F) must carry more than the lighter ({light_f:g} F)")
    # a heavier reference crosses later, so the front end's phase minus it falls with its load
    slope = (trim_heavy_deg - trim_light_deg) / (heavy_f - light_f)
    if not slope < 0:
        raise BenchError(f"the reference's crossing did not move later with its load ({-slope:g} deg/F)")
    load = light_f - trim_light_deg / slope
    span = heavy_f - light_f
    if not light_f - span <= load <= heavy_f + span:
        raise BenchError(f"the front end's load {load * 1e15:.2f} fF lies beyond the references' "
                         f"{light_f * 1e15:.2f} to {heavy_f * 1e15:.2f} fF by more than their span")
    return load


def at_load(light_f, heavy_f, light_deg, heavy_deg, load_f):
    """The front end's phase minus a reference's, for a reference carrying load_f, by linear interpolation."""
    _finite(light_f, heavy_f, light_deg, heavy_deg, load_f)
    return light_deg + (heavy_deg - light_deg) * (load_f - light_f) / (heavy_f - light_f)


def mux_error(light_f, heavy_f, trim, hot, sensitivity_deg_k):
    """Change of the post-trim error caused by the mux at the hot temperature, in C, and the load found.

    trim and hot each hold the front end's phase minus the light and the heavy reference's.
    Both filters are trimmed to one phase at the trim temperature, so what is left at the
    hot one is the phase difference over the sensitivity there.
    """
    _finite(sensitivity_deg_k)
    if sensitivity_deg_k <= 0:
        raise BenchError(f"the sensitivity must be positive, got {sensitivity_deg_k:g} deg/K")
    load = bracketed_load(light_f, heavy_f, *trim)
    difference = at_load(light_f, heavy_f, *hot, load)
    return difference / sensitivity_deg_k, load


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


def reference_loads(deck):
    """The light and heavy references' load, read from the deck."""
    import re
    loads = {}
    for instance in ("light", "heavy"):
        match = re.search(rf"^c{instance}_outp {instance}_outp 0 (\S+)$", deck, re.MULTILINE)
        if not match:
            raise BenchError(f"the deck gives the {instance} reference no load")
        loads[instance] = float(match.group(1))
    return loads


def leak_phases(text, vdd, period, intended):
    """Temperature of a mux_leak run and each instance's phase, the mean of its rising and falling crossing."""
    from . import phase
    time, values = phase.read_wrdata(text, len(LEAK_COLUMNS))
    waves = dict(zip(LEAK_COLUMNS, values))
    ran_at = sum(waves["temp"]) / len(waves["temp"])
    phase.check_temperature(ran_at, intended)
    found = {}
    for instance in LEAK_INSTANCES:
        result = phase.measure(time, waves["clock"], waves[instance], vdd, period)
        if result["zc"] == phase.NO_CROSSING_DEG:
            raise BenchError(f"{instance} did not cross in the last period")
        found[instance] = result["zc"]
    return ran_at, found


def leak_figures(folder, deck, vdd, period, intended, sensitivity):
    """Every figure of one mux_leak run. sensitivity maps the hot temperature to deg/K."""
    from pathlib import Path
    folder = Path(folder)
    loads = reference_loads(deck)
    hot_c, hot = leak_phases((folder / "hot.dat").read_text(), vdd, period, intended)
    _, trim = leak_phases((folder / "trim.dat").read_text(), vdd, period, TRIM_C)
    slope = sensitivity(hot_c)
    figures = {"temp_c": hot_c, "sensitivity_deg_k": slope}
    errors = []
    for pad in ("low", "high"):
        error, load = mux_error(loads["light"], loads["heavy"], (trim[pad] - trim["light"], trim[pad] - trim["heavy"]),
                                (hot[pad] - hot["light"], hot[pad] - hot["heavy"]), slope)
        figures[f"mux_error_pad_{pad}_c"] = error
        figures[f"mux_load_pad_{pad}_ff"] = load * 1e15
        errors.append(error)
    figures["mux_error_c"] = abs(worst_magnitude(errors))
    return figures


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
    ran_at = sum(waves["temp"]) / len(waves["temp"])
    phase.check_temperature(ran_at, intended)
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
ac lin 1 {frequency} {frequency}
let off_ff = -imag(i(vnode))/(2*pi*{frequency})*1e15
print off_ff
let level = vecmax(v(vdd))
alter ven dc = $&level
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
    r_scale, c_scale = solve.corner_scale(figures, corner)
    r_scale *= figures.segment_ratio(design.res_length_um, temp_c)
    tc = figures.segment_alpha(design.res_length_um, temp_c)
    point = solve.drawn_point(design)

    def crossing(load):
        loads = solve.loads_of(design, "built")
        loads["ground"] += load
        return solve.figures_at(point, design.vdd, r_scale, c_scale, loads, tc=tc, temp_c=temp_c)["phase"]

    return crossing(selected_f) - crossing(off_f) + 360.0 * design.f_drive_hz * delay_s
