"""Every view of the named cells, as `saddle-shift build` makes them.

Each cell is netlisted, drawn, abstracted and extracted, and each slice is characterised at
its family's Liberty corners and gets a Liberty file per corner and a Verilog model. Everything
is written into a staging folder inside OUT and moved into place only once every cell has passed
every step and every destination has been found writable, so a build that fails or is stopped
leaves OUT's earlier views as they were.
"""

import errno
import os
import re
import shutil
import socket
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

# staging folders are named .build-HOST-PID-RANDOM after the build that made them
STAGING = ".build-"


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


def destinations(modules: list) -> list[Path]:
    """The files that a build of the modules places, relative to OUT."""
    paths = []
    for module in modules:
        name = module.NAME
        paths += [Path("gds", f"{name}.gds"), Path("schematic", f"{name}.spice"), Path("lef", f"{name}.lef"),
                  Path("extracted", f"{name}.spice")]
        if is_stack(module):
            continue
        paths += [Path("cdl", f"{name}.cdl"), Path("verilog", f"{name}.v")]
        for corner in harness.corners(library.limits(module.FAMILY)):
            paths += [Path("characterise", f"{module.FAMILY}_{corner.name}", f"{name}.json"),
                      Path("lib", f"{name}_{corner.name}.lib")]
    return paths


def writable_folder(folder: Path) -> None:
    """Raise the error that making or writing a file in folder would meet, if any."""
    missing, existing = folder, folder
    while not os.path.lexists(existing):
        missing, existing = existing, existing.parent
    if not existing.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(missing))

    # os.access also answers for root, for which an immutable folder or a read-only mount is not writable
    if not os.access(existing, os.W_OK | os.X_OK):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(missing))


def writable(out: Path, paths: list[Path]) -> None:
    """Raise unless every file of paths (relative to out) and every folder that holds one can be written."""
    folders = {out}
    for path in paths:
        folders.update(out / parent for parent in path.parents)
    for folder in sorted(folders, key=lambda folder: len(folder.parts)):
        writable_folder(folder)
    for path in paths:
        target = out / path
        if target.is_dir():
            raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(target))
        if target.exists() and not os.access(target, os.W_OK):
            raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(target))


def running(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def remove_stale(out: Path) -> None:
    """Remove the staging folders in out of builds on this host that are no longer running."""
    host = socket.gethostname()
    for folder in out.glob(f"{STAGING}*"):
        owner = folder.name[len(STAGING):].rsplit("-", 2)
        if len(owner) != 3 or owner[0] != host or not owner[1].isdigit() or running(int(owner[1])):
            continue
        shutil.rmtree(folder, ignore_errors=True)


def say(line: str) -> None:
    print(line, flush=True)


def netlist(module, stage: Path) -> list[Path]:
    from saddle_shift.check.domains import checked
    from saddle_shift.views.schematic import netlist as xschem_netlist

    if is_stack(module):
        # a stack's netlist is written from its description, so it has no schematic
        path = stage / "schematic" / f"{module.NAME}.spice"
        path.write_text(module.netlist())
        return [path]
    return list(checked(module, xschem_netlist(module.NAME, stage)).values())


def abstract(module, out: Path) -> Path:
    """The LEF of the module's GDS in out/gds, written to out/lef."""
    from saddle_shift.views.lef import write_lef

    path = out / "lef" / f"{module.NAME}.lef"
    write_lef(out / "gds" / f"{module.NAME}.gds", module.NAME, path, module.PORTS if is_stack(module) else None)
    return path


def draw(module, stage: Path) -> list[Path]:
    return [cells.build(module, stage / "gds"), abstract(module, stage)]


def keep_log(line: str, config: Path, names: list[str], root: Path, out: Path) -> str:
    """The line, naming a copy at out/extract-CELL.log of the log under root that it names.

    The staging folder goes with a failed build, so the log would be gone by the time the line is read.
    """
    cell = re.match(r"FAIL\s+(\S+?):", line)
    cell = cell.group(1) if cell and cell.group(1) in names else config.stem
    for word in line.split():
        word = word.strip("()[]'\"").rstrip(".,;:")
        log = root / word
        if not word or not log.is_file() or not log.resolve().is_relative_to(root):
            continue
        kept = out / f"extract-{cell}.log"
        try:
            shutil.copyfile(log, kept)
        except OSError:
            return line
        return line.replace(word, str(kept))
    return line


def extract(modules: list, root: Path, out: Path) -> list[Path]:
    """Extract the layouts with signoff extract, run in the scratch project root; logs of failures go to out."""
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
            reasons = [keep_log(line, config, names, root, out) for line in failures or lines[-1:]]
            reason = reasons[0] if reasons else "no output"
            raise ExtractError(f"signoff extract {config} exited {process.returncode}: {reason}")
        for name in names:
            path = root / "build" / "extracted" / f"{name}.spice"
            if not path.is_file():
                raise ExtractError(f"signoff extract {config} wrote no netlist of {name}")
            written.append(path)
            say(f"{name}: extracted")
    return written


def place(written: list[Path], stage: Path, out: Path, later: list[Path]) -> list[Path]:
    """Move the staged files into out, once their destinations and those of the later files are found writable."""
    paths = [path.relative_to(stage) for path in written]
    writable(out, paths + later)
    placed = []
    for path, relative in zip(written, paths):
        target = out / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        os.replace(path, target)
        placed.append(target)
    return placed


def build(modules: list, out: Path) -> list[Path]:
    """Write every view of the modules into out, and return the paths written."""
    modules = list({module.NAME: module for module in modules}.values())
    refuse_committed(out, VIEWS)
    check(modules)

    # a folder or file that cannot be written is refused here, before the long steps, and again
    # before the first file is placed
    writable(out, destinations(modules))
    if out.is_dir():
        remove_stale(out)
    made = [folder for folder in [out, *(out / name for name in VIEWS)] if not folder.exists()]
    for folder in made:
        folder.mkdir(parents=True, exist_ok=True)

    # signoff extract reads the build/ paths of the family's configuration from its working
    # folder, so the staging folder is the build/ of a scratch root that links to our signoff/
    owner = f"{STAGING}{socket.gethostname()}-{os.getpid()}-"
    scratch = Path(tempfile.mkdtemp(prefix=owner, dir=out)).resolve()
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

        # signoff extracts a stack array only beside the schematics of its slices, which are staged but not placed
        named = {module.NAME for module in modules}
        for stack in filter(is_stack, modules):
            for member in stack.slices:
                if member.NAME not in named:
                    netlist(member, stage)
                    named.add(member.NAME)
        written += extract(modules, scratch, out)

        slices = [module.NAME for module in modules if not is_stack(module)]
        if slices:
            written += library.characterise(slices, stage, done=lambda progress: say(progress.line()))
        for name in slices:
            written += library.write_cell_libraries(name, stage)

            # the staged model shows that the Liberty makes one, but its first line names the
            # staged Liberty, so the model that is kept is written again once the Liberty is placed
            library.write_cell_model(name, stage)

        placed = place(written, stage, out, [Path("verilog", f"{name}.v") for name in slices])
        placed += [library.write_cell_model(name, out) for name in slices]
        for module in modules:
            (out / f"extract-{module.NAME}.log").unlink(missing_ok=True)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
        for folder in reversed(made):
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
    return placed
