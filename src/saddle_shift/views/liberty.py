"""Liberty of one family at one corner, from the harness's results.

Each cell gets its three supplies as pg_pins, the supply of every signal pin from the cell's
domains, the level-shifter attributes, and tables of delay, output slew and internal energy
over the harness's grid, at the corner and voltage ranges that the family's limits file gives.
A cell whose module names ISOLATION is marked as an isolation cell as well, and the
power_down_function of its Y leaves that supply out. Input levels are 0.3 and 0.7 and output
levels 0.1 and 0.9 of a supply. A's levels are shares of the module's INPUT_STAGE, the supply of
the stage that A drives, and A may swing up to its own supply where that is another. The
library is built as liberty-parser groups and printed by it, and the printed text is parsed
once more before it is written, so a file that liberty-parser cannot read is never written.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from saddle_shift.cells import check_contract
from saddle_shift.characterise.harness import SLEW_HIGH, SLEW_LOW, THRESHOLD
from saddle_shift.limits import Corner

GROUND = "VSS"
SUPPLY = {"low": "VDDL", "high": "VDDH"}
INPUT_SHARES = (0.3, 0.7)
OUTPUT_SHARES = (0.1, 0.9)


@dataclass(frozen=True)
class CornerResults:
    """One Liberty corner of a family, the family's supply ranges over all of its corners, and the members' results."""

    corner: Corner
    ranges: dict[str, tuple[float, float]]
    results: list[dict]


class LibertyError(ValueError):
    """Results or views that cannot make a sound Liberty file."""


def numbers(values) -> EscapedString:
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def table(name: str, template: str, rows) -> Group:
    return Group(name, [template], [Attribute("values", [numbers(row) for row in rows])])


def lef_area(lef: Path, cell: str) -> float:
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {lef} ({error.strerror})") from None
    block = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text,
                      re.DOTALL | re.MULTILINE)
    match = block and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", block.group(1))
    if not match:
        raise LibertyError(f"{lef} gives no SIZE of {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def input_levels(module) -> tuple[str, str]:
    """The supply that A swings to and the supply of the stage that receives it."""
    source = module.DOMAINS["A"]
    return source, module.INPUT_STAGE


def input_group(source: str, stage: str) -> str:
    return f"{source}_input" if stage == source else f"{source}_input_{stage}_stage"


def input_voltage(source: str, stage: str, corner: Corner) -> Group:
    volts = {"VDDL": corner.vddl, "VDDH": corner.vddh}
    low, high = (share * volts[stage] for share in INPUT_SHARES)
    if not 0 <= low < high <= volts[source]:
        raise LibertyError(f"{input_group(source, stage)} at {corner.name}: vil {low:.4g} V and vih {high:.4g} V "
                           f"do not lie in order between 0 V and {source} at {volts[source]:g} V")
    return Group("input_voltage", [input_group(source, stage)],
                 [Attribute("vil", f"{low:.4g}"), Attribute("vih", f"{high:.4g}"),
                  Attribute("vimin", 0), Attribute("vimax", f"{volts[source]:g}")])


def header(name: str, corner: Corner, slews, loads, stages=()) -> Group:
    """The library group up to its templates, with an input group for each (source, stage) pair that differ."""
    percent = {"input_threshold_pct": THRESHOLD, "output_threshold_pct": THRESHOLD,
               "slew_lower_threshold_pct": SLEW_LOW, "slew_upper_threshold_pct": SLEW_HIGH}
    attributes = [Attribute("delay_model", "table_lookup"),
                  Attribute("time_unit", EscapedString("1ns")),
                  Attribute("voltage_unit", EscapedString("1V")),
                  Attribute("current_unit", EscapedString("1uA")),
                  Attribute("leakage_power_unit", EscapedString("1pW")),
                  Attribute("pulling_resistance_unit", EscapedString("1kohm")),
                  Attribute("capacitive_load_unit", [1, "pf"]),
                  Attribute("nom_process", 1),
                  Attribute("nom_temperature", f"{corner.temp:g}"),
                  Attribute("nom_voltage", f"{corner.vddh:g}")]
    for key, share in percent.items():
        attributes += [Attribute(f"{key}_rise", f"{share * 100:g}"), Attribute(f"{key}_fall", f"{share * 100:g}")]
    attributes += [Attribute("slew_derate_from_library", 1),
                   Attribute("default_operating_conditions", corner.name),
                   Attribute("voltage_map", ["VDDL", f"{corner.vddl:g}"]),
                   Attribute("voltage_map", ["VDDH", f"{corner.vddh:g}"]),
                   Attribute("voltage_map", [GROUND, 0])]
    groups = [Group("operating_conditions", [corner.name],
                    [Attribute("process", 1), Attribute("temperature", f"{corner.temp:g}"),
                     Attribute("voltage", f"{corner.vddh:g}")])]
    for supply in ("VDDL", "VDDH"):
        volts = corner.vddl if supply == "VDDL" else corner.vddh
        low, high = (share * volts for share in OUTPUT_SHARES)
        groups.append(input_voltage(supply, supply, corner))
        groups.append(Group("output_voltage", [f"{supply}_output"],
                            [Attribute("vol", f"{low:.4g}"), Attribute("voh", f"{high:.4g}"),
                             Attribute("vomin", 0), Attribute("vomax", f"{volts:g}")]))
    for source, stage in sorted(set(stages)):
        if stage != source:
            groups.append(input_voltage(source, stage, corner))
    grid = [Attribute("index_1", [numbers(slews)]), Attribute("index_2", [numbers(loads)])]
    groups.append(Group("lu_table_template", ["delay_template"],
                        [Attribute("variable_1", "input_net_transition"),
                         Attribute("variable_2", "total_output_net_capacitance"), *grid]))
    groups.append(Group("power_lut_template", ["energy_template"],
                        [Attribute("variable_1", "input_transition_time"),
                         Attribute("variable_2", "total_output_net_capacitance"), *grid]))
    return Group("library", [name], attributes, groups)


def checked(module):
    try:
        check_contract(module)
    except ValueError as error:
        raise LibertyError(str(error)) from None
    return module


def cell_group(result: dict, module, area: float, ranges: dict) -> Group:
    """The cell group of one result, whose module write_liberty has checked against the contract."""
    domains = module.DOMAINS
    source, target = domains["A"], domains["Y"]
    isolation = getattr(module, "ISOLATION", None)
    shift = "LH" if ranges[target][1] > ranges[source][1] else "HL"
    leakage = result["leakage_pw"]
    capacitance = result["capacitance_pf"]
    mean = sum(leakage[state]["total"] for state in ("low", "high")) / 2
    attributes = [Attribute("area", f"{area:g}"),
                  Attribute("cell_leakage_power", f"{mean:.6g}"),
                  Attribute("is_level_shifter", "true"),
                  Attribute("level_shifter_type", shift)]

    # We mark only the cell and its data pin, because the clamp has no enable pin. OpenROAD's
    # isolation insertion passes over a cell without one, and none of our tools reads a clamp
    # function, so we write none rather than one that names a supply as a signal.
    if isolation:
        attributes.append(Attribute("is_isolation_cell", "true"))
    attributes += [Attribute("input_voltage_range", [f"{value:g}" for value in ranges[source]]),
                   Attribute("output_voltage_range", [f"{value:g}" for value in ranges[target]])]
    groups = [Group("pg_pin", [supply], [Attribute("pg_type", "primary_power"), Attribute("voltage_name", supply)])
              for supply in ("VDDL", "VDDH")]
    groups.append(Group("pg_pin", [GROUND], [Attribute("pg_type", "primary_ground"),
                                             Attribute("voltage_name", GROUND)]))
    for state, when in (("high", "A"), ("low", "!A")):
        groups.append(Group("leakage_power", [], [Attribute("when", EscapedString(when)),
                                                  Attribute("value", f"{leakage[state]['total']:.6g}")]))

    # input pin
    pin_a = Group("pin", ["A"], [
        Attribute("direction", "input"),
        Attribute("capacitance", f"{(capacitance['rise'] + capacitance['fall']) / 2:.6g}"),
        Attribute("rise_capacitance", f"{capacitance['rise']:.6g}"),
        Attribute("fall_capacitance", f"{capacitance['fall']:.6g}"),
        Attribute("max_transition", f"{max(result['slews_ns']):g}"),
        Attribute("related_power_pin", source),
        Attribute("related_ground_pin", GROUND),
        Attribute("input_signal_level", source),
        Attribute("input_voltage", input_group(*input_levels(module))),
        Attribute("level_shifter_data_pin", "true")])
    if isolation:
        pin_a.attributes.append(Attribute("isolation_cell_data_pin", "true"))

    # Y of an isolating shifter stays driven while its ISOLATION supply is down
    powered_by = [supply for supply in (source, target) if supply != isolation]
    power_down = " + ".join([*(f"!{supply}" for supply in powered_by), GROUND])

    # output pin with its arc and internal energy per supply
    timing = Group("timing", [], [Attribute("related_pin", EscapedString("A")),
                                  Attribute("timing_sense", "positive_unate"),
                                  Attribute("timing_type", "combinational")],
                   [table("cell_rise", "delay_template", result["delay_ns"]["rise"]),
                    table("rise_transition", "delay_template", result["transition_ns"]["rise"]),
                    table("cell_fall", "delay_template", result["delay_ns"]["fall"]),
                    table("fall_transition", "delay_template", result["transition_ns"]["fall"])])
    pin_y = Group("pin", ["Y"], [
        Attribute("direction", "output"),
        Attribute("function", EscapedString("A")),
        Attribute("max_capacitance", f"{max(result['loads_pf']):g}"),
        Attribute("related_power_pin", target),
        Attribute("related_ground_pin", GROUND),
        Attribute("output_voltage", f"{target}_output"),
        Attribute("power_down_function", EscapedString(power_down))], [timing])
    for domain, supply in SUPPLY.items():
        energy = result["energy_pj"]
        pin_y.groups.append(Group("internal_power", [], [Attribute("related_pin", EscapedString("A")),
                                                         Attribute("related_pg_pin", supply)],
                                  [table("rise_power", "energy_template", energy["rise"][domain]),
                                   table("fall_power", "energy_template", energy["fall"][domain])]))
    groups += [pin_a, pin_y]
    return Group("cell", [result["cell"]], attributes, groups)


def write_liberty(path: Path, name: str, found: CornerResults, modules: dict, areas: dict, generator: str) -> None:
    """Write one library of one corner from the harness results of its cells, one result a cell."""
    results = found.results
    if not results:
        raise LibertyError(f"no cells for {name}")
    corners = {result["corner"]["name"] for result in results}
    if corners != {found.corner.name}:
        raise LibertyError(f"{name}: the results span corners {sorted(corners)}, and the library is at "
                           f"{found.corner.name}")
    if len({(tuple(result["slews_ns"]), tuple(result["loads_pf"])) for result in results}) != 1:
        raise LibertyError(f"{name}: the results span more than one grid")
    first = results[0]
    members = {result["cell"]: checked(modules[result["cell"]]) for result in results}
    stages = [input_levels(module) for module in members.values()]
    library = header(name, found.corner, first["slews_ns"], first["loads_pf"], stages)
    for result in sorted(results, key=lambda item: item["cell"]):
        library.groups.append(cell_group(result, members[result["cell"]], areas[result["cell"]], found.ranges))
    text = f"/* {generator} */\n{library}\n"
    parse_liberty(text)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(text)
    partial.replace(path)
