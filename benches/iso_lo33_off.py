#!/usr/bin/env python3
"""Domain-off figures of iso_lo33 from the files that benches/iso_lo33_off.sp writes with wrdata.

The deck sweeps VDDH down and up with A tied to it, sweeps A at three fixed levels of VDDH, and ramps
VDDH down and back while A toggles. We read every file from $SIGNOFF_DIR, check that each sweep covers
its whole range, and print the figures as "name = value". Anything missing, short or unreadable stops
the script with exit 1 before a single figure is printed, so signoff never sees a partial set.
"""

import importlib.util
import os
import sys
from bisect import bisect_left
from pathlib import Path

# the reader of the wrdata files, which the other post scripts share
_SWEEP_FILES = importlib.util.spec_from_file_location("sweep_files", Path(__file__).with_name("sweep_files.py"))
sweep_files = importlib.util.module_from_spec(_SWEEP_FILES)
_SWEEP_FILES.loader.exec_module(sweep_files)
DataError, read_columns, check_sweep = sweep_files.DataError, sweep_files.read_columns, sweep_files.check_sweep

# stated release threshold, levels and schedule, as benches/iso_lo33_off.sp sets them
RELEASE = 1.65
BELOW = RELEASE - 0.05
LOW = 0.3
A_TOP = 3.6
STOP = 4.4e-3

VDDH_STEP = 0.2e-3
A_STEP = 0.2e-3
Y_RELEASED = 0.1
MARGIN = 0.2
STROBE_LEAD = 0.5e-6
HOLD_TOLERANCE = 1e-3
TIME_TOLERANCE = 1e-9

SWEEP_COLUMNS = ("vddh", "y", "vddl", "ivddl")
A_COLUMNS = ("a", "vddh", "y", "vddl", "ivddl")
RAMP_COLUMNS = ("time", "vddh", "square", "y", "vddl")
A_SWEEPS = {"vddh_0": 0.0, "vddh_0v3": LOW, "vddh_below": BELOW}


def shares(columns):
    return [y / vddl for y, vddl in zip(columns["y"], columns["vddl"])]


def lowest_release(vddh, share):
    """Lowest VDDH at which Y exceeds Y_RELEASED of VDDL, interpolated between neighbouring points."""
    found = [level for level, value in zip(vddh, share) if value > Y_RELEASED]
    for index in range(1, len(vddh)):
        before, after = share[index - 1], share[index]
        if (before > Y_RELEASED) != (after > Y_RELEASED):
            fraction = (Y_RELEASED - before) / (after - before)
            found.append(vddh[index - 1] + fraction * (vddh[index] - vddh[index - 1]))
    if not found:
        raise DataError(f"Y never exceeds {Y_RELEASED} of VDDL")
    return min(found)


def at_time(times, values, moment):
    index = bisect_left(times, moment)
    if index == 0 or index == len(times):
        raise DataError(f"no point around {moment:g} s")
    start, end = times[index - 1], times[index]
    fraction = (moment - start) / (end - start) if end > start else 0.0
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def strobes(ramp):
    """Time of every point 0.5 us before an edge of the square wave that toggles A."""
    times, square = ramp["time"], ramp["square"]
    found = []
    for index in range(1, len(times)):
        before, after = square[index - 1], square[index]
        if (before > 0.5) != (after > 0.5):
            crossing = times[index - 1] + (0.5 - before) / (after - before) * (times[index] - times[index - 1])
            found.append(crossing - STROBE_LEAD)
    return found


def figures(folder, vdd):
    values = {}

    # VDDH sweeps
    up = read_columns(folder / "off_vddh_up.txt", SWEEP_COLUMNS)
    down = read_columns(folder / "off_vddh_down.txt", SWEEP_COLUMNS)
    check_sweep("off_vddh_up.txt", up["vddh"], 0.0, vdd, VDDH_STEP)
    check_sweep("off_vddh_down.txt", down["vddh"], vdd, 0.0, VDDH_STEP)
    values["release_vddh"] = min(lowest_release(sweep["vddh"], shares(sweep)) for sweep in (up, down))
    values["ivddl_peak"] = max(max(sweep["ivddl"]) for sweep in (up, down))
    values["y_top"] = min(shares(up)[-1], shares(down)[0])

    # A sweeps at fixed VDDH
    for suffix, level in A_SWEEPS.items():
        name = f"off_a_{suffix}.txt"
        sweep = read_columns(folder / name, A_COLUMNS)
        check_sweep(name, sweep["a"], 0.0, A_TOP, A_STEP)
        if any(abs(value - level) > HOLD_TOLERANCE for value in sweep["vddh"]):
            raise DataError(f"{name} holds VDDH from {min(sweep['vddh']):g} V to {max(sweep['vddh']):g} V, "
                            f"expected {level:g} V")
        values[f"y_{suffix}"] = max(shares(sweep))
        values[f"ivddl_{suffix}"] = max(sweep["ivddl"])

    # ramp of VDDH
    ramp = read_columns(folder / "off_ramp.txt", RAMP_COLUMNS)
    times, vddh = ramp["time"], ramp["vddh"]
    if any(after < before for before, after in zip(times, times[1:])):
        raise DataError("off_ramp.txt has a time that runs backwards")
    if abs(times[0]) > TIME_TOLERANCE or abs(times[-1] - STOP) > TIME_TOLERANCE:
        raise DataError(f"off_ramp.txt runs from {times[0]:g} s to {times[-1]:g} s, expected 0 s to {STOP:g} s")
    if abs(vddh[0] - vdd) > HOLD_TOLERANCE or abs(vddh[-1] - vdd) > HOLD_TOLERANCE or min(vddh) > HOLD_TOLERANCE:
        raise DataError(f"off_ramp.txt does not take VDDH from {vdd:g} V to 0 V and back")
    share = shares(ramp)
    values["ramp_y_clamped"] = max(value for level, value in zip(vddh, share) if level < RELEASE)
    values["ramp_release_vddh"] = lowest_release(vddh, share)

    # strobes where VDDH is well above both thresholds
    floor = max(RELEASE, values["release_vddh"]) + MARGIN
    high, low = [], []
    for moment in strobes(ramp):
        if moment < 0 or at_time(times, vddh, moment) < floor:
            continue
        state = high if at_time(times, ramp["square"], moment) > 0.5 else low
        state.append(at_time(times, ramp["y"], moment) / at_time(times, ramp["vddl"], moment))
    if not high or not low:
        raise DataError(f"off_ramp.txt has no strobe with A {'high' if not high else 'low'} "
                        f"and VDDH above {floor:g} V")
    values["ramp_follow_high"] = min(high)
    values["ramp_follow_low"] = max(low)
    return values


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"iso_lo33_off.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"iso_lo33_off.py: SIGNOFF_VDD={os.environ['SIGNOFF_VDD']} is not a number", file=sys.stderr)
        return 1

    try:
        values = figures(folder, vdd)
    except DataError as error:
        print(f"iso_lo33_off.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
