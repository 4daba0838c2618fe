"""Every planted fault's patch applies to the tree as it stands, and says that it is a test bug."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
PATCHES = sorted({fault["patch"] for config in CONFIGS for fault in tomllib.loads(config.read_text()).get("fault", [])
                  if "patch" in fault})


def test_every_patch_in_the_folder_is_planted():
    assert sorted(f"tests/faults/{path.name}" for path in (ROOT / "tests" / "faults").glob("*.patch")) == PATCHES


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies(patch):
    result = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_begins_by_saying_it_is_a_test_bug(patch):
    assert (ROOT / patch).read_text().startswith("Deliberate test bug")


def test_a_stale_patch_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/benches/run.sh\n+++ b/benches/run.sh\n@@ -1,2 +1,2 @@\n-#!/bin/bash\n+#!/bin/zsh\n"
                     " # no such context line\n")
    result = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
