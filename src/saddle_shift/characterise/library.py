"""Which netlists the harness characterises, where it puts the results, and the views made from them."""

import json
import shutil
from collections.abc import Callable
from dataclasses import asdict
from pathlib import Path

from saddle_shift import cells
from saddle_shift import limits as limits_file
from saddle_shift.characterise import harness
from saddle_shift.kit import SetupError
from saddle_shift.views.liberty import CornerResults

LIMITS = Path("signoff")

# the harness's name for the supply of each domain
DOMAIN = {"VDDL": "low", "VDDH": "high"}

# the kit's own level shifter, characterised on its extracted netlist beside ours
KIT_CELLS = {
    "sg13g2_LevelUp": ("lh33", {"input": "i", "output": "o", "low": "vdd", "high": "iovdd", "ground": "vss"}),
}

# the specify delays of every Verilog model come from the typical Liberty at this point
VERILOG_CORNER = "tt"
VERILOG_SLEW_NS = 0.06
VERILOG_LOAD_PF = 0.01


def family(name: str) -> str:
    if name in KIT_CELLS:
        return KIT_CELLS[name][0]
    return cells.cell(name).FAMILY


def limits(family_name: str) -> Path:
    path = LIMITS / f"{family_name}.limits.toml"
    if not path.is_file():
        raise SetupError(f"no {path}; run saddle-shift from the project's root")
    return path


def target(name: str, out: Path) -> harness.Target:
    netlist = out / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        step = "make kit-extract" if name in KIT_CELLS else f"make extract or saddle-shift build {name}"
        raise SetupError(f"no extracted netlist of {name} at {netlist}; run {step} first")
    if name in KIT_CELLS:
        pins = KIT_CELLS[name][1]
        return harness.Target(name, netlist, pins["input"], pins["output"], pins["low"], pins["high"], pins["ground"])
    module = cells.cell(name)
    return harness.Target(name, netlist, "A", "Y", "VDDL", "VDDH", "VSS",
                          input_domain=DOMAIN[module.DOMAINS["A"]], output_domain=DOMAIN[module.DOMAINS["Y"]])


def result_path(out: Path, family_name: str, corner: str, name: str) -> Path:
    return out / "characterise" / f"{family_name}_{corner}" / f"{name}.json"


def characterise(names: list[str], out: Path, done: Callable[[harness.Progress], None] | None = None) -> list[Path]:
    """Characterise every named cell at its family's Liberty corners and write one result file each.

    On Ctrl-C the ngspice runs are killed and this run's work folders removed, so that no
    half-run deck is left to be read as a result.
    """
    items = []
    for name in names:
        for corner in harness.corners(limits(family(name))):
            work = out / "characterise" / f"{family(name)}_{corner.name}" / name
            items.append((target(name, out), corner, work))
    try:
        results = harness.characterise(items, done)
    except KeyboardInterrupt:
        remove_work(out, [work for _, _, work in items])
        raise
    written = []
    for (_, corner, _), result in zip(items, results):
        path = result_path(out, family(result.cell), corner.name, result.cell)
        harness.write(result, path)
        written.append(path)
    return written


def remove_work(out: Path, folders: list[Path]) -> None:
    """Remove the work folders, then the corner folders and characterise/ that they leave empty."""
    for folder in folders:
        shutil.rmtree(folder, ignore_errors=True)
    top = out / "characterise"
    for parent in sorted({folder.parent for folder in folders}) + [top]:
        if parent.is_dir() and not any(parent.iterdir()):
            parent.rmdir()


def load_result(out: Path, family_name: str, corner: str, name: str) -> dict:
    """The cell's result at the corner, refused when it lacks a figure or holds one of the wrong shape."""
    path = result_path(out, family_name, corner, name)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SetupError(f"no results of {name} at {corner} ({path}); run saddle-shift characterise {name}") from None
    except (OSError, ValueError) as error:
        raise SetupError(f"cannot read {path} ({error})") from None
    anew = f"saddle-shift characterise {name} makes it anew"
    try:
        harness.check_result(data)
    except harness.ResultError as error:
        raise SetupError(f"{path} {error}; {anew}") from None
    if data["cell"] != name:
        raise SetupError(f"{path} holds the results of {data['cell']}, not {name}; {anew}")
    return data


def shown(value) -> str:
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def read_corners(family_name: str, members: list[str], out: Path) -> list[CornerResults]:
    """Each Liberty corner of the family with the members' results at it, from one reading of the limits file.

    A result made at another corner than the limits file gives now is refused, because the library
    takes its corner from the limits file.
    """
    path = limits(family_name)
    every = harness.corners(path, names=None)
    chosen = harness.liberty_corners(every, path)
    ranges = limits_file.supply_ranges(every, path)
    found = []
    for corner in chosen:
        results = []
        for name in members:
            result = load_result(out, family_name, corner.name, name)
            for key, value in asdict(corner).items():
                if result["corner"][key] != value:
                    raise SetupError(f"{result_path(out, family_name, corner.name, name)} gives corner.{key} as "
                                     f"{shown(result['corner'][key])}, but {path} gives {shown(value)} at "
                                     f"{corner.name}; saddle-shift characterise {name} makes it anew")
            results.append(result)
        found.append(CornerResults(corner, ranges, results))
    return found


def family_build(family_name: str, out: Path) -> str:
    """The commands that build every cell of the family into out."""
    names = " ".join(family_members(family_name))
    if out == Path("build"):
        return f"make cells or saddle-shift build {names}"
    return f"saddle-shift build {names} --out {out}"


