"""Testbenches of test_buf and the hand calculations they are held against."""

import math
import re

# The kit's analog pad netlist gives its diodes area=5e+13, which the diode models read
# as um2, so the benches use the kit's diode and metal5 resistor devices at the size
# the netlist evidently intends. The probe hangs on the pad side of the resistor.
PAD_STANDIN = """\
.subckt pad_standin core pad vddio vssio
r0 pad core sky130_fd_pr__res_generic_m5 w=253 l=0.1
d0 vssio core sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
d1 vssio core sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
d2 vssio core sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
d3 vssio core sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
d4 vssio core sky130_fd_pr__diode_pw2nd_11v0 area=50 perim=102
d5 core vddio sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
d6 core vddio sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
d7 core vddio sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
d8 core vddio sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
d9 core vddio sky130_fd_pr__diode_pd2nw_11v0 area=50 perim=102
.ends pad_standin
"""
PROBE = "10p"

# The lowest filter node of any corner in the driver table is 0.240 V (ff, -40 C), and
# the highest lies 0.248 V under its supply, so every bench sweeps the input from 0.24 V
# above vss to 0.24 V under vdd_test.
RAIL_MARGIN_V = 0.24

# levels of the ac bench, evenly over the input range; the middle one is VDD/2
AC_LEVELS = 9
# The least margin lies where the tail switch hands the current from one pair to the other,
# between about 1.25 and 1.57 V over the corners, in a dip narrower than the step between
# the nine levels, so the bench adds levels 50 mV apart over that region.
DENSE_LEVELS = (1.15, 0.05, 12)
FOLLOW_STEPS = 24
# Two periods at 100 ps read the extracted delays of three periods at 50 ps within 0.001 ns.
TRAN_STEP = "100p"
AC_FREQUENCY = "1.8e6"

# The pad's diodes have a supply of their own, so that vtest carries the buffer's current alone.
LOAD = f"""\
xpad out pad vddio vss pad_standin
vddio vddio 0 {{vdd}}
cprobe pad vss {PROBE}
"""

HEAD = """\
{title}
{generated}

xdut vdd_test vss en in out test_buf
vtest vdd_test 0 {{vdd}}
vvss vss 0 0
btemp temp_c 0 v=temper
"""

# test mode, input at VDD/2
ENABLED = """\
ven en 0 {{vdd}}
vin in 0 dc {{vdd/2}}
{load}
{standin}
.control
op
let temp_c = v(temp_c)
"""

DC_DECK = ENABLED + """\
print temp_c
let high = v(vdd_test) - {margin}
let step = (high - {margin})/{follow_steps}
set high = "$&high"
set step = "$&step"

* On the extracted netlist every point of this sweep needs gmin stepping, which makes a
* point cost about half a second, so the sweep takes few steps. The error is smooth
* over the range, and the steps include both ends.
dc vin {margin} $high $step
let error = abs(v(out) - v(in))
let follow_error_mv = 1000*vecmax(error)
let supply = -1e6*i(vtest)
let idd_ua = vecmax(supply)
print follow_error_mv idd_ua
.endc
.end
"""

# Mismatch samples run this deck alone: a dc sweep with the mismatch models on costs tens of seconds.
VOS_DECK = ENABLED + """\
let vos_mv = 1000*(v(out) - v(in))
print temp_c vos_mv
.endc
.end
"""

AC_DECK = """\
ven en 0 {{vdd}}
vin in 0 dc {{vdd/2}} ac 1
{load}
{standin}
.control
op
let temp_c = v(temp_c)
print temp_c
let supply = v(vdd_test)
let step = (supply - 2*{margin})/{intervals}
set step = "$&step"

* Each analysis makes a new plot, so the worst values are kept in shell variables.
set pm_min = 180
set cin_max = 0
set bw = 0
foreach index {indices}
  let level = {margin} + $index*$step
  if $index >= {intervals} + 1
    let level = {dense_start} + ($index - {intervals} - 1)*{dense_step}
  end
  alter vin dc = $&level
  ac lin 1 {frequency} {frequency}
  let cin = -imag(i(vin))/(2*pi*{frequency})*1e15
  if cin > $cin_max
    set cin_max = "$&cin"
  end
  ac dec 50 1e4 1e10
  let closed = v(out)/v(in)
  let loop = closed/(1 - closed)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity when loop_db=0
  meas ac phase find loop_phase at=unity
  let margin = 180 + phase
  if margin < $pm_min
    set pm_min = "$&margin"
  end
  if $index = {middle}
    let closed_db = db(closed)
    meas ac corner when closed_db=-3 fall=1
    let bandwidth = corner/1e6
    set bw = "$&bandwidth"
  end
end
let pm_deg = $pm_min
let bw_mhz = $bw
let cin_ff = $cin_max
print pm_deg bw_mhz cin_ff
.endc
.end
"""

