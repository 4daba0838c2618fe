"""Manufacturing grid of the kit and the one tolerance of our geometry."""

import math

from saddle_shift.rules.site import fact

GRID = fact("grid")

# two lengths closer than this are equal, in um
TOLERANCE = 1e-9


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def snap_up(value: float) -> float:
    return round(math.ceil((value - TOLERANCE) / GRID) * GRID, 3)
