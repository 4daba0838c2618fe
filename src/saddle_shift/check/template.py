"""Template check of a drawn slice.

We read the slice's GDS with klayout.db and measure it against TEMPLATE and the rule table:
the boundary, the VSS rails, the VDDL track, the VDDH strap, the VDDH net on Metal1, the two
NWells, their taps and the ThickGateOx of the slice's family. Each broken item gives one line that
starts with the cell and the item and lists every problem found with it, and a slice that holds
the template gives none.
Coordinates are compared in database units.
"""

from pathlib import Path

import klayout.db as db

from saddle_shift.draw import layers
from saddle_shift.grid import TOLERANCE
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE
from saddle_shift.views.lef import DBU, labels, region

METALS = (layers.METAL1, layers.METAL2, layers.METAL3)

# each via with the metal below and the metal above it
VIAS = ((layers.METAL1, layers.VIA1, layers.METAL2), (layers.METAL2, layers.VIA2, layers.METAL3))


class Unreadable(Exception):
    """The GDS or the cell in it cannot be checked at all."""


def units(value: float) -> int:
    return round(value / DBU)


def um(value: int) -> str:
    return f"{value * DBU:.3f}"


def name(layer: tuple[int, int]) -> str:
    return f"{layers.KIT_NAMES[layer].removesuffix('.drawing')} ({layers.gds(layer)})"


def where(box: db.Box) -> str:
    return f"x {um(box.left)}..{um(box.right)}, y {um(box.bottom)}..{um(box.top)} um"


