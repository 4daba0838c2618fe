"""Timing, energy, leakage and pin capacitance of one cell at one corner, from ngspice.

One deck holds every load and both edges of one input slew, and a leakage deck solves both input
states. A slew whose output has not settled by the end of its window is run again with twice the
window, a fixed number of times.
"""

import json
import math
import re
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from saddle_shift import limits as limits_file
from saddle_shift.characterise import measure
from saddle_shift.limits import Corner
from saddle_shift.spice import runner

# the characterisation grid: input slew (20% to 80%) in ns and output load in pF
SLEWS_NS = (0.02, 0.06, 0.2, 0.6, 1.5)
LOADS_PF = (0.001, 0.003, 0.01, 0.03, 0.06)

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
THRESHOLD = 0.5
LIBERTY_CORNERS = ("tt", "ss")

# window of an edge, grown by doubling until every edge of a deck passes the settled test of edge()
WINDOW_NS = 10.0
WINDOW_DOUBLINGS = 5
EDGE_START_NS = 0.1
STEPS_PER_WINDOW = 2000
SETTLED_SHARE = 0.02

COLUMNS = ("a", "y", "low", "high", "input")


class CharacteriseError(RuntimeError):
    """A cell that could not be characterised, with the reason."""


@dataclass(frozen=True)
class Target:
    """A cell as the harness drives it: its netlist and which of its ports play which part."""

    name: str
    netlist: Path
    input: str
    output: str
    low: str
    high: str
    ground: str
    input_domain: str = "low"
    output_domain: str = "high"


@dataclass
class Result:
    cell: str
    corner: dict
    slews_ns: list
    loads_pf: list
    delay_ns: dict = field(default_factory=dict)
    transition_ns: dict = field(default_factory=dict)
    energy_pj: dict = field(default_factory=dict)
    capacitance_pf: dict = field(default_factory=dict)
    leakage_pw: dict = field(default_factory=dict)
    windows_ns: list = field(default_factory=list)


def corners(limits: Path, names=LIBERTY_CORNERS) -> list[Corner]:
    """The named corners of a limits file, in the order asked for, or all of them for names None."""
    try:
        return limits_file.corners(limits, names)
    except limits_file.LimitsError as error:
        raise CharacteriseError(str(error)) from None


def liberty_corners(found: list[Corner], limits: Path) -> list[Corner]:
    """The Liberty corners among the corners read from a limits file."""
    try:
        return limits_file.select(found, LIBERTY_CORNERS, limits)
    except limits_file.LimitsError as error:
        raise CharacteriseError(str(error)) from None


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the netlist {netlist} ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist} has no .subckt {cell}")
    return match.group(1).split()


def supply(target: Target, corner: Corner, domain: str) -> float:
    return {"low": corner.vddl, "high": corner.vddh}[domain]


def header(target: Target, corner: Corner) -> list[str]:
    ports = subckt_ports(target.netlist, target.name)
    nodes = {target.input: "a", target.output: "y", target.low: "low", target.high: "high", target.ground: "0"}
    unknown = [port for port in ports if port not in nodes]
    if unknown or len(ports) != len(nodes):
        raise CharacteriseError(f"{target.name}: ports {' '.join(ports)} do not match the harness's pins "
                                f"{' '.join(nodes)}")
    return [f"* {target.name} at {corner.name}",
            *runner.model_lines(corner.process),
            f".temp {corner.temp:g}",
            f".include {Path(target.netlist).resolve()}",
            f"xdut {' '.join(nodes[port] for port in ports)} {target.name}",
            f"vlow low 0 {corner.vddl:g}",
            f"vhigh high 0 {corner.vddh:g}",
            # We set abstol, vntol, chgtol and gmin below ngspice's defaults for the smallest energies, which
            # are tens of attojoules. With the defaults, the VDDL energy of a rising edge of ls_wm_lh33 at tt
            # came out 17% lower, while the leakage operating points moved by less than 2%.
            ".option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 gmin=1e-15"]


def ramp(level: float, slew_ns: float, rising: bool) -> str:
    start = EDGE_START_NS * 1e-9
    end = start + slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    before, after = (0.0, level) if rising else (level, 0.0)
    return f"[ 0 {before:g} {start:.6e} {before:g} {end:.6e} {after:g} 1 {after:g} ]"


