"""Where the kit and the tools lie on this machine."""

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


class SetupError(Exception):
    """A missing kit, tool or input that stops a command with a clear message."""


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise SetupError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    root = Path(value)
    if not root.is_dir():
        raise SetupError(f"PDK_ROOT={value} is not a folder")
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
