"""Verilog model of one cell, read from its Liberty file.

The ports are the cell's signal pins in Liberty order, without the pg_pins, and every output
gets an assign translated from its Liberty function. Each timing arc becomes one parallel
specify path whose rise and fall delays are looked up in cell_rise and cell_fall at a slew and
load that must sit exactly on the table indices, so we never interpolate or invent a delay.
"""

import math
import os
import re
import tempfile
from collections.abc import Collection
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import ParserError, parse_liberty
from liberty.types import EscapedString, Group
from sympy import Symbol
from sympy.logic import boolalg

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
DELAY_TABLES = ("cell_rise", "cell_fall")
INDEX_TOLERANCE = 1e-9
DIRECTIONS = ("input", "output", "inout")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
OPERATORS = {boolalg.And: "&", boolalg.Or: "|", boolalg.Xor: "^"}

# capacitive_load_unit scale to pF
LOAD_UNITS = {"pf": 1.0, "ff": 1e-3}


class VerilogError(ValueError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    rise: float
    fall: float


def first_line(error: BaseException) -> str:
    lines = str(error).strip().splitlines()
    return lines[0] if lines else type(error).__name__


def text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def single(group: Group, key: str, where: str):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where} sets {key} {len(values)} times")
    return values[0] if values else None


# function translation
def read_function(function: str, pins: Collection[str]):
    """The function as a sympy expression of the cell's inputs, as liberty-parser reads it."""
    # liberty-parser would read "10" as 1 and 0
    if re.search(r"(?<![A-Za-z0-9_])[01]{2,}", function):
        raise VerilogError(f"cannot translate function \"{function}\" (a constant of more than one digit)")
    try:
        tree = parse_boolean_function(function)
    except Exception as error:
        raise VerilogError(f"cannot translate function \"{function}\" ({first_line(error)})") from None
    if not isinstance(tree, boolalg.Boolean):
        raise VerilogError(f"cannot translate function \"{function}\" (it is no Boolean expression)")
    unknown = sorted(str(symbol) for symbol in tree.free_symbols if str(symbol) not in pins)
    if unknown:
        raise VerilogError(f"cannot translate function \"{function}\" ({unknown[0]} is not an input of the cell)")
    return tree


def expression(tree) -> str:
    if isinstance(tree, Symbol):
        return tree.name
    if tree in (boolalg.true, boolalg.false):
        return "1'b1" if tree == boolalg.true else "1'b0"
    if isinstance(tree, boolalg.Not):
        inner = expression(tree.args[0])
        return f"~{inner}" if isinstance(tree.args[0], Symbol) else f"~({inner})"
    operator = OPERATORS.get(type(tree))
    if operator is None:
        raise VerilogError(f"cannot translate {tree} into Verilog")

    # Verilog ranks xor below and, unlike Liberty, so every compound operand is parenthesized
    parts = [expression(operand) if isinstance(operand, (Symbol, boolalg.Not)) else f"({expression(operand)})"
             for operand in tree.args]
    return f" {operator} ".join(parts)


def verilog_function(function: str, pins: Collection[str]) -> str:
    return expression(read_function(function, pins))


# reading the library
def read_library(library: Path) -> Group:
    try:
        source = library.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else first_line(error)
        raise VerilogError(f"cannot be read ({reason})") from None

    # liberty-parser checks some of its input with assert, so that counts as a parse error too
    try:
        top = parse_liberty(source)
    except (ParserError, AssertionError) as error:
        raise VerilogError(f"is not a readable Liberty file ({first_line(error)})") from None
    if top.group_name != "library":
        raise VerilogError(f"starts with group {top.group_name}, not library")
    return top


def check_units(top: Group) -> None:
    time_unit = single(top, "time_unit", "library")
    if time_unit is not None and text(time_unit) != "1ns":
        raise VerilogError(f"time_unit is {text(time_unit)}, the model is written in ns")
    load_unit = single(top, "capacitive_load_unit", "library")
    if load_unit is None:
        return
    try:
        scale = float(load_unit[0]) * LOAD_UNITS[text(load_unit[1]).lower()]
    except (TypeError, ValueError, IndexError, KeyError):
        scale = math.nan
    if not math.isclose(scale, 1.0, rel_tol=INDEX_TOLERANCE):
        shown = ", ".join(map(text, load_unit)) if isinstance(load_unit, list) else text(load_unit)
        raise VerilogError(f"capacitive_load_unit is ({shown}), the load is given in pF")


