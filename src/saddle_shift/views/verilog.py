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
from liberty.parser import ParserError, parse_liberty
from liberty.types import EscapedString, Group

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
DELAY_TABLES = ("cell_rise", "cell_fall")
INDEX_TOLERANCE = 1e-9
DIRECTIONS = ("input", "output", "inout")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")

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
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])(?![A-Za-z0-9_])|(?P<symbol>[!'&*+|^()]))")
OPERATORS = {"&": "&", "*": "&", "+": "|", "|": "|", "^": "^"}


def tokenize(function: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    while function[position:].strip():
        match = TOKEN.match(function, position)
        if match is None:
            raise VerilogError(f"cannot translate function \"{function}\" (unexpected {function[position:].lstrip()[0]!r})")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    if not tokens:
        raise VerilogError("function is empty")
    return tokens


class FunctionReader:
    """Recursive descent over a Liberty function, binding not, then xor, then and, then or."""

    def __init__(self, function: str, pins: Collection[str]):
        self.function = function
        self.pins = pins
        self.tokens = tokenize(function)
        self.position = 0

    def fail(self, reason: str) -> VerilogError:
        return VerilogError(f"cannot translate function \"{self.function}\" ({reason})")

    def peek(self) -> tuple[str, str] | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self) -> tuple[str, str]:
        token = self.peek()
        if token is None:
            raise self.fail("it ends early")
        self.position += 1
        return token

    def is_symbol(self, *symbols: str) -> bool:
        token = self.peek()
        return token is not None and token[0] == "symbol" and token[1] in symbols

    def starts_operand(self) -> bool:
        token = self.peek()
        return token is not None and (token[0] != "symbol" or token[1] in "(!")

    def read(self):
        tree = self.disjunction()
        if self.peek() is not None:
            raise self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.is_symbol("+", "|"):
            self.take()
            terms.append(self.conjunction())
        return ("|", terms) if len(terms) > 1 else terms[0]

    def conjunction(self):
        factors = [self.exclusive()]
        while self.is_symbol("&", "*") or self.starts_operand():
            if self.is_symbol("&", "*"):
                self.take()
            factors.append(self.exclusive())
        return ("&", factors) if len(factors) > 1 else factors[0]

    def exclusive(self):
        operands = [self.inversion()]
        while self.is_symbol("^"):
            self.take()
            operands.append(self.inversion())
        return ("^", operands) if len(operands) > 1 else operands[0]

    def inversion(self):
        if self.is_symbol("!"):
            self.take()
            tree = ("~", self.inversion())
        else:
            tree = self.primary()
        while self.is_symbol("'"):
            self.take()
            tree = ("~", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "constant":
            return ("constant", value)
        if kind == "name":
            if value not in self.pins:
                raise self.fail(f"{value} is not an input of the cell")
            return ("pin", value)
        if value == "(":
            tree = self.disjunction()
            if not self.is_symbol(")"):
                raise self.fail("a parenthesis is not closed")
            self.take()
            return tree
        raise self.fail(f"unexpected {value!r}")


def expression(tree) -> str:
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "~":
        inner = expression(tree[1])
        return f"~({inner})" if tree[1][0] in OPERATORS.values() else f"~{inner}"

    # Verilog ranks xor below and, unlike Liberty, so a mixed operand is always parenthesized.
    parts = []
    for operand in tree[1]:
        part = expression(operand)
        if operand[0] in OPERATORS.values() and operand[0] != kind:
            part = f"({part})"
        parts.append(part)
    return f" {kind} ".join(parts)


def names_in(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    if tree[0] == "~":
        return names_in(tree[1])
    return set().union(*(names_in(operand) for operand in tree[1]))


def verilog_function(function: str, pins: Collection[str]) -> str:
    return expression(FunctionReader(function, pins).read())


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
            tree = FunctionReader(text(function), inputs).read()
        except VerilogError as error:
            raise VerilogError(f"{where} {error}") from None

        # an input without an arc would switch the output with zero delay
        for source in sorted(names_in(tree)):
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
