"""Layout of the conventional DCVS level shifter, ls_dcvs_lh33.

The thick-oxide pull-downs MN1 and MN2 stand in one string in the NMOS row, with their VSS diffusions
joined on Metal2, and the cross-coupled pair MP1 and MP2 share their VDDH diffusion in the PMOS row.
N1 and N2 rise on Metal1 and cross under the PMOS row at two levels, N1 to MP2's gate and N2 to
MP1's gate. The output inverter, the lv input inverter and the taps sit where the Wilson cell has them.
"""

from saddle_shift.cells.wilson import (ACTIVE_SPACE, CONTACT, GATE_CONTACT_CENTRE, IMPLANT_MARGIN,
                                       IMPLANT_OVER_PMOS, IMPLANT_TO_NTAP, LANDING, METAL1_SPACE,
                                       METAL1_WIDTH, METAL2_PITCH, METAL2_WIDTH, TAP_WIDTH, WELL_COVER,
                                       WELL_ENCLOSURE, check_pitch, input_inverter, output_gate, output_pin, taps)
from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import (Diffusion, Gate, contact, fingers, join_gates, p_implant, place, strap,
                                       string_length, via1, via2)
from saddle_shift.draw.slice import OVERHANG, frame, metal1, metal2, side_margin, track_near, width_for
from saddle_shift.grid import TOLERANCE, snap
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

# Template row of each device
ROWS = {"MN3": "lvn", "MP3": "lvp", "MN1": "hvn", "MN2": "hvn", "MN5": "hvn",
        "MP1": "hvp", "MP2": "hvp", "MP5": "hvp"}
DEVICE_NAMES = tuple(ROWS)
PULL_DOWNS = ("MN1", "MN2")

# gate contacts
ENCLOSED = CONTACT / 2 + rule("Cnt.d")
PAD_HALF = CONTACT / 2 + rule("M1.c1")


def finger_width(device) -> float:
    return snap(device.width / device.fingers)


def pull_down_string(devices: dict) -> list:
    """MN1 and MN2 as fingers in one string, sharing the VSS diffusion between them."""
    mn1 = fingers("MN1", devices["MN1"].fingers, devices["MN1"].length, "VSS", "N1")
    mn2 = fingers("MN2", devices["MN2"].fingers, devices["MN2"].length, "VSS", "N2")
    if mn1[-1].net != "VSS":
        mn1 = mn1[::-1]
    return mn1 + mn2[1:]


def track_from(x: float, least: float) -> float:
    """Metal2 track nearest to x, moved right until it is at least least."""
    track = track_near(x)
    while track < least - TOLERANCE:
        track = snap(track + TEMPLATE.pitch)
    return track


def bar_contact(canvas: Canvas, bar, track: float, y_contact: float, y_via: float) -> None:
    """Contact on a poly bar as near its Metal2 track as the bar allows, and a Via1 on the track."""
    x = snap(min(max(track, bar.x0 + ENCLOSED), bar.x1 - ENCLOSED))
    contact(canvas, x, y_contact)
    canvas.rect(layers.METAL1, x - PAD_HALF, y_contact - CONTACT / 2, x + PAD_HALF, y_contact + CONTACT / 2)
    metal1(canvas, x, y_contact, x, y_via)
    if abs(x - track) > TOLERANCE:
        metal1(canvas, x, y_via, track, y_via)
    via1(canvas, track, y_via)


def column_contact(canvas: Canvas, gate, x: float, y: float) -> None:
    """Contact under a long gate at x, on a poly column no wider than its pad.

    A pad as long as the gate would reach past the gate's end when the contact is off centre, and
    there it would short to the neighbouring gate's column, so we draw only a column at x.
    """
    if x - ENCLOSED < gate.x0 - TOLERANCE or x + ENCLOSED > gate.x1 + TOLERANCE:
        raise ValueError(f"gate contact at x = {x:.3f} leaves its gate ({gate.x0:.3f} to {gate.x1:.3f})")
    canvas.rect(layers.GATPOLY, x - ENCLOSED, y - ENCLOSED, x + ENCLOSED, gate.y1)
    contact(canvas, x, y)
    canvas.rect(layers.METAL1, x - PAD_HALF, y - CONTACT / 2, x + PAD_HALF, y + CONTACT / 2)


