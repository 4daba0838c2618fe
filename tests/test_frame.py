"""ThickGateOx tongues of the frame and the VDDL ntap1 pieces around them."""

import pytest

from saddle_shift.draw import layers
from saddle_shift.draw.canvas import Canvas
from saddle_shift.draw.devices import Rect
from saddle_shift.draw.slice import check_tongues, frame, tongue_over, vddl_tap_pieces
from saddle_shift.grid import GRID
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

WIDTH = 3.84
SIDE = rule("TGO.e") / 2
LEAST_PIECE = 0.41
STEP = GRID


def tongue(x0, x1, bottom=1.39, top=None):
    return Rect(x0, bottom, x1, TEMPLATE.tgo_bottom if top is None else top)


def test_tongue_over_a_thick_pmos():
    box = tongue_over(Rect(0.70, 1.73, 1.78, 2.15))
    assert (box.x0, box.y0, box.x1, box.y1) == pytest.approx((0.43, 1.39, 2.05, TEMPLATE.tgo_bottom))


def edges(pieces):
    return [edge for piece in pieces for edge in piece]


def test_row_without_tongues_is_one_piece():
    assert edges(vddl_tap_pieces(WIDTH, [])) == pytest.approx([0.105, 3.735])


def test_row_is_broken_tgo_b_around_a_tongue():
    assert edges(vddl_tap_pieces(WIDTH, [tongue(0.43, 2.05)])) == pytest.approx([2.32, 3.735])
    assert edges(vddl_tap_pieces(WIDTH, [tongue(1.5, 2.0)])) == pytest.approx([0.105, 1.23, 2.27, 3.735])


@pytest.mark.parametrize("x0, kept", [(0.105 + LEAST_PIECE + 0.27, True), (0.105 + LEAST_PIECE + 0.27 - STEP, False)])
def test_piece_shorter_than_act_d_is_left_out(x0, kept):
    pieces = vddl_tap_pieces(WIDTH, [tongue(x0, x0 + 0.5)])
    assert (len(pieces) == 2) == kept


def test_no_piece_left_fails():
    with pytest.raises(ValueError, match="no room for an ntap1"):
        vddl_tap_pieces(2.4, [tongue(SIDE, 2.4 - SIDE)])


@pytest.mark.parametrize("tongues", [
    [tongue(SIDE, 2.0)],
    [tongue(2.0, WIDTH - SIDE)],
    [tongue(1.0, 2.0, bottom=TEMPLATE.lv_nwell_bottom)],
    [tongue(0.5, 1.0), tongue(1.0 + rule("TGO.e"), 2.5)],
    [tongue(1.0 + rule("TGO.e"), 2.5), tongue(0.5, 1.0)],
])
def test_tongues_on_their_limits_pass(tongues):
    check_tongues(WIDTH, tongues)


@pytest.mark.parametrize("tongues, message", [
    ([tongue(SIDE - STEP, 2.0)], "closer than TGO.e/2"),
    ([tongue(2.0, WIDTH - SIDE + STEP)], "closer than TGO.e/2"),
    ([tongue(1.0, 2.0, bottom=TEMPLATE.lv_nwell_bottom - STEP)], "below the VDDL NWell"),
    ([tongue(1.0, 2.0, top=TEMPLATE.tgo_bottom - STEP)], "does not reach up to the band"),
    ([tongue(0.5, 1.0), tongue(1.0 + rule("TGO.e") - STEP, 2.5)], "closer than TGO.e"),
    ([tongue(1.0 + rule("TGO.e") - STEP, 2.5), tongue(0.5, 1.0)], "closer than TGO.e"),
])
def test_tongues_past_their_limits_fail(tongues, message):
    with pytest.raises(ValueError, match=message):
        check_tongues(WIDTH, tongues)


def oxide_and_taps(tongues):
    canvas = Canvas("nokit_frame")
    frame(canvas, WIDTH, thick=True, tongues=tongues)
    boxes = {layer: [polygon.bounding_box() for polygon in canvas.cell.polygons
                     if (polygon.layer, polygon.datatype) == layer] for layer in (layers.THICKGATEOX, layers.ACTIV)}
    return boxes[layers.THICKGATEOX], boxes[layers.ACTIV]


def test_frame_draws_the_tongue_up_to_the_band_and_the_pieces():
    oxide, activ = oxide_and_taps([tongue(0.43, 2.05)])
    assert len(oxide) == 2
    (x0, y0), (x1, y1) = min(oxide, key=lambda box: box[0][1])
    assert (x0, y0, x1, y1) == pytest.approx((0.43, 1.39, 2.05, TEMPLATE.tgo_bottom))
    assert [box[0][0] for box in activ] == pytest.approx([2.32])


def test_frame_refuses_a_tongue_on_a_thin_slice():
    with pytest.raises(ValueError, match="band of a thick slice"):
        frame(Canvas("nokit_frame"), WIDTH, thick=False, tongues=[tongue(0.43, 2.05)])
