"""Every view of the named cells, as `saddle-shift build` makes them.

Each cell is netlisted, drawn, abstracted and extracted, and each slice is characterised at
its family's Liberty corners and gets a Liberty file per corner and a Verilog model. Everything
is written into a staging folder inside OUT and moved into place only once every cell has passed
every step, so a build that fails or is stopped leaves OUT's earlier views as they were.
"""

import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

from saddle_shift import cells
from saddle_shift.characterise import harness, library
from saddle_shift.kit import SetupError, tool, tools, xschem_home
from saddle_shift.spice.runner import workers

CONFIGS = Path("signoff")

# the product of a build, beside which the staging folder keeps signoff's logs and the ngspice runs
VIEWS = ("gds", "schematic", "cdl", "lef", "extracted", "characterise", "lib", "verilog")

# view folders that the project commits, and that no --out may write into
COMMITTED = ("lef", "lib", "verilog")

# the clone that the package was loaded from, when it runs from its sources
SOURCES = Path(__file__).resolve().parents[2]


class ExtractError(RuntimeError):
    """A layout that signoff extract could not extract."""


def is_stack(module) -> bool:
    from saddle_shift.structures.stack import Stack

    return isinstance(module, Stack)


def configuration(module) -> Path:
    """The signoff configuration that lists the cell, whose paths signoff extract reads."""
    path = CONFIGS / f"{module.FAMILY}.toml"
    try:
        listed = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SetupError(f"cannot read the cells of {path} ({error}); run saddle-shift from the project's root") \
            from None
    if module.NAME not in listed:
        raise SetupError(f"{path} does not list {module.NAME}, so signoff cannot extract it")
    return path


def check(modules: list) -> None:
    """Everything the build needs, before it writes a file."""
    tool("xschem")
    xschem_home()
    tools("ngspice", "signoff")
    for module in modules:
        configuration(module)
        if not is_stack(module):
            try:
                harness.corners(library.limits(module.FAMILY))
            except harness.CharacteriseError as error:
                raise SetupError(str(error)) from None


def project_roots() -> list[Path]:
    """The clones whose committed views a command could reach: the one it runs in and the one it was loaded from."""
    candidates = {(Path.cwd() / CONFIGS).parent.resolve(), SOURCES}
    return [root for root in candidates if (root / CONFIGS.name).is_dir()]


def refuse_committed(out: Path, views) -> None:
    """Refuse an OUT whose view folders would be the project's committed ones."""
    for root in project_roots():
        committed = {(root / name).resolve(): name for name in COMMITTED}
        clashes = [view for view in views if (out / view).resolve() in committed]
        if not clashes:
            continue
        if out.resolve() == root:
            raise SetupError(f"--out {out} is the project's root, whose lef/, lib/ and verilog/ hold the committed "
                             "views; name another folder, such as build")
        folder = out / clashes[0]
        raise SetupError(f"{folder} is the project's committed {committed[folder.resolve()]}/ folder; "
                         "name another --out folder, such as build")


def say(line: str) -> None:
    print(line, flush=True)


def netlist(module, stage: Path) -> list[Path]:
    from saddle_shift.views.schematic import netlist as xschem_netlist

    if is_stack(module):
        # a stack's netlist is written from its description, so it has no schematic
        path = stage / "schematic" / f"{module.NAME}.spice"
        path.write_text(module.netlist())
        return [path]
    return list(xschem_netlist(module.NAME, stage).values())


def abstract(module, out: Path) -> Path:
    """The LEF of the module's GDS in out/gds, written to out/lef."""
    from saddle_shift.views.lef import write_lef

    path = out / "lef" / f"{module.NAME}.lef"
    write_lef(out / "gds" / f"{module.NAME}.gds", module.NAME, path, module.PORTS if is_stack(module) else None)
    return path


def draw(module, stage: Path) -> list[Path]:
    return [cells.build(module, stage / "gds"), abstract(module, stage)]


def extract(modules: list, root: Path) -> list[Path]:
    """Extract the layouts with signoff extract, run in the scratch project root."""
    written = []
    configurations = {}
    for module in modules:
        configurations.setdefault(configuration(module), []).append(module.NAME)
    for config, names in configurations.items():
        command = ["signoff", "extract", "-j", str(workers()), str(config), *names]
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, text=True)
        try:
            output, _ = process.communicate()
        except BaseException:
            # signoff stops its own tools on SIGTERM
            process.terminate()
            process.wait()
            raise
        lines = output.strip().splitlines()
        failures = [line for line in lines if line.startswith(("FAIL", "SIGNOFF ERROR"))]
        if process.returncode != 0 or failures:
            reason = failures[0] if failures else (lines[-1] if lines else "no output")
            raise ExtractError(f"signoff extract {config} exited {process.returncode}: {reason}")
        for name in names:
            path = root / "build" / "extracted" / f"{name}.spice"
            if not path.is_file():
                raise ExtractError(f"signoff extract {config} wrote no netlist of {name}")
            written.append(path)
            say(f"{name}: extracted")
    return written


def build(modules: list, out: Path) -> list[Path]:
    """Write every view of the modules into out, and return the paths written."""
    modules = list({module.NAME: module for module in modules}.values())
    refuse_committed(out, VIEWS)
    check(modules)
    made = [folder for folder in [out, *(out / name for name in VIEWS)] if not folder.exists()]
    for folder in made:
        folder.mkdir(parents=True, exist_ok=True)

    # signoff extract reads the build/ paths of the family's configuration from its working
    # folder, so the staging folder is the build/ of a scratch root that links to our signoff/
    scratch = Path(tempfile.mkdtemp(prefix=".build-", dir=out)).resolve()
    stage = scratch / "build"
    try:
        (scratch / "signoff").symlink_to(CONFIGS.resolve(), target_is_directory=True)
        for name in VIEWS:
            (stage / name).mkdir(parents=True)
        written = []
        for module in modules:
            written += netlist(module, stage)
            written += draw(module, stage)
            say(f"{module.NAME}: drawn, netlisted and abstracted")
        written += extract(modules, scratch)

        slices = [module.NAME for module in modules if not is_stack(module)]
        if slices:
            written += library.characterise(slices, stage, done=lambda progress: say(progress.line()))
        for name in slices:
            written += library.write_cell_libraries(name, stage)

            # the staged model shows that the Liberty makes one, but its first line names the
            # staged Liberty, so the model that is kept is written again once the Liberty is placed
            library.write_cell_model(name, stage)

        placed = []
        for path in written:
            target = out / path.relative_to(stage)
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            placed.append(target)
        placed += [library.write_cell_model(name, out) for name in slices]
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        for folder in reversed(made):
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
    return placed