def edge_name(load_index: int, rising: bool) -> str:
    return f"{'rise' if rising else 'fall'}-{load_index}.txt"


def table_deck(target: Target, corner: Corner, slew_ns: float, window_ns: float) -> str:
    level = supply(target, corner, target.input_domain)
    stop = (EDGE_START_NS + slew_ns / (SLEW_HIGH - SLEW_LOW) + window_ns) * 1e-9
    lines = header(target, corner)
    lines += [f"va a 0 pwl(0 0 1 0)", "cload y 0 1f", ".control", "set wr_singlescale",
              "save v(a) v(y) i(vlow) i(vhigh) i(va)"]
    for load_index, load in enumerate(LOADS_PF):
        for rising in (True, False):
            lines += [f"alter @va[pwl] = {ramp(level, slew_ns, rising)}",
                      f"alter cload = {load * 1e-12:.6e}",
                      f"tran {stop / STEPS_PER_WINDOW:.6e} {stop:.6e} 0 {stop / STEPS_PER_WINDOW:.6e}",
                      f"wrdata {edge_name(load_index, rising)} v(a) v(y) i(vlow) i(vhigh) i(va)",
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(target: Target, corner: Corner) -> str:
    level = supply(target, corner, target.input_domain)
    lines = header(target, corner)
    lines += ["va a 0 dc 0", ".control"]
    for state, value in (("low", 0.0), ("high", level)):
        lines += [f"alter va dc = {value:g}", "op",
                  f"print i(vlow) i(vhigh) i(va) v(y) > leakage-{state}.txt"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_print(path: Path) -> dict[str, float]:
    """Values of an ngspice print of scalars, 'name = value' a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path} ({error.strerror})") from None
    values = {}
    for line in lines:
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path}: not a number in '{line.strip()}'") from None
    return values


def leakage(target: Target, corner: Corner, folder: Path) -> dict:
    """Power of every source in both input states, in pW, and the output level of each."""
    states = {}
    level = supply(target, corner, target.input_domain)
    out_level = supply(target, corner, target.output_domain)
    for state, value in (("low", 0.0), ("high", level)):
        printed = read_print(folder / f"leakage-{state}.txt")
        try:
            currents = {name: printed[f"i(v{name})"] for name in ("low", "high", "a")}
            output = printed["v(y)"]
        except KeyError as error:
            raise measure.MeasureError(f"{folder}/leakage-{state}.txt lacks {error.args[0]}") from None
        expected = out_level if state == "high" else 0.0
        if abs(output - expected) > 0.1 * out_level:
            raise CharacteriseError(f"{target.name} at {corner.name}: Y is {output:.3g} V with the input "
                                    f"{state}, not within 10% of {expected:g} V")
        power = {"low": -corner.vddl * currents["low"] * 1e12, "high": -corner.vddh * currents["high"] * 1e12,
                 "input": -value * currents["a"] * 1e12}
        states[state] = {**power, "total": sum(power.values())}
    return states


def edge(target: Target, corner: Corner, waves: dict, load_pf: float, rising: bool, leak: dict) -> dict:
    """Delay, output slew, energy from each supply and input charge of one edge."""
    level_in = supply(target, corner, target.input_domain)
    level_out = supply(target, corner, target.output_domain)
    time, a, y = waves["time"], waves["a"], waves["y"]
    rail = level_out if rising else 0.0
    if not measure.settled(y, rail, level_out, SETTLED_SHARE):
        return {"settled": False}
    # Y is searched from the start of the input ramp, not from A's mid point, because a down shifter
    # trips near VDDL/2 and so reaches its own mid point before a slow A reaches VDDH/2.
    ramp_start = EDGE_START_NS * 1e-9
    start = measure.crossing(time, a, THRESHOLD * level_in, rising)
    arrive = measure.crossing(time, y, THRESHOLD * level_out, rising, after=ramp_start)
    slew = measure.transition(time, y, SLEW_LOW * level_out, SLEW_HIGH * level_out, rising, after=ramp_start)

    # energy drawn from each supply, less the leakage of the state before and after the input's mid point
    before, after = ("low", "high") if rising else ("high", "low")
    stop = time[-1]
    energy = {}
    for name, volts in (("low", corner.vddl), ("high", corner.vddh)):
        drawn = -volts * measure.integral(time, waves[name])
        static = (leak[before][name] * start + leak[after][name] * (stop - start)) * 1e-12
        energy[name] = drawn - static
    load_energy = load_pf * 1e-12 * level_out ** 2
    if rising:
        energy[target.output_domain] -= load_energy

    # settled: Y at its rail, and the last tenth of the window adds at most SETTLED_SHARE of the edge's
    # energy. A current that falls off as 1/t can pass this, and what flows after the window is left out.
    tail = sum(-volts * measure.integral(time, waves[name], start=stop - 0.1 * (stop - start))
               - leak[after][name] * 1e-12 * 0.1 * (stop - start)
               for name, volts in (("low", corner.vddl), ("high", corner.vddh)))
    whole = abs(energy["low"]) + abs(energy["high"]) + (load_energy if rising else 0.0)
    settled = bool(abs(tail) <= SETTLED_SHARE * whole)
    charge = -measure.integral(time, waves["input"])
    return {"delay": (arrive - start) * 1e9, "transition": slew * 1e9, "settled": settled,
            "energy": {name: value * 1e12 for name, value in energy.items()},
            "capacitance": abs(charge) / level_in * 1e12}


def tables(target: Target, corner: Corner, folder: Path, leak: dict) -> list[dict] | None:
    """Every load and both edges of one slew, or None when one edge had not settled."""
    edges = []
    for load_index, load in enumerate(LOADS_PF):
        for rising in (True, False):
            waves = measure.read_wrdata(folder / edge_name(load_index, rising), COLUMNS)
            edges.append({"load": load_index, "rising": rising,
                          **edge(target, corner, waves, load, rising, leak)})
    return edges if all(item["settled"] for item in edges) else None


@dataclass(frozen=True)
class Progress:
    """One cell at one corner, characterised: the ngspice runs it took, from its first to its last."""

    cell: str
    corner: str
    runs: int
    seconds: float

    def line(self) -> str:
        return f"{self.cell} {self.corner}: {self.runs} runs, {self.seconds:.1f} s"


def characterise_one(pool: runner.Pool, target: Target, corner: Corner, work: Path,
                     done: Callable[[Progress], None] | None) -> Result:
    """Characterise one cell at one corner, growing each slew's window until its edges have settled."""
    began = time.monotonic()
    leak_run = runner.Run(work / "leakage", leakage_deck(target, corner), ("leakage-low.txt", "leakage-high.txt"))
    pool.run_all([leak_run])
    leak = leakage(target, corner, leak_run.folder)
    runs = 1

    pending = list(range(len(SLEWS_NS)))
    found = {}
    window = WINDOW_NS
    outputs = tuple(edge_name(load, rising) for load in range(len(LOADS_PF)) for rising in (True, False))
    for _ in range(WINDOW_DOUBLINGS + 1):
        jobs = [runner.Run(work / f"slew-{slew}", table_deck(target, corner, SLEWS_NS[slew], window), outputs)
                for slew in pending]
        pool.run_all(jobs)
        runs += len(jobs)
        for slew, job in zip(list(pending), jobs):
            edges = tables(target, corner, job.folder, leak)

            # the waveforms are read once, and every fault copy of the project would copy them again
            for name in job.outputs:
                (job.folder / name).unlink()
            if edges is not None:
                found[slew] = (edges, window)
                pending.remove(slew)
        if not pending:
            break
        last, window = window, window * 2
    if pending:
        raise CharacteriseError(f"{target.name} at {corner.name}: slew {SLEWS_NS[pending[0]]} ns has not "
                                f"settled within {last:g} ns")
    result = assemble(target, corner, found, leak)
    if done is not None:
        done(Progress(target.name, corner.name, runs, time.monotonic() - began))
    return result


def characterise(items: list[tuple[Target, Corner, Path]],
                 done: Callable[[Progress], None] | None = None) -> list[Result]:
    """Characterise each (cell, corner, work folder), sharing one pool of runs between them.

    done is called with each cell and corner as it finishes, in the order they finish.
    """
    with runner.Pool() as pool, ThreadPoolExecutor(max_workers=max(1, len(items))) as cells:
        futures = [cells.submit(characterise_one, pool, target, corner, work, done)
                   for target, corner, work in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            # the other cells' runs are killed now, rather than waited for
            pool.stop()
            raise


def assemble(target: Target, corner: Corner, found: dict, leak: dict) -> Result:
    result = Result(target.name, asdict(corner), list(SLEWS_NS), list(LOADS_PF), leakage_pw=leak,
                    windows_ns=[found[index][1] for index in range(len(SLEWS_NS))])
    results = {index: edges for index, (edges, _) in found.items()}
    capacitance = {"rise": [], "fall": []}
    for sense in ("rise", "fall"):
        rising = sense == "rise"
        shape = (len(SLEWS_NS), len(LOADS_PF))
        delay, slew = np.zeros(shape), np.zeros(shape)
        energy = {"low": np.zeros(shape), "high": np.zeros(shape)}
        for index, edges in results.items():
            for item in edges:
                if item["rising"] != rising:
                    continue
                delay[index, item["load"]] = item["delay"]
                slew[index, item["load"]] = item["transition"]
                for name in energy:
                    energy[name][index, item["load"]] = item["energy"][name]
                capacitance[sense].append(item["capacitance"])
        result.delay_ns[sense] = delay.tolist()
        result.transition_ns[sense] = slew.tolist()
        result.energy_pj[sense] = {name: values.tolist() for name, values in energy.items()}
        result.capacitance_pf[sense] = float(np.mean(capacitance[sense]))
    return result


def write(result: Result, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(result), indent=1) + "\n")


class ResultError(ValueError):
    """A result, as read back from its file, that lacks a figure or holds one of the wrong shape."""


# what the views read from a result: names, numbers, the grid, and tables of one value per slew and load
RESULT_NAMES = ("cell", "corner.name", "corner.process")
RESULT_NUMBERS = ("corner.vddh", "corner.vddl", "corner.temp", "capacitance_pf.rise", "capacitance_pf.fall",
                  *(f"leakage_pw.{state}.{share}" for state in ("low", "high")
                    for share in ("low", "high", "input", "total")))
RESULT_GRID = ("slews_ns", "loads_pf")
RESULT_TABLES = (*(f"{figure}.{sense}" for figure in ("delay_ns", "transition_ns") for sense in ("rise", "fall")),
                 *(f"energy_pj.{sense}.{domain}" for sense in ("rise", "fall") for domain in ("low", "high")))


def result_value(data: dict, key: str):
    value = data
    steps = key.split(".")
    for index, step in enumerate(steps):
        if not isinstance(value, dict):
            raise ResultError(f"gives {'.'.join(steps[:index])} as {value!r}, which holds no {step}")
        if step not in value:
            raise ResultError(f"lacks {'.'.join(steps[:index + 1])}")
        value = value[step]
    return value


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_number(value, key: str) -> None:
    if not is_number(value):
        raise ResultError(f"gives {key} as {value!r}, which is not a number")
    if not math.isfinite(value):
        raise ResultError(f"gives {key} as {value!r}, which is not finite")


def check_result(data) -> None:
    """Refuse a result that lacks a figure that the views read, or holds one of the wrong shape."""
    if not isinstance(data, dict):
        raise ResultError("holds no result object")
    for key in RESULT_NAMES:
        value = result_value(data, key)
        if not isinstance(value, str) or not value:
            raise ResultError(f"gives {key} as {value!r}, which is not a name")
    for key in RESULT_GRID:
        values = result_value(data, key)
        if (not isinstance(values, list) or not values or not all(is_number(value) for value in values)
                or not all(math.isfinite(value) for value in values) or values[0] <= 0
                or any(later <= earlier for earlier, later in zip(values, values[1:]))):
            raise ResultError(f"gives {key} as {values!r}, which is no rising list of positive numbers")
    slews, loads = len(data["slews_ns"]), len(data["loads_pf"])
    for key in RESULT_TABLES:
        rows = result_value(data, key)
        if not isinstance(rows, list):
            raise ResultError(f"gives {key} as {rows!r}, which is no table")
        if len(rows) != slews:
            raise ResultError(f"gives {key} as {len(rows)} rows, not {slews} (one per slew)")
        for row_index, row in enumerate(rows):
            if not isinstance(row, list):
                raise ResultError(f"gives {key}[{row_index}] as {row!r}, which is no row")
            if len(row) != loads:
                raise ResultError(f"gives {key}[{row_index}] as {len(row)} values, not {loads} (one per load)")
            for column, value in enumerate(row):
                check_number(value, f"{key}[{row_index}][{column}]")
    for key in RESULT_NUMBERS:
        check_number(result_value(data, key), key)
