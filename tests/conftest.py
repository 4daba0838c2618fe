import os
from pathlib import Path

import pytest


# Tests that share a costly module or session fixture go to one pytest-xdist worker
# (--dist loadgroup), because each worker would otherwise compute the fixture again.
SHARED_FIXTURES = {
    "iso_lo33_off_run": "iso_lo33_off",
    "iso_check": "iso_lo33_off",
    "deck_figures": "second_source",
    "harness_edges": "second_source",
    "built": "cli_build",
    "level_figures": "input_levels",
}


def pytest_collection_modifyitems(items):
    for item in items:
        groups = [group for fixture, group in SHARED_FIXTURES.items() if fixture in item.fixturenames]
        if groups:
            item.add_marker(pytest.mark.xdist_group(groups[0]))


@pytest.fixture(scope="session", autouse=True)
def worker_home(tmp_path_factory):
    """A HOME with a .xschem folder for each pytest worker, which module fixtures inherit."""
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        yield home


@pytest.fixture(autouse=True)
def own_home(tmp_path_factory, monkeypatch):
    """A HOME of each test's own beside its tmp_path, so that no two tests share xschem's files."""
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    monkeypatch.setenv("HOME", str(home))
    return home


def real_pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        pytest.fail("PDK_ROOT must name the folder that holds ihp-sg13g2 for these tests")
    return Path(value)


def schematic_of(cell: str, tmp_path_factory) -> Path:
    """The xschem SPICE netlist of a cell, written with a HOME of its own, since xschem needs a .xschem there."""
    from saddle_shift.views.schematic import netlist

    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        return netlist(cell, tmp_path_factory.mktemp("build"))["spice"]


def run_as_signoff(deck: Path, corner, netlist: Path, folder: Path) -> str:
    """ngspice's log of a deck run at one corner as signoff sets it up, in folder.

    The deck's title line is followed by a header with the corner's models, temperature, vdd and vddl and the
    cell's netlist, then by the rest of the deck. A run that exits non-zero or logs an error fails the test.
    """
    import subprocess

    pdk = real_pdk_root()
    models = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = Path(deck).read_text().splitlines()
    header = [lines[0],
              f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
              f".lib {models}/cornerMOShv.lib mos_{corner.process}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vddh:g}",
              f".param vddl={corner.vddl:g}",
              f".include {netlist}"]
    (folder / "run.sp").write_text("\n".join(header + lines[1:]) + "\n")
    spiceinit = (pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")

    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk)))
    log = simulation.stdout + simulation.stderr
    assert simulation.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if "error" in line.lower()], log[-2000:]
    return log


@pytest.fixture(scope="session")
def iso_lo33_off_run(tmp_path_factory):
    """benches/iso_lo33_off.sp and its post script at tt on the schematic netlist, set up as signoff sets them up.

    ngspice runs the deck in a folder of its own, and the post script reads that folder as its $SIGNOFF_DIR.
    """
    import subprocess
    import sys
    from types import SimpleNamespace

    from saddle_shift.limits import corners

    root = Path(__file__).resolve().parents[1]
    corner = corners(root / "signoff" / "lh33.limits.toml", ("tt",))[0]
    netlist = schematic_of("iso_lo33", tmp_path_factory)
    folder = tmp_path_factory.mktemp("iso_lo33_off")
    run_as_signoff(root / "benches" / "iso_lo33_off.sp", corner, netlist, folder)

    post = subprocess.run([sys.executable, str(root / "benches" / "iso_lo33_off.py")], cwd=root, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{corner.vddh:g}",
                                              SIGNOFF_VDDL=f"{corner.vddl:g}"))
    assert post.returncode == 0, post.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in post.stdout.splitlines()}
    return SimpleNamespace(folder=folder, corner=corner, figures=figures)
