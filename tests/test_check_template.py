"""Template check on the real ls_wm_lh33 and on copies of it with one item just past its limit."""

from pathlib import Path

import gdstk
import pytest

from saddle_shift import cells, cli
from saddle_shift.check.template import check_slice
from saddle_shift.draw import layers
from saddle_shift.grid import GRID
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

from conftest import real_pdk_root

CELL = "ls_wm_lh33"
STEP = GRID


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    return cells.build(cells.cell(CELL), tmp_path_factory.mktemp("drawn"))


def items(failures: list[str]) -> set[str]:
    for line in failures:
        assert line.startswith(f"{CELL}: "), line
    found = {line.split(": ")[1] for line in failures}
    assert len(found) == len(failures), "one line per item"
    return found


# editing a copy of the slice
def same(a: float, b: float) -> bool:
    return abs(a - b) < STEP / 10


def shapes(cell, layer, y0=None, y1=None):
    """Polygons on the layer whose bounding box has the given bottom and top edges."""
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        (_, bottom), (_, top) = polygon.bounding_box()
        if (y0 is None or same(bottom, y0)) and (y1 is None or same(top, y1)):
            found.append(polygon)
    return found


def width_of(cell) -> float:
    (boundary,) = shapes(cell, layers.PR_BOUNDARY)
    return boundary.bounding_box()[1][0]


def resize(cell, layer, y0, y1, **corners):
    """Redraw the one shape with bottom y0 and top y1 as a box with some edges moved."""
    (polygon,) = shapes(cell, layer, y0, y1)
    (left, bottom), (right, top) = polygon.bounding_box()
    edges = {"left": left, "bottom": bottom, "right": right, "top": top, **corners}
    cell.remove(polygon)
    cell.add(gdstk.rectangle((edges["left"], edges["bottom"]), (edges["right"], edges["top"]),
                             layer=layer[0], datatype=layer[1]))


def shift(cell, layer, y0, y1, dy):
    resize(cell, layer, y0, y1, bottom=y0 + dy, top=y1 + dy)


def label(cell, net, layer, x, y):
    text = layers.TEXT[layer]
    cell.add(gdstk.Label(net, (x, y), layer=text[0], texttype=text[1]))


def vddh_over_track(cell):
    width = width_of(cell)
    cell.add(gdstk.rectangle((0, TEMPLATE.vddl_track_bottom), (width, TEMPLATE.vddl_track_top),
                             layer=layers.METAL1[0], datatype=layers.METAL1[1]))
    label(cell, "VDDH", layers.METAL1, width / 4, (TEMPLATE.vddl_track_bottom + TEMPLATE.vddl_track_top) / 2)


def strap_to_metal1(cell):
    for layer in (layers.METAL3, layers.METAL3_PIN):
        cell.remove(*shapes(cell, layer, TEMPLATE.strap_bottom, TEMPLATE.strap_top))
    cell.remove(*[text for text in cell.labels if text.text == "VDDH"])
    vddh_over_track(cell)


def remove_activ(cell, y0=None, y1=None):
    """Remove the one Activ shape with bottom y0 and top y1, or else the lowest one."""
    found = shapes(cell, layers.ACTIV, y0, y1)
    if y0 is None:
        found = [min(found, key=lambda polygon: polygon.bounding_box()[0][1])]
    assert len(found) == 1
    cell.remove(*found)


def edited(source: Path, folder: Path, change) -> Path:
    library = gdstk.read_gds(str(source))
    (cell,) = [cell for cell in library.cells if cell.name == CELL]
    change(cell)
    path = folder / f"{CELL}.gds"
    library.write_gds(str(path))
    return path


def top_rail(cell, right):
    resize(cell, layers.METAL1, TEMPLATE.height - TEMPLATE.rail_half, TEMPLATE.height + TEMPLATE.rail_half, right=right)


