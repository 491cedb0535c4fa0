"""Test mux test_mux4 and the top cell ppf_frontend."""

from dataclasses import dataclass

from .circuit import Cell, Device, mos

# channel, node it carries
CHANNELS = ("ppf_outp", "ppf_outn", "drv_p", "drv_n")
SELECT = ("sel[1]", "sel[0]")
PORTS = ("vdd", "vss", "en", *SELECT, *CHANNELS, "mux_out")

TITLES = {"decoder": "decoder", "channels": "transmission gates", "shunt": "shunt on mux_out"}

FRONTEND_PORTS = ("vdd", "vss", "vdd_test", "clk_drive", "clk_cmp", "cmp_outp", "cmp_outn", *SELECT, "en", "amux")
CORE_PORTS = ("vdd", "vss", "clk_drive", "clk_cmp", "ppf_outp", "ppf_outn", "drv_p", "drv_n", "cmp_outp", "cmp_outn")


# Widths and lengths in um. A gate of gate_n_w/gate_p_w peaks near 2.1 kOhm at ss and 125 C
# for 4/8 um, and its off capacitance and leakage load the filter node it hangs on.
@dataclass(frozen=True)
class MuxSizes:
    gate_n_w: float = 4.0
    gate_p_w: float = 8.0
    gate_l: float = 0.5
    shunt_w: float = 1.0
    logic_n_w: float = 1.0
    logic_p_w: float = 2.0
    nand_n_w: float = 1.5
    nand_p_w: float = 1.0
    logic_l: float = 0.5


SIZES = MuxSizes()

SUPPLY = {"nfet": "vss", "pfet": "vdd"}


def _mos(name, kind, drain, gate, source, width, length, group):
    return mos(name, kind, drain, gate, source, SUPPLY[kind], width, length, group)


def _inverter(name, out, inp, s, group="decoder"):
    return [_mos(f"{name}_n", "nfet", out, inp, "vss", s.logic_n_w, s.logic_l, group),
            _mos(f"{name}_p", "pfet", out, inp, "vdd", s.logic_p_w, s.logic_l, group)]


def _nand3(name, out, inputs, s):
    """Three series nfets from out to vss, three parallel pfets."""
    devices = []
    upper = out
    for index, inp in enumerate(inputs):
        lower = "vss" if index == len(inputs) - 1 else f"{name}_s{index}"
        devices.append(_mos(f"{name}_n{index}", "nfet", upper, inp, lower, s.nand_n_w, s.logic_l, "decoder"))
        upper = lower
    devices += [_mos(f"{name}_p{index}", "pfet", out, inp, "vdd", s.nand_p_w, s.logic_l, "decoder")
                for index, inp in enumerate(inputs)]
    return devices


def channel_code(index):
    """sel[1] and sel[0] that pick a channel."""
    return (index >> 1) & 1, index & 1


def test_mux4(sizes=SIZES):
    s = sizes
    d = []

    # true and complement of every control input
    d += _inverter("en_inv", "en_b", "en", s)
    d += _inverter("sel1_inv", "sel1_b", "sel[1]", s)
    d += _inverter("sel0_inv", "sel0_b", "sel[0]", s)

    # channel k: on_b low selects it, on drives the nfet
    literals = {(1, 0): "sel1_b", (1, 1): "sel[1]", (0, 0): "sel0_b", (0, 1): "sel[0]"}
    for index in range(len(CHANNELS)):
        high, low = channel_code(index)
        d += _nand3(f"dec{index}", f"on_b{index}", ("en", literals[(1, high)], literals[(0, low)]), s)
        d += _inverter(f"drv{index}", f"on{index}", f"on_b{index}", s)

    for index, node in enumerate(CHANNELS):
        d += [_mos(f"gate{index}_n", "nfet", "mux_out", f"on{index}", node, s.gate_n_w, s.gate_l, "channels"),
              _mos(f"gate{index}_p", "pfet", "mux_out", f"on_b{index}", node, s.gate_p_w, s.gate_l, "channels")]

    d.append(_mos("shunt", "nfet", "mux_out", "en_b", "vss", s.shunt_w, s.gate_l, "shunt"))
    return Cell("test_mux4", PORTS, tuple(d))


def instance(name, cell, nets):
    """A subcircuit call of cell with its ports on nets, as a device of the top cell."""
    return Device(name, cell, tuple(nets), {}, "")


def ppf_frontend():
    """ppf_core, test_mux4 and test_buf, mux_out on the buffer's input and amux on its output."""
    core = instance("core", "ppf_core", CORE_PORTS)
    mux = instance("mux", "test_mux4", PORTS)
    buffer = instance("buf", "test_buf", ("vdd_test", "vss", "en", "mux_out", "amux"))
    return Cell("ppf_frontend", FRONTEND_PORTS, (core, mux, buffer))
