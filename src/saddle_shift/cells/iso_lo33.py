"""iso_lo33: the down shifter from VDDH = 3.3 V to VDDL that holds Y low while VDDH is down.

A thick-oxide NAND of A and VDDH on VDDL (MPA, MPH, MNA, MNH) gives AN, and an lv inverter on VDDL
(MN2, MP2) drives Y. MPA and MPH share their AN diffusion in the VDDL NWell under one ThickGateOx
tongue, and two poly lines carry A and VDDH from them up to MNA and MNH, which sit in series in the
thick NMOS row. VDDH reaches its poly line on Metal1 from the VDDH ntap1 above MNH.
"""

from saddle_shift.cells.circuit import PORT_NAMES, Device
from saddle_shift.cells.down import (corner_ptap, implant_bar, input_pin, output_end, output_inverter, output_pin,
                                     output_strings, vss_spine)
from saddle_shift.cells.wilson import GATE_CONTACT_CENTRE, IMPLANT_MARGIN, METAL1_SPACE, TAP_WIDTH
from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import (Diffusion, Gate, Rect, first_gate_offset, gate_contact, p_implant, place,
                                       string_length, tap, via1, via2)
from saddle_shift.draw.slice import frame, metal1, metal2, side_margin, tongue_over, width_for
from saddle_shift.grid import TOLERANCE, snap
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

NAME = "iso_lo33"
FAMILY = "lh33"
PORTS = PORT_NAMES
DOMAINS = {"A": "VDDH", "Y": "VDDL"}
# A swings to VDDH and drives the thick-oxide NAND on VDDL
INPUT_STAGE = "VDDL"
ISOLATION = "VDDH"

DEVICES = {
    "MPA": Device("hv_pmos", 0.42, 0.40),
    "MPH": Device("hv_pmos", 0.42, 0.40),
    "MNA": Device("hv_nmos", 0.56, 0.45),
    "MNH": Device("hv_nmos", 0.56, 0.45),
    "MP2": Device("lv_pmos", 0.48, 0.13),
    "MN2": Device("lv_nmos", 0.42, 0.13),
}

# Thick gates over one active keep Gat.b1 apart, so the uncontacted NS grows from Gat.b to that.
THICK_GATE_EXTRA = snap(rule("Gat.b1") - rule("Gat.b"))

# thick PMOS in the VDDL NWell, NW.c1 inside both of its edges
THICK_PMOS_BOTTOM = snap(TEMPLATE.lv_nwell_bottom + rule("NW.c1"))
THICK_PMOS_TOP = snap(TEMPLATE.lv_nwell_top - rule("NW.c1"))


def check_devices(devices: dict) -> None:
    if set(devices) != set(DEVICES):
        raise ValueError(f"{NAME} has the devices {', '.join(DEVICES)}")
    for name, device in devices.items():
        if device.kind != DEVICES[name].kind:
            raise ValueError(f"{NAME}: {name} must be {DEVICES[name].kind}")
        if device.fingers != 1:
            raise ValueError(f"{NAME}: {name} is drawn as one finger")
    for pair in (("MPA", "MPH"), ("MNA", "MNH")):
        if abs(devices[pair[0]].width - devices[pair[1]].width) > TOLERANCE:
            raise ValueError(f"{NAME}: {' and '.join(pair)} share a diffusion and must have one width")
    room = THICK_PMOS_TOP - THICK_PMOS_BOTTOM
    if devices["MPA"].width > room + TOLERANCE:
        raise ValueError(f"{NAME}: MPA and MPH are {devices['MPA'].width} um wide, and a finger in the VDDL "
                         f"NWell takes at most {room:.2f} um")


def gates_middle(items: list) -> float:
    """Distance from a string's left edge to the midpoint of its first and last gate centres."""
    return (first_gate_offset(items) + string_length(items) - first_gate_offset(items[::-1])) / 2


