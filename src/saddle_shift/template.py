"""Slice template of every cell, computed from the rule table.

A slice is two CoreSite rows high and a whole number of Metal2 pitches wide. From the
bottom edge up it holds the lv NMOS row, the VDDL NWell with the lv PMOS row and the
VDDL ntap row under its Metal1 track, the PWell gap with the thick-oxide NMOS row, and
the VDDH NWell with the thick-oxide PMOS row. Every NWell edge stays NW.b1/2 inside the
top and bottom edges, so that slices stack on the shared VSS rail in either orientation.
"""

from dataclasses import dataclass, fields

from saddle_shift.grid import TOLERANCE, snap, snap_up
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.rules.site import fact

# The height that the well rules leave free (1.75 um at today's rules) goes to the three rows
# whose height no rule fixes, in these proportions. The thick-oxide PMOS row takes about half,
# because the mirror and output PMOS are the widest devices of an up shifter and every extra
# finger costs about 0.8 um of slice width. The lv rows split the rest, the PMOS row a little
# wider for the lower hole mobility. Today this gives rows of 0.42, 0.48 and 0.85 um.
ROW_SHARES = {"lvn": 42, "lvp": 48, "hvp": 85}


@dataclass(frozen=True)
class Template:
    height: float
    pitch: float
    rail_half: float
    nwell_edge: float
    lvn_bottom: float
    lvn_top: float
    lv_nwell_bottom: float
    lvp_bottom: float
    lvp_top: float
    vddl_tap_bottom: float
    vddl_tap_top: float
    lv_nwell_top: float
    tgo_bottom: float
    hvn_bottom: float
    hvn_top: float
    hv_nwell_bottom: float
    hvp_bottom: float
    hvp_top: float
    hv_nwell_top: float
    tgo_top: float
    vddl_track_bottom: float
    vddl_track_top: float
    strap_bottom: float
    strap_top: float

    def rows(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


def compute() -> Template:
    height = 2 * fact("site_height")
    pitch = fact("metal2_pitch")
    rail_half = fact("rail_half_width")
    nwell_edge = rule("NW.b1") / 2
    tap_height = rule("Cnt.a") + 2 * rule("Cnt.c")

    # lv NMOS row: its drain contacts keep M1.b from the VSS rail
    lvn_bottom = snap_up(rail_half + rule("M1.b") + rule("M1.c1") - rule("Cnt.c"))

    # the PWell gap between the two NWells is exactly NW.b1, and it holds the thick-oxide NMOS row
    fixed = (lvn_bottom + rule("NW.d") + rule("NW.c")
             + rule("pSD.i") + rule("pSD.d1") + tap_height + rule("NW.e")
             + rule("NW.b1")
             + rule("NW.c1") + rule("NW.c1") + nwell_edge)
    free = height - fixed
    total_share = sum(ROW_SHARES.values())
    row = {name: snap(free * share / total_share) for name, share in ROW_SHARES.items()}
    row["hvp"] = snap(free - row["lvn"] - row["lvp"])

    lvn_top = lvn_bottom + row["lvn"]
    lv_nwell_bottom = max(lvn_top + rule("NW.d"), nwell_edge)
    lvp_bottom = lv_nwell_bottom + rule("NW.c")
    lvp_top = lvp_bottom + row["lvp"]
    vddl_tap_bottom = lvp_top + rule("pSD.i") + rule("pSD.d1")
    vddl_tap_top = vddl_tap_bottom + tap_height
    lv_nwell_top = vddl_tap_top + rule("NW.e")
    tgo_bottom = vddl_tap_top + rule("TGO.b")
    hvn_bottom = max(lv_nwell_top + rule("NW.d1"), tgo_bottom + rule("TGO.c"))
    hv_nwell_bottom = lv_nwell_top + rule("NW.b1")
    hvn_top = hv_nwell_bottom - rule("NW.d1")
    hvp_bottom = hv_nwell_bottom + rule("NW.c1")
    hvp_top = hvp_bottom + row["hvp"]
    hv_nwell_top = hvp_top + rule("NW.c1")
    tgo_top = height - rule("TGO.e") / 2
    if hv_nwell_top > height - nwell_edge + TOLERANCE:
        raise ValueError("slice template does not fit: VDDH NWell crosses the top edge margin")

    # The strap stays Mn.b below the rail's edge, which keeps the Metal3 track on the slice edge
    # free for wires that drop onto the VSS rail. Two Metal3 widths carry 0.8 mA at the process
    # specification's 2 mA/um, over twice what 100 slices draw switching 10 fF at 3.3 V and 100 MHz.
    strap_top = snap(height - rail_half - rule("Mn.b"))
    strap_bottom = snap(strap_top - 2 * rule("Mn.a"))

    values = dict(
        height=height, pitch=pitch, rail_half=rail_half, nwell_edge=nwell_edge,
        lvn_bottom=lvn_bottom, lvn_top=lvn_top, lv_nwell_bottom=lv_nwell_bottom,
        lvp_bottom=lvp_bottom, lvp_top=lvp_top,
        vddl_tap_bottom=vddl_tap_bottom, vddl_tap_top=vddl_tap_top, lv_nwell_top=lv_nwell_top,
        tgo_bottom=tgo_bottom, hvn_bottom=hvn_bottom, hvn_top=hvn_top,
        hv_nwell_bottom=hv_nwell_bottom, hvp_bottom=hvp_bottom, hvp_top=hvp_top,
        hv_nwell_top=hv_nwell_top, tgo_top=tgo_top,
        vddl_track_bottom=vddl_tap_bottom, vddl_track_top=vddl_tap_top,
        strap_bottom=strap_bottom, strap_top=strap_top,
    )
    return Template(**{name: snap(value) for name, value in values.items()})


TEMPLATE = compute()


# what each template number is bounded by, for the specification's table
ORIGINS = {
    "height": "two CoreSite rows",
    "pitch": "Metal2 pitch",
    "rail_half": "VSS rail, half inside the slice",
    "nwell_edge": "NW.b1/2, least NWell distance to the top and bottom edges",
    "lvn_bottom": "lv NMOS active, drain Metal1 M1.b clear of the rail",
    "lvn_top": "lv NMOS active, top",
    "lv_nwell_bottom": "VDDL NWell, NW.d above the lv NMOS",
    "lvp_bottom": "lv PMOS active, NW.c inside the NWell",
    "lvp_top": "lv PMOS active, top",
    "vddl_tap_bottom": "VDDL ntap1, pSD.i and pSD.d1 above the lv PMOS",
    "vddl_tap_top": "VDDL ntap1, top",
    "lv_nwell_top": "VDDL NWell, NW.e above the ntap1",
    "tgo_bottom": "ThickGateOx, TGO.b above the ntap1",
    "hvn_bottom": "thick-oxide NMOS active, NW.d1 above the VDDL NWell",
    "hvn_top": "thick-oxide NMOS active, NW.d1 below the VDDH NWell",
    "hv_nwell_bottom": "VDDH NWell, NW.b1 above the VDDL NWell",
    "hvp_bottom": "thick-oxide PMOS active, NW.c1 inside the NWell",
    "hvp_top": "thick-oxide PMOS active, top",
    "hv_nwell_top": "VDDH NWell, NW.c1 above the PMOS",
    "tgo_top": "ThickGateOx, TGO.e/2 inside the top edge",
    "vddl_track_bottom": "VDDL Metal1 track over the ntap1",
    "vddl_track_top": "VDDL Metal1 track, top",
    "strap_bottom": "VDDH Metal3 strap",
    "strap_top": "VDDH Metal3 strap, Mn.b below the top rail",
}


def markdown_table(template: Template = None) -> str:
    template = template or compute()
    lines = ["| item | value (um) | set by |", "|---|---|---|"]
    for name, value in template.rows().items():
        lines.append(f"| {name} | {value:.3f} | {ORIGINS[name]} |")
    return "\n".join(lines) + "\n"
