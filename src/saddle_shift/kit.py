"""Where the kit and the tools lie on this machine, and the parts of the kit that commands check.

A part is a named group of kit files, given relative to PDK_ROOT as the rule table cites them.
A command checks the parts it needs before it writes anything, and the first missing file
stops it with one line that names the part, so an empty or partial kit never gets further.
"""

import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from saddle_shift.draw import layers
from saddle_shift.rules import sg13g2, site

KIT = "ihp-sg13g2"

# tools of the whole flow and its tests, as `saddle-shift setup` checks them
TOOLS = ("xschem", "ngspice", "signoff", "sta", "yosys", "iverilog")


class SetupError(Exception):
    """A missing kit, tool or input that stops a command with a clear message."""


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise SetupError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    root = Path(value)
    if not root.is_dir():
        raise SetupError(f"PDK_ROOT={value} is not a folder; it must name the folder that holds {KIT}")
    return root


def kit_root(kit: str = KIT) -> Path:
    if kit != KIT:
        raise SetupError(f"unknown kit {kit}; saddle-shift draws for {KIT} only")
    root = pdk_root() / kit
    if not root.is_dir():
        raise SetupError(f"no {kit} kit under PDK_ROOT ({root} is missing)")
    return root


@dataclass(frozen=True)
class Part:
    name: str
    files: tuple[str, ...]


def rule_files() -> tuple[str, ...]:
    folder = Path(sg13g2.DECK_FOLDER)
    cited = [sg13g2.DEFAULT_JSON, sg13g2.TECH_MOD_JSON, *(rule.deck for rule in sg13g2.RULES)]
    return tuple(os.path.normpath(folder / name) for name in dict.fromkeys(cited))


NGSPICE = f"{KIT}/libs.tech/ngspice"
XSCHEM = f"{KIT}/libs.tech/xschem"

# every part, in the order setup checks them
PARTS = {
    "klayout": Part("KLayout tech files", (layers.LAYER_MAP, site.DECK_JSON)),
    "decks": Part("DRC rule decks", rule_files()),
    "lef": Part("standard-cell LEF", (site.STDCELL_LEF, site.TECH_LEF)),
    "xschem": Part("xschem setup", (
        f"{XSCHEM}/xschemrc",
        *(f"{XSCHEM}/sg13g2_pr/sg13_{kind}_{device}.sym" for kind in ("lv", "hv") for device in ("nmos", "pmos")),
    )),
    "ngspice": Part("ngspice models", (
        *(f"{NGSPICE}/models/{name}" for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "sg13g2_moslv_mod.lib",
                                                  "sg13g2_moshv_mod.lib", "sg13g2_svaricaphv_mod.lib")),
        *(f"{NGSPICE}/osdi/{name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")),
    )),
    "spiceinit": Part("ngspice start-up file", (f"{NGSPICE}/.spiceinit",)),
}

# Every command needs at least the layer properties and rule values that the layout is
# drawn to, so that a kit folder without them is refused even where nothing else is read.
BASE = ("klayout",)


def require(*names: str) -> Path:
    """Return the kit's root once every file of the named parts is there."""
    root = kit_root()
    base = root.parent
    for name in dict.fromkeys(names):
        part = PARTS[name]
        for relative in part.files:
            path = base / relative
            if not path.is_file():
                state = "is not a file" if path.exists() else "is missing"
                raise SetupError(f"no {part.name} in the {KIT} kit ({path} {state})")
    return root


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise SetupError(f"{name} is not on PATH")
    return path


def tools(*names: str) -> dict[str, str]:
    found = {name: shutil.which(name) for name in names}
    missing = [name for name, path in found.items() if path is None]
    if len(missing) == 1:
        raise SetupError(f"{missing[0]} is not on PATH")
    if missing:
        raise SetupError(f"{', '.join(missing[:-1])} and {missing[-1]} are not on PATH")
    return found


def xschem_home() -> Path:
    """Return HOME/.xschem if it exists or can be made there."""
    value = os.environ.get("HOME", "")
    if not value:
        raise SetupError("HOME is not set; xschem needs a HOME with a .xschem folder")
    home = Path(value)
    folder = home / ".xschem"
    if folder.is_dir():
        return folder

    # xschem exits 1 without a netlist when it has no .xschem folder, so a HOME that
    # cannot take one is refused here, before any output is written.
    if folder.exists() or not home.is_dir() or not os.access(home, os.W_OK | os.X_OK):
        raise SetupError(f"HOME={value} cannot hold the .xschem folder that xschem needs")
    return folder


def setup_line() -> str:
    """Check every part of the kit, every tool and HOME, and say where they are."""
    kit = require(*PARTS)
    found = tools(*TOOLS)
    home = xschem_home()
    places = ", ".join(f"{name} {path}" for name, path in found.items())
    return f"setup: kit {kit}, {places}, xschem home {home}"


# The Makefile runs this module with the system Python before it builds the venv, because the
# venv takes about a minute and a missing kit, tool or HOME should stop the run at once.
if __name__ == "__main__":
    try:
        setup_line()
    except SetupError as error:
        print(f"saddle-shift: {error}", file=sys.stderr)
        sys.exit(2)
