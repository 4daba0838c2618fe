import gdstk
import pytest

from saddle_shift import cells
from saddle_shift.cells import circuit, ls_wm_lh12, ls_wm_lh33, wilson
from saddle_shift.template import TEMPLATE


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


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_devices_fit_their_rows(name):
    module = cells.cell(name)
    assert set(module.DEVICES) == set(wilson.ROWS)
    for device_name, device in module.DEVICES.items():
        assert isinstance(device, circuit.Device)
        assert device.width <= wilson.row_height(wilson.ROWS[device_name]) + 1e-9


@pytest.mark.parametrize("module", [ls_wm_lh12, ls_wm_lh33])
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
