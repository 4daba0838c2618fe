"""ls_dcvs_lh33: the conventional DCVS level shifter from VDDL to VDDH = 3.3 V, the type I rival."""

from saddle_shift.cells import dcvs
from saddle_shift.cells.circuit import PORT_NAMES, Device

NAME = "ls_dcvs_lh33"
FAMILY = "lh33"
PORTS = PORT_NAMES
DOMAINS = {"A": "VDDL", "Y": "VDDH"}
INPUT_STAGE = "VDDL"

# The pull-downs are driven from VDDL and must beat the cross-coupled PMOS driven from VDDH at the
# contention corners, so they take two full-height fingers each against long, narrow PMOS.
DEVICES = {
    "MN3": Device("lv_nmos", 0.30, 0.13),
    "MP3": Device("lv_pmos", 0.30, 0.13),
    "MN1": Device("hv_nmos", 1.12, 0.45, fingers=2),
    "MN2": Device("hv_nmos", 1.12, 0.45, fingers=2),
    "MP1": Device("hv_pmos", 0.30, 1.30),
    "MP2": Device("hv_pmos", 0.30, 1.30),
    "MN5": Device("hv_nmos", 0.30, 0.45),
    "MP5": Device("hv_pmos", 0.75, 0.40),
}


def draw(devices=None):
    """Return the slice as a Canvas and its width."""
    return dcvs.draw(NAME, devices or DEVICES, thick=True)
