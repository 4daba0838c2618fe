"""Command line of saddle-shift.

Every command first checks the parts of the kit it needs, then whatever else it needs (tools
on PATH, a HOME for xschem, the GDS it reads), and only then makes its output folders. A
command that fails after that removes the files and folders it made, so it leaves nothing
behind. A setup error or a file-system error ends the command with one line on stderr and exit 2.
"""

import argparse
import signal
import sys
from contextlib import contextmanager
from pathlib import Path

from saddle_shift import cells, flow
from saddle_shift.characterise.harness import CharacteriseError
from saddle_shift.characterise.measure import MeasureError
from saddle_shift.check import rules as rules_check
from saddle_shift.draw import layers
from saddle_shift.kit import BASE, KIT, PARTS, SetupError, require, setup_line, tool, xschem_home
from saddle_shift.rules import sg13g2, site
from saddle_shift.spice.runner import SpiceError
from saddle_shift.views.liberty import LibertyError
from saddle_shift.views.verilog import VerilogError


# a characterisation or view that ran and failed, as against a missing input
FAILURES = (CharacteriseError, MeasureError, SpiceError, LibertyError, VerilogError, flow.ExtractError)

# the shell's exit status for a command stopped by SIGINT, and by SIGTERM
INTERRUPTED = 130
TERMINATED = 128 + signal.SIGTERM


class Terminated(KeyboardInterrupt):
    """A SIGTERM, which stops a command the way a Ctrl-C does."""


def terminate(number, frame):
    # a second SIGTERM must not cut short the clean-up that the first one started
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    raise Terminated


def output_folder(text: str) -> Path | None:
    # an empty --out would turn into the current folder, so main refuses it
    return Path(text) if text else None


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
                       ("build", "every view: GDS, netlists, LEF, extraction, characterisation, Liberty per corner "
                                 "and Verilog")):
        view = commands.add_parser(name, help=text)
        view.add_argument("cells", nargs="*", metavar="CELL", help="cell or stack names (default: all of them)")
        view.add_argument("--out", type=output_folder, default=Path("build"), help="output folder (default build)")

    # checks of the drawn slices
    checks = commands.add_parser("check", help="checks of the drawn slices")
    check_actions = checks.add_subparsers(dest="action", required=True, metavar="ACTION")
    template_check = check_actions.add_parser("template", help="check that the slices in OUT/gds hold the template")
    template_check.add_argument("cells", nargs="*", metavar="CELL", help="cell names (default: every cell)")
    template_check.add_argument("--out", type=output_folder, default=Path("build"),
                                help="output folder (default build)")

    # characterisation and the views made from it
    characterise = commands.add_parser("characterise", help="characterise the cells' extracted netlists in OUT/extracted")
    characterise.add_argument("cells", nargs="*", metavar="CELL",
                              help="cell names, or the kit's sg13g2_LevelUp (default: every cell)")
    liberty = commands.add_parser("liberty", help="write OUT/lib/FAMILY_CORNER.lib from the characterisation")
    liberty.add_argument("families", nargs="*", metavar="FAMILY", help="families (default: every family)")
    verilog = commands.add_parser("verilog", help="write OUT/verilog/CELL.v from the typical Liberty")
    verilog.add_argument("cells", nargs="*", metavar="CELL", help="cell names (default: every cell)")
    figures = commands.add_parser("figures", help="print delay, energy and leakage of characterised cells")
    figures.add_argument("cells", nargs="+", metavar="CELL", help="cell names, or the kit's sg13g2_LevelUp")
    figures.add_argument("--corner", default="tt", help="Liberty corner (default tt)")
    figures.add_argument("--slew", type=float, default=0.06, help="input slew in ns, a grid value (default 0.06)")
    figures.add_argument("--load", type=float, default=0.01, help="load in pF, a grid value (default 0.01)")
    for command in (characterise, liberty, verilog, figures):
        command.add_argument("--out", type=output_folder, default=Path("build"), help="output folder (default build)")

    commands.add_parser("setup", help="check the kit, the tools and HOME, and print where they are")
    listed = commands.add_parser("cells", help="list the cells and the stack arrays")
    listed.add_argument("names", nargs="*", metavar="CELL", help="cell or stack names (default: all of them)")
    listed.add_argument("--slices", action="store_true", help="list slices only, and refuse a stack array")
    commands.add_parser("template", help="print the slice template's numbers as a Markdown table")
    return parser