def find_cell(top: Group, cell: str) -> Group:
    found = top.get_groups("cell", cell)
    if not found:
        raise VerilogError(f"holds no cell {cell}")
    if len(found) > 1:
        raise VerilogError(f"holds cell {cell} {len(found)} times")
    return found[0]


def cell_ports(group: Group, cell: str) -> dict[str, tuple[str, Group]]:
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise VerilogError(f"cell {cell} has a {kind}, which the model cannot hold")
    if not IDENTIFIER.match(cell):
        raise VerilogError(f"cell name {cell} is not a plain Verilog identifier")

    ports: dict[str, tuple[str, Group]] = {}
    for pin in group.get_groups("pin"):
        for name in map(text, pin.args):
            where = f"pin {name} of {cell}"
            if not IDENTIFIER.match(name):
                raise VerilogError(f"{where} is not a plain Verilog identifier")
            if name in ports:
                raise VerilogError(f"cell {cell} declares pin {name} twice")
            direction = single(pin, "direction", where)
            if direction is None or text(direction) not in DIRECTIONS:
                raise VerilogError(f"{where} has direction {direction}, expected input, output or inout")
            ports[name] = (text(direction), pin)
    if not ports:
        raise VerilogError(f"cell {cell} has no signal pins")
    return ports


def read_array(group: Group, key: str, where: str) -> np.ndarray:
    strings = single(group, key, where)
    if not isinstance(strings, list) or not strings:
        raise VerilogError(f"{where} has no {key} list")
    try:
        array = group.get_array(key)
    except (ValueError, AttributeError) as error:
        raise VerilogError(f"{where} has a {key} we cannot read ({first_line(error)})") from None
    if array.size == 0 or not np.isfinite(array).all():
        raise VerilogError(f"{where} has an empty or non-numeric {key}")
    return array


def read_index(table: Group, template: Group, key: str, where: str) -> np.ndarray:
    source, origin = (table, where) if key in table else (template, f"template {template.args[0]}")
    if key not in source:
        raise VerilogError(f"{where} has no {key}, neither in the table nor in its template")
    index = read_array(source, key, origin)
    if index.shape[0] != 1:
        raise VerilogError(f"{origin} gives {key} as {index.shape[0]} lists, expected one")
    return index[0]


def index_position(index: np.ndarray, value: float) -> int | None:
    for position, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=INDEX_TOLERANCE, abs_tol=0.0):
            return position
    return None


def table_point(top: Group, table: Group, where: str, slew: float, load: float) -> float:
    name = text(table.args[0]) if table.args else ""
    templates = top.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise VerilogError(f"{where} names template '{name}', which the library defines {len(templates)} times")
    template = templates[0]
    for key, expected in (("variable_1", SLEW_VARIABLE), ("variable_2", LOAD_VARIABLE)):
        variable = single(template, key, f"template {name}")
        if variable is None or text(variable) != expected:
            raise VerilogError(f"template {name} has {key} {variable}, expected {expected}")

    slews = read_index(table, template, "index_1", where)
    loads = read_index(table, template, "index_2", where)
    values = read_array(table, "values", where)
    if values.shape != (len(slews), len(loads)):
        raise VerilogError(f"{where} has {values.shape[0]}x{values.shape[1]} values "
                           f"for a {len(slews)}x{len(loads)} index")

    row = index_position(slews, slew)
    if row is None:
        listed = ", ".join(f"{entry:g}" for entry in slews)
        raise VerilogError(f"slew {slew:g} ns is not on index_1 of {where} ({listed})")
    column = index_position(loads, load)
    if column is None:
        listed = ", ".join(f"{entry:g}" for entry in loads)
        raise VerilogError(f"load {load:g} pF is not on index_2 of {where} ({listed})")

    delay = float(values[row, column])
    if delay < 0:
        raise VerilogError(f"{where} gives {delay:g} ns at this point, and a specify delay cannot be negative")
    return delay


