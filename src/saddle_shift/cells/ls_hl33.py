"""ls_hl33: the down shifter from VDDH = 3.3 V to VDDL.

A thick-oxide inverter on VDDL (MN1, MP1) takes A to AN, and an lv inverter on VDDL (MN2, MP2)
drives Y. MP1 sits in the VDDL NWell under a ThickGateOx tongue that hangs from the band, with its
single 0.42 um finger between NW.c1 of both well edges, and one poly line carries A from MP1 up to
MN1 in the thick NMOS row. The VDDH NWell holds only its ntap1 on the strap, as the template asks.
"""

from saddle_shift.cells.circuit import PORT_NAMES, Device
from saddle_shift.cells.down import (corner_ptap, implant_bar, input_pin, output_end, output_inverter, output_pin,
                                     output_strings, vss_spine)
from saddle_shift.cells.wilson import GATE_CONTACT_CENTRE, IMPLANT_MARGIN, METAL1_SPACE, TAP_WIDTH
from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import (Diffusion, Gate, Rect, gate_contact, p_implant, place, string_length, tap, via1,
                                       via2)
from saddle_shift.draw.slice import frame, metal1, metal2, side_margin, tongue_over, width_for
from saddle_shift.grid import TOLERANCE, snap
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

NAME = "ls_hl33"
FAMILY = "lh33"
PORTS = PORT_NAMES
DOMAINS = {"A": "VDDH", "Y": "VDDL"}
# A swings to VDDH and drives the thick-oxide inverter MP1 and MN1 on VDDL
INPUT_STAGE = "VDDL"

DEVICES = {
    "MP1": Device("hv_pmos", 0.42, 0.40),
    "MN1": Device("hv_nmos", 0.56, 0.45),
    "MP2": Device("lv_pmos", 0.48, 0.13),
    "MN2": Device("lv_nmos", 0.42, 0.13),
}

# thick PMOS in the VDDL NWell, NW.c1 inside both of its edges
THICK_PMOS_BOTTOM = snap(TEMPLATE.lv_nwell_bottom + rule("NW.c1"))
THICK_PMOS_TOP = snap(TEMPLATE.lv_nwell_top - rule("NW.c1"))


def check_devices(devices: dict) -> None:
    if set(devices) != set(DEVICES):
        raise ValueError(f"{NAME} has the devices {', '.join(DEVICES)}")
    kinds = {name: device.kind for name, device in DEVICES.items()}
    for name, device in devices.items():
        if device.kind != kinds[name]:
            raise ValueError(f"{NAME}: {name} must be {kinds[name]}")
        if device.fingers != 1:
            raise ValueError(f"{NAME}: {name} is drawn as one finger")
    room = THICK_PMOS_TOP - THICK_PMOS_BOTTOM
    if devices["MP1"].width > room + TOLERANCE:
        raise ValueError(f"{NAME}: MP1 is {devices['MP1'].width} um wide, and a finger in the VDDL NWell "
                         f"takes at most {room:.2f} um")


