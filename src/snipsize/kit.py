"""Figures of the kit's devices that the sizing steps use."""

from dataclasses import dataclass
from pathlib import Path

from .spec import pdk_root

MODEL_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class ResistorUnit:
    model: str
    width_um: float
    ohm_per_um: float
    fixed_ohm: float
    head_ohm: float

    def length_um(self, ohms):
        return (ohms - self.fixed_ohm) / self.ohm_per_um

    def ohms(self, length_um):
        return self.fixed_ohm + self.ohm_per_um * length_um


@dataclass(frozen=True)
class MimUnit:
    model: str
    farad_per_um2: float
    edge_um: float

    def side_um(self, farads):
        return (farads / self.farad_per_um2) ** 0.5 - self.edge_um

    def farads(self, width_um, length_um):
        return self.farad_per_um2 * (width_um + self.edge_um) * (length_um + self.edge_um)


# tt, 25 C, combined models, one ngspice op per length (l = 20, 50 and 100 um).
# The head is the kit's rhead term, 345.8 ohm.um over (weff + 0.156 um), which
# carries no temperature coefficient; the rest of fixed_ohm is body.
RES_HIGH_PO = ResistorUnit(
    model=MODEL_PREFIX + "res_high_po_0p35", width_um=0.35,
    ohm_per_um=993.94, fixed_ohm=963.1, head_ohm=716.0)

# The MIM model is area only: 2 fF/um2 over (w + 0.15 um)(l + 0.15 um) at tt.
CAP_MIM_M3_1 = MimUnit(model=MODEL_PREFIX + "cap_mim_m3_1", farad_per_um2=2.0e-15, edge_um=0.15)

# Channel resistance per micron of width at ss, 3.0 V, 125 C, L = 0.5 um,
# gate at the rail and 50 mV across the channel.
RON_OHM_UM = {"nfet_g5v0d10v5": 3256.0, "pfet_g5v0d10v5": 9711.0}

MOS_LENGTH_UM = 0.5


def model(name):
    return MODEL_PREFIX + name


def combined_lib(kit="sky130A"):
    return Path(pdk_root()) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