def timing_arcs(top: Group, cell: str, ports: dict[str, tuple[str, Group]],
                slew: float, load: float) -> list[Arc]:
    arcs: list[Arc] = []
    seen: set[tuple[str, str]] = set()
    for name, (direction, pin) in ports.items():
        for timing in pin.get_groups("timing"):
            where = f"a timing group of {cell} pin {name}"
            if direction == "input":
                raise VerilogError(f"{where} sits on an input")
            timing_type = text(single(timing, "timing_type", where) or "combinational")
            if timing_type != "combinational":
                raise VerilogError(f"{where} is {timing_type}, only combinational arcs can be written")
            related = single(timing, "related_pin", where)
            if related is None or not text(related).split():
                raise VerilogError(f"{where} has no related_pin")
            sources = text(related).split()
            for source in sources:
                if ports.get(source, ("",))[0] not in ("input", "inout"):
                    raise VerilogError(f"{where} has related_pin {source}, which is not an input of {cell}")

            where = f"{cell} arc {' '.join(sources)} to {name}"
            delays = []
            for table_name in DELAY_TABLES:
                tables = timing.get_groups(table_name)
                if len(tables) != 1:
                    raise VerilogError(f"{where} has {len(tables)} {table_name} tables, expected one")
                delays.append(table_point(top, tables[0], f"{table_name} of {where}", slew, load))

            for source in sources:
                if (source, name) in seen:
                    raise VerilogError(f"{cell} has more than one timing group from {source} to {name}")
                seen.add((source, name))
                arcs.append(Arc(source, name, *delays))
    return arcs


def assignments(cell: str, ports: dict[str, tuple[str, Group]], arcs: list[Arc]) -> list[tuple[str, str]]:
    inputs = [name for name, (direction, _) in ports.items() if direction in ("input", "inout")]
    timed = {(arc.related, arc.pin) for arc in arcs}
    result = []
    for name, (direction, pin) in ports.items():
        if direction == "input":
            continue
        where = f"pin {name} of {cell}"
        function = single(pin, "function", where)
        if function is None:
            if direction == "output":
                raise VerilogError(f"output {where} has no function")
            continue
        try:
            tree = read_function(text(function), inputs)
        except VerilogError as error:
            raise VerilogError(f"{where} {error}") from None

        # an input without an arc would switch the output with zero delay
        for source in sorted(str(symbol) for symbol in tree.free_symbols):
            if (source, name) not in timed:
                raise VerilogError(f"{cell} has no timing arc from {source} to {name}")
        result.append((name, expression(tree)))
    return result


# writing
def model_text(library: Path, cell: str, ports: dict[str, tuple[str, Group]],
               assigns: list[tuple[str, str]], arcs: list[Arc], slew: float, load: float) -> str:
    lines = [
        f"// Generated by saddle-shift from {library.as_posix()} "
        f"(cell_rise and cell_fall at {slew:g} ns and {load:g} pF); do not edit",
        "`timescale 1ns/1ps",
        f"module {cell} ({', '.join(ports)});",
    ]
    lines += [f"  {direction} {name};" for name, (direction, _) in ports.items()]
    if assigns:
        lines.append("")
        lines += [f"  assign {name} = {value};" for name, value in assigns]
    lines += ["", "  specify"]
    lines += [f"    ({arc.related} => {arc.pin}) = ({arc.rise:.3f}, {arc.fall:.3f});" for arc in arcs]
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def replace_file(out: Path, content: str) -> None:
    handle, temporary = tempfile.mkstemp(prefix=f".{out.name}.", suffix=".tmp", dir=out.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(content)

        # mkstemp makes the file private, and the model is meant to be shared
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_verilog(library: Path, cell: str, out: Path, slew: float, load: float) -> None:
    library = Path(library)
    out = Path(out)
    try:
        top = read_library(library)
        check_units(top)
        group = find_cell(top, cell)
        ports = cell_ports(group, cell)
        arcs = timing_arcs(top, cell, ports, slew, load)
        if not arcs:
            raise VerilogError(f"cell {cell} has no timing arcs")
        assigns = assignments(cell, ports, arcs)
    except VerilogError as error:
        raise VerilogError(f"{library}: {error}") from None

    replace_file(out, model_text(library, cell, ports, assigns, arcs, slew, load))