FAULTS = {
    "height one step tall": (lambda c: resize(c, layers.PR_BOUNDARY, 0, TEMPLATE.height, top=TEMPLATE.height + STEP),
                             {"height"}),
    "width one step off the pitch": (lambda c: resize(c, layers.PR_BOUNDARY, 0, TEMPLATE.height,
                                                      right=width_of(c) - STEP), {"width"}),
    "top rail one step short": (lambda c: top_rail(c, width_of(c) - STEP), {"vss"}),
    "vddl track one step down": (lambda c: shift(c, layers.METAL1, TEMPLATE.vddl_track_bottom, TEMPLATE.vddl_track_top,
                                                 -STEP), {"vddl track"}),
    "strap one step low": (lambda c: shift(c, layers.METAL3, TEMPLATE.strap_bottom, TEMPLATE.strap_top, -STEP),
                           {"vddh strap"}),
    "vddh on metal1 over the track": (vddh_over_track, {"vddh on metal1"}),
    "strap drawn on metal1 over the track": (strap_to_metal1, {"vddh strap", "vddh on metal1"}),
    "nwell one step inside the bottom margin": (
        lambda c: resize(c, layers.NWELL, TEMPLATE.lv_nwell_bottom, TEMPLATE.lv_nwell_top,
                         bottom=TEMPLATE.nwell_edge - STEP),
        {"nwell edge"}),
    "nwells one step closer than NW.b1": (
        lambda c: resize(c, layers.NWELL, TEMPLATE.hv_nwell_bottom, TEMPLATE.hv_nwell_top,
                         bottom=TEMPLATE.lv_nwell_top + rule("NW.b1") - STEP), {"nwell spacing"}),
    "nwells joined": (lambda c: resize(c, layers.NWELL, TEMPLATE.lv_nwell_bottom, TEMPLATE.lv_nwell_top,
                                       top=TEMPLATE.hv_nwell_bottom), {"nwell spacing", "taps"}),
    "no vddl ntap1": (lambda c: remove_activ(c, TEMPLATE.vddl_tap_bottom, TEMPLATE.vddl_tap_top), {"taps"}),
    "no vddh ntap1": (lambda c: remove_activ(c, TEMPLATE.hvp_bottom, TEMPLATE.hvp_top), {"taps"}),
    "no ptap1": (remove_activ, {"taps"}),
}

HOLDS = {
    "nwell on the bottom margin": lambda c: resize(c, layers.NWELL, TEMPLATE.lv_nwell_bottom, TEMPLATE.lv_nwell_top,
                                                   bottom=TEMPLATE.nwell_edge),
    "nwells one step farther than NW.b1": lambda c: resize(c, layers.NWELL, TEMPLATE.hv_nwell_bottom,
                                                           TEMPLATE.hv_nwell_top,
                                                           bottom=TEMPLATE.lv_nwell_top + rule("NW.b1") + STEP),
    "top rail past the width": lambda c: top_rail(c, width_of(c) + STEP),
}


def test_real_slice_holds_the_template(drawn):
    assert check_slice(drawn, CELL) == []


@pytest.mark.parametrize("name", sorted(set(cells.CELLS) - {CELL}))
def test_every_other_slice_holds_the_template(tmp_path, name):
    assert check_slice(cells.build(cells.cell(name), tmp_path), name) == []


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails_its_item(drawn, tmp_path, fault):
    change, expected = FAULTS[fault]
    assert items(check_slice(edited(drawn, tmp_path, change), CELL)) == expected


@pytest.mark.parametrize("case", sorted(HOLDS))
def test_just_inside_holds(drawn, tmp_path, case):
    assert check_slice(edited(drawn, tmp_path, HOLDS[case]), CELL) == []


# unreadable input
def rename(cell):
    cell.name = "other"


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "no such cell", "finer database unit"])
def test_unreadable_gds_fails(drawn, tmp_path, case):
    path = tmp_path / f"{CELL}.gds"
    if case == "garbled":
        path.write_text("not a gds\n")
    elif case == "truncated":
        path.write_bytes(drawn.read_bytes()[:300])
    elif case == "no such cell":
        path = edited(drawn, tmp_path, rename)
    elif case == "finer database unit":
        library = gdstk.Library(unit=1e-6, precision=1e-10)
        library.add(*gdstk.read_gds(str(drawn)).cells)
        library.write_gds(str(path))
    failures = check_slice(path, CELL)
    assert len(failures) == 1 and failures[0].startswith(f"{CELL}: gds: ")


def test_cli_exit_codes(drawn, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(real_pdk_root()))
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / drawn.name).write_bytes(drawn.read_bytes())
    assert cli.main(["check", "template", CELL, "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "template check: 1 slice, all hold the template\n"

    edited(drawn, tmp_path / "gds", FAULTS["strap one step low"][0])
    assert cli.main(["check", "template", CELL, "--out", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(line.startswith(f"{CELL}: vddh strap: ") for line in lines)
