"""ls_wm_lh33: the Wilson-mirror level shifter from VDDL to VDDH = 3.3 V."""

from saddle_shift.cells import wilson
from saddle_shift.cells.circuit import PORT_NAMES, Device

NAME = "ls_wm_lh33"
FAMILY = "lh33"
PORTS = PORT_NAMES
DOMAINS = {"A": "VDDL", "Y": "VDDH"}
INPUT_STAGE = "VDDL"

DEVICES = {
    "MN3": Device("lv_nmos", 0.30, 0.13),
    "MP3": Device("lv_pmos", 0.30, 0.13),
    "MN1": Device("hv_nmos", 0.56, 0.45),
    "MN2": Device("hv_nmos", 0.56, 0.45),
    "MP1": Device("hv_pmos", 0.75, 0.40),
    "MP2": Device("hv_pmos", 0.30, 0.40),
    "MP4": Device("hv_pmos", 0.75, 0.40),
    "MN5": Device("hv_nmos", 0.30, 0.45),
    "MP5": Device("hv_pmos", 0.75, 0.40),
}


def draw(devices=None):
    """Return the slice as a Canvas and its width."""
    return wilson.draw(NAME, devices or DEVICES, thick=True)
