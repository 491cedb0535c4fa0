"""Test buffer test_buf: a rail-to-rail unity-gain amplifier from mux_out to the pad, on vdd_test."""

from dataclasses import dataclass

from . import kit
from .circuit import Cell, Device, mos

PORTS = ("vdd_test", "vss", "en", "in", "out")

TITLES = {"enable": "enable", "reference": "reference, a beta multiplier with its start-up",
          "bias": "bias", "inputs": "input pairs and the tail switch", "summing": "folded cascode summing",
          "class_ab": "class AB control", "output": "output", "compensation": "Miller capacitors"}


# Widths and lengths in um. The beta multiplier fixes the gm of mb1 at 1/rb, so every gm of
# the amplifier follows 1/rb over process and temperature, and with it the bandwidth.
@dataclass(frozen=True)
class BufferSizes:
    # reference
    ref_n_w: float = 4.0
    ref_p_w: float = 10.0
    ref_res_l: float = 5.0
    startup_l: float = 16.0
    switch_ref_w: float = 2.0
    # input stage
    tail_n_w: float = 12.0
    tail_p_w: float = 30.0
    tail_switch_w: float = 16.0
    input_n_w: float = 6.0
    input_p_w: float = 12.0
    input_l: float = 0.5
    # summing stage
    top_w: float = 30.0
    bottom_w: float = 24.0
    cascode_p_w: float = 15.0
    cascode_n_w: float = 7.5
    cascode_bias_p_w: float = 4.0
    cascode_bias_n_w: float = 2.0
    # class AB control and output
    ab_n_w: float = 15.0
    ab_p_w: float = 18.0
    ab_ref_n_w: float = 24.0
    ab_ref_p_w: float = 30.0
    out_ref_n_w: float = 7.4
    out_ref_p_w: float = 18.5
    out_n_w: float = 120.0
    out_p_w: float = 300.0
    miller_side: float = 14.2
    # switches that hold the bias and output gates off while en is low
    switch_w: float = 1.0
    switch_l: float = 0.5
    logic_n_w: float = 0.42
    logic_p_w: float = 2.0


SIZES = BufferSizes()

SUPPLY = {"nfet": "vss", "pfet": "vdd_test"}


def _mos(name, kind, drain, gate, source, width, length, group):
    return mos(name, kind, drain, gate, source, SUPPLY[kind], width, length, group)


