"""Devices of the kit that the cells use, and the figures the driver sizing assumes."""

from dataclasses import dataclass
from pathlib import Path

from .spec import pdk_root

MODEL_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    model: str
    width_um: float = 0.0


# The measured figures of both come from `snipsize kit` (design/kit.toml).
RES_HIGH_PO = Device(model=MODEL_PREFIX + "res_high_po_0p35", width_um=0.35)
CAP_MIM_M3_1 = Device(model=MODEL_PREFIX + "cap_mim_m3_1")

# Channel resistance per micron of width at ss, 3.0 V, 125 C, L = 0.5 um, gate at
# the rail and 50 mV across the channel. The driver test holds the drivers sized
# from it against ngspice.
RON_OHM_UM = {"nfet_g5v0d10v5": 3256.0, "pfet_g5v0d10v5": 9711.0}

MOS_LENGTH_UM = 0.5


def model(name):
    return MODEL_PREFIX + name


def combined_lib(kit="sky130A"):
    return Path(pdk_root()) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
