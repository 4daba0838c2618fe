"""The release threshold that study_iso_release.sp finds, on stand-ins and on iso_lo33 against its bench."""

import os
import re

import pytest

from conftest import schematic_of
from test_benches import LIMITS, run, run_folder
STEP = 0.005

# Y of the stand-in is VDDL once VDDH passes the level, with a step far narrower than the sweep's. It draws
# nothing from VDDL but the 1 fA of the study's shunt on every node.
STAND_IN = """* stand-in for iso_lo33: Y rises to VDDL at VDDH = {level} V, and draws no current
.subckt iso_lo33 A Y VDDL VDDH VSS
BY Y VSS v = {scale} * v(VDDL) * 0.5 * (1 + tanh((v(VDDH) - {level}) / 1e-4))
.ends
"""


def run_study(netlist, tmp_path_factory):
    result = run("study_iso_release.sp", "tt", netlist, tmp_path=tmp_path_factory.mktemp("bench"),
                 PATH=os.environ["PATH"], BENCH_LIMITS=LIMITS)
    assert result.returncode == 0, result.stderr
    log = (run_folder(result) / "run.log").read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in figures.items()}, log


def stand_in(tmp_path, level, scale=1.0):
    path = tmp_path / "stand_in.spice"
    path.write_text(STAND_IN.format(level=level, scale=scale))
    return path


@pytest.mark.parametrize("level, found", [(1.0, 1.0), (1.0025, 1.005)], ids=["on_a_step", "just_past_a_step"])
def test_release_is_the_first_step_past_the_crossing_both_ways(tmp_path, tmp_path_factory, level, found):
    figures, _ = run_study(stand_in(tmp_path, level), tmp_path_factory)
    assert figures["release_up_0"] == pytest.approx(found, abs=1e-9)
    assert figures["release_down_0"] == pytest.approx(found, abs=1e-9)
    assert figures["up_peak_0"] == pytest.approx(0, abs=1e-5)


def test_a_y_that_never_passes_a_tenth_gives_words_and_no_figure(tmp_path, tmp_path_factory):
    # Y reaches only 0.09 of VDDL, just under the 0.1 that counts as released.
    figures, log = run_study(stand_in(tmp_path, 1.0, scale=0.09), tmp_path_factory)
    assert "release_up_0" not in figures and "release_down_0" not in figures
    assert "circuit 0: Y stays below 0.1 VDDL on the way up" in log
    assert "circuit 0: Y stays below 0.1 VDDL on the way down" in log


def test_drawn_cell_releases_where_its_domain_off_bench_says(tmp_path_factory, iso_lo33_off_run):
    # The bench interpolates between 0.2 mV points, and the study takes the first 5 mV point past 0.1 VDDL.
    figures, _ = run_study(schematic_of("iso_lo33", tmp_path_factory), tmp_path_factory)
    release = min(figures["release_up_0"], figures["release_down_0"])
    assert 0 <= release - iso_lo33_off_run.figures["release_vddh"] <= STEP