class Slice:
    """The slice's cell, with merged shapes and labels per layer read on demand."""

    def __init__(self, gds_path: Path, cell_name: str, family: str = ""):
        self.family = family
        if not gds_path.is_file():
            raise Unreadable(f"{gds_path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds_path))
        except (RuntimeError, OSError) as error:
            reason = str(error).splitlines()[0] if str(error) else "unknown reason"
            raise Unreadable(f"{gds_path} cannot be read ({reason})") from None
        if abs(self.layout.dbu - DBU) > TOLERANCE:
            raise Unreadable(f"{gds_path} has a database unit of {self.layout.dbu} um, the check needs {DBU}")
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise Unreadable(f"{gds_path} holds no cell {cell_name}")
        self.merged: dict[tuple[int, int], db.Region] = {}

    def shapes(self, layer: tuple[int, int]) -> db.Region:
        if layer not in self.merged:
            self.merged[layer] = region(self.layout, self.cell, layer)
        return self.merged[layer]

    def texts(self, layer: tuple[int, int], net: str) -> list[db.Text]:
        return [text for text in labels(self.layout, self.cell, layer) if text.string == net]

    def outline(self) -> db.Box | None:
        shapes = self.shapes(layers.PR_BOUNDARY)
        return shapes.bbox() if shapes.count() == 1 and shapes.is_box() else None


# shared measures
def outline_problem(piece: Slice) -> list[str]:
    shapes = piece.shapes(layers.PR_BOUNDARY)
    if shapes.is_empty():
        return [f"no {name(layers.PR_BOUNDARY)} box"]
    if piece.outline() is None:
        return [f"{name(layers.PR_BOUNDARY)} is not a single box ({where(shapes.bbox())})"]
    return []


def uncovered(piece: Slice, layer: tuple[int, int], box: db.Box, what: str) -> list[str]:
    gap = db.Region(box) - piece.shapes(layer)
    if gap.is_empty():
        return []
    return [f"{name(layer)} leaves {where(gap.bbox())} of the {what} ({where(box)}) open"]


def labelled(piece: Slice, net: str, layer: tuple[int, int], box: db.Box, pin: tuple[int, int] = None) -> bool:
    for text in piece.texts(layers.TEXT[layer], net):
        point = text.position()
        if not box.contains(point):
            continue
        if pin is None or any(polygon.inside(point) for polygon in piece.shapes(pin).each()):
            return True
    return False


def rails(right: int) -> dict[str, db.Box]:
    half, height = units(TEMPLATE.rail_half), units(TEMPLATE.height)
    return {"bottom rail": db.Box(0, -half, right, half),
            "top rail": db.Box(0, height - half, right, height + half)}


def vddl_track(right: int) -> db.Box:
    return db.Box(0, units(TEMPLATE.vddl_track_bottom), right, units(TEMPLATE.vddl_track_top))


def wells(piece: Slice) -> tuple[db.Region, db.Region, list[db.Polygon]]:
    """Split the merged NWell at the middle of the PWell gap into the VDDL and VDDH bands."""
    middle = units(TEMPLATE.lv_nwell_top + rule("NW.b1") / 2)
    low, high, joined = db.Region(), db.Region(), []
    for polygon in piece.shapes(layers.NWELL).each():
        box = polygon.bbox()
        if box.top <= middle:
            low.insert(polygon)
        elif box.bottom >= middle:
            high.insert(polygon)
        else:
            joined.append(polygon)
    return low, high, joined


def trace(piece: Slice, net: str) -> tuple[dict[tuple[int, int], db.Region], int]:
    """Flood the net from its labels through the metals and vias; also return the label count."""
    found = {}
    count = 0
    for metal in METALS:
        seeds = db.Texts()
        for layer in (metal, layers.PIN[metal], layers.TEXT[metal]):
            for text in piece.texts(layer, net):
                seeds.insert(text)
        count += seeds.count()
        found[metal] = piece.shapes(metal).interacting(seeds)

    size = -1
    while size != sum(shapes.count() for shapes in found.values()):
        size = sum(shapes.count() for shapes in found.values())
        for lower, via, upper in VIAS:
            cuts = piece.shapes(via).interacting(found[lower]) + piece.shapes(via).interacting(found[upper])
            found[lower] = piece.shapes(lower).interacting(found[lower] + cuts)
            found[upper] = piece.shapes(upper).interacting(found[upper] + cuts)
    return found, count


# items
def placed_outline(piece: Slice) -> tuple[db.Box | None, list[str]]:
    """The single boundary box, or the problem that leaves none."""
    problems = outline_problem(piece)
    return (None, problems) if problems else (piece.outline(), [])


def check_height(piece: Slice, right: int | None) -> list[str]:
    box, problems = placed_outline(piece)
    if box is None:
        return problems
    if box.bottom != 0:
        problems.append(f"{name(layers.PR_BOUNDARY)} starts at y {um(box.bottom)} um, the template needs 0.000")
    if box.height() != units(TEMPLATE.height):
        problems.append(f"{um(box.height())} um, the template needs {um(units(TEMPLATE.height))}")
    return problems


def check_width(piece: Slice, right: int | None) -> list[str]:
    box, problems = placed_outline(piece)
    if box is None:
        return problems
    if box.left != 0:
        problems.append(f"{name(layers.PR_BOUNDARY)} starts at x {um(box.left)} um, the template needs 0.000")
    if box.width() % units(TEMPLATE.pitch) != 0:
        problems.append(f"{um(box.width())} um is no whole multiple of the {um(units(TEMPLATE.pitch))} um pitch")
    return problems


def check_vss(piece: Slice, right: int) -> list[str]:
    problems = []
    for what, box in rails(right).items():
        problems += uncovered(piece, layers.METAL1, box, what)
        if not labelled(piece, "VSS", layers.METAL1, box, pin=layers.METAL1_PIN):
            problems.append(f"the {what} carries no VSS label on {name(layers.METAL1_TEXT)} "
                            f"over a {name(layers.METAL1_PIN)} shape")
    return problems


def check_vddl_track(piece: Slice, right: int) -> list[str]:
    box = vddl_track(right)
    problems = uncovered(piece, layers.METAL1, box, "VDDL track")
    if not labelled(piece, "VDDL", layers.METAL1, box):
        problems.append(f"the VDDL track carries no VDDL label on {name(layers.METAL1_TEXT)}")
    return problems


def check_vddh_strap(piece: Slice, right: int) -> list[str]:
    box = db.Box(0, units(TEMPLATE.strap_bottom), right, units(TEMPLATE.strap_top))
    problems = uncovered(piece, layers.METAL3, box, "VDDH strap")
    if not labelled(piece, "VDDH", layers.METAL3, box):
        problems.append(f"the VDDH strap carries no VDDH label on {name(layers.METAL3_TEXT)}")
    return problems


def check_vddh_metal1(piece: Slice, right: int) -> list[str]:
    net, count = trace(piece, "VDDH")
    if count == 0:
        return ["no VDDH label on Metal1, Metal2 or Metal3 to trace the net from"]
    if all(shapes.is_empty() for shapes in net.values()):
        return ["no VDDH label sits on Metal1, Metal2 or Metal3, so the net cannot be traced"]

    problems = []
    for what, box in {**rails(right), "VDDL track": vddl_track(right)}.items():
        overlap = net[layers.METAL1] & db.Region(box)
        if not overlap.is_empty():
            problems.append(f"VDDH Metal1 overlaps the {what} at {where(overlap.bbox())}")
    return problems


def check_nwell_edge(piece: Slice, right: int | None) -> list[str]:
    nwell = piece.shapes(layers.NWELL)
    if nwell.is_empty():
        return [f"no {name(layers.NWELL)} shape"]
    low, high = units(TEMPLATE.nwell_edge), units(TEMPLATE.height - TEMPLATE.nwell_edge)
    problems = []
    for polygon in nwell.each():
        box = polygon.bbox()
        if box.bottom < low:
            problems.append(f"NWell at {where(box)} reaches down to y {um(box.bottom)} um, "
                            f"the template needs at least {um(low)}")
        if box.top > high:
            problems.append(f"NWell at {where(box)} reaches up to y {um(box.top)} um, "
                            f"the template needs at most {um(high)}")
    return problems


def check_nwell_spacing(piece: Slice, right: int | None) -> list[str]:
    low, high, joined = wells(piece)
    middle = um(units(TEMPLATE.lv_nwell_top + rule("NW.b1") / 2))
    problems = [f"NWell at {where(polygon.bbox())} crosses y {middle} um and joins the VDDL and VDDH wells"
                for polygon in joined]
    if problems:
        return problems
    if low.is_empty():
        problems.append(f"no VDDL NWell below y {middle} um")
    if high.is_empty():
        problems.append(f"no VDDH NWell above y {middle} um")
    if problems:
        return problems

    least = units(rule("NW.b1"))
    pairs = low.separation_check(high, least)
    if pairs.count():
        distance = min(pair.distance() for pair in pairs.each())
        problems.append(f"the VDDL and VDDH NWells are {um(distance)} um apart, NW.b1 needs {um(least)}")
    return problems


def ntap1(piece: Slice, well: db.Region) -> db.Region:
    """Activ inside the well with neither pSD nor poly on it."""
    activ = piece.shapes(layers.ACTIV)
    return activ.inside(well).not_overlapping(piece.shapes(layers.PSD)).not_overlapping(piece.shapes(layers.GATPOLY))


def check_taps(piece: Slice, right: int | None) -> list[str]:
    activ = piece.shapes(layers.ACTIV)
    implant = piece.shapes(layers.PSD)
    poly = piece.shapes(layers.GATPOLY)
    low, high, _ = wells(piece)
    problems = []
    for band, well in (("VDDL", low), ("VDDH", high)):
        if ntap1(piece, well).is_empty():
            problems.append(f"no ntap1 in the {band} NWell")
    if activ.outside(piece.shapes(layers.NWELL)).inside(implant).not_overlapping(poly).is_empty():
        problems.append("no ptap1 outside the NWells")
    return problems


def check_thick_oxide(piece: Slice, right: int) -> list[str]:
    """lh33: the band across the slice and tongues that hang from it into the VDDL NWell. lh12: none."""
    oxide = piece.shapes(layers.THICKGATEOX)
    if piece.family == "lh12":
        return [] if oxide.is_empty() else [f"{name(layers.THICKGATEOX)} at {where(oxide.bbox())} on an "
                                            "lh12 slice, which has none"]
    if piece.family != "lh33":
        return [f"the family {piece.family or '(none)'} is neither lh12 nor lh33"]

    bottom, top = units(TEMPLATE.tgo_bottom), units(TEMPLATE.tgo_top)
    band = db.Box(0, bottom, right, top)
    problems = uncovered(piece, layers.THICKGATEOX, band, "band")
    reach = abs(right) + units(TEMPLATE.height)
    strip = db.Region(db.Box(-reach, bottom, 2 * reach, top))
    attached = db.Region()
    for polygon in oxide.each():
        if (db.Region(polygon) & strip).is_empty():
            problems.append(f"island at {where(polygon.bbox())} is not merged with the band")
        else:
            attached.insert(polygon)

    side = units(rule("TGO.e") / 2)
    lowest = units(TEMPLATE.lv_nwell_bottom)
    ntaps = ntap1(piece, wells(piece)[0])
    for tongue in (attached - strip).each():
        box = tongue.bbox()
        if box.bottom >= top:
            problems.append(f"oxide at {where(box)} lies above the band")
            continue
        if box.left < side or box.right > right - side:
            problems.append(f"tongue at {where(box)} is closer than TGO.e/2 ({um(side)} um) to a side")
        if box.bottom < lowest:
            problems.append(f"tongue at {where(box)} reaches below the VDDL NWell at y {um(lowest)} um")
        covered = ntaps & db.Region(tongue)
        if not covered.is_empty():
            problems.append(f"tongue at {where(box)} covers a VDDL ntap1 at {where(covered.bbox())}")
    return problems


# items that need the slice width come after the boundary, and fail when there is none
ITEMS = (
    ("height", check_height, False),
    ("width", check_width, False),
    ("vss", check_vss, True),
    ("vddl track", check_vddl_track, True),
    ("vddh strap", check_vddh_strap, True),
    ("vddh on metal1", check_vddh_metal1, True),
    ("nwell edge", check_nwell_edge, False),
    ("nwell spacing", check_nwell_spacing, False),
    ("taps", check_taps, False),
    ("thickgateox", check_thick_oxide, True),
)


def check_slice(gds_path: Path, cell_name: str, family: str) -> list[str]:
    try:
        piece = Slice(Path(gds_path), cell_name, family)
    except Unreadable as error:
        return [f"{cell_name}: gds: {error}"]

    outline = piece.outline()
    right = outline.right if outline is not None else None
    failures = []
    for item, check, needs_width in ITEMS:
        if needs_width and right is None:
            problems = [f"cannot be placed, because no single {name(layers.PR_BOUNDARY)} box gives the width"]
        else:
            problems = check(piece, right)
        if problems:
            failures.append(f"{cell_name}: {item}: {'; '.join(problems)}")
    return failures
