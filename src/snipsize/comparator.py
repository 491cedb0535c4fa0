"""Double-tail dynamic comparator of ppf_core, with a latch clocked by its own first stage."""

import math
from dataclasses import dataclass

from . import kit
from .circuit import mos

BOLTZMANN = 1.380649e-23

# The input pair is n-type. At VDD/2 common mode, ss, 3.0 V and -40 C the nfet has
# 0.99 V threshold against 1.13 V for the pfet, so it keeps more overdrive.
INPUT_KIND = "nfet"

# fall of a first-stage node from VDD that turns the latch supply on, about the pfet threshold
LATCH_SWING_V = 1.0


# The tail is short and wide, so the first stage integrates for only about 0.2 ns and
# the sampling delay moves by tens of picoseconds with temperature. A long tail gave
# more gain and less offset, but a delay of 1.4 to 4.1 ns that moved by a nanosecond,
# which the one-point trim cannot remove.
@dataclass(frozen=True)
class ComparatorSizes:
    input_w_um: float = 12.0
    input_l_um: float = 1.0
    tail_w_um: float = 4.0
    tail_l_um: float = 0.5
    precharge_w_um: float = 1.0
    supply_w_um: float = 4.0
    latch_p_w_um: float = 2.0
    latch_n_w_um: float = 1.0
    reset_w_um: float = 1.0
    buffer_n_um: tuple = (1.0, 2.0)
    buffer_p_um: tuple = (2.0, 4.0)
    length_um: float = kit.MOS_LENGTH_UM


SIZES = ComparatorSizes()


def _mos(name, kind, drain, gate, source, width, length, group):
    return mos(name, kind, drain, gate, source, "vss" if kind == "nfet" else "vdd", width, length, group)


def devices(sizes=SIZES):
    """Devices of the comparator, on the ports of ppf_core and nets prefixed cmp_."""
    short = sizes.length_um
    parts = []

    # clock buffer
    stages = (("cmp_clk_b", "clk_cmp"), ("cmp_clk", "cmp_clk_b"))
    for index, ((out, inp), wn, wp) in enumerate(zip(stages, sizes.buffer_n_um, sizes.buffer_p_um)):
        parts.append(_mos(f"cmp_buf{index}n", "nfet", out, inp, "vss", wn, short, "cmp_clock"))
        parts.append(_mos(f"cmp_buf{index}p", "pfet", out, inp, "vdd", wp, short, "cmp_clock"))

    # first stage, integrating on cmp_dp and cmp_dn
    parts.append(_mos("cmp_tail", "nfet", "cmp_tail", "cmp_clk", "vss", sizes.tail_w_um, sizes.tail_l_um,
                      "cmp_stage1"))
    for side, inp in (("p", "ppf_outp"), ("n", "ppf_outn")):
        parts.append(_mos(f"cmp_in{side}", "nfet", f"cmp_d{side}", inp, "cmp_tail", sizes.input_w_um,
                          sizes.input_l_um, "cmp_stage1"))
    for side in ("p", "n"):
        parts.append(_mos(f"cmp_pre{side}", "pfet", f"cmp_d{side}", "cmp_clk", "vdd", sizes.precharge_w_um,
                          short, "cmp_stage1"))

    # latch, supplied and released by the first stage
    for side, other in (("p", "n"), ("n", "p")):
        out, opposite = f"cmp_out{side}", f"cmp_out{other}"
        parts.append(_mos(f"cmp_sup{side}", "pfet", f"cmp_s{side}", f"cmp_d{side}", "vdd", sizes.supply_w_um,
                          short, "cmp_latch"))
        parts.append(_mos(f"cmp_lat{side}p", "pfet", out, opposite, f"cmp_s{side}", sizes.latch_p_w_um, short,
                          "cmp_latch"))
        parts.append(_mos(f"cmp_lat{side}n", "nfet", out, opposite, "vss", sizes.latch_n_w_um, short,
                          "cmp_latch"))
        parts.append(_mos(f"cmp_rst{side}", "nfet", out, f"cmp_d{side}", "vss", sizes.reset_w_um, short,
                          "cmp_latch"))
    return parts


def pair_density(gm_s, temp_k=300.0, gamma=2 / 3):
    """Differential input-referred thermal noise density of the pair, 2 x 4kT gamma/gm, in V^2/Hz."""
    if min(gm_s, temp_k, gamma) <= 0:
        raise ValueError("the pair's noise density needs positive gm, temperature and gamma")
    return 8 * BOLTZMANN * temp_k * gamma / gm_s


def integrated_noise_v(density_v2_hz, integration_s):
    """Rms input noise of a first stage that integrates white noise of this density for integration_s.

    An integrator over T passes white noise of one-sided density S with a noise
    bandwidth of 1/(2T), so the variance is S/(2T).
    """
    if not (density_v2_hz > 0 and integration_s > 0):
        raise ValueError("the noise needs a positive density and integration time")
    return math.sqrt(density_v2_hz / (2 * integration_s))