def test_buf(sizes=SIZES):
    s = sizes
    short, bias_l = kit.MOS_LENGTH_UM, 1.0
    d = []

    # en_b is high while the buffer is off. The inverter's nfet leaks across the whole
    # supply then, so it is long and narrow.
    d += [_mos("en_n", "nfet", "en_b", "en", "vss", s.logic_n_w, 1.0, "enable"),
          _mos("en_p", "pfet", "en_b", "en", "vdd_test", s.logic_p_w, short, "enable")]

    # beta multiplier
    d += [_mos("ref1", "nfet", "nb", "nb", "vss", s.ref_n_w, bias_l, "reference"),
          _mos("ref2", "nfet", "pb", "nb", "rs", 4 * s.ref_n_w, bias_l, "reference"),
          Device("rref", kit.RES_HIGH_PO.model, ("rs", "vss", "vss"), {"l": s.ref_res_l}, "reference"),
          _mos("ref3", "pfet", "pb", "pb", "vdd_test", s.ref_p_w, bias_l, "reference"),
          _mos("ref4", "pfet", "nb", "pb", "vdd_test", s.ref_p_w, bias_l, "reference"),
          _mos("nb_off", "nfet", "nb", "en_b", "vss", s.switch_w, s.switch_l, "reference"),
          _mos("pb_off", "pfet", "pb", "en", "vdd_test", s.switch_w, s.switch_l, "reference")]

    # Start-up: st is pulled up while nb is still low and pulls pb down until the loop runs.
    # The pull-up is long, because it draws about 2 uA for as long as the buffer is on.
    d += [_mos("st_p", "pfet", "st", "en_b", "vdd_test", s.switch_w / 2, s.startup_l, "reference"),
          _mos("st_n", "nfet", "st", "nb", "vss", 2 * s.switch_w, short, "reference"),
          _mos("st_off", "nfet", "st", "en_b", "vss", s.switch_w, s.switch_l, "reference"),
          _mos("st", "nfet", "pb", "st", "vss", s.logic_n_w, 1.0, "reference")]

    # cascode, class AB and tail switch references
    d += [_mos("pcas_n", "nfet", "pcas", "nb", "vss", s.ref_n_w, bias_l, "bias"),
          _mos("pcas", "pfet", "pcas", "pcas", "vdd_test", s.cascode_bias_p_w, bias_l, "bias"),
          _mos("pcas_off", "pfet", "pcas", "en", "vdd_test", s.switch_w, s.switch_l, "bias"),
          _mos("ncas_p", "pfet", "ncas", "pb", "vdd_test", s.ref_p_w, bias_l, "bias"),
          _mos("ncas", "nfet", "ncas", "ncas", "vss", s.cascode_bias_n_w, bias_l, "bias"),
          _mos("abn_p", "pfet", "abn", "pb", "vdd_test", s.ref_p_w, bias_l, "bias"),
          _mos("abn1", "nfet", "abn", "abn", "abn2", s.ab_ref_n_w, bias_l, "bias"),
          _mos("abn2", "nfet", "abn2", "abn2", "vss", s.out_ref_n_w, short, "bias"),
          _mos("abp_n", "nfet", "abp", "nb", "vss", s.ref_n_w, bias_l, "bias"),
          _mos("abp1", "pfet", "abp", "abp", "abp2", s.ab_ref_p_w, short, "bias"),
          _mos("abp2", "pfet", "abp2", "abp2", "vdd_test", s.out_ref_p_w, short, "bias"),
          _mos("abp_off", "pfet", "abp", "en", "vdd_test", s.switch_w, s.switch_l, "bias"),
          _mos("abn_off", "nfet", "abn", "en_b", "vss", s.switch_w, s.switch_l, "bias"),
          _mos("vref_p", "pfet", "vref", "pb", "vdd_test", s.ref_p_w, bias_l, "bias"),
          _mos("vref", "nfet", "vref", "vref", "vss", s.switch_ref_w, bias_l, "bias")]

    # Input pairs. Only the p pair has a tail of its own. Once the common mode rises past
    # vref the switch hands its current to the n pair, so the two pairs never add their gm.
    d += [_mos("tail_p", "pfet", "tp", "pb", "vdd_test", s.tail_p_w, bias_l, "inputs"),
          _mos("in_p1", "pfet", "b1", "out", "tp", s.input_p_w, s.input_l, "inputs"),
          _mos("in_p2", "pfet", "b2", "in", "tp", s.input_p_w, s.input_l, "inputs"),
          _mos("tail_sw", "pfet", "sw", "vref", "tp", s.tail_switch_w, short, "inputs"),
          _mos("tail_sd", "nfet", "sw", "sw", "vss", s.tail_n_w, bias_l, "inputs"),
          _mos("tail_n", "nfet", "tn", "sw", "vss", s.tail_n_w, bias_l, "inputs"),
          _mos("in_n1", "nfet", "a1", "out", "tn", s.input_n_w, s.input_l, "inputs"),
          _mos("in_n2", "nfet", "a2", "in", "tn", s.input_n_w, s.input_l, "inputs")]

    # summing stage, gp and gn at the end of the second branch
    d += [_mos("top1", "pfet", "a1", "pb", "vdd_test", s.top_w, bias_l, "summing"),
          _mos("top2", "pfet", "a2", "pb", "vdd_test", s.top_w, bias_l, "summing"),
          _mos("casp1", "pfet", "c1", "pcas", "a1", s.cascode_p_w, short, "summing"),
          _mos("casp2", "pfet", "gp", "pcas", "a2", s.cascode_p_w, short, "summing"),
          _mos("casn1", "nfet", "d1", "ncas", "b1", s.cascode_n_w, short, "summing"),
          _mos("casn2", "nfet", "gn", "ncas", "b2", s.cascode_n_w, short, "summing"),
          _mos("bot1", "nfet", "b1", "d1", "vss", s.bottom_w, bias_l, "summing"),
          _mos("bot2", "nfet", "b2", "d1", "vss", s.bottom_w, bias_l, "summing")]

    # floating source of the first branch, and the class AB pair of the second
    # The class AB nfets stand across the whole supply while the buffer is off, and at
    # 0.5 um they leaked a third of the off current at ff and 125 C.
    d += [_mos("fn1", "nfet", "c1", "abn", "d1", s.ab_n_w, bias_l, "class_ab"),
          _mos("fp1", "pfet", "d1", "abp", "c1", s.ab_p_w, short, "class_ab"),
          _mos("fn2", "nfet", "gp", "abn", "gn", s.ab_n_w, bias_l, "class_ab"),
          _mos("fp2", "pfet", "gn", "abp", "gp", s.ab_p_w, short, "class_ab")]

    d += [_mos("out_p", "pfet", "out", "gp", "vdd_test", s.out_p_w, short, "output"),
          _mos("out_n", "nfet", "out", "gn", "vss", s.out_n_w, short, "output"),
          _mos("gp_off", "pfet", "gp", "en", "vdd_test", s.switch_w, s.switch_l, "output"),
          _mos("gn_off", "nfet", "gn", "en_b", "vss", s.switch_w, s.switch_l, "output")]

    d += [Device(f"cc{side}", kit.CAP_MIM_M3_1.model, (gate, "out"), {"w": s.miller_side, "l": s.miller_side},
                 "compensation") for side, gate in (("p", "gp"), ("n", "gn"))]
    return Cell("test_buf", PORTS, tuple(d))
