"""Layout of the Wilson-mirror level shifter, shared by ls_wm_lh33 and ls_wm_lh12.

The input inverter (MN3, MP3) sits in the lv rows and the ptap1 on the bottom rail. MN2,
MN1 and the output NMOS MN5 share the upper NMOS row. Above them MP4 and MP1 share the
diffusion N3, MP2 stands beside them on its own VDDH diffusion, and the output PMOS MP5
and the VDDH ntap1 close the row. Each NMOS drain sits under the PMOS drain of its net, so
N1, N2 and Y run straight up on Metal1, and the signals that cross the VDDL track (A, AB
and the VSS of the upper NMOS row) use Metal2. The 3.3 V cell draws the upper rows as
thick-oxide devices under ThickGateOx, and the 1.2 V cell draws them as lv devices with the
lv well rules, on the same band edges.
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
from saddle_shift.template import TEMPLATE as T

# The template row of every device. tests/test_cells.py holds each device to its row's height, and
# the generator draws an oversized device as given, so that the kit's DRC sees what a bad rule
# value does to the layout.
ROWS = {"MN3": "lvn", "MP3": "lvp", "MN1": "hvn", "MN2": "hvn", "MN5": "hvn",
        "MP1": "hvp", "MP2": "hvp", "MP4": "hvp", "MP5": "hvp"}
DEVICE_NAMES = tuple(ROWS)


def row_height(row: str) -> float:
    return snap(getattr(T, f"{row}_top") - getattr(T, f"{row}_bottom"))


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


# the widening of the mirror gap is tried in these steps, up to this many times
GAP_STEP = 2 * GRID
GAP_TRIES = 100


def draw(name: str, devices: dict, thick: bool):
    """Return the slice as a Canvas and its width; thick draws the upper rows in thick oxide.

    With short gates the VSS spine may find no Metal2 track between A, AB and the VDDH drop,
    so the gap between the two mirror strings grows until it does.
    """
    for step in range(GAP_TRIES):
        try:
            return draw_with_gap(name, devices, thick, step * GAP_STEP)
        except NoRoom:
            continue
    raise ValueError(f"{name}: no room for the VSS spine with the mirror gap widened by "
                     f"{GAP_TRIES * GAP_STEP:.2f} um")


def draw_with_gap(name: str, devices: dict, thick: bool, widening: float):
    d = devices
    if set(d) != set(DEVICE_NAMES):
        raise ValueError(f"{name}: a Wilson cell has the devices {', '.join(DEVICE_NAMES)}")
    canvas = Canvas(name)
    well_cover = rule("NW.c1") if thick else rule("NW.c")
    well_enclosure = rule("NW.e1") if thick else rule("NW.e")
    tap_width = rule("Cnt.a") + 2 * rule("Cnt.c")
    landing = landing_half("V1", "M1.d")
    if abs(d["MP4"].width - d["MP1"].width) > TOLERANCE:
        raise ValueError("MP4 and MP1 share a diffusion and must have one width")

    # strings, left to right
    out_n = [Diffusion("Y"), Gate("MN5", d["MN5"].length), Diffusion("VSS")]
    out_p = [Diffusion("Y"), Gate("MP5", d["MP5"].length), Diffusion("VDDH")]
    mirror_a = [Diffusion("N2"), Gate("MP4", d["MP4"].length), Diffusion("N3"),
                Gate("MP1", d["MP1"].length), Diffusion("VDDH")]
    mirror_b = [Diffusion("VDDH"), Gate("MP2", d["MP2"].length), Diffusion("N1")]
    pull_a = [Diffusion("N2"), Gate("MN2", d["MN2"].length), Diffusion("VSS")]
    pull_b = [Diffusion("VSS"), Gate("MN1", d["MN1"].length), Diffusion("N1")]
    inverter_n = [Diffusion("VSS", extra=rule("M1.b")), Gate("MN3", d["MN3"].length),
                  Diffusion("AB", extra=rule("M1.b"))]
    inverter_p = [Diffusion("VDDL", extra=rule("M1.b")), Gate("MP3", d["MP3"].length),
                  Diffusion("AB", extra=rule("M1.b"))]

    # horizontal plan
    out_x0 = snap(max(side_margin(rule("pSD.b")) + rule("pSD.c"), well_cover - OVERHANG))
    mirror_x0 = snap(out_x0 + max(string_length(out_p), string_length(out_n)) + rule("Act.b"))
    bridge_gap = snap(rule("Act.b") + widening)
    mirror_b_x0 = snap(mirror_x0 + string_length(mirror_a) + bridge_gap)
    mirror_end = mirror_b_x0 + string_length(mirror_b)
    pull_b_x0 = snap(mirror_end - string_length(pull_b))
    if pull_b_x0 - (mirror_x0 + string_length(pull_a)) < rule("Act.b") - TOLERANCE:
        raise ValueError("pull-down strings overlap")
    ntap_x0 = snap(mirror_end + rule("pSD.c") + rule("pSD.d1"))
    width = width_for(ntap_x0 + tap_width + well_enclosure - OVERHANG)
    strap_mid = frame(canvas, width, thick)

    # upper rows
    out_n_at = place(canvas, out_x0, d["MN5"].width, out_n, bottom=T.hvn_bottom)
    out_p_at = place(canvas, out_x0, d["MP5"].width, out_p, top=T.hvp_top)
    mirror_a_at = place(canvas, mirror_x0, d["MP1"].width, mirror_a, top=T.hvp_top)
    mirror_b_at = place(canvas, mirror_b_x0, d["MP2"].width, mirror_b, top=T.hvp_top)
    pull_a_at = place(canvas, mirror_x0, d["MN2"].width, pull_a, bottom=T.hvn_bottom)
    pull_b_at = place(canvas, pull_b_x0, d["MN1"].width, pull_b, bottom=T.hvn_bottom)
    p_implant(canvas, [out_p_at.active, mirror_a_at.active, mirror_b_at.active], thick=thick)

    # taps
    ptap_y0 = snap(side_margin(rule("pSD.b")) + rule("pSD.c1"))
    ptap_length = snap_up(rule("Act.d") / tap_width)
    ptap_box = ptap_implant(0, ptap_y0, ptap_length, ptap_y0 + tap_width)
    ptap_x0 = snap(side_margin(rule("pSD.b")) - ptap_box.x0)
    tap(canvas, ptap_x0, ptap_y0, ptap_x0 + ptap_length, ptap_y0 + tap_width, p_type=True)
    ntap_m1 = tap(canvas, ntap_x0, T.hvp_bottom, ntap_x0 + tap_width, T.hvp_top, p_type=False)

    # lv input inverter, its gate under the A track
    a_track = track_near(pull_a_at.gates["MN2"].xc)
    # the two strings end together, so that the AB drains line up when MN3 and MP3 differ in length
    inverter_x0 = snap(a_track - first_gate_offset(inverter_n))
    inverter_p_x0 = snap(inverter_x0 + string_length(inverter_n) - string_length(inverter_p))
    inverter_n_at = place(canvas, inverter_x0, d["MN3"].width, inverter_n, bottom=T.lvn_bottom)
    inverter_p_at = place(canvas, inverter_p_x0, d["MP3"].width, inverter_p, top=T.lvp_top)
    p_implant(canvas, [inverter_p_at.active], thick=False)
    gate_n, gate_p = inverter_n_at.gates["MN3"], inverter_p_at.gates["MP3"]
    canvas.rect(layers.GATPOLY, max(gate_n.x0, gate_p.x0), gate_n.y1, min(gate_n.x1, gate_p.x1), gate_p.y0)
    y_a_low = snap(inverter_n_at.active.y1 + rule("Cnt.e") + rule("Cnt.a") / 2)
    gate_contact(canvas, gate_n, y_a_low)
    via1(canvas, a_track, y_a_low)

    # inverter supplies and output AB
    source_n, drain_n = inverter_n_at.strip(0), inverter_n_at.strip(1)
    source_p, drain_p = inverter_p_at.strip(0), inverter_p_at.strip(1)
    metal1(canvas, source_n.xc, source_n.yc, source_n.xc, 0)
    metal1(canvas, source_p.xc, source_p.yc, source_p.xc, T.vddl_track_bottom + rule("M1.a") / 2)
    metal1(canvas, drain_n.xc, drain_n.yc, drain_p.xc, drain_p.yc)
    ab_track = track_near(pull_b_at.gates["MN1"].xc)
    metal1(canvas, drain_n.xc, y_a_low, ab_track, y_a_low)
    via1(canvas, ab_track, y_a_low)

    # VSS of the upper NMOS row, down to the bottom rail
    vss_out = out_n_at.strip(1)
    via1(canvas, vss_out.xc, vss_out.yc)
    metal2(canvas, vss_out.xc, vss_out.yc, 0)
    via1(canvas, vss_out.xc, 0)

    # VSS spine from rail to rail through the pull-down bridge, clear of the VDDH drop above it
    left, right_strip = pull_a_at.strip(1), pull_b_at.strip(0)
    y_vss_bridge = bridge(canvas, left, right_strip, landing)
    vddh_left, vddh_right = mirror_a_at.strip(2), mirror_b_at.strip(0)
    x_vddh_drop = snap((vddh_left.xc + vddh_right.xc) / 2)
    m2_pitch = 2 * landing + rule("Mn.b")
    spine = spine_position(left.xc, min(right_strip.xc, x_vddh_drop - m2_pitch),
                           snap(min((left.xc + right_strip.xc) / 2, x_vddh_drop - m2_pitch)),
                           [vss_out.xc, a_track, ab_track], m2_pitch)
    for y in (0, y_vss_bridge, T.height):
        via1(canvas, spine, y)
    metal2(canvas, spine, 0, T.height)

    # A and AB up to the upper NMOS gates
    lowest = min([strip.y0 for _, strip in pull_a_at.diffusions + pull_b_at.diffusions]
                 + [y_vss_bridge - landing])
    y_gate_via = snap(lowest - rule("M1.b") - landing)
    y_gate_contact = snap(T.hvn_bottom - rule("Cnt.e") - rule("Cnt.a") / 2)
    for track, gate in ((a_track, pull_a_at.gates["MN2"]), (ab_track, pull_b_at.gates["MN1"])):
        gate_contact(canvas, gate, y_gate_contact)
        metal1(canvas, gate.xc, y_gate_contact, gate.xc, y_gate_via)
        metal1(canvas, gate.xc, y_gate_via, track, y_gate_via)
        via1(canvas, track, y_gate_via)
        metal2(canvas, track, y_a_low, y_gate_via)
    lower_lines = sorted([vss_out.xc, spine, a_track, ab_track])
    if min(b - a for a, b in zip(lower_lines, lower_lines[1:])) < m2_pitch - TOLERANCE:
        raise ValueError(f"Metal2 lines of the lower half are too close: {lower_lines}")
    canvas.pin("A", layers.METAL2, a_track - rule("Mn.a") / 2, y_a_low, a_track + rule("Mn.a") / 2, y_gate_via)

    # VDDH drops from the strap
    vddh_out = out_p_at.strip(1)
    y_bridge = bridge(canvas, vddh_left, vddh_right, landing)
    drops = [(vddh_out.xc, vddh_out.yc), (x_vddh_drop, y_bridge), (ntap_m1.xc, ntap_m1.yc)]
    for x, y in drops:
        via1(canvas, x, y)
        metal2(canvas, x, y, strap_mid)
        via2(canvas, x, strap_mid)

    # Y from the output pair
    y_low, y_high = out_n_at.strip(0), out_p_at.strip(0)
    metal1(canvas, y_low.xc, y_low.yc, y_high.xc, y_high.yc)
    y_track = track_near(y_low.xc)
    y_under = snap(T.hvp_bottom - rule("Cnt.e") - rule("Cnt.a") / 2)
    y_pin = snap(y_under - rule("Cnt.a") / 2 - rule("M1.b") - landing)
    metal1(canvas, y_low.xc, y_pin, y_track, y_pin)
    via1(canvas, y_track, y_pin)
    # long enough for two horizontal Metal3 tracks to land a Via2 on it wherever the row sits
    pin_length = max(2 * fact("metal3_pitch") + rule("Vn.a") + 2 * rule("M2.c1"), rule("M2.d") / rule("Mn.a"))
    pin_half = snap_up(pin_length / 2)
    canvas.pin("Y", layers.METAL2, y_track - rule("Mn.a") / 2, y_pin - pin_half,
               y_track + rule("Mn.a") / 2, y_pin + pin_half)

    # N2 to the output gate, N3 to the mirror gates, both under the PMOS row
    out_gate_n, out_gate_p = out_n_at.gates["MN5"], out_p_at.gates["MP5"]
    canvas.rect(layers.GATPOLY, max(out_gate_n.x0, out_gate_p.x0), out_gate_n.y1,
                min(out_gate_n.x1, out_gate_p.x1), out_gate_p.y0)
    # with short gates the pads move off the gate, clear of the Y and N1 lines beside them
    x_out_gate = contact_clear_of(out_gate_p, y_high)
    gate_contact(canvas, out_gate_p, y_under, x_out_gate)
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

    # N1 from the pull-down and MP2 over the row to the MP4 gate
    n1_low, n1_high = pull_b_at.strip(1), mirror_b_at.strip(1)
    highest_strip = max(strip.y1 for _, strip in out_p_at.diffusions + mirror_a_at.diffusions
                        + mirror_b_at.diffusions)
    y_over = snap(highest_strip + rule("M1.b") + rule("Cnt.a") / 2)
    mp4 = mirror_a_at.gates["MP4"]
    gate_contact(canvas, mp4, y_over)
    metal1(canvas, n1_low.xc, n1_low.yc, n1_high.xc, y_over)
    metal1(canvas, mp4.xc, y_over, n1_high.xc, y_over)
    return canvas, width
