"""Corners of a family's limits file, read the same way by the harness and by benches/run.sh."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class LimitsError(ValueError):
    """A limits file whose corners cannot be read, with the reason."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vddh: float
    vddl: float
    temp: float


def corner_value(entry: dict, key: str):
    value = entry
    for step in key.split("."):
        if not isinstance(value, dict) or step not in value:
            return None
        value = value[step]
    return value


def read_corner(entry: dict, limits: Path) -> Corner:
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise LimitsError(f"a corner of {limits} has no name")
    values = {}
    for key in ("process", "vdd", "params.vddl", "temp"):
        value = corner_value(entry, key)
        if value is None:
            raise LimitsError(f"corner {name} of {limits} has no {key}")
        if key == "process":
            if not isinstance(value, str):
                raise LimitsError(f"corner {name} of {limits} gives process as {value!r}, which is not a name")
        elif not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LimitsError(f"corner {name} of {limits} gives {key} as {value!r}, which is not a number")
        elif not math.isfinite(value):
            raise LimitsError(f"corner {name} of {limits} gives {key} as {value!r}, which is not finite")
        values[key] = value
    return Corner(name, values["process"], float(values["vdd"]), float(values["params.vddl"]), float(values["temp"]))


def corners(limits: Path, names) -> list[Corner]:
    """The named corners of a limits file, in the order asked for, or all of them for names None."""
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise LimitsError(f"cannot read the corners of {limits} ({error})") from None
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise LimitsError(f"{limits} holds no [[corner]] tables")
    found = {}
    for entry in entries:
        corner = read_corner(entry, limits)
        found[corner.name] = corner
    if names is None:
        return list(found.values())
    return select(list(found.values()), names, limits)


def select(found: list[Corner], names, limits: Path) -> list[Corner]:
    """The named corners among those read from a limits file, in the order asked for."""
    by_name = {corner.name: corner for corner in found}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise LimitsError(f"{limits} has no corner {missing[0]}")
    return [by_name[name] for name in names]


def supply_ranges(found: list[Corner], limits: Path) -> dict[str, tuple[float, float]]:
    """The lowest and highest VDDL and VDDH over the corners."""
    if not found:
        raise LimitsError(f"{limits} lists no corner")
    low = [corner.vddl for corner in found]
    high = [corner.vddh for corner in found]
    return {"VDDL": (min(low), max(low)), "VDDH": (min(high), max(high))}


def deck_family(deck: str, families: dict[str, str]) -> str | None:
    """The family of the longest cell or stack name that begins the deck name before an underscore."""
    named = [name for name in families if deck.startswith(f"{name}_")]
    return families[max(named, key=len)] if named else None
