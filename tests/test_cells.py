import dataclasses

import gdstk
import pytest

from saddle_shift import cells
from saddle_shift.cells import circuit, dcvs, iso_lo33, ls_dcvs_lh33, ls_hl33, ls_wm_lh12, ls_wm_lh33, wilson
from saddle_shift.cells.circuit import Device
from saddle_shift.draw import layers
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

# the down shifters' thick PMOS sit in the VDDL NWell, every other device in its template row
DOWN_ROWS = {"MN1": "hvn", "MN2": "lvn", "MP2": "lvp"}
ISO_ROWS = {"MNA": "hvn", "MNH": "hvn", "MN2": "lvn", "MP2": "lvp"}
UP_GENERATORS = {"ls_wm_lh12": wilson, "ls_wm_lh33": wilson, "ls_dcvs_lh33": dcvs}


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


def test_every_cell_has_a_generator():
    assert set(UP_GENERATORS) | {"ls_hl33", "iso_lo33"} == set(cells.CELLS)


@pytest.mark.parametrize("name", sorted(UP_GENERATORS))
def test_devices_fit_their_rows(name):
    module, rows = cells.cell(name), UP_GENERATORS[name].ROWS
    assert set(module.DEVICES) == set(rows)
    for device_name, device in module.DEVICES.items():
        assert isinstance(device, circuit.Device)
        assert device.width / device.fingers <= wilson.row_height(rows[device_name]) + 1e-9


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
    assert ls_hl33.INPUT_STAGE == "VDDL"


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


# iso_lo33

def test_isolating_shifter_devices_fit():
    assert set(iso_lo33.DEVICES) == set(ISO_ROWS) | {"MPA", "MPH"}
    for device_name, row in ISO_ROWS.items():
        assert iso_lo33.DEVICES[device_name].width <= wilson.row_height(row) + 1e-9
    assert (iso_lo33.THICK_PMOS_BOTTOM, iso_lo33.THICK_PMOS_TOP) == (ls_hl33.THICK_PMOS_BOTTOM, ls_hl33.THICK_PMOS_TOP)
    for name in ("MPA", "MPH"):
        assert iso_lo33.DEVICES[name].width <= 0.42 + 1e-9
        assert iso_lo33.DEVICES[name].length >= rule("Gat.a4") - 1e-9
    for name in ("MNA", "MNH"):
        assert iso_lo33.DEVICES[name].length >= rule("Gat.a3") - 1e-9


def test_isolating_shifter_gates_on_a_and_vddh_are_thick():
    assert {iso_lo33.DEVICES[name].kind for name in ("MPA", "MPH")} == {"hv_pmos"}
    assert {iso_lo33.DEVICES[name].kind for name in ("MNA", "MNH")} == {"hv_nmos"}
    assert iso_lo33.DOMAINS == {"A": "VDDH", "Y": "VDDL"}
    assert iso_lo33.INPUT_STAGE == "VDDL"


def iso_devices(**widths):
    return {name: dataclasses.replace(device, width=widths.get(name, device.width))
            for name, device in iso_lo33.DEVICES.items()}


@pytest.mark.parametrize("width, fails", [(0.42, False), (0.425, True)])
def test_isolating_shifter_thick_pmos_finger_limit(width, fails):
    devices = iso_devices(MPA=width, MPH=width)
    if fails:
        with pytest.raises(ValueError, match="MPA and MPH are 0.425 um wide"):
            iso_lo33.draw(devices)
    else:
        assert iso_lo33.draw(devices)[1] > 0


@pytest.mark.parametrize("devices, message", [
    ({"MPA": iso_lo33.DEVICES["MPA"]}, "has the devices"),
    ({**iso_lo33.DEVICES, "MNH": circuit.Device("lv_nmos", 0.56, 0.13)}, "MNH must be hv_nmos"),
    ({**iso_lo33.DEVICES, "MPH": circuit.Device("hv_pmos", 0.84, 0.40, fingers=2)}, "one finger"),
    (iso_devices(MPA=0.40), "MPA and MPH share a diffusion"),
    (iso_devices(MPH=0.40), "MPA and MPH share a diffusion"),
    (iso_devices(MNA=0.50), "MNA and MNH share a diffusion"),
    (iso_devices(MNH=0.50), "MNA and MNH share a diffusion"),
])
def test_isolating_shifter_refuses_other_devices(devices, message):
    with pytest.raises(ValueError, match=message):
        iso_lo33.draw(devices)


