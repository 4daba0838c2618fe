"""Template check on the real slices and on copies of them with one item just past its limit."""

from pathlib import Path

import gdstk
import pytest

from saddle_shift import cells, cli
from saddle_shift.check.template import check_slice
from saddle_shift.draw import layers
from saddle_shift.grid import GRID, snap
from saddle_shift.rules.sg13g2 import rule
from saddle_shift.template import TEMPLATE

from conftest import real_pdk_root

CELL = "ls_wm_lh33"
DOWN = "ls_hl33"
LOW = "ls_wm_lh12"
STEP = GRID


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    return cells.build(cells.cell(CELL), tmp_path_factory.mktemp("drawn"))


@pytest.fixture(scope="module")
def drawn_cells(tmp_path_factory) -> dict[str, Path]:
    folder = tmp_path_factory.mktemp("drawn_cells")
    return {name: cells.build(cells.cell(name), folder) for name in (DOWN, LOW)}


def family(cell_name: str) -> str:
    return cells.cell(cell_name).FAMILY


def items(failures: list[str], cell_name: str = CELL) -> set[str]:
    for line in failures:
        assert line.startswith(f"{cell_name}: "), line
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


def edited(source: Path, folder: Path, change, cell_name: str = CELL) -> Path:
    library = gdstk.read_gds(str(source))
    (cell,) = [cell for cell in library.cells if cell.name == cell_name]
    change(cell)
    path = folder / f"{cell_name}.gds"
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
    assert check_slice(drawn, CELL, family(CELL)) == []


@pytest.mark.parametrize("name", sorted(set(cells.CELLS) - {CELL}))
def test_every_other_slice_holds_the_template(tmp_path, name):
    assert check_slice(cells.build(cells.cell(name), tmp_path), name, family(name)) == []


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails_its_item(drawn, tmp_path, fault):
    change, expected = FAULTS[fault]
    assert items(check_slice(edited(drawn, tmp_path, change), CELL, family(CELL))) == expected


@pytest.mark.parametrize("case", sorted(HOLDS))
def test_just_inside_holds(drawn, tmp_path, case):
    assert check_slice(edited(drawn, tmp_path, HOLDS[case]), CELL, family(CELL)) == []


# ThickGateOx of ls_hl33 and ls_wm_lh12
TONGUE_BOTTOM = snap(TEMPLATE.lv_nwell_bottom + rule("NW.c1") - rule("TGO.c"))
SIDE = rule("TGO.e") / 2


def tongue(cell, **edges):
    resize(cell, layers.THICKGATEOX, TONGUE_BOTTOM, TEMPLATE.tgo_bottom, **edges)


def ntap_left(cell) -> float:
    """Left edge of the VDDL ntap1 piece right of the tongue."""
    pieces = shapes(cell, layers.ACTIV, TEMPLATE.vddl_tap_bottom, TEMPLATE.vddl_tap_top)
    return min(polygon.bounding_box()[0][0] for polygon in pieces)


def band(cell, **edges):
    resize(cell, layers.THICKGATEOX, TEMPLATE.tgo_bottom, TEMPLATE.tgo_top, **edges)


def oxide(cell, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layers.THICKGATEOX[0], datatype=layers.THICKGATEOX[1]))


def no_band(cell):
    cell.remove(*shapes(cell, layers.THICKGATEOX, TEMPLATE.tgo_bottom, TEMPLATE.tgo_top))


def mirrored(cell):
    """The slice mirrored about its vertical centre line, which puts the tongue at the right side."""
    width = width_of(cell)
    for polygon in cell.polygons:
        polygon.mirror((width / 2, 0), (width / 2, 1))
    for text in cell.labels:
        text.origin = (width - text.origin[0], text.origin[1])


def mirrored_tongue(cell, **edges):
    mirrored(cell)
    tongue(cell, **edges)


# each fault with a phrase of the problem it must give
OXIDE_FAULTS = {
    "island one step short of the band": (DOWN, lambda c: tongue(c, top=TEMPLATE.tgo_bottom - STEP),
                                          "not merged with the band"),
    "tongue one step closer than TGO.e/2 to the left side": (DOWN, lambda c: tongue(c, left=SIDE - STEP),
                                                             "closer than TGO.e/2"),
    "tongue one step closer than TGO.e/2 to the right side": (
        DOWN, lambda c: mirrored_tongue(c, right=width_of(c) - SIDE + STEP), "closer than TGO.e/2"),
    "tongue one step below the VDDL NWell": (DOWN, lambda c: tongue(c, bottom=TEMPLATE.lv_nwell_bottom - STEP),
                                             "below the VDDL NWell"),
    "tongue one step over an ntap1 piece": (DOWN, lambda c: tongue(c, right=ntap_left(c) + STEP),
                                            "covers a VDDL ntap1"),
    "oxide one step above the band": (DOWN, lambda c: oxide(c, 1.0, TEMPLATE.tgo_top, 2.0, TEMPLATE.tgo_top + STEP),
                                      "above the band"),
    "band missing": (DOWN, no_band, "of the band"),
    "band one step short of the width": (DOWN, lambda c: band(c, right=width_of(c) - STEP), "of the band"),
    "band one step short of the left side": (DOWN, lambda c: band(c, left=STEP), "of the band"),
    "oxide on an lh12 slice": (LOW, lambda c: oxide(c, 1.0, TEMPLATE.tgo_bottom, 2.0, TEMPLATE.tgo_top),
                               "lh12 slice"),
}

OXIDE_HOLDS = {
    "tongue on the NWell's bottom edge": (DOWN, lambda c: tongue(c, bottom=TEMPLATE.lv_nwell_bottom)),
    "tongue touching an ntap1 piece": (DOWN, lambda c: tongue(c, right=ntap_left(c))),
    "tongue on TGO.e/2 from the right side": (DOWN, mirrored),
    "band ending on the sides": (DOWN, lambda c: band(c, left=0, right=width_of(c))),
}


def test_down_shifter_holds_the_template(drawn_cells):
    assert check_slice(drawn_cells[DOWN], DOWN, family(DOWN)) == []


def test_lh12_slice_holds_the_template(drawn_cells):
    assert check_slice(drawn_cells[LOW], LOW, family(LOW)) == []


@pytest.mark.parametrize("fault", sorted(OXIDE_FAULTS))
def test_oxide_fault_fails(drawn_cells, tmp_path, fault):
    cell_name, change, phrase = OXIDE_FAULTS[fault]
    path = edited(drawn_cells[cell_name], tmp_path, change, cell_name)
    failures = check_slice(path, cell_name, family(cell_name))
    assert items(failures, cell_name) == {"thickgateox"}
    assert phrase in failures[0]


@pytest.mark.parametrize("case", sorted(OXIDE_HOLDS))
def test_oxide_just_inside_holds(drawn_cells, tmp_path, case):
    cell_name, change = OXIDE_HOLDS[case]
    path = edited(drawn_cells[cell_name], tmp_path, change, cell_name)
    assert check_slice(path, cell_name, family(cell_name)) == []


def test_unknown_family_fails(drawn_cells):
    failures = check_slice(drawn_cells[DOWN], DOWN, "nofamily")
    assert items(failures, DOWN) == {"thickgateox"}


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
    failures = check_slice(path, CELL, family(CELL))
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
