"""SPICE and CDL netlists of a cell, written by xschem from its schematic.

We run xschem in batch with the kit's xschemrc twice, once for the SPICE netlist (kit
subcircuit calls, X prefix) and once with the spice prefix dropped for the CDL (M lines
as the kit's CDL writes them). A run that exits non-zero, prints an error, marks a symbol
as missing or leaves no subcircuit with the cell's ports is refused.
"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from saddle_shift.cells.circuit import PORT_NAMES
from saddle_shift.cells.circuit import PORTS as CELL_PORTS
from saddle_shift.kit import KIT, SetupError, kit_root, pdk_root, tool, xschem_home

SCHEMATICS = Path(__file__).resolve().parents[3] / "schematics"
PORTS = PORT_NAMES
DIRECTIONS = {port.name: {"input": "I", "output": "O"}.get(port.role, "B") for port in CELL_PORTS}
TIMEOUT = 120

# xschem settings of the two runs
SPICE_SETTINGS = "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1"
CDL_SETTINGS = "set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 0"

ERROR_TEXT = re.compile(r"\berror\b|can ?not open|IS MISSING", re.IGNORECASE)


def _xschem_home() -> None:
    folder = xschem_home()
    try:
        folder.mkdir(exist_ok=True)
    except OSError as error:
        raise SetupError(f"cannot make {folder} for xschem: {error.strerror}") from None


def _run(xschem: str, rcfile: Path, schematic: Path, folder: Path, name: str, settings: str) -> str:
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", settings,
               "-o", str(folder), "-N", name, str(schematic)]

    # The kit's xschemrc builds its paths from PDK, which a shell may have set to another kit.
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SetupError(f"xschem took more than {TIMEOUT} s on {schematic.name}") from None
    except OSError as error:
        raise SetupError(f"xschem could not start: {error.strerror}") from None

    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        first = messages.splitlines()[0] if messages else "no message"
        raise SetupError(f"xschem exited {result.returncode} on {schematic.name} ({first})")
    for line in messages.splitlines():
        if ERROR_TEXT.search(line):
            raise SetupError(f"xschem reported an error on {schematic.name}: {line.strip()}")

    output = folder / name
    if not output.is_file() or not output.read_text().strip():
        raise SetupError(f"xschem left no netlist for {schematic.name}")
    return output.read_text()


SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


def _micron(value: str) -> float:
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(m|u|n|p)?", value.lower())
    if not match:
        raise SetupError(f"netlist holds a size we cannot read: {value}")
    return round(float(match.group(1)) * SCALE[match.group(2) or ""], 6)


def _count(value: str) -> int:
    if not value.isdigit() or int(value) < 1:
        raise SetupError(f"netlist holds a count we cannot read: {value}")
    return int(value)


def _parse(text: str, cell: str, kind: str, lead: str) -> dict:
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        if ERROR_TEXT.search(line):
            raise SetupError(f"{kind} netlist of {cell} is broken: {line}")

    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise SetupError(f"{kind} netlist of {cell} holds {len(heads)} .subckt lines, expected 1")
    head = lines[heads[0]].split()
    if head[1] != cell:
        raise SetupError(f"{kind} netlist names subcircuit {head[1]}, expected {cell}")
    if tuple(head[2:]) != PORTS:
        raise SetupError(f"{kind} netlist of {cell} has ports {' '.join(head[2:]) or 'none'}, "
                         f"expected {' '.join(PORTS)}")

    devices = {}
    ends = False
    for line in lines[heads[0] + 1:]:
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".ends"):
            ends = True
            break
        fields = line.split()
        settings = dict(field.split("=", 1) for field in fields if "=" in field)
        plain = [field for field in fields if "=" not in field]
        if len(plain) != 6 or set(settings) != {"w", "l", "ng", "m"}:
            raise SetupError(f"{kind} netlist of {cell} has a line we cannot read: {line}")
        if not plain[0].startswith(lead + "M"):
            raise SetupError(f"{kind} netlist of {cell} has a line that is not {lead}M: {line}")
        name = plain[0][len(lead):]
        if name in devices:
            raise SetupError(f"{kind} netlist of {cell} holds {name} twice")
        devices[name] = dict(
            model=plain[5], nets=plain[1:5], w=_micron(settings["w"]), l=_micron(settings["l"]),
            ng=_count(settings["ng"]), m=_count(settings["m"]))
    if not ends:
        raise SetupError(f"{kind} netlist of {cell} has no .ends")
    if not devices:
        raise SetupError(f"{kind} netlist of {cell} holds no devices")
    return dict(ports=list(head[2:]), devices=devices)


def netlist(cell: str, out_dir: Path, schematic_dir: Path | None = None) -> dict:
    """Write out_dir/schematic/CELL.spice and out_dir/cdl/CELL.cdl from schematics/CELL.sch."""
    xschem = tool("xschem")
    rcfile = kit_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise SetupError(f"the kit has no xschemrc ({rcfile} is missing)")
    schematic = (Path(schematic_dir) if schematic_dir else SCHEMATICS) / f"{cell}.sch"
    if not schematic.is_file():
        raise SetupError(f"no schematic for {cell} ({schematic} is missing)")
    _xschem_home()

    out_dir = Path(out_dir)
    spice_path = out_dir / "schematic" / f"{cell}.spice"
    cdl_path = out_dir / "cdl" / f"{cell}.cdl"

    # Stale netlists are removed first, so that a failed run never leaves an old one behind.
    for path in (spice_path, cdl_path):
        path.unlink(missing_ok=True)

    with tempfile.TemporaryDirectory(prefix="xschem-") as scratch:
        folder = Path(scratch)
        spice = _run(xschem, rcfile, schematic.resolve(), folder, f"{cell}.spice", SPICE_SETTINGS)
        cdl = _run(xschem, rcfile, schematic.resolve(), folder, f"{cell}.cdl", CDL_SETTINGS)

    spice_view = _parse(spice, cell, "SPICE", "X")
    cdl_view = _parse(cdl, cell, "CDL", "")
    if cdl_view != spice_view:
        raise SetupError(f"SPICE and CDL netlists of {cell} differ in ports or devices")
    pininfo = [line.split()[1:] for line in cdl.splitlines() if line.startswith("*.PININFO")]
    pins = [pin.split(":", 1) for pin in pininfo[0]] if len(pininfo) == 1 else []
    if any(len(pin) != 2 for pin in pins) or dict(pins) != DIRECTIONS:
        raise SetupError(f"CDL netlist of {cell} lacks the *.PININFO line "
                         + " ".join(f"{port}:{kind}" for port, kind in DIRECTIONS.items()))

    for path, text in ((spice_path, spice), (cdl_path, cdl)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    return {"spice": spice_path, "cdl": cdl_path}


def subcircuit(path: Path, cell: str) -> dict:
    """Ports and devices of the cell in a netlist written by netlist().

    Every device maps to its model, its nets (drain, gate, source, bulk), its total width
    w and length l in um, its fingers ng and multiplier m.
    """
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no netlist at {path}")
    kind, lead = ("CDL", "") if path.suffix == ".cdl" else ("SPICE", "X")
    return _parse(path.read_text(), cell, kind, lead)
