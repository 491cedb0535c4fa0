"""Circuit of ppf_core: the split-element PPF, its two drivers and the comparator."""

import re

from . import comparator, kit
from .circuit import Cell, Device

PORTS = ("vdd", "vss", "clk_drive", "clk_cmp", "ppf_outp", "ppf_outn", "drv_p", "drv_n", "cmp_outp", "cmp_outn")

# Which clock phase feeds each driver's input. drv_p follows clk_drive and drv_n
# is its complement.
DRIVER_INPUTS = {"drv_p": "clk_b", "drv_n": "clk_d"}

# Each half: R1 to the in-phase drive, R2 to the opposite one, C1 to the
# opposite drive and C2 to the in-phase one.
HALVES = {
    "p": {"out": "ppf_outp", "inphase": "drv_p", "opposite": "drv_n"},
    "n": {"out": "ppf_outn", "inphase": "drv_n", "opposite": "drv_p"},
}


# differential nets of the comparator, whose p and n members are drawn as images of each other
COMPARATOR_PAIRS = ("cmp_out", "cmp_d", "cmp_s")


def mirror_net(net):
    """The net of the other half that sits at the mirror image of net, or None for a net that has none."""
    for this, other in (("p", "n"), ("n", "p")):
        for role in ("out", "inphase"):
            if net == HALVES[this][role]:
                return HALVES[other][role]
    match = re.fullmatch(r"([rc][12])([pn])(_\d+)", net)
    if match:
        return match[1] + {"p": "n", "n": "p"}[match[2]] + match[3]
    if net[:-1] in COMPARATOR_PAIRS and net[-1:] in ("p", "n"):
        return net[:-1] + {"p": "n", "n": "p"}[net[-1]]
    return None


def _inverter(name, out, inp, wn, wp, length):
    return [Device(f"m{name}n", kit.model("nfet_g5v0d10v5"), (out, inp, "vss", "vss"), {"w": wn, "l": length}, name),
            Device(f"m{name}p", kit.model("pfet_g5v0d10v5"), (out, inp, "vdd", "vdd"), {"w": wp, "l": length}, name)]


def _chain(group, start, end, count, length):
    nodes = [start] + [f"{group}_{index}" for index in range(1, count)] + [end]
    return [Device(f"{group}_{index}", kit.RES_HIGH_PO.model, (nodes[index], nodes[index + 1], "vss"),
                   {"l": length}, group) for index in range(count)]


def _bank(group, top, bottom, count, side):
    return [Device(f"{group}_{index}", kit.CAP_MIM_M3_1.model, (top, bottom), {"w": side, "l": side}, group)
            for index in range(count)]


def ppf_core(sizes):
    length = sizes.mos_length_um
    devices = []

    # Clock phases, with a cross-coupled pair that aligns clk_b and clk_d. The layout
    # gives the first three to the left column (drv_p) and the rest to the right one,
    # the first of each beside its driver, where width costs no height. This order puts
    # pre_b and pre_d there and keeps clk_m inside the right column.
    cross = (sizes.pre_x_n_um, sizes.pre_x_p_um, length)
    devices += _inverter("pre_b", "clk_b", "clk_drive", sizes.pre_b_n_um, sizes.pre_b_p_um, length)
    devices += _inverter("pre_xb", "clk_b", "clk_d", *cross)
    devices += _inverter("pre_xd", "clk_d", "clk_b", *cross)
    devices += _inverter("pre_d", "clk_d", "clk_m", sizes.pre_d_n_um, sizes.pre_d_p_um, length)
    devices += _inverter("pre_m", "clk_m", "clk_drive", sizes.pre_m_n_um, sizes.pre_m_p_um, length)

    # drivers
    for drive, inp in DRIVER_INPUTS.items():
        devices += _driver(drive, inp, sizes)

    # filter halves
    for half, nets in HALVES.items():
        devices += _chain(f"r1{half}", nets["inphase"], nets["out"], sizes.n_r1, sizes.res_length_um)
        devices += _chain(f"r2{half}", nets["opposite"], nets["out"], sizes.n_r2, sizes.res_length_um)
        devices += _bank(f"c1{half}", nets["out"], nets["opposite"], sizes.n_c1, sizes.cap_side_um)
        devices += _bank(f"c2{half}", nets["out"], nets["inphase"], sizes.n_c2, sizes.cap_side_um)

    # comparator on the two outputs
    devices += comparator.devices()

    return Cell("ppf_core", PORTS, tuple(devices))


def _driver(drive, inp, sizes):
    length = sizes.mos_length_um
    devices = []
    for finger in range(sizes.drv_n_fingers):
        devices.append(Device(f"m{drive}n_{finger}", kit.model("nfet_g5v0d10v5"), (drive, inp, "vss", "vss"),
                              {"w": sizes.drv_n_finger_um, "l": length}, drive))
    for finger in range(sizes.drv_p_fingers):
        devices.append(Device(f"m{drive}p_{finger}", kit.model("pfet_g5v0d10v5"), (drive, inp, "vdd", "vdd"),
                              {"w": sizes.drv_p_finger_um, "l": length}, drive))
    return devices