def once(names: list[str]) -> list[str]:
    """The names in the order first given, each once."""
    return list(dict.fromkeys(names))


def chosen(names: list[str]) -> list:
    """The named cells and stack arrays, or every one of them."""
    from saddle_shift.structures.stack import STACKS

    names = once(names)
    if not names:
        return list(cells.CELLS.values()) + list(STACKS.values())
    unknown = [name for name in names if name not in cells.CELLS and name not in STACKS]
    if unknown:
        known = ", ".join(sorted(cells.CELLS) + sorted(STACKS))
        raise SetupError(f"unknown cell {unknown[0]}; the cells and stacks are {known}")
    return [cells.CELLS.get(name) or STACKS[name] for name in names]


def slice_names(names: list[str]) -> list[str]:
    """The names, once none of them is a stack array, which only the view commands and build take."""
    from saddle_shift.structures.stack import STACKS

    stacks = [name for name in names if name in STACKS]
    if stacks:
        raise SetupError(f"{stacks[0]} is a stack array, not a slice; only gds, schematic, lef and build take it")
    return names


def make_folders(out: Path, *names: str) -> None:
    for name in names:
        (out / name).mkdir(parents=True, exist_ok=True)


def absent_folders(folders) -> list[Path]:
    """The folders, with any of their parents, that do not exist yet, deepest first."""
    absent = []
    for folder in folders:
        for path in (folder, *folder.parents):
            if path.exists() or path.is_symlink():
                break
            if path not in absent:
                absent.append(path)
    return sorted(absent, key=lambda path: len(path.parts), reverse=True)


def listing(folder: Path) -> set[Path]:
    return set(folder.iterdir()) if folder.is_dir() else set()


@contextmanager
def undone_on_failure(*folders: Path):
    """Remove the files and folders that the block made in folders when it fails."""
    absent = absent_folders(folders)
    before = {folder: listing(folder) for folder in folders}
    try:
        yield
    except BaseException:
        for folder, old in before.items():
            for path in listing(folder) - old:
                if path.is_file() or path.is_symlink():
                    path.unlink()
        for folder in absent:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
        raise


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
    for module in modules:
        for path in flow.netlist(module, out):
            print(path)


def write_abstracts(modules: list, out: Path) -> None:
    for module in modules:
        print(flow.abstract(module, out))


# each view command: what it checks first, the folders it makes, and what it writes
VIEWS = {
    "gds": ((), ("gds",), (write_layouts,)),
    "schematic": ((need_xschem,), ("schematic", "cdl"), (write_netlists,)),
    "lef": ((need_layouts,), ("lef",), (write_abstracts,)),
}


def run_view(args: argparse.Namespace) -> int:
    modules = chosen(args.cells)
    checks, folders, writers = VIEWS[args.command]
    flow.refuse_committed(args.out, folders)
    for check in checks:
        check(modules, args.out)
    with undone_on_failure(*(args.out / name for name in folders)):
        make_folders(args.out, *folders)
        for write in writers:
            write(modules, args.out)
    return 0


def run_build(args: argparse.Namespace) -> int:
    for path in flow.build(chosen(args.cells), args.out):
        print(path)
    return 0


def run_setup(args: argparse.Namespace) -> int:
    print(setup_line())
    return 0


def run_cells(args: argparse.Namespace) -> int:
    from saddle_shift.structures.stack import STACKS

    if args.names:
        named = [module.NAME for module in chosen(slice_names(args.names) if args.slices else args.names)]
    else:
        named = sorted(cells.CELLS) + ([] if args.slices else sorted(STACKS))
    for name in named:
        print(f"{name} (stack array)" if name in STACKS else name)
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