def nets_of(placed, net: str) -> list:
    return [strip for name, strip in placed.diffusions if name == net]


def draw(name: str, devices: dict, thick: bool = True):
    """Return the slice as a Canvas and its width."""
    if set(devices) != set(DEVICE_NAMES):
        raise ValueError(f"{name}: a DCVS cell has the devices {', '.join(DEVICE_NAMES)}")
    for device_name in DEVICE_NAMES:
        if device_name not in PULL_DOWNS and devices[device_name].fingers != 1:
            raise ValueError(f"{name}: {device_name} is drawn as one finger")
    if abs(finger_width(devices["MN1"]) - finger_width(devices["MN2"])) > TOLERANCE:
        raise ValueError(f"{name}: MN1 and MN2 share a diffusion and must have one finger width")
    if abs(devices["MP1"].width - devices["MP2"].width) > TOLERANCE:
        raise ValueError(f"{name}: MP1 and MP2 share a diffusion and must have one width")
    canvas = Canvas(name)

    # strings, left to right
    out_n = [Diffusion("Y"), Gate("MN5", devices["MN5"].length), Diffusion("VSS")]
    out_p = [Diffusion("Y"), Gate("MP5", devices["MP5"].length), Diffusion("VDDH")]
    pull = pull_down_string(devices)
    cross = [Diffusion("N1"), Gate("MP1", devices["MP1"].length), Diffusion("VDDH"),
             Gate("MP2", devices["MP2"].length), Diffusion("N2")]

    # horizontal plan
    out_x0 = snap(max(IMPLANT_MARGIN + IMPLANT_OVER_PMOS, WELL_COVER[thick] - OVERHANG))
    pair_x0 = snap(out_x0 + max(string_length(out_p), string_length(out_n)) + ACTIVE_SPACE)
    pull_end = pair_x0 + string_length(pull)
    ntap_x0 = snap(pair_x0 + string_length(cross) + IMPLANT_OVER_PMOS + IMPLANT_TO_NTAP)
    width = width_for(max(ntap_x0 + TAP_WIDTH + WELL_ENCLOSURE[thick] - OVERHANG,
                          pull_end + side_margin(ACTIVE_SPACE)))
    strap_mid = frame(canvas, width, thick)

    # upper rows
    out_n_at = place(canvas, out_x0, devices["MN5"].width, out_n, bottom=TEMPLATE.hvn_bottom)
    out_p_at = place(canvas, out_x0, devices["MP5"].width, out_p, top=TEMPLATE.hvp_top)
    pull_at = place(canvas, pair_x0, finger_width(devices["MN1"]), pull, bottom=TEMPLATE.hvn_bottom)
    cross_at = place(canvas, pair_x0, devices["MP1"].width, cross, top=TEMPLATE.hvp_top)
    p_implant(canvas, [out_p_at.active, cross_at.active], thick=thick)

    # taps
    ntap_m1 = taps(canvas, ntap_x0)

    # VSS of the NMOS row to both rails
    vss = nets_of(pull_at, "VSS")
    vss_out = out_n_at.strip(1)
    spine, y_vss = vss[0].xc, vss[0].yc
    for strip in [vss_out] + vss:
        via1(canvas, strip.xc, strip.yc)
    metal2(canvas, vss_out.xc, vss_out.yc, y_vss)
    canvas.rect(layers.METAL2, vss_out.xc - METAL2_WIDTH / 2, y_vss - METAL2_WIDTH / 2,
                vss[-1].xc + METAL2_WIDTH / 2, y_vss + METAL2_WIDTH / 2)
    for y in (0, TEMPLATE.height):
        via1(canvas, spine, y)
    metal2(canvas, spine, 0, TEMPLATE.height)

    # A and AB gate bars
    y_gate_contact = snap(TEMPLATE.hvn_bottom - GATE_CONTACT_CENTRE)
    lowest = min(strip.y0 for _, strip in pull_at.diffusions + out_n_at.diffusions)
    y_gate_via = snap(min(y_gate_contact, lowest - METAL1_SPACE - LANDING))
    bars = {}
    for device_name in PULL_DOWNS:
        gates = [gate for gate_name, gate in pull_at.gates.items() if gate_name.split(".")[0] == device_name]
        bars[device_name] = join_gates(canvas, gates, y_gate_contact)
    a_track = track_from(bars["MN1"].xc, spine + METAL2_PITCH)
    ab_track = track_from(bars["MN2"].xc, a_track + METAL2_PITCH)
    bar_contact(canvas, bars["MN1"], a_track, y_gate_contact, y_gate_via)
    bar_contact(canvas, bars["MN2"], ab_track, y_gate_contact, y_gate_via)

    # lv input inverter
    y_a_low = input_inverter(canvas, devices, a_track, ab_track)

    # A and AB on Metal2
    metal2(canvas, a_track, y_a_low, y_gate_via)
    metal2(canvas, ab_track, y_a_low, y_gate_via)
    check_pitch([spine, a_track, ab_track], "lower half")
    canvas.pin("A", layers.METAL2, a_track - METAL2_WIDTH / 2, y_a_low, a_track + METAL2_WIDTH / 2, y_gate_via)

    # VDDH drops from the strap
    vddh_out, vddh_pair = out_p_at.strip(1), cross_at.strip(1)
    for x, y in ((vddh_out.xc, vddh_out.yc), (vddh_pair.xc, vddh_pair.yc), (ntap_m1.xc, ntap_m1.yc)):
        via1(canvas, x, y)
        metal2(canvas, x, y, strap_mid)
        via2(canvas, x, strap_mid)

    # Y from the output pair
    y_track, y_under = output_pin(canvas, out_n_at, out_p_at)
    check_pitch([y_track, vddh_out.xc, spine, vddh_pair.xc, ntap_m1.xc], "upper half")

    # cross-coupled gates
    # N1 runs to MP2's gate just under the VDDH landing, and N2 to MP1's gate lower down.
    n1_low, n1_high = nets_of(pull_at, "N1"), cross_at.strip(0)
    n2_low, n2_high = nets_of(pull_at, "N2"), cross_at.strip(2)
    y_n1 = snap(min(vddh_pair.yc - LANDING - METAL1_SPACE - METAL1_WIDTH / 2,
                    cross_at.active.y0 - GATE_CONTACT_CENTRE))
    y_n2 = y_under
    if y_n1 - y_n2 < METAL1_WIDTH + METAL1_SPACE - TOLERANCE:
        raise ValueError(f"{name}: no room for N1 and N2 under the PMOS row")
    mp1, mp2 = cross_at.gates["MP1"], cross_at.gates["MP2"]
    x_mp1 = snap(max(mp1.x0 + ENCLOSED, n1_low[0].x1 + METAL1_SPACE + PAD_HALF))
    x_mp2 = snap(mp2.x0 + ENCLOSED)
    if x_mp2 + PAD_HALF + METAL1_SPACE > n2_high.x0 + TOLERANCE:
        raise ValueError(f"{name}: MP2's gate contact is too close to N2")
    column_contact(canvas, mp1, x_mp1, y_n2)
    column_contact(canvas, mp2, x_mp2, y_n1)

    # pull-down drains of one net
    y_strap = snap(y_vss + LANDING + METAL1_SPACE + METAL1_WIDTH / 2)
    for group in (n1_low, n2_low):
        if len(group) > 1:
            strap(canvas, group, y_strap)

    # N1 to the output gate, MP2's gate and MP1's drain
    x_out_gate = output_gate(canvas, out_n_at, out_p_at, y_under)
    metal1(canvas, x_out_gate, y_under, n1_low[0].xc, y_under)
    metal1(canvas, n1_low[0].xc, n1_low[0].yc, n1_low[0].xc, y_n1)
    metal1(canvas, min(n1_high.xc, n1_low[0].xc), y_n1, x_mp2, y_n1)
    metal1(canvas, n1_high.xc, y_n1, n1_high.xc, n1_high.yc)

    # N2 to MP1's gate and MP2's drain
    metal1(canvas, n2_low[0].xc, n2_low[0].yc, n2_low[0].xc, y_n2)
    metal1(canvas, min(x_mp1, n2_low[0].xc), y_n2, max(n2_high.xc, n2_low[0].xc), y_n2)
    metal1(canvas, n2_high.xc, y_n2, n2_high.xc, n2_high.yc)
    return canvas, width
