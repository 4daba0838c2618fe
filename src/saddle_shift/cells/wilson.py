"""Layout of the Wilson-mirror level shifter, shared by ls_wm_lh33 and ls_wm_lh12.

We place the nine devices as diffusion strings in the template rows, each NMOS drain under the PMOS
drain of its net, so that N1, N2 and Y run straight up on Metal1. A, AB and the VSS of the upper NMOS
row cross the VDDL track on Metal2. The 3.3 V cell draws the upper rows as thick-oxide devices and
the 1.2 V cell draws them as lv devices, on the same band edges.
"""

from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import (Diffusion, Gate, contact_clear_of, first_gate_offset, gate_contact,
                                       landing_half, p_implant, place, ptap_implant, string_length, tap, via1,
                                       via2)
from saddle_shift.draw.slice import (OVERHANG, bridge, frame, metal1, metal2, side_margin, track_near,
                                     width_for)
from saddle_shift.grid import GRID, TOLERANCE, snap, snap_up
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.rules.site import fact
from saddle_shift.template import TEMPLATE

# wells, keyed by thick oxide
WELL_COVER = {True: rule("NW.c1"), False: rule("NW.c")}
WELL_ENCLOSURE = {True: rule("NW.e1"), False: rule("NW.e")}

# active and implant
ACTIVE_SPACE = rule("Act.b")
TAP_AREA = rule("Act.d")
IMPLANT_MARGIN = side_margin(rule("pSD.b"))
IMPLANT_OVER_PMOS = rule("pSD.c")
IMPLANT_OVER_PTAP = rule("pSD.c1")
IMPLANT_TO_NTAP = rule("pSD.d1")

# contacts
CONTACT = rule("Cnt.a")
TAP_WIDTH = CONTACT + 2 * rule("Cnt.c")
GATE_CONTACT_CENTRE = rule("Cnt.e") + CONTACT / 2

# metals
METAL1_WIDTH = rule("M1.a")
METAL1_SPACE = rule("M1.b")
METAL2_WIDTH = rule("Mn.a")
LANDING = landing_half("V1", "M1.d")
METAL2_PITCH = 2 * LANDING + rule("Mn.b")

# The Y pin is long enough for two horizontal Metal3 tracks to land a Via2 on it wherever the row sits.
Y_PIN_LENGTH = max(2 * fact("metal3_pitch") + rule("Vn.a") + 2 * rule("M2.c1"), rule("M2.d") / METAL2_WIDTH)

# Template row of each device. A device too wide for its row is drawn as given, and the kit's DRC
# reports what it does to the layout.
ROWS = {"MN3": "lvn", "MP3": "lvp", "MN1": "hvn", "MN2": "hvn", "MN5": "hvn",
        "MP1": "hvp", "MP2": "hvp", "MP4": "hvp", "MP5": "hvp"}
DEVICE_NAMES = tuple(ROWS)

# mirror gap widening
GAP_STEP = 2 * GRID
GAP_TRIES = 100


def row_height(row: str) -> float:
    return snap(getattr(TEMPLATE, f"{row}_top") - getattr(TEMPLATE, f"{row}_bottom"))


def spine_position(low: float, high: float, preferred: float, lines: list, pitch: float) -> float:
    """Grid point in low..high nearest to preferred that keeps a Metal2 pitch from every line."""
    steps = round((high - low) / GRID)
    candidates = sorted((snap(low + step * GRID) for step in range(steps + 1)),
                        key=lambda x: (abs(x - preferred), x))
    for x in candidates:
        if all(abs(x - line) >= pitch - TOLERANCE for line in lines):
            return x
    raise NoRoom("no room for the VSS spine on the pull-down bridge")


class NoRoom(ValueError):
    pass


def draw(name: str, devices: dict, thick: bool):
    """Return the slice as a Canvas and its width, with the upper rows in thick oxide for thick.

    With short gates the VSS spine may find no Metal2 track between A, AB and the VDDH drop, so we
    widen the gap between the two mirror strings until it does.
    """
    for step in range(GAP_TRIES):
        try:
            return draw_with_gap(name, devices, thick, step * GAP_STEP)
        except NoRoom:
            continue
    raise ValueError(f"{name}: no room for the VSS spine with the mirror gap widened by "
                     f"{GAP_TRIES * GAP_STEP:.2f} um")


