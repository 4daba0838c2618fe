import gdstk
import pytest

from saddle_shift import cells
from saddle_shift.cells import circuit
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
    rows = {"lv_nmos": TEMPLATE.lvn_top - TEMPLATE.lvn_bottom,
            "lv_pmos": TEMPLATE.lvp_top - TEMPLATE.lvp_bottom,
            "hv_nmos": TEMPLATE.hvn_top - TEMPLATE.hvn_bottom,
            "hv_pmos": TEMPLATE.hvp_top - TEMPLATE.hvp_bottom}
    for device in module.DEVICES.values():
        assert isinstance(device, circuit.Device)
        assert device.width <= rows[device.kind] + 1e-9
