"""The cells that saddle-shift draws, by name."""

from saddle_shift.cells import ls_wm_lh33
from saddle_shift.kit import SetupError

CELLS = {module.NAME: module for module in (ls_wm_lh33,)}


def cell(name: str):
    if name not in CELLS:
        raise SetupError(f"unknown cell {name}; the cells are {', '.join(sorted(CELLS))}")
    return CELLS[name]


def selected(names: list[str]) -> list:
    return [cell(name) for name in names] if names else list(CELLS.values())