def draw_with_gap(name: str, devices: dict, thick: bool, widening: float):
    if set(devices) != set(DEVICE_NAMES):
        raise ValueError(f"{name}: a Wilson cell has the devices {', '.join(DEVICE_NAMES)}")
    canvas = Canvas(name)
    if abs(devices["MP4"].width - devices["MP1"].width) > TOLERANCE:
        raise ValueError("MP4 and MP1 share a diffusion and must have one width")

    # strings, left to right
    out_n = [Diffusion("Y"), Gate("MN5", devices["MN5"].length), Diffusion("VSS")]
    out_p = [Diffusion("Y"), Gate("MP5", devices["MP5"].length), Diffusion("VDDH")]
    mirror_a = [Diffusion("N2"), Gate("MP4", devices["MP4"].length), Diffusion("N3"),
                Gate("MP1", devices["MP1"].length), Diffusion("VDDH")]
    mirror_b = [Diffusion("VDDH"), Gate("MP2", devices["MP2"].length), Diffusion("N1")]
    pull_a = [Diffusion("N2"), Gate("MN2", devices["MN2"].length), Diffusion("VSS")]
    pull_b = [Diffusion("VSS"), Gate("MN1", devices["MN1"].length), Diffusion("N1")]

    # horizontal plan
    out_x0 = snap(max(IMPLANT_MARGIN + IMPLANT_OVER_PMOS, WELL_COVER[thick] - OVERHANG))
    mirror_x0 = snap(out_x0 + max(string_length(out_p), string_length(out_n)) + ACTIVE_SPACE)
    bridge_gap = snap(ACTIVE_SPACE + widening)
    mirror_b_x0 = snap(mirror_x0 + string_length(mirror_a) + bridge_gap)
    mirror_end = mirror_b_x0 + string_length(mirror_b)
    pull_b_x0 = snap(mirror_end - string_length(pull_b))
    if pull_b_x0 - (mirror_x0 + string_length(pull_a)) < ACTIVE_SPACE - TOLERANCE:
        raise ValueError("pull-down strings overlap")
    ntap_x0 = snap(mirror_end + IMPLANT_OVER_PMOS + IMPLANT_TO_NTAP)
    width = width_for(ntap_x0 + TAP_WIDTH + WELL_ENCLOSURE[thick] - OVERHANG)
    strap_mid = frame(canvas, width, thick)

    # upper rows
    out_n_at = place(canvas, out_x0, devices["MN5"].width, out_n, bottom=TEMPLATE.hvn_bottom)
    out_p_at = place(canvas, out_x0, devices["MP5"].width, out_p, top=TEMPLATE.hvp_top)
    mirror_a_at = place(canvas, mirror_x0, devices["MP1"].width, mirror_a, top=TEMPLATE.hvp_top)
    mirror_b_at = place(canvas, mirror_b_x0, devices["MP2"].width, mirror_b, top=TEMPLATE.hvp_top)
    pull_a_at = place(canvas, mirror_x0, devices["MN2"].width, pull_a, bottom=TEMPLATE.hvn_bottom)
    pull_b_at = place(canvas, pull_b_x0, devices["MN1"].width, pull_b, bottom=TEMPLATE.hvn_bottom)
    p_implant(canvas, [out_p_at.active, mirror_a_at.active, mirror_b_at.active], thick=thick)

    # taps
    ntap_m1 = taps(canvas, ntap_x0)

    # lv input inverter
    a_track = track_near(pull_a_at.gates["MN2"].xc)
    ab_track = track_near(pull_b_at.gates["MN1"].xc)
    y_a_low = input_inverter(canvas, devices, a_track, ab_track)

    # upper VSS to rail
    vss_out = out_n_at.strip(1)
    via1(canvas, vss_out.xc, vss_out.yc)
    metal2(canvas, vss_out.xc, vss_out.yc, 0)
    via1(canvas, vss_out.xc, 0)

    # VSS spine through the bridge
    left, right_strip = pull_a_at.strip(1), pull_b_at.strip(0)
    y_vss_bridge = bridge(canvas, left, right_strip, LANDING)
    vddh_left, vddh_right = mirror_a_at.strip(2), mirror_b_at.strip(0)
    x_vddh_drop = snap((vddh_left.xc + vddh_right.xc) / 2)
    spine = spine_position(left.xc, min(right_strip.xc, x_vddh_drop - METAL2_PITCH),
                           snap(min((left.xc + right_strip.xc) / 2, x_vddh_drop - METAL2_PITCH)),
                           [vss_out.xc, a_track, ab_track], METAL2_PITCH)
    for y in (0, y_vss_bridge, TEMPLATE.height):
        via1(canvas, spine, y)
    metal2(canvas, spine, 0, TEMPLATE.height)

    # A and AB gates
    lowest = min([strip.y0 for _, strip in pull_a_at.diffusions + pull_b_at.diffusions]
                 + [y_vss_bridge - LANDING])
    y_gate_via = snap(lowest - METAL1_SPACE - LANDING)
    y_gate_contact = snap(TEMPLATE.hvn_bottom - GATE_CONTACT_CENTRE)
    for track, gate in ((a_track, pull_a_at.gates["MN2"]), (ab_track, pull_b_at.gates["MN1"])):
        gate_contact(canvas, gate, y_gate_contact)
        metal1(canvas, gate.xc, y_gate_contact, gate.xc, y_gate_via)
        metal1(canvas, gate.xc, y_gate_via, track, y_gate_via)
        via1(canvas, track, y_gate_via)
        metal2(canvas, track, y_a_low, y_gate_via)
    check_pitch([vss_out.xc, spine, a_track, ab_track], "lower half")
    canvas.pin("A", layers.METAL2, a_track - METAL2_WIDTH / 2, y_a_low, a_track + METAL2_WIDTH / 2, y_gate_via)

    # VDDH drops from the strap
    vddh_out = out_p_at.strip(1)
    y_bridge = bridge(canvas, vddh_left, vddh_right, LANDING)
    drops = [(vddh_out.xc, vddh_out.yc), (x_vddh_drop, y_bridge), (ntap_m1.xc, ntap_m1.yc)]
    for x, y in drops:
        via1(canvas, x, y)
        metal2(canvas, x, y, strap_mid)
        via2(canvas, x, strap_mid)

    # Y from the output pair
    _, y_under = output_pin(canvas, out_n_at, out_p_at)

    # N2 and N3 gates
    x_out_gate = output_gate(canvas, out_n_at, out_p_at, y_under)
    n2_low, n2_high = pull_a_at.strip(0), mirror_a_at.strip(0)
    metal1(canvas, n2_low.xc, n2_low.yc, n2_high.xc, n2_high.yc)
    metal1(canvas, x_out_gate, y_under, n2_low.xc, y_under)
    n3 = mirror_a_at.strip(1)
    mp1, mp2 = mirror_a_at.gates["MP1"], mirror_b_at.gates["MP2"]
    x_mp2 = contact_clear_of(mp2, mirror_b_at.strip(1))
    gate_contact(canvas, mp1, y_under)
    gate_contact(canvas, mp2, y_under, x_mp2)
    metal1(canvas, n3.xc, n3.yc, n3.xc, y_under)
    metal1(canvas, n3.xc, y_under, x_mp2, y_under)

    # N1 over the PMOS row
    n1_low, n1_high = pull_b_at.strip(1), mirror_b_at.strip(1)
    highest_strip = max(strip.y1 for _, strip in out_p_at.diffusions + mirror_a_at.diffusions
                        + mirror_b_at.diffusions)
    y_over = snap(highest_strip + METAL1_SPACE + CONTACT / 2)
    mp4 = mirror_a_at.gates["MP4"]
    gate_contact(canvas, mp4, y_over)
    metal1(canvas, n1_low.xc, n1_low.yc, n1_high.xc, y_over)
    metal1(canvas, mp4.xc, y_over, n1_high.xc, y_over)
    return canvas, width


