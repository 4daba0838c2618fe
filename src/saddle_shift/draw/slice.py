"""What every slice carries: wells, ThickGateOx, boundary, VSS rails, the VDDL track and the VDDH strap."""

from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import Rect, tap
from saddle_shift.grid import TOLERANCE, snap
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

# wells and ThickGateOx run past the sides by this much and merge with the neighbour's
OVERHANG = rule("NW.c")


def side_margin(layer_space: float) -> float:
    """Least distance of a shape from the slice's side, half its spacing rule."""
    return snap(layer_space / 2)


def track_near(x: float) -> float:
    """Nearest vertical Metal2 track of the kit's routing grid."""
    return snap(round(x / TEMPLATE.pitch) * TEMPLATE.pitch)


def width_for(right: float) -> float:
    """Slice width: the next whole number of Metal2 pitches."""
    return snap(-(-right // TEMPLATE.pitch) * TEMPLATE.pitch)


def metal1(canvas: Canvas, x0, y0, x1, y1, width=None):
    """Straight Metal1 wire between two points, at least M1.a wide."""
    half = (width or rule("M1.a")) / 2
    if abs(x0 - x1) < TOLERANCE:
        canvas.rect(layers.METAL1, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    elif abs(y0 - y1) < TOLERANCE:
        canvas.rect(layers.METAL1, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    else:
        raise ValueError("metal1 wires are straight")


def metal2(canvas: Canvas, x, y0, y1):
    """Vertical Metal2 wire, Mn.a wide."""
    half = rule("Mn.a") / 2
    canvas.rect(layers.METAL2, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


def bridge(canvas: Canvas, left: Rect, right: Rect, landing: float) -> float:
    """Metal1 bar as tall as a via landing between two strips of one net; return its height.

    The bar sits midway between the strips' common ends, and must overlap each strip by M1.a.
    """
    low, high = max(left.y0, right.y0), min(left.y1, right.y1)
    y = snap((low + high) / 2)
    for strip in (left, right):
        if min(strip.y1, y + landing) - max(strip.y0, y - landing) < rule("M1.a") - TOLERANCE:
            raise ValueError("diffusion strips are too far apart in y for a bridge")
    metal1(canvas, left.xc, y, right.xc, y, width=2 * landing)
    return y


def frame(canvas: Canvas, width: float, thick: bool) -> float:
    """Draw the parts of the template that run across the slice; return the strap's centre line.

    thick puts the upper half under ThickGateOx, for the 3.3 V family.
    """
    canvas.rect(layers.NWELL, -OVERHANG, TEMPLATE.lv_nwell_bottom, width + OVERHANG, TEMPLATE.lv_nwell_top)
    canvas.rect(layers.NWELL, -OVERHANG, TEMPLATE.hv_nwell_bottom, width + OVERHANG, TEMPLATE.hv_nwell_top)
    if thick:
        canvas.rect(layers.THICKGATEOX, -OVERHANG, TEMPLATE.tgo_bottom, width + OVERHANG, TEMPLATE.tgo_top)
    canvas.rect(layers.PR_BOUNDARY, 0, 0, width, TEMPLATE.height)

    # supplies
    canvas.pin("VSS", layers.METAL1, 0, -TEMPLATE.rail_half, width, TEMPLATE.rail_half)
    canvas.pin("VSS", layers.METAL1, 0, TEMPLATE.height - TEMPLATE.rail_half, width,
               TEMPLATE.height + TEMPLATE.rail_half)
    canvas.pin("VDDL", layers.METAL1, 0, TEMPLATE.vddl_track_bottom, width, TEMPLATE.vddl_track_top)
    tap(canvas, side_margin(rule("Act.b")), TEMPLATE.vddl_tap_bottom, width - side_margin(rule("Act.b")),
        TEMPLATE.vddl_tap_top, p_type=False)
    canvas.pin("VDDH", layers.METAL3, 0, TEMPLATE.strap_bottom, width, TEMPLATE.strap_top)
    return snap((TEMPLATE.strap_bottom + TEMPLATE.strap_top) / 2)
