import os
from pathlib import Path

import pytest


def real_pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        pytest.fail("PDK_ROOT must name the folder that holds ihp-sg13g2 for these tests")
    return Path(value)


def schematic_of(cell: str, tmp_path_factory) -> Path:
    """The xschem SPICE netlist of a cell, written with a HOME of its own, since xschem needs a .xschem there."""
    from saddle_shift.views.schematic import netlist

    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        return netlist(cell, tmp_path_factory.mktemp("build"))["spice"]