def input_inverter(canvas: Canvas, devices: dict, a_track: float, ab_track: float) -> float:
    """The lv inverter MN3, MP3 under the A track, with AB taken to its own track; return the A contact's y."""
    inverter_n = [Diffusion("VSS", extra=METAL1_SPACE), Gate("MN3", devices["MN3"].length),
                  Diffusion("AB", extra=METAL1_SPACE)]
    inverter_p = [Diffusion("VDDL", extra=METAL1_SPACE), Gate("MP3", devices["MP3"].length),
                  Diffusion("AB", extra=METAL1_SPACE)]

    # The two strings end together, so that the AB drains line up when MN3 and MP3 differ in length.
    inverter_x0 = snap(a_track - first_gate_offset(inverter_n))
    inverter_p_x0 = snap(inverter_x0 + string_length(inverter_n) - string_length(inverter_p))
    inverter_n_at = place(canvas, inverter_x0, devices["MN3"].width, inverter_n, bottom=TEMPLATE.lvn_bottom)
    inverter_p_at = place(canvas, inverter_p_x0, devices["MP3"].width, inverter_p, top=TEMPLATE.lvp_top)
    p_implant(canvas, [inverter_p_at.active], thick=False)
    gate_n, gate_p = inverter_n_at.gates["MN3"], inverter_p_at.gates["MP3"]
    canvas.rect(layers.GATPOLY, max(gate_n.x0, gate_p.x0), gate_n.y1, min(gate_n.x1, gate_p.x1), gate_p.y0)
    y_a_low = snap(inverter_n_at.active.y1 + GATE_CONTACT_CENTRE)
    gate_contact(canvas, gate_n, y_a_low)
    via1(canvas, a_track, y_a_low)

    # supplies and output AB
    source_n, drain_n = inverter_n_at.strip(0), inverter_n_at.strip(1)
    source_p, drain_p = inverter_p_at.strip(0), inverter_p_at.strip(1)
    metal1(canvas, source_n.xc, source_n.yc, source_n.xc, 0)
    metal1(canvas, source_p.xc, source_p.yc, source_p.xc, TEMPLATE.vddl_track_bottom + METAL1_WIDTH / 2)
    metal1(canvas, drain_n.xc, drain_n.yc, drain_p.xc, drain_p.yc)
    metal1(canvas, drain_n.xc, y_a_low, ab_track, y_a_low)
    via1(canvas, ab_track, y_a_low)
    return y_a_low


