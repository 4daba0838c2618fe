#!/usr/bin/env python3
"""Lowest VDDL of a settled-state deck on one netlist, at each of a list of corners.

We run benches/run.sh at every VDDL of a range and every corner, a few runs at a time, and print
one Markdown row per corner. A run passes when the deck passes and Y is inside its band at the end
of every half period. The lowest VDDL is the lowest point from which every run up to the top of the
range passes. A point that passes below a failing one is listed but does not count.

usage: benches/lowest_vddl.py DECK NETLIST START:STOP:STEP CORNER... [--jobs N]
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run.sh"
DELAYS = ("first_rise_delay", "first_fall_delay")

# end levels of Y as shares of its own supply, in time order, and their bands
END_LEVELS = tuple(f"end_{sense}_{index}" for index in range(1, 5) for sense in ("rise", "fall"))
HIGH_BAND, LOW_BAND = 0.9, 0.1

# the only lines that run.sh writes to stderr for a run whose measures failed
MEASURE_ERROR = re.compile(r"^Error: measure\s+(\w+)\s")
MEASURE_ECHO = re.compile(r"^\s*\.meas\w*\s.*\sfailed!$")
FAILED_RUN = re.compile(r"^run\.sh: a simulation or measure failed, see (\S+)$")
OP_STEPPING = re.compile(r"^Warning: (Dynamic gmin|True gmin|spice3 gmin|source) stepping failed$")
OP_CONVERGED = re.compile(r"^Note: (.* stepping completed|Transient op finished successfully)$", re.MULTILINE)


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    passed: bool
    figures: dict
    failed_measure: str | None


def vddl_points(text: str) -> list[Decimal]:
    try:
        start, stop, step = (Decimal(part) for part in text.split(":"))
    except (ValueError, InvalidOperation):
        raise SweepError(f"range {text} is not START:STOP:STEP") from None
    if not all(value.is_finite() for value in (start, stop, step)) or step <= 0 or stop < start \
            or (stop - start) % step:
        raise SweepError(f"range {text} needs a positive STEP and a STOP a whole number of steps above START")
    quantum = Decimal(1).scaleb(min(start.as_tuple().exponent, step.as_tuple().exponent))
    return [(start + step * index).quantize(quantum) for index in range(int((stop - start) / step) + 1)]


def measures(output: str, where: str) -> dict[str, float]:
    found = {}
    for line in output.splitlines():
        words = line.split()
        try:
            if len(words) < 3 or words[1] != "=":
                raise ValueError
            found[words[0]] = float(words[2])
        except ValueError:
            raise SweepError(f"{where}: unparsed bench line '{line}'") from None
    return found


def failed_measure(errors: str, where: str) -> str:
    names, stepping, log = [], False, None
    for line in errors.splitlines():
        measure, failed = MEASURE_ERROR.match(line), FAILED_RUN.match(line)
        if measure:
            names.append(measure.group(1))
        elif failed:
            log = Path(failed.group(1))
        elif OP_STEPPING.match(line):
            stepping = True
        elif not MEASURE_ECHO.match(line):
            raise SweepError(f"{where}: the run failed with '{line}', which is no failed measure")
    if not names:
        raise SweepError(f"{where}: the run failed without naming a measure")

    # At a very low VDDL the operating point can need a later method than the first, down to
    # ngspice's last resort, a transient op. The failed measures count only when the log shows
    # that one of them converged.
    if stepping:
        try:
            settled = log is not None and OP_CONVERGED.search(log.read_text()) is not None
        except OSError as error:
            raise SweepError(f"{where}: cannot read the run log ({error.strerror})") from None
        if not settled:
            raise SweepError(f"{where}: the operating point needed stepping, and the run log does not show it converged")
    return names[0]


def outside_band(figures: dict[str, float], where: str) -> str | None:
    """The first end level outside its band, or None when every one is inside."""
    missing = [name for name in END_LEVELS if name not in figures]
    if missing:
        raise SweepError(f"{where} passed without the end levels {', '.join(missing)}")
    for name in END_LEVELS:
        level = figures[name]
        if not math.isfinite(level):
            raise SweepError(f"{where}: end level {name} is {level}")
        if (level < HIGH_BAND) if "_rise_" in name else (level > LOW_BAND):
            return name
    return None


def run_point(deck: str, netlist: str, corner: str, vddl: Decimal, runner=subprocess.run) -> Point:
    where = f"{Path(deck).name} at {corner}, VDDL {vddl} V"
    result = runner([str(RUN), deck, corner, netlist, f"vddl={vddl}"], capture_output=True, text=True, cwd=ROOT)
    if result.returncode == 0:
        figures = measures(result.stdout, where)
        missing = [name for name in DELAYS if name not in figures]
        if missing:
            raise SweepError(f"{where} passed without {' and '.join(missing)}")
        outside = outside_band(figures, where)
        return Point(outside is None, figures, outside)
    if result.returncode == 1:
        return Point(False, {}, failed_measure(result.stderr, where))
    raise SweepError(f"{where}: run.sh exited {result.returncode}: {result.stderr.strip()}")


# table
HEADER = ("| corner | lowest VDDL | first rise delay | first fall delay | fails at | also passes at |\n"
          "|---|---|---|---|---|---|")


def ns(value: float) -> str:
    return f"{value * 1e9:.1f} ns"


def row(corner: str, points: dict[Decimal, Point]) -> str:
    vddls = sorted(points)
    failing = [vddl for vddl in vddls if not points[vddl].passed]
    highest_fail = failing[-1] if failing else None
    if highest_fail is None:
        lowest, label = vddls[0], f"at or below {vddls[0]} V"
    elif highest_fail == vddls[-1]:
        lowest, label = None, f"not reached by {vddls[-1]} V"
    else:
        lowest = vddls[vddls.index(highest_fail) + 1]
        label = f"{lowest} V"
    fails = "" if highest_fail is None else f"{highest_fail} V ({points[highest_fail].failed_measure})"
    delays = ["", ""] if lowest is None else [ns(points[lowest].figures[name]) for name in DELAYS]
    below = [] if highest_fail is None else vddls[:vddls.index(highest_fail)]
    also = ", ".join(f"{vddl} V" for vddl in below if points[vddl].passed)
    return f"| {corner} | {label} | {delays[0]} | {delays[1]} | {fails} | {also} |"


def sweep(deck: str, netlist: str, vddls: list[Decimal], corners: list[str], jobs: int,
          runner=subprocess.run) -> list[str]:
    tasks = [(corner, vddl) for corner in corners for vddl in vddls]
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        results = list(pool.map(lambda task: run_point(deck, netlist, *task, runner=runner), tasks))
    finally:
        pool.shutdown(cancel_futures=True)
    found = dict(zip(tasks, results))
    return [row(corner, {vddl: found[(corner, vddl)] for vddl in vddls}) for corner in corners]


def main(argv=None, runner=subprocess.run) -> int:
    parser = argparse.ArgumentParser(description="lowest VDDL of a settled-state deck at each corner")
    parser.add_argument("deck")
    parser.add_argument("netlist")
    parser.add_argument("range", help="START:STOP:STEP in volts, for example 0.30:1.20:0.05")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time")
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs < 1:
            raise SweepError(f"--jobs {arguments.jobs} must be at least 1")
        vddls = vddl_points(arguments.range)
        # run.sh works in the project root, and looks a bare deck name up in benches/
        deck = str(Path(arguments.deck).resolve()) if "/" in arguments.deck else arguments.deck
        netlist = str(Path(arguments.netlist).resolve())
        rows = sweep(deck, netlist, vddls, arguments.corners, arguments.jobs, runner=runner)
    except SweepError as error:
        print(f"lowest_vddl: {error}", file=sys.stderr)
        return 1
    print(HEADER)
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