def test_isolating_shifter_nmos_gates_keep_the_thick_poly_space():
    canvas, _ = iso_lo33.draw()
    bottom, top = TEMPLATE.hvn_bottom - rule("Gat.c"), TEMPLATE.hvn_top + rule("Gat.c")
    gates = sorted(p.bounding_box() for p in canvas.cell.polygons if (p.layer, p.datatype) == layers.GATPOLY
                   and p.bounding_box()[0][1] == pytest.approx(bottom) and p.bounding_box()[1][1] == pytest.approx(top))
    assert len(gates) == 2
    assert gates[1][0][0] - gates[0][1][0] == pytest.approx(rule("Gat.b1"))


@pytest.mark.parametrize("module", [ls_hl33, iso_lo33])
def test_down_shifter_pins_on_metal2_tracks(module):
    canvas, width = module.draw()
    pins = {label.text: label.origin for label in canvas.cell.labels
            if (label.layer, label.texttype) == layers.TEXT[layers.METAL2]}
    assert set(pins) == {"A", "Y"}
    for x, _ in pins.values():
        assert round(x / TEMPLATE.pitch, 6) == round(x / TEMPLATE.pitch)
        assert 0 < x < width


@pytest.mark.parametrize("module", [ls_wm_lh12, ls_wm_lh33, ls_dcvs_lh33, ls_hl33, iso_lo33])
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


# DCVS generator

def dcvs_devices(**changes):
    devices = dict(ls_dcvs_lh33.DEVICES)
    devices.update(changes)
    return devices


@pytest.mark.parametrize("count_1, count_2, nets", [
    (1, 1, ["N1", "VSS", "N2"]),
    (2, 2, ["VSS", "N1", "VSS", "N2", "VSS"]),
    (3, 2, ["N1", "VSS", "N1", "VSS", "N2", "VSS"]),
    (2, 3, ["VSS", "N1", "VSS", "N2", "VSS", "N2"]),
])
def test_pull_downs_share_one_vss_diffusion(count_1, count_2, nets):
    devices = dcvs_devices(MN1=Device("hv_nmos", 0.56 * count_1, 0.45, fingers=count_1),
                           MN2=Device("hv_nmos", 0.56 * count_2, 0.45, fingers=count_2))
    items = dcvs.pull_down_string(devices)
    assert [item.net for item in items[0::2]] == nets
    assert len(items[1::2]) == count_1 + count_2


@pytest.mark.parametrize("count", [1, 3, 4])
def test_other_finger_counts_draw(count):
    width = 0.56 * count
    devices = dcvs_devices(MN1=Device("hv_nmos", width, 0.45, fingers=count),
                           MN2=Device("hv_nmos", width, 0.45, fingers=count))
    _, slice_width = dcvs.draw("ls_dcvs_lh33", devices)
    assert round(slice_width / TEMPLATE.pitch, 6) == round(slice_width / TEMPLATE.pitch)


@pytest.mark.parametrize("changes, message", [
    (dict(MN2=Device("hv_nmos", 1.0, 0.45, fingers=2)), "one finger width"),
    (dict(MP2=Device("hv_pmos", 0.4, 1.3)), "one width"),
    (dict(MP1=Device("hv_pmos", 0.6, 1.3, fingers=2), MP2=Device("hv_pmos", 0.6, 1.3, fingers=2)),
     "MP1 is drawn as one finger"),
    (dict(MP4=Device("hv_pmos", 0.3, 0.4)), "has the devices"),
])
def test_dcvs_refuses_devices_it_cannot_draw(changes, message):
    with pytest.raises(ValueError, match=message):
        dcvs.draw("ls_dcvs_lh33", dcvs_devices(**changes))


def test_dcvs_refuses_a_missing_device():
    devices = dcvs_devices()
    del devices["MN5"]
    with pytest.raises(ValueError, match="has the devices"):
        dcvs.draw("ls_dcvs_lh33", devices)


def test_short_pmos_leaves_no_room_for_the_crossing():
    # at the least length MP1's gate contact cannot keep clear of N1 beside it
    devices = dcvs_devices(MP1=Device("hv_pmos", 0.3, 0.4), MP2=Device("hv_pmos", 0.3, 0.4))
    with pytest.raises(ValueError, match="leaves its gate"):
        dcvs.draw("ls_dcvs_lh33", devices)


def test_track_from_moves_right_to_the_least_track():
    assert dcvs.track_from(1.0, 0.0) == pytest.approx(0.96)
    assert dcvs.track_from(1.0, 0.97) == pytest.approx(1.44)
    assert dcvs.track_from(1.0, 1.44) == pytest.approx(1.44)
    assert dcvs.track_from(1.0, 1.441) == pytest.approx(1.92)
