"""The off currents of MN1 and MP2 biased alone add up to ls_hl33's VDDL current with A low at ff_hot."""

import os
from pathlib import Path

import pytest

from saddle_shift.characterise import harness
from saddle_shift.spice import runner

from conftest import schematic_of
from test_benches import LIMITS, ROOT, run
CORNER = "ff_hot"

# the two devices carry all but a few percent of the cell's leakage; a factor of 2 is far outside
AGREE = 0.05


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    return schematic_of("ls_hl33", tmp_path_factory)


def run_deck(netlist_path, tmp_path_factory, limits=LIMITS):
    return run("study_hl33_leak.sp", CORNER, netlist_path, tmp_path=tmp_path_factory.mktemp("bench"),
               PATH=os.environ["PATH"], BENCH_LIMITS=limits)


@pytest.fixture(scope="module")
def devices_alone(schematic_netlist, tmp_path_factory):
    result = run_deck(schematic_netlist, tmp_path_factory)
    assert result.returncode == 0, result.stderr
    return {line.split()[0]: float(line.split()[2]) for line in result.stdout.splitlines()}


@pytest.fixture(scope="module")
def cell_current(schematic_netlist, tmp_path_factory):
    corner = harness.corners(LIMITS, (CORNER,))[0]
    target = harness.Target("ls_hl33", Path(schematic_netlist), "A", "Y", "VDDL", "VDDH", "VSS",
                            input_domain="high", output_domain="low")
    job = runner.Run(tmp_path_factory.mktemp("leak") / "leakage", harness.leakage_deck(target, corner),
                     ("leakage-low.txt", "leakage-high.txt"))
    runner.run_all([job])
    power = harness.leakage(target, corner, job.folder)["low"]["low"]
    return power * 1e-12 / corner.vddl * 1e9


def test_off_currents_add_up_to_the_cell(devices_alone, cell_current):
    assert devices_alone["mn1_off"] + devices_alone["mp2_off"] == pytest.approx(cell_current, rel=AGREE)


def test_mp2_carries_most_of_it(devices_alone):
    assert devices_alone["mp2_off"] > 10 * devices_alone["mn1_off"]


def test_deck_needs_a_limits_file_of_the_family(schematic_netlist, tmp_path_factory):
    result = run_deck(schematic_netlist, tmp_path_factory, limits=ROOT / "signoff" / "nokit.toml")
    assert result.returncode == 2
    assert "BENCH_LIMITS" in result.stderr
