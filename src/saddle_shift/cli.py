"""Command line of saddle-shift."""

import argparse
import sys
from pathlib import Path

from saddle_shift import cells
from saddle_shift.kit import KIT, SetupError
from saddle_shift.rules import check as rules_check
from saddle_shift.rules import sg13g2, site


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="saddle-shift",
        description="Level-shifter slices for IHP SG13G2 and their views.",
    )
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    # rules
    rules = commands.add_parser("rules", help="rule table of the kit")
    actions = rules.add_subparsers(dest="action", required=True, metavar="ACTION")
    check = actions.add_parser("check", help="compare the rule table and site facts with the kit")
    check.add_argument("--kit", default=KIT, help=f"kit folder under PDK_ROOT (default {KIT})")

    # views, each for the named cells or all of them
    for name, text in (("gds", "draw the layouts into OUT/gds"),
                       ("schematic", "netlist the schematics into OUT/schematic and OUT/cdl"),
                       ("lef", "write the LEF abstracts of OUT/gds into OUT/lef"),
                       ("build", "draw, netlist and abstract the cells")):
        view = commands.add_parser(name, help=text)
        view.add_argument("cells", nargs="*", metavar="CELL", help="cell names (default: every cell)")
        view.add_argument("--out", type=Path, default=Path("build"), help="output folder (default build)")

    commands.add_parser("cells", help="list the cells")
    commands.add_parser("template", help="print the slice template's numbers as a Markdown table")
    return parser


def run_gds(args: argparse.Namespace) -> int:
    folder = args.out / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    for module in cells.selected(args.cells):
        print(module.build(folder))
    return 0


def run_schematic(args: argparse.Namespace) -> int:
    from saddle_shift.views.schematic import netlist

    for module in cells.selected(args.cells):
        for path in netlist(module.NAME, args.out).values():
            print(path)
    return 0


def run_lef(args: argparse.Namespace) -> int:
    from saddle_shift.views.lef import write_lef

    folder = args.out / "lef"
    folder.mkdir(parents=True, exist_ok=True)
    for module in cells.selected(args.cells):
        path = folder / f"{module.NAME}.lef"
        write_lef(args.out / "gds" / f"{module.NAME}.gds", module.NAME, path)
        print(path)
    return 0


def run_build(args: argparse.Namespace) -> int:
    for step in (run_gds, run_schematic, run_lef):
        step(args)
    return 0


def run_cells(args: argparse.Namespace) -> int:
    for name in sorted(cells.CELLS):
        print(name)
    return 0


def run_template(args: argparse.Namespace) -> int:
    from saddle_shift.template import markdown_table

    print(markdown_table(), end="")
    return 0


def run_rules_check(args: argparse.Namespace) -> int:
    failures = rules_check.check(args.kit)
    if failures:
        for failure in failures:
            print(failure)
        return 1
    print(f"rules check: {len(sg13g2.RULES)} rules, {len(site.FACTS)} facts, all match")
    return 0


def run_rules(args: argparse.Namespace) -> int:
    return {"check": run_rules_check}[args.action](args)


DISPATCH = {
    "rules": run_rules,
    "gds": run_gds,
    "schematic": run_schematic,
    "lef": run_lef,
    "build": run_build,
    "cells": run_cells,
    "template": run_template,
}


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return DISPATCH[args.command](args)
    except SetupError as error:
        print(f"saddle-shift: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