def run_check_template(args: argparse.Namespace) -> int:
    from saddle_shift.check.template import check_slice

    modules = cells.selected(slice_names(once(args.cells)))
    need_layouts(modules, args.out)
    failures = []
    for module in modules:
        failures += check_slice(args.out / "gds" / f"{module.NAME}.gds", module.NAME, module.FAMILY)
    if failures:
        for failure in failures:
            print(failure)
        return 1
    count = f"{len(modules)} slice" if len(modules) == 1 else f"{len(modules)} slices"
    print(f"template check: {count}, all hold the template")
    return 0


def characterised(names: list[str]) -> list[str]:
    from saddle_shift.characterise.library import KIT_CELLS

    names = slice_names(once(names))
    return [name if name in KIT_CELLS else cells.cell(name).NAME for name in names] or sorted(cells.CELLS)


def run_characterise(args: argparse.Namespace) -> int:
    from saddle_shift.characterise import library

    tool("ngspice")
    for path in library.characterise(characterised(args.cells), args.out,
                                     done=lambda progress: print(progress.line(), flush=True)):
        print(path)
    return 0


def run_liberty(args: argparse.Namespace) -> int:
    from saddle_shift.characterise import library

    unknown = [name for name in args.families if name not in cells.FAMILIES]
    if unknown:
        raise SetupError(f"unknown family {unknown[0]}; the families are {', '.join(cells.FAMILIES)}")
    flow.refuse_committed(args.out, ("lib",))
    with undone_on_failure(args.out / "lib"):
        for path in library.write_libraries(once(args.families) or list(cells.FAMILIES), args.out):
            print(path)
    return 0


def run_verilog(args: argparse.Namespace) -> int:
    from saddle_shift.characterise import library

    names = [module.NAME for module in cells.selected(slice_names(once(args.cells)))]
    flow.refuse_committed(args.out, ("verilog",))
    for name in names:
        path = args.out / "lib" / f"{library.family(name)}_{library.VERILOG_CORNER}.lib"
        if not path.is_file():
            raise SetupError(f"no Liberty file for {name} at {path}; write it first with saddle-shift liberty")
    with undone_on_failure(args.out / "verilog"):
        for path in library.write_models(names, args.out):
            print(path)
    return 0


def run_figures(args: argparse.Namespace) -> int:
    from saddle_shift.characterise import library

    print(library.figures(characterised(args.cells), args.out, args.corner, args.slew, args.load), end="")
    return 0


def run_rules(args: argparse.Namespace) -> int:
    return {"check": run_rules_check}[args.action](args)


DISPATCH = {
    "rules": run_rules,
    **{name: run_view for name in VIEWS},
    "build": run_build,
    "setup": run_setup,
    "cells": run_cells,
    "template": run_template,
    "check": run_check_template,
    "characterise": run_characterise,
    "liberty": run_liberty,
    "verilog": run_verilog,
    "figures": run_figures,
}


# the kit parts of each command beyond the base that every command needs
NEEDS = {
    "rules": (*BASE, "decks", "lef"),
    "schematic": (*BASE, "xschem"),
    "build": (*BASE, "xschem", "ngspice"),
    "characterise": (*BASE, "ngspice"),
    "setup": tuple(PARTS),
}


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    previous = signal.signal(signal.SIGTERM, terminate)
    try:
        if "out" in args and args.out is None:
            raise SetupError("--out is empty; it must name the output folder")
        require(*NEEDS.get(args.command, BASE))
        return DISPATCH[args.command](args)
    except SetupError as error:
        message = str(error)
    except FAILURES as error:
        print(f"saddle-shift: {error}", file=sys.stderr)
        return 1
    except Terminated:
        print("saddle-shift: stopped by SIGTERM", file=sys.stderr)
        return TERMINATED
    except KeyboardInterrupt:
        print("saddle-shift: stopped by Ctrl-C", file=sys.stderr)
        return INTERRUPTED
    except OSError as error:
        # output folders and files of every command end here when they cannot be made
        if error.filename is None:
            message = f"cannot make or write the output ({error.strerror or error})"
        else:
            message = f"cannot make or write {error.filename} ({error.strerror})"
    finally:
        signal.signal(signal.SIGTERM, previous)
    print(f"saddle-shift: {message}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
