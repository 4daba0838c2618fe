import struct
import types

import pytest

from saddle_shift import cells
from saddle_shift.cells import circuit
from saddle_shift.draw.canvas import TIMESTAMP


def module(**changes):
    values = dict(NAME="nokit_cell", FAMILY="lh33", PORTS=circuit.PORT_NAMES,
                  DOMAINS={"A": "VDDL", "Y": "VDDH"}, INPUT_STAGE="VDDL",
                  DEVICES={"MN1": circuit.Device("hv_nmos", 0.56, 0.45)}, draw=lambda: None)
    values.update(changes)
    return types.SimpleNamespace(**{name: value for name, value in values.items() if value is not None})


def test_every_registered_cell_keeps_the_contract():
    for cell in cells.CELLS.values():
        cells.check_contract(cell)


def test_a_complete_module_passes():
    cells.check_contract(module())


@pytest.mark.parametrize("item", cells.CONTRACT)
def test_each_missing_item_fails(item):
    with pytest.raises(ValueError, match=f"lacks {item}"):
        cells.check_contract(module(**{item: None}))


@pytest.mark.parametrize("changes, message", [
    (dict(FAMILY="lh18"), "family lh18"),
    (dict(PORTS=("A", "Y", "VDDH", "VDDL", "VSS")), "ports A Y VDDH VDDL VSS"),
    (dict(DOMAINS={"A": "VDDL"}), "DOMAINS must name"),
    (dict(DOMAINS={"A": "VDDL", "Y": "VSS"}), "Y is in domain VSS"),
    (dict(INPUT_STAGE="VSS"), "INPUT_STAGE VSS is none of VDDL, VDDH"),
    (dict(INPUT_STAGE="vddl"), "INPUT_STAGE vddl is none of VDDL, VDDH"),
    (dict(DEVICES={}), "DEVICES must map"),
    (dict(DEVICES={"MN1": ("hv_nmos", 0.56, 0.45)}), "DEVICES must map"),
    (dict(draw="draw"), "draw is not callable"),
])
def test_a_broken_item_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        cells.check_contract(module(**changes))


@pytest.mark.parametrize("stage", ("VDDL", "VDDH"))
def test_either_supply_may_be_the_input_stage(stage):
    cells.check_contract(module(INPUT_STAGE=stage))


def test_an_isolating_module_passes():
    cells.check_contract(module(DOMAINS={"A": "VDDH", "Y": "VDDL"}, ISOLATION="VDDH"))


@pytest.mark.parametrize("changes, message", [
    (dict(ISOLATION="VSS"), "ISOLATION VSS is none of VDDL, VDDH"),
    (dict(ISOLATION="VDDH"), "ISOLATION VDDH is not VDDL, the supply of A"),
    (dict(DOMAINS={"A": "VDDH", "Y": "VDDL"}, ISOLATION="VDDL"), "ISOLATION VDDL is not VDDH, the supply of A"),
    (dict(DOMAINS={"A": "VDDL", "Y": "VDDL"}, ISOLATION="VDDL"), "ISOLATION VDDL is also the supply of Y"),
])
def test_a_wrong_isolation_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        cells.check_contract(module(**changes))


def test_unknown_device_kind_fails():
    with pytest.raises(ValueError, match="unknown device kind nokit_nmos"):
        circuit.Device("nokit_nmos", 0.3, 0.13)


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_two_builds_are_byte_identical(tmp_path, name):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    module = cells.cell(name)
    assert cells.build(module, first).read_bytes() == cells.build(module, second).read_bytes()


def test_library_carries_the_fixed_write_time(tmp_path):
    data = cells.build(cells.cell(sorted(cells.CELLS)[0]), tmp_path).read_bytes()
    # HEADER record, then BGNLIB with modification and access times, years counted from 1900
    length, record = struct.unpack(">HH", data[6:10])
    assert (length, record) == (28, 0x0102)
    times = struct.unpack(">12h", data[10:34])
    fixed = (TIMESTAMP.year - 1900, TIMESTAMP.month, TIMESTAMP.day, TIMESTAMP.hour, TIMESTAMP.minute, TIMESTAMP.second)
    assert times == fixed * 2
