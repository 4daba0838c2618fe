import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from saddle_shift import cells
from saddle_shift.cells import circuit
from saddle_shift.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_slice_outline_and_port_labels(tmp_path, name):
    path = cells.cell(name).build(tmp_path)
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


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "saddle_shift.cli", *args], capture_output=True,
                          text=True, env=env, cwd=ROOT)


def test_unknown_cell_is_refused(tmp_path):
    result = run_cli("gds", "nosuch_cell", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "unknown cell nosuch_cell" in result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_cell_is_refused_by_make():
    result = subprocess.run(["make", "-s", "gds", "CELL=nosuch_cell"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "unknown cell nosuch_cell" in result.stderr


def test_missing_tool_is_reported_by_the_command(tmp_path):
    env = {"PATH": str(tmp_path), "PDK_ROOT": "/opt/pdk", "HOME": str(tmp_path),
           "PYTHONPATH": str(ROOT / "src")}
    result = subprocess.run([sys.executable, "-m", "saddle_shift.cli", "schematic", "ls_wm_lh33",
                             "--out", str(tmp_path)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode == 2
    assert "xschem is not on PATH" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_gds_for_lef_is_reported(tmp_path):
    result = run_cli("lef", "ls_wm_lh33", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
