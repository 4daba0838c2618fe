import dataclasses

import gdstk
import pytest

from saddle_shift import cells
from saddle_shift.cells import circuit, ls_hl33, ls_wm_lh12, ls_wm_lh33, wilson
from saddle_shift.draw import layers
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

# ls_hl33's thick PMOS sits in the VDDL NWell, every other device in its template row
DOWN_ROWS = {"MN1": "hvn", "MN2": "lvn", "MP2": "lvp"}


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_slice_outline_and_port_labels(tmp_path, name):
    path = cells.build(cells.cell(name), tmp_path)
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    boundary = [p for p in top.polygons if (p.layer, p.datatype) == (189, 4)]
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    assert (x0, y0) == (0, 0)
    assert y1 == pytest.approx(TEMPLATE.height)
    assert round(x1 / TEMPLATE.pitch, 6) == round(x1 / TEMPLATE.pitch)
    labels = {label.text for label in top.labels}
    assert set(cells.cell(name).PORTS) <= labels


@pytest.mark.parametrize("module", [ls_wm_lh12, ls_wm_lh33])
def test_devices_fit_their_rows(module):
    assert set(module.DEVICES) == set(wilson.ROWS)
    for device_name, device in module.DEVICES.items():
        assert isinstance(device, circuit.Device)
        assert device.width <= wilson.row_height(wilson.ROWS[device_name]) + 1e-9


def test_down_shifter_devices_fit():
    assert set(ls_hl33.DEVICES) == set(DOWN_ROWS) | {"MP1"}
    for device_name, row in DOWN_ROWS.items():
        assert ls_hl33.DEVICES[device_name].width <= wilson.row_height(row) + 1e-9
    assert (ls_hl33.THICK_PMOS_BOTTOM, ls_hl33.THICK_PMOS_TOP) == pytest.approx((1.73, 2.15))
    assert ls_hl33.DEVICES["MP1"].width <= 0.42 + 1e-9
    assert ls_hl33.DEVICES["MP1"].length >= rule("Gat.a4") - 1e-9
    assert ls_hl33.DEVICES["MN1"].length >= rule("Gat.a3") - 1e-9


def test_down_shifter_gates_on_a_are_thick():
    assert {ls_hl33.DEVICES[name].kind for name in ("MP1", "MN1")} == {"hv_pmos", "hv_nmos"}
    assert ls_hl33.DOMAINS == {"A": "VDDH", "Y": "VDDL"}


@pytest.mark.parametrize("width, fails", [(0.42, False), (0.425, True)])
def test_down_shifter_thick_pmos_finger_limit(width, fails):
    devices = {**ls_hl33.DEVICES, "MP1": dataclasses.replace(ls_hl33.DEVICES["MP1"], width=width)}
    if fails:
        with pytest.raises(ValueError, match="MP1 is 0.425 um wide"):
            ls_hl33.draw(devices)
    else:
        assert ls_hl33.draw(devices)[1] > 0


@pytest.mark.parametrize("devices, message", [
    ({"MP1": ls_hl33.DEVICES["MP1"]}, "has the devices"),
    ({**ls_hl33.DEVICES, "MP2": circuit.Device("hv_pmos", 0.48, 0.40)}, "MP2 must be lv_pmos"),
    ({**ls_hl33.DEVICES, "MP1": circuit.Device("hv_pmos", 0.84, 0.40, fingers=2)}, "one finger"),
])
def test_down_shifter_refuses_other_devices(devices, message):
    with pytest.raises(ValueError, match=message):
        ls_hl33.draw(devices)


def test_down_shifter_pins_on_metal2_tracks():
    canvas, width = ls_hl33.draw()
    pins = {label.text: label.origin for label in canvas.cell.labels
            if (label.layer, label.texttype) == layers.TEXT[layers.METAL2]}
    assert set(pins) == {"A", "Y"}
    for x, _ in pins.values():
        assert round(x / TEMPLATE.pitch, 6) == round(x / TEMPLATE.pitch)
        assert 0 < x < width


@pytest.mark.parametrize("module", [ls_wm_lh12, ls_wm_lh33, ls_hl33])
def test_thick_oxide_only_in_the_3v3_family(module):
    canvas, _ = module.draw()
    oxide = [p for p in canvas.cell.polygons if (p.layer, p.datatype) == (44, 0)]
    assert bool(oxide) == (module.FAMILY == "lh33")


def test_short_gates_widen_the_mirror_gap_until_the_spine_fits():
    # ls_wm_lh12's 0.13 um gates leave no Metal2 track for the VSS spine at the least gap
    with pytest.raises(wilson.NoRoom):
        wilson.draw_with_gap("ls_wm_lh12", ls_wm_lh12.DEVICES, False, 0.0)
    canvas, width = ls_wm_lh12.draw()
    assert width > 0


def test_spine_position_keeps_a_pitch_from_every_line():
    assert wilson.spine_position(1.0, 2.0, 1.2, [1.0], 0.5) == pytest.approx(1.5)
    assert wilson.spine_position(1.0, 2.0, 1.8, [2.0], 0.5) == pytest.approx(1.5)
    with pytest.raises(wilson.NoRoom):
        wilson.spine_position(1.0, 1.4, 1.2, [1.0, 2.0], 0.61)