OFF_DECK = """\
ven en 0 0
vin in 0 dc {{vdd/2}}
{load}
* a second buffer, off, with its output forced through a current sense; both supplies count
xforced vdd_forced vss en in forced_out test_buf
vforced_supply vdd_forced 0 {{vdd}}
vsense forced_out forced 0
vforce forced 0 0
{standin}
.control
op
let temp_c = v(temp_c)
print temp_c
let supply = v(vdd_test)
set supply = "$&supply"

* Each op makes a new plot, so the largest values are kept in shell variables.
set drawn_max = 0
set leak_max = 0
foreach fraction 0 0.25 0.5 0.75 1
  let level = $fraction*$supply
  alter vin dc = $&level
  alter vforce dc = $&level
  op
  let drawn = abs(1e9*i(vtest))
  let forced_drawn = abs(1e9*i(vforced_supply))
  if forced_drawn > drawn
    let drawn = forced_drawn
  end
  let leak = abs(1e9*i(vsense))
  if drawn > $drawn_max
    set drawn_max = "$&drawn"
  end
  if leak > $leak_max
    set leak_max = "$&leak"
  end
end
let ioff_na = $drawn_max
let out_leak_na = $leak_max
print ioff_na out_leak_na
.endc
.end
"""

# An ideal split filter half driven from rail to rail stands in for the selected node, so
# the buffer sees the node's own waveform. The buffer is enabled at 10 ns, and the crossings
# are timed in the second period, at least ten degrees after each edge.
TRAN_DECK = """\
.param fdrv={fdrv} tper={{1/fdrv}} tedge=200p
vdrive drive 0 pulse(0 {{vdd}} 0 {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
vopposite opposite 0 pulse({{vdd}} 0 0 {{tedge}} {{tedge}} {{tper/2-tedge}} {{tper}})
r1 drive in {r1}
r2 opposite in {r2}
c1 in opposite {c1}
c2 in drive {c2}
ven en 0 pulse(0 {{vdd}} 10n {{tedge}} {{tedge}} 1 2)
{load}
{standin}
.option reltol=1e-4
.tran {step} {{2*tper}} 0 {step}
.control
run
meas tran temp_c find v(temp_c) at=10n
let half = v(vdd_test)/2
meas tran half_v find half at=10n
meas tran node_rise when v(in)=$&half_v rise=1 from={rise_from}
meas tran pad_rise when v(pad)=$&half_v rise=1 from={rise_from}
meas tran node_fall when v(in)=$&half_v fall=1 from={fall_from}
meas tran pad_fall when v(pad)=$&half_v fall=1 from={fall_from}
let delay_rise_ns = 1e9*(pad_rise - node_rise)
let delay_fall_ns = 1e9*(pad_fall - node_fall)
let delay_ns = (delay_rise_ns + delay_fall_ns)/2
print delay_rise_ns delay_fall_ns delay_ns
.endc
.end
"""

TITLES = {
    "buf_dc": "* buf_dc: test_buf in test mode, follow error over the filter node range and current from vdd_test",
    "buf_vos": "* buf_vos: test_buf offset at VDD/2 in test mode",
    "buf_ac": "* buf_ac: test_buf loop phase margin and input capacitance over the input range, bandwidth at VDD/2",
    "buf_off": "* buf_off: test_buf held off by en with vdd_test up, supply current and output leakage",
    "buf_tran": "* buf_tran: delay of a filter node's crossing through test_buf to the pad",
}


def _at(periods, sizes):
    return f"{periods / sizes.f_drive_hz:.6g}"


def decks(sizes, generated):
    """Text of every test_buf bench, by name."""
    common = {"load": LOAD, "standin": PAD_STANDIN, "margin": RAIL_MARGIN_V}
    bodies = {
        "buf_dc": DC_DECK.format(follow_steps=FOLLOW_STEPS, **common),
        "buf_vos": VOS_DECK.format(**common),
        "buf_ac": AC_DECK.format(intervals=AC_LEVELS - 1, middle=(AC_LEVELS - 1) // 2, frequency=AC_FREQUENCY,
                                 indices=" ".join(str(index) for index in range(AC_LEVELS + DENSE_LEVELS[2])),
                                 dense_start=DENSE_LEVELS[0], dense_step=DENSE_LEVELS[1],
                                 **common),
        "buf_off": OFF_DECK.format(**common),
        "buf_tran": TRAN_DECK.format(fdrv=f"{sizes.f_drive_hz:.6g}", rise_from=_at(1 + 1 / 36, sizes),
                                     fall_from=_at(1.5 + 1 / 36, sizes), step=TRAN_STEP, r1=f"{sizes.r1_ohm:.6g}",
                                     r2=f"{sizes.r2_ohm:.6g}", c1=f"{sizes.c1_f:.6g}", c2=f"{sizes.c2_f:.6g}",
                                     **common),
    }
    return {name: HEAD.format(title=TITLES[name], generated=generated) + body for name, body in bodies.items()}


# hand calculations

def loop_model(gm_input, miller_f, gm_output, load_f):
    """Unity-gain frequency and second pole, in Hz, of the two-stage loop.

    The input pair's current charges both Miller capacitors, whose far ends gp and gn
    move together, and the output devices' gm drives the load.
    """
    values = (gm_input, miller_f, gm_output, load_f)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"the loop model needs positive gm and capacitances, got {values}")
    return gm_input / (2 * math.pi * miller_f), gm_output / (2 * math.pi * load_f)


