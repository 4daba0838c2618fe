#!/usr/bin/env python3
"""A down shifter's DC transfer against the input and output levels that its Liberty declares.

    input_levels.py CELL LIBERTY

benches/CELL_levels.sp sweeps A up and down between 0 V and the corner's VDDH in 1 mV steps with Y
unloaded, and writes levels_up.txt and levels_down.txt into $SIGNOFF_DIR. This script reads the
input_voltage group that pin A of CELL names in LIBERTY and the output_voltage group that pin Y names,
and prints, in volts:

    low_margin     vol less the highest Y of either sweep with A from vimin up to vil
    high_margin    the lowest Y of either sweep with A from vih up to vimax, less voh
    a_leaves_vol   the lowest A of either sweep at which Y is above vol
    a_reaches_voh  the highest A of either sweep below which Y is under voh somewhere

A level that the cell honours gives a margin of at least 0. The Liberty must be that of the simulated
corner: its operating conditions carry the corner's name and its voltage_map the corner's VDDL and
VDDH. Anything missing, short, garbled or of another corner stops the script with exit 1 before a
single figure is printed, so signoff never sees a partial set.
"""

import importlib.util
import math
import os
import sys
from pathlib import Path

# the reader of the wrdata files, which the other post scripts share
_SWEEP_FILES = importlib.util.spec_from_file_location("sweep_files", Path(__file__).with_name("sweep_files.py"))
sweep_files = importlib.util.module_from_spec(_SWEEP_FILES)
_SWEEP_FILES.loader.exec_module(sweep_files)
DataError = sweep_files.DataError

STEP = 1e-3
FILES = {"up": "levels_up.txt", "down": "levels_down.txt"}
COLUMNS = ("a", "y")
VOLT_TOLERANCE = 1e-6


def number(value, what):
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise DataError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise DataError(f"{what} is {value}")
    return result


def liberty_levels(path, cell, corner, vddl, vddh):
    """vil, vih, vimin and vimax of A's input_voltage group and vol and voh of Y's output_voltage group."""
    from liberty.parser import parse_liberty

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DataError(f"cannot read {path} ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:  # liberty-parser raises its parser's own errors
        raise DataError(f"{path} is not a Liberty file that liberty-parser reads ({type(error).__name__})") from None

    conditions = [group.args[0] for group in library.get_groups("operating_conditions")]
    if conditions != [corner]:
        raise DataError(f"{path} holds the operating conditions {conditions}, not those of corner {corner}")
    supplies = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            name, volts = attribute.value
            supplies[str(name)] = number(volts, f"{path}: voltage_map {name}")
    for name, volts in (("VDDL", vddl), ("VDDH", vddh)):
        if name not in supplies:
            raise DataError(f"{path} maps no voltage to {name}")
        if abs(supplies[name] - volts) > VOLT_TOLERANCE:
            raise DataError(f"{path} maps {name} to {supplies[name]:g} V, and corner {corner} runs it at {volts:g} V")

    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        raise DataError(f"{path} holds {len(cells)} cells named {cell}, expected one")
    levels = {}
    for pin, kind, keys in (("A", "input_voltage", ("vil", "vih", "vimin", "vimax")),
                            ("Y", "output_voltage", ("vol", "voh"))):
        pins = cells[0].get_groups("pin", pin)
        if len(pins) != 1:
            raise DataError(f"{path}: {cell} has {len(pins)} pins named {pin}, expected one")
        name = pins[0][kind]
        if name is None:
            raise DataError(f"{path}: pin {pin} of {cell} names no {kind}")
        groups = library.get_groups(kind, str(name))
        if len(groups) != 1:
            raise DataError(f"{path} holds {len(groups)} {kind} groups named {name}, expected one")
        for key in keys:
            if groups[0][key] is None:
                raise DataError(f"{path}: {kind} {name} gives no {key}")
            levels[key] = number(groups[0][key], f"{path}: {kind} {name} {key}")
    if not levels["vimin"] <= levels["vil"] < levels["vih"] <= levels["vimax"]:
        raise DataError(f"{path}: {cell} declares vimin {levels['vimin']:g}, vil {levels['vil']:g}, "
                        f"vih {levels['vih']:g} and vimax {levels['vimax']:g}, which do not rise in that order")
    if not levels["vol"] < levels["voh"]:
        raise DataError(f"{path}: {cell} declares vol {levels['vol']:g} at or above voh {levels['voh']:g}")
    return levels


def read_sweep(path, start, end):
    """A and Y of one sweep file in the order of the sweep, which must run from start to end in steps of STEP."""
    columns = sweep_files.read_columns(path, COLUMNS)
    sweep_files.check_sweep(path.name, columns["a"], start, end, STEP)
    return columns["a"], columns["y"]


def at(a, y, level):
    """Y at A = level, linear between the two points of an ascending sweep that enclose it."""
    for index in range(1, len(a)):
        if a[index] >= level:
            share = (level - a[index - 1]) / (a[index] - a[index - 1])
            return y[index - 1] + share * (y[index] - y[index - 1])
    raise DataError(f"the sweep ends at {a[-1]:g} V, below {level:g} V")


def figures(sweeps, levels):
    """The four figures from the ascending (A, Y) lists of every sweep."""
    vil, vih, vimin, vimax = (levels[key] for key in ("vil", "vih", "vimin", "vimax"))
    vol, voh = levels["vol"], levels["voh"]
    highest_low = []
    lowest_high = []
    leaves = []
    reaches = []
    for name, (a, y) in sweeps.items():
        if a[0] > vimin + STEP / 2 or a[-1] < vimax - STEP / 2:
            raise DataError(f"the {name} sweep runs from {a[0]:g} V to {a[-1]:g} V, and A may range from "
                            f"{vimin:g} V to {vimax:g} V")
        highest_low.append(max([at(a, y, vil), *(value for level, value in zip(a, y) if vimin <= level <= vil)]))
        lowest_high.append(min([at(a, y, vih), *(value for level, value in zip(a, y) if vih <= level <= vimax)]))
        above = [level for level, value in zip(a, y) if value > vol]
        if not above:
            raise DataError(f"in the {name} sweep Y never rises above vol {vol:g} V")
        leaves.append(above[0])
        below = [index for index, value in enumerate(y) if value < voh]
        if below and below[-1] == len(y) - 1:
            raise DataError(f"in the {name} sweep Y ends below voh {voh:g} V")
        reaches.append(a[below[-1] + 1] if below else a[0])
    return {"low_margin": vol - max(highest_low), "high_margin": min(lowest_high) - voh,
            "a_leaves_vol": min(leaves), "a_reaches_voh": max(reaches)}


def main(arguments):
    if len(arguments) != 2:
        print("usage: input_levels.py CELL LIBERTY", file=sys.stderr)
        return 2
    cell, liberty = arguments
    try:
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            corner = os.environ["SIGNOFF_CORNER"]
            vddh = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
            vddl = number(os.environ["SIGNOFF_VDDL"], "SIGNOFF_VDDL")
        except KeyError as error:
            raise DataError(f"{error.args[0]} is not set") from None
        levels = liberty_levels(liberty, cell, corner, vddl, vddh)
        sweeps = {}
        for name, file in FILES.items():
            start, end = (0.0, vddh) if name == "up" else (vddh, 0.0)
            a, y = read_sweep(folder / file, start, end)
            sweeps[name] = (a, y) if name == "up" else (a[::-1], y[::-1])
        found = figures(sweeps, levels)
    except DataError as error:
        print(f"input_levels.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
