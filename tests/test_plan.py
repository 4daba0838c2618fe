import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

from saddle_shift import cells
from saddle_shift.structures.stack import STACKS

ROOT = Path(__file__).resolve().parents[1]


def plan_parts(path=ROOT / "tests" / "cases" / "plan_parts.txt"):
    lines = path.read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.startswith("#")]


def pending_keys(path=ROOT / "signoff" / "pending"):
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not match:
            raise ValueError(f"signoff/pending:{number}: a row needs a key and a reason: {line!r}")
        keys.append(match.group(1))
    return keys


def built_parts(root=ROOT):
    built = {f"cell:{name}" for name in cells.CELLS}
    built.update(f"structure:{name}" for name in STACKS)
    if importlib.util.find_spec("saddle_shift.check.template"):
        built.add("check:template")
    for config in sorted((root / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        built.add(f"config:{config.stem}")
        data = tomllib.loads(config.read_text())
        built.update(f"fault:{fault['name']}" for fault in data.get("fault", []))
        if any(corner.get("lib") for corner in data.get("corner", [])):
            built.add(f"view:{config.stem}/liberty")
        if data.get("library", {}).get("verilog"):
            built.add(f"view:{config.stem}/verilog")
    return built


def missing_and_stale(parts, keys, built):
    rows = {key.removeprefix("plan:") for key in keys if key.startswith("plan:")}
    missing = [part for part in parts if part not in built and part not in rows]
    stale = sorted(rows & built)
    unknown = sorted(rows - set(parts))
    return missing, stale, unknown


def test_every_part_of_the_plan_is_built_or_pending():
    missing, stale, unknown = missing_and_stale(plan_parts(), pending_keys(), built_parts())
    assert missing == [], f"parts neither built nor in signoff/pending: {missing}"
    assert stale == [], f"plan rows for parts already built: {stale}"
    assert unknown == [], f"plan rows for parts the plan does not list: {unknown}"


def test_a_missing_part_is_found():
    missing, _, _ = missing_and_stale(["cell:a", "cell:b"], ["plan:cell:a"], set())
    assert missing == ["cell:b"]


def test_a_stale_row_is_found():
    _, stale, _ = missing_and_stale(["cell:a"], ["plan:cell:a"], {"cell:a"})
    assert stale == ["cell:a"]


def test_a_row_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:cell:a\n")
    with pytest.raises(ValueError, match="key and a reason"):
        pending_keys(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_keys(tmp_path / "pending")