def draw(devices=None):
    """Return the slice as a Canvas and its width."""
    devices = devices or DEVICES
    check_devices(devices)
    canvas = Canvas(NAME)

    # strings
    track_clear = snap(TEMPLATE.vddl_track_bottom - METAL1_SPACE)
    nand_p = [Diffusion("VDDL"), Gate("MPA", devices["MPA"].length), Diffusion("AN", metal_top=track_clear),
              Gate("MPH", devices["MPH"].length), Diffusion("VDDL")]
    nand_n = [Diffusion("AN"), Gate("MNA", devices["MNA"].length),
              Diffusion("NS", extra=THICK_GATE_EXTRA, contacted=False), Gate("MNH", devices["MNH"].length),
              Diffusion("VSS")]
    outputs = output_strings(devices)

    # horizontal plan: the tongue TGO.e/2 inside the left side, the NMOS pair centred on the PMOS pair
    # and the lv pair TGO.b right of the tongue
    nand_p_x0 = snap(side_margin(rule("TGO.e")) + rule("TGO.a"))
    nand_p_end = snap(nand_p_x0 + string_length(nand_p))
    nand_n_x0 = snap(nand_p_x0 + gates_middle(nand_p) - gates_middle(nand_n))
    pmos_top = snap(THICK_PMOS_BOTTOM + devices["MPA"].width)
    tongue = tongue_over(Rect(nand_p_x0, THICK_PMOS_BOTTOM, nand_p_end, pmos_top))
    end = output_end(tongue, outputs)
    width = width_for(end + rule("pSD.c") + IMPLANT_MARGIN)
    strap_mid = frame(canvas, width, thick=True, tongues=[tongue])

    # thick-oxide NAND, one poly line for A and one for VDDH
    nand_p_at = place(canvas, nand_p_x0, devices["MPA"].width, nand_p, bottom=THICK_PMOS_BOTTOM)
    nand_n_at = place(canvas, nand_n_x0, devices["MNA"].width, nand_n, bottom=TEMPLATE.hvn_bottom)
    p_implant(canvas, [nand_p_at.active], thick=True)
    for upper, lower in (("MNA", "MPA"), ("MNH", "MPH")):
        gate_n, gate_p = nand_n_at.gates[upper], nand_p_at.gates[lower]
        if min(gate_n.x1, gate_p.x1) - max(gate_n.x0, gate_p.x0) < rule("Gat.a") - TOLERANCE:
            raise ValueError(f"{NAME}: {lower} and {upper} overlap by less than Gat.a, so no poly line joins them")
        canvas.rect(layers.GATPOLY, max(gate_n.x0, gate_p.x0), gate_p.y1, min(gate_n.x1, gate_p.x1), gate_n.y0)

    # lv output inverter
    output_n_at, output_p_at = output_inverter(canvas, devices, outputs, end)
    mn2 = output_n_at.gates["MN2"]
    implant_bar(canvas, nand_p_at.active, output_p_at.active)

    # ptap1 in the bottom left corner, VDDH ntap1 over MNH
    corner_ptap(canvas)
    mnh = nand_n_at.gates["MNH"]
    ntap_x0 = snap(mnh.xc - TAP_WIDTH / 2)
    ntap_m1 = tap(canvas, ntap_x0, TEMPLATE.hvp_bottom, ntap_x0 + TAP_WIDTH, TEMPLATE.hvp_top, p_type=False)

    # VDDH from the strap to the ntap1, and down on Metal1 to the gates of MNH and MPH
    via1(canvas, ntap_m1.xc, ntap_m1.yc)
    metal2(canvas, ntap_m1.xc, ntap_m1.yc, strap_mid)
    via2(canvas, ntap_m1.xc, strap_mid)
    y_vddh = snap(TEMPLATE.hvn_top + GATE_CONTACT_CENTRE)
    gate_contact(canvas, mnh, y_vddh)
    metal1(canvas, mnh.xc, y_vddh, ntap_m1.xc, ntap_m1.yc)

    # supplies
    for strip in (nand_p_at.strip(0), nand_p_at.strip(2), output_p_at.strip(0)):
        metal1(canvas, strip.xc, strip.yc, strip.xc, TEMPLATE.vddl_track_bottom + rule("M1.a") / 2)
    vss_n, vss_out = nand_n_at.strip(2), output_n_at.strip(0)
    metal1(canvas, vss_n.xc, vss_n.yc, vss_n.xc, TEMPLATE.height)
    metal1(canvas, vss_out.xc, vss_out.yc, vss_out.xc, 0)

    # AN: the PMOS drain leaves downward to MN2's gate, and MNA's drain comes down on Metal2 across the
    # VDDL track
    an_low, an_high = nand_p_at.strip(1), nand_n_at.strip(0)
    y_an = snap(TEMPLATE.lvn_top + GATE_CONTACT_CENTRE)
    gate_contact(canvas, mn2, y_an)
    metal1(canvas, an_low.xc, an_low.yc, an_low.xc, y_an)
    metal1(canvas, an_high.xc, y_an, mn2.xc, y_an)
    via1(canvas, an_high.xc, y_an)
    via1(canvas, an_high.xc, an_high.yc)
    metal2(canvas, an_high.xc, y_an, an_high.yc)

    spine = vss_spine(canvas)

    # A on MNA's gate, under the thick NMOS row
    mna = nand_n_at.gates["MNA"]
    y_a = snap(TEMPLATE.hvn_bottom - GATE_CONTACT_CENTRE)
    gate_contact(canvas, mna, y_a)
    a_track = input_pin(canvas, mna, y_a, [spine, an_high.xc], width)

    output_pin(canvas, output_n_at, output_p_at, [spine, an_high.xc, a_track], width)
    return canvas, width
