"""Where the kit and the tools lie on this machine."""

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"

# tools of the whole flow, as `saddle-shift setup` checks them
TOOLS = ("xschem", "ngspice", "signoff")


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