def taps(canvas: Canvas, ntap_x0: float):
    """ptap1 in the bottom left corner under the rail, and the VDDH ntap1 in the PMOS row at ntap_x0."""
    ptap_y0 = snap(IMPLANT_MARGIN + IMPLANT_OVER_PTAP)
    ptap_length = snap_up(TAP_AREA / TAP_WIDTH)
    ptap_box = ptap_implant(0, ptap_y0, ptap_length, ptap_y0 + TAP_WIDTH)
    ptap_x0 = snap(IMPLANT_MARGIN - ptap_box.x0)
    tap(canvas, ptap_x0, ptap_y0, ptap_x0 + ptap_length, ptap_y0 + TAP_WIDTH, p_type=True)
    return tap(canvas, ntap_x0, TEMPLATE.hvp_bottom, ntap_x0 + TAP_WIDTH, TEMPLATE.hvp_top, p_type=False)


def output_pin(canvas: Canvas, out_n_at, out_p_at):
    """Join the output drains and draw the Y pin; return its track and the level of the gate contacts."""
    y_low, y_high = out_n_at.strip(0), out_p_at.strip(0)
    metal1(canvas, y_low.xc, y_low.yc, y_high.xc, y_high.yc)
    y_track = track_near(y_low.xc)
    y_under = snap(TEMPLATE.hvp_bottom - GATE_CONTACT_CENTRE)
    y_pin = snap(y_under - CONTACT / 2 - METAL1_SPACE - LANDING)
    metal1(canvas, y_low.xc, y_pin, y_track, y_pin)
    via1(canvas, y_track, y_pin)
    pin_half = snap_up(Y_PIN_LENGTH / 2)
    canvas.pin("Y", layers.METAL2, y_track - METAL2_WIDTH / 2, y_pin - pin_half,
               y_track + METAL2_WIDTH / 2, y_pin + pin_half)
    return y_track, y_under


def output_gate(canvas: Canvas, out_n_at, out_p_at, y_under: float) -> float:
    """Join the output inverter's gates and contact them at y_under; return the contact's x."""
    out_gate_n, out_gate_p = out_n_at.gates["MN5"], out_p_at.gates["MP5"]
    canvas.rect(layers.GATPOLY, max(out_gate_n.x0, out_gate_p.x0), out_gate_n.y1,
                min(out_gate_n.x1, out_gate_p.x1), out_gate_p.y0)
    # With short gates the contacts move along their pads to keep clear of the Y and N1 lines beside them.
    x_out_gate = contact_clear_of(out_gate_p, out_p_at.strip(0))
    gate_contact(canvas, out_gate_p, y_under, x_out_gate)
    return x_out_gate


def check_pitch(lines: list, where: str) -> None:
    ordered = sorted(lines)
    if min(b - a for a, b in zip(ordered, ordered[1:])) < METAL2_PITCH - TOLERANCE:
        raise ValueError(f"Metal2 lines of the {where} are too close: {ordered}")
