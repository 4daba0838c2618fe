"""Command line of saddle-shift.

Every command first checks that PDK_ROOT holds the kit, then whatever else it needs (tools
on PATH, a HOME for xschem, the GDS it reads) and makes its output folders before it
writes a file, so a command that stops on a missing part leaves nothing behind. A setup
error or a file-system error ends the command with one line on stderr and exit 2.
"""

import argparse
import sys
from pathlib import Path

from saddle_shift import cells
from saddle_shift.draw import layers
from saddle_shift.kit import KIT, TOOLS, SetupError, kit_root, tool, tools, xschem_home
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

    commands.add_parser("setup", help="check the kit, the tools and HOME, and print where they are")
    commands.add_parser("cells", help="list the cells")
    commands.add_parser("template", help="print the slice template's numbers as a Markdown table")
    return parser


def make_folders(out: Path, *names: str) -> None:
    for name in names:
        (out / name).mkdir(parents=True, exist_ok=True)


def need_xschem(modules: list, out: Path) -> None:
    tool("xschem")
    xschem_home()


def need_layouts(modules: list, out: Path) -> None:
    for module in modules:
        path = out / "gds" / f"{module.NAME}.gds"
        if not path.is_file():
            raise SetupError(f"no GDS of {module.NAME} at {path}; draw it first with saddle-shift gds")


def write_layouts(modules: list, out: Path) -> None:
    for module in modules:
        print(cells.build(module, out / "gds"))


def write_netlists(modules: list, out: Path) -> None:
    from saddle_shift.views.schematic import netlist

    for module in modules:
        for path in netlist(module.NAME, out).values():
            print(path)


def write_abstracts(modules: list, out: Path) -> None:
    from saddle_shift.views.lef import write_lef

    for module in modules:
        path = out / "lef" / f"{module.NAME}.lef"
        write_lef(out / "gds" / f"{module.NAME}.gds", module.NAME, path)
        print(path)


# each view command: what it checks first, the folders it makes, and what it writes
VIEWS = {
    "gds": ((), ("gds",), (write_layouts,)),
    "schematic": ((need_xschem,), ("schematic", "cdl"), (write_netlists,)),
    "lef": ((need_layouts,), ("lef",), (write_abstracts,)),
    # build netlists before it draws, because xschem is the step most likely to fail, and its
    # failure then leaves no fresh GDS beside the old netlists
    "build": ((need_xschem,), ("gds", "schematic", "cdl", "lef"), (write_netlists, write_layouts, write_abstracts)),
}


def run_view(args: argparse.Namespace) -> int:
    modules = cells.selected(args.cells)
    checks, folders, writers = VIEWS[args.command]
    for check in checks:
        check(modules, args.out)
    make_folders(args.out, *folders)
    for write in writers:
        write(modules, args.out)
    return 0


def run_setup(args: argparse.Namespace) -> int:
    kit = kit_root()
    found = tools(*TOOLS)
    home = xschem_home()
    places = ", ".join(f"{name} {path}" for name, path in found.items())
    print(f"setup: kit {kit}, {places}, xschem home {home}")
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
    print(f"rules check: {len(sg13g2.RULES)} rules, {len(site.FACTS)} facts, {len(layers.KIT_NAMES)} layers, all match")
    return 0


def run_rules(args: argparse.Namespace) -> int:
    return {"check": run_rules_check}[args.action](args)


DISPATCH = {
    "rules": run_rules,
    **{name: run_view for name in VIEWS},
    "setup": run_setup,
    "cells": run_cells,
    "template": run_template,
}


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        kit_root()
        return DISPATCH[args.command](args)
    except SetupError as error:
        message = str(error)
    except OSError as error:
        # output folders and files of every command end here when they cannot be made
        if error.filename is None:
            message = f"cannot make or write the output ({error.strerror or error})"
        else:
            message = f"cannot make or write {error.filename} ({error.strerror})"
    print(f"saddle-shift: {message}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
