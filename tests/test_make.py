import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from commands import ROOT, make_environment


def clone_files(target: Path) -> Path:
    """A copy of the files git tracks, without the venv or build/ of the working folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if not source.is_file():
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, destination)
    return target


# a missing part stops make before the venv is built

@pytest.mark.parametrize("changes, says", [
    ({"HOME": None}, "saddle-shift: HOME is not set"),
    ({"PDK_ROOT": "/nonexistent"}, "saddle-shift: PDK_ROOT=/nonexistent is not a folder"),
    ({"PDK_ROOT": None}, "saddle-shift: PDK_ROOT is not set"),
])
@pytest.mark.parametrize("target", ["setup", "cells", "check"])
def test_a_missing_part_stops_make_before_the_venv(tmp_path, changes, says, target):
    clone = clone_files(tmp_path / "clone")
    result = subprocess.run(["make", target], capture_output=True, text=True, cwd=clone,
                            env=make_environment(**changes), timeout=120)
    assert result.returncode != 0
    assert [line for line in result.stderr.splitlines() if line.startswith("saddle-shift: ")][0].startswith(says)
    assert not (clone / ".venv").exists()


def test_a_missing_tool_stops_make_before_the_venv(tmp_path):
    clone = clone_files(tmp_path / "clone")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "python3").symlink_to(Path(sys.executable).resolve())
    for name in ("make", "xschem", "ngspice", "sta", "yosys", "iverilog"):
        (tools / name).symlink_to(shutil.which(name))
    result = subprocess.run(["make", "setup"], capture_output=True, text=True, cwd=clone,
                            env=make_environment(PATH=tools), timeout=120)
    assert result.returncode != 0
    assert "saddle-shift: signoff is not on PATH" in result.stderr
    assert not (clone / ".venv").exists()


# a failed rebuild leaves the views of an earlier build unjudged

def test_check_skips_the_view_checks_when_the_rebuild_fails(tmp_path):
    clone = clone_files(tmp_path / "clone")
    venv = ROOT / ".venv"
    if not (venv / "stamp").is_file():
        pytest.fail("the project's .venv is not built; run make venv first")

    # The clone's pyproject is made older than the venv's stamp, so this make never rebuilds the
    # project's own venv. A stand-in signoff fails every extraction and records every call.
    os.utime(clone / "pyproject.toml", (0, 0))
    calls = tmp_path / "calls"
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "signoff").write_text(f'#!/bin/sh\necho "$@" >> {calls}\n[ "$1" = extract ] && exit 1\nexit 0\n')
    (tools / "signoff").chmod(0o755)

    # earlier views that a check would otherwise judge
    (clone / "build" / "gds").mkdir(parents=True)
    (clone / "build" / "gds" / "ls_wm_lh33.gds").write_text("an earlier build\n")

    result = subprocess.run(["make", "check", f"VENV={venv}", "PYTEST=true"], capture_output=True, text=True,
                            cwd=clone, env=make_environment(PATH=f"{tools}{os.pathsep}{os.environ['PATH']}"),
                            timeout=600)
    assert result.returncode != 0
    assert "make check: the rebuild failed, so neither the template check nor signoff ran" in result.stderr
    recorded = calls.read_text().splitlines()
    assert recorded and all(line.startswith("extract ") for line in recorded), recorded
    assert "template check" not in result.stdout
    assert result.stdout.rstrip().endswith((ROOT / "signoff" / "pending").read_text().rstrip())
