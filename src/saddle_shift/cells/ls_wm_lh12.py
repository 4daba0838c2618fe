"""ls_wm_lh12: the Wilson-mirror level shifter from VDDL to VDDH = 1.2 V, with lv devices throughout."""

from saddle_shift.cells import wilson
from saddle_shift.cells.circuit import PORT_NAMES, Device

NAME = "ls_wm_lh12"
FAMILY = "lh12"
PORTS = PORT_NAMES
DOMAINS = {"A": "VDDL", "Y": "VDDH"}
INPUT_STAGE = "VDDL"

DEVICES = {
    "MN3": Device("lv_nmos", 0.30, 0.20),
    "MP3": Device("lv_pmos", 0.48, 0.25),
    "MN1": Device("lv_nmos", 0.42, 0.40),
    "MN2": Device("lv_nmos", 0.56, 0.40),
    "MP1": Device("lv_pmos", 0.85, 0.25),
    "MP2": Device("lv_pmos", 0.30, 0.25),
    "MP4": Device("lv_pmos", 0.85, 0.25),
    "MN5": Device("lv_nmos", 0.56, 0.40),
    "MP5": Device("lv_pmos", 0.30, 0.13),
}


def draw(devices=None):
    """Return the slice as a Canvas and its width."""
    return wilson.draw(NAME, devices or DEVICES, thick=False)