def member_areas(family_name: str, members: list[str], out: Path) -> dict[str, float]:
    from saddle_shift.views.liberty import lef_area

    areas = {}
    for name in members:
        lef = out / "lef" / f"{name}.lef"
        if not lef.is_file():
            raise SetupError(f"no LEF of {name} at {lef}; the {family_name} library needs every {family_name} cell "
                             f"built, so run {family_build(family_name, out)} first")
        areas[name] = lef_area(lef, name)
    return areas


def write_corner_libraries(found: list[CornerResults], areas: dict[str, float], out: Path, prefix: str,
                           command: str, what: str) -> list[Path]:
    """Liberty of the members at each Liberty corner of their family, lib/PREFIX_CORNER.lib."""
    from saddle_shift.views.liberty import write_liberty

    written = []
    for item in found:
        library = f"{prefix}_{item.corner.name}"
        path = out / "lib" / f"{library}.lib"
        generator = (f"Generated by {command} from the ngspice characterisation of {what} at {item.corner.name}; "
                     "do not edit")
        write_liberty(path, library, item, cells.CELLS, areas, generator)
        written.append(path)
    return written


def family_members(family_name: str) -> list[str]:
    return sorted(name for name, module in cells.CELLS.items() if module.FAMILY == family_name)


def write_libraries(families: list[str], out: Path) -> list[Path]:
    """Liberty of every family at each Liberty corner, lib/FAMILY_CORNER.lib, once every input has been read."""
    read = []
    for family_name in families:
        members = family_members(family_name)
        read.append((family_name, member_areas(family_name, members, out), read_corners(family_name, members, out)))
    written = []
    for family_name, areas, found in read:
        written += write_corner_libraries(found, areas, out, family_name, "saddle-shift liberty",
                                          f"the {family_name} cells")
    return written


def write_cell_libraries(name: str, out: Path) -> list[Path]:
    """Liberty of one cell at each Liberty corner, lib/CELL_CORNER.lib."""
    family_name = family(name)
    areas = member_areas(family_name, [name], out)
    return write_corner_libraries(read_corners(family_name, [name], out), areas, out, name, "saddle-shift build",
                                  name)


def write_model(name: str, library: Path, out: Path) -> Path:
    from saddle_shift.views.verilog import write_verilog

    path = out / "verilog" / f"{name}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_verilog(library, name, path, VERILOG_SLEW_NS, VERILOG_LOAD_PF)
    return path


def write_models(names: list[str], out: Path) -> list[Path]:
    """Verilog models from the typical Liberty of each cell's family."""
    return [write_model(name, out / "lib" / f"{family(name)}_{VERILOG_CORNER}.lib", out) for name in names]


def write_cell_model(name: str, out: Path) -> Path:
    """Verilog model of one cell from its own typical Liberty, lib/CELL_tt.lib."""
    return write_model(name, out / "lib" / f"{name}_{VERILOG_CORNER}.lib", out)


def results_at(out: Path, name: str) -> list[str]:
    """The corners of the cell's family, in the limits file's order, at which it has results."""
    family_name = family(name)
    return [corner.name for corner in harness.corners(limits(family_name), names=None)
            if result_path(out, family_name, corner.name, name).is_file()]


def figures(names: list[str], out: Path, corner: str, slew_ns: float, load_pf: float) -> str:
    """A Markdown table of delay, energy per transition and leakage at one grid point."""
    rows = ["| cell | rise delay (ns) | fall delay (ns) | energy per transition (fJ) | internal energy per "
            "transition (fJ) | leakage, A low (pW) | leakage, A high (pW) | of which A's own source (pW) |",
            "|---|---|---|---|---|---|---|---|"]
    for name in names:
        check_corner(out, name, corner)
        result = load_result(out, family(name), corner, name)
        try:
            slew = result["slews_ns"].index(slew_ns)
            load = result["loads_pf"].index(load_pf)
        except ValueError:
            raise SetupError(f"slew {slew_ns} ns and load {load_pf} pF must be grid values "
                             f"({result['slews_ns']} and {result['loads_pf']})") from None
        swing = result["corner"]["vddh" if target_domain(name) == "high" else "vddl"]
        internal = [sum(result["energy_pj"][sense][supply][slew][load] for supply in ("low", "high"))
                    for sense in ("rise", "fall")]
        per_transition = (sum(internal) + load_pf * swing ** 2) / 2
        leak = result["leakage_pw"]
        rows.append(f"| {name} | {result['delay_ns']['rise'][slew][load]:.3f} | "
                    f"{result['delay_ns']['fall'][slew][load]:.3f} | {per_transition * 1e3:.1f} | "
                    f"{sum(internal) / 2 * 1e3:.1f} | {leak['low']['total']:.3g} | {leak['high']['total']:.3g} | "
                    f"{leak['high']['input']:.3g} |")
    return "\n".join(rows) + "\n"


def target_domain(name: str) -> str:
    if name in KIT_CELLS:
        return "high"
    return DOMAIN[cells.cell(name).DOMAINS["Y"]]


def check_corner(out: Path, name: str, corner: str) -> None:
    """Refuse a corner at which the cell has no results, naming those at which it has."""
    family_name = family(name)
    known = [entry.name for entry in harness.corners(limits(family_name), names=None)]
    found = results_at(out, name)
    if corner in found:
        return
    where = f"{name} has results at {', '.join(found)}" if found else f"{name} has no results yet"
    if corner not in known:
        raise SetupError(f"unknown corner {corner}; the corners of {limits(family_name)} are "
                         f"{', '.join(known)}, and {where}")
    if not found:
        where += f"; saddle-shift characterise {name} makes them at {', '.join(harness.LIBERTY_CORNERS)}"
    reason = "" if corner in harness.LIBERTY_CORNERS else ", which is no Liberty corner"
    raise SetupError(f"no results of {name} at {corner}{reason}; {where}")