def closed_loop(unity_hz, pole_hz):
    """Bandwidth (-3 dB, Hz), phase margin (deg) and low-frequency delay (s) of the follower.

    With T(s) = wu/(s(1 + s/p2)) the follower is 1/(1 + s/wu + s^2/(wu p2)), whose delay
    for a slow ramp is 1/wu.
    """
    if not (unity_hz > 0 and pole_hz > 0):
        raise ValueError("the loop needs a positive unity-gain frequency and second pole")
    wu, p2 = 2 * math.pi * unity_hz, 2 * math.pi * pole_hz
    wn = math.sqrt(wu * p2)
    zeta = p2 / (2 * wn)
    x = 1 - 2 * zeta ** 2
    bandwidth = wn * math.sqrt(x + math.sqrt(x * x + 1)) / (2 * math.pi)
    crossover = p2 * math.sqrt((math.sqrt(1 + 4 * (wu / p2) ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossover / p2))
    return bandwidth, margin, 1 / wu


# operating point of the hand calculation, in test mode at VDD/2
OP_DECK = """\
* buf_op: gm of test_buf's input pairs and output devices at VDD/2
xdut vdd_test vss en in out test_buf
vtest vdd_test 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vin in 0 dc {vdd/2}
cload out vss 10p
.control
op
print @m.xdut.xmin_n2.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xdut.xmin_p2.msky130_fd_pr__pfet_g5v0d10v5[gm]
print @m.xdut.xmout_n.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xdut.xmout_p.msky130_fd_pr__pfet_g5v0d10v5[gm]
.endc
.end
"""
OP_FIGURES = {"gm_input": ("xmin_n2", "xmin_p2"), "gm_output": ("xmout_n", "xmout_p")}
# the probe and the stand-in's 0.357 pF at 1.65 V (test_pad_standin_is_a_fair_pad)
LOAD_F = 10e-12 + 0.357e-12


def read_op(log):
    """Summed gm of the input pairs and of the output devices, from the op deck's log."""
    values = {}
    for name in (name for names in OP_FIGURES.values() for name in names):
        found = re.findall(rf"^@m\.xdut\.{name}\.\S+\[gm\] = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the op log holds {len(found)} gm of {name}, not one")
        values[name] = float(found[0])
    return {figure: sum(values[name] for name in names) for figure, names in OP_FIGURES.items()}


def miller_f(side_um, per_um2=2e-15, edge_um=0.15):
    """One Miller capacitor, C = c (side + edge)^2 with the kit figures of design/kit.toml."""
    return per_um2 * (side_um + edge_um) ** 2


# Hand figures against simulation at tt, 25 C and VDD/2. The hand delay reads about a quarter
# low, most likely because the output devices' gate-drain overlap adds to the Miller
# capacitors, which the hand figure leaves out; that was not isolated. Either tolerance fails
# a factor of two.
BANDWIDTH_TOLERANCE = 0.30
DELAY_TOLERANCE = 0.30


def within(predicted, simulated, tolerance):
    """True when predicted differs from simulated by at most tolerance of simulated."""
    for value in (predicted, simulated, tolerance):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"a comparison needs positive, finite figures, not {value!r}")
    return abs(predicted / simulated - 1) <= tolerance


def hand_figures(op, side_um):
    """Bandwidth (Hz), phase margin (deg) and crossing delay (s) from the operating point."""
    unity, pole = loop_model(op["gm_input"], 2 * miller_f(side_um), op["gm_output"], LOAD_F)
    return closed_loop(unity, pole)


# The stand-in alone at 1.65 V: its leakage from both rails and its capacitance at the
# drive frequency.
STANDIN_DECK = """\
* pad_standin: leakage and capacitance of the pad stand-in at 1.65 V
xpad core pad vddio 0 pad_standin
vddio vddio 0 3.3
vcore core 0 dc 1.65 ac 1
rpad pad 0 1e15
{standin}
.control
op
let leak_na = 1e9*abs(i(vcore))
print leak_na
ac lin 1 {frequency} {frequency}
let standin_pf = -imag(i(vcore))/(2*pi*{frequency})*1e12
print standin_pf
.endc
.end
""".format(standin=PAD_STANDIN, frequency=AC_FREQUENCY)
STANDIN_LEAK_NA = 1.0
STANDIN_PF = 5.0


def standin_verdict(leak_na, capacitance_pf):
    """Reasons the stand-in is not a fair pad, empty when it is."""
    for value in (leak_na, capacitance_pf):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ValueError(f"the stand-in figures must be finite and not negative, not {value!r}")
    reasons = []
    if leak_na > STANDIN_LEAK_NA:
        reasons.append(f"leaks {leak_na:.3g} nA at 1.65 V (at most {STANDIN_LEAK_NA:g})")
    if capacitance_pf > STANDIN_PF:
        reasons.append(f"shows {capacitance_pf:.3g} pF at 1.65 V (at most {STANDIN_PF:g})")
    return reasons