def draw(devices=None):
    """Return the slice as a Canvas and its width."""
    devices = devices or DEVICES
    check_devices(devices)
    canvas = Canvas(NAME)

    # strings, drains on the right
    track_clear = snap(TEMPLATE.vddl_track_bottom - METAL1_SPACE)
    input_p = [Diffusion("VDDL"), Gate("MP1", devices["MP1"].length), Diffusion("AN", metal_top=track_clear)]
    input_n = [Diffusion("VSS"), Gate("MN1", devices["MN1"].length), Diffusion("AN")]
    outputs = output_strings(devices)

    # horizontal plan: the tongue TGO.e/2 inside the left side, the lv pair TGO.b right of it
    input_p_x0 = snap(side_margin(rule("TGO.e")) + rule("TGO.a"))
    input_end = snap(input_p_x0 + string_length(input_p))
    input_n_x0 = snap(input_end - string_length(input_n))
    mp1_top = snap(THICK_PMOS_BOTTOM + devices["MP1"].width)
    tongue = tongue_over(Rect(input_p_x0, THICK_PMOS_BOTTOM, input_end, mp1_top))
    end = output_end(tongue, outputs)
    width = width_for(end + rule("pSD.c") + IMPLANT_MARGIN)
    strap_mid = frame(canvas, width, thick=True, tongues=[tongue])

    # thick-oxide input inverter
    input_p_at = place(canvas, input_p_x0, devices["MP1"].width, input_p, bottom=THICK_PMOS_BOTTOM)
    input_n_at = place(canvas, input_n_x0, devices["MN1"].width, input_n, bottom=TEMPLATE.hvn_bottom)
    p_implant(canvas, [input_p_at.active], thick=True)
    mp1, mn1 = input_p_at.gates["MP1"], input_n_at.gates["MN1"]
    canvas.rect(layers.GATPOLY, max(mp1.x0, mn1.x0), mp1.y1, min(mp1.x1, mn1.x1), mn1.y0)

    # lv output inverter
    output_n_at, output_p_at = output_inverter(canvas, devices, outputs, end)
    mn2 = output_n_at.gates["MN2"]
    implant_bar(canvas, input_p_at.active, output_p_at.active)

    # taps
    corner_ptap(canvas)
    ntap_x0 = snap(width / 2 - TAP_WIDTH / 2)
    ntap_m1 = tap(canvas, ntap_x0, TEMPLATE.hvp_bottom, ntap_x0 + TAP_WIDTH, TEMPLATE.hvp_top, p_type=False)

    # VDDH ntap1 to the strap
    via1(canvas, ntap_m1.xc, ntap_m1.yc)
    metal2(canvas, ntap_m1.xc, ntap_m1.yc, strap_mid)
    via2(canvas, ntap_m1.xc, strap_mid)

    # supplies of the two inverters
    vddl_p, vss_n = input_p_at.strip(0), input_n_at.strip(0)
    metal1(canvas, vddl_p.xc, vddl_p.yc, vddl_p.xc, TEMPLATE.vddl_track_bottom + rule("M1.a") / 2)
    metal1(canvas, vss_n.xc, vss_n.yc, vss_n.xc, TEMPLATE.height)
    vss_out, vddl_out = output_n_at.strip(0), output_p_at.strip(0)
    metal1(canvas, vss_out.xc, vss_out.yc, vss_out.xc, 0)
    metal1(canvas, vddl_out.xc, vddl_out.yc, vddl_out.xc, TEMPLATE.vddl_track_bottom + rule("M1.a") / 2)

    # AN: MP1's drain leaves downward, MN1's drain crosses the VDDL track on Metal2
    an_low, an_high = input_p_at.strip(1), input_n_at.strip(1)
    y_an = snap(TEMPLATE.lvn_top + GATE_CONTACT_CENTRE)
    gate_contact(canvas, mn2, y_an)
    metal1(canvas, an_low.xc, an_low.yc, an_low.xc, y_an)
    metal1(canvas, an_low.xc, y_an, mn2.xc, y_an)
    via1(canvas, an_low.xc, y_an)
    via1(canvas, an_low.xc, an_high.yc)
    metal1(canvas, an_low.xc, an_high.yc, an_high.xc, an_high.yc)
    metal2(canvas, an_low.xc, y_an, an_high.yc)

    spine = vss_spine(canvas)

    # A on MN1's gate, under the thick NMOS row
    y_a = snap(TEMPLATE.hvn_bottom - GATE_CONTACT_CENTRE)
    gate_contact(canvas, mn1, y_a)
    a_track = input_pin(canvas, mn1, y_a, [spine, an_low.xc], width)

    output_pin(canvas, output_n_at, output_p_at, [spine, an_low.xc, a_track], width)
    return canvas, width
