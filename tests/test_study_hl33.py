"""The ls_hl33 sizing study deck on the cell's schematic netlist, at the lowest VDDL points it gives."""

import re
from pathlib import Path

import pytest

from conftest import schematic_of
from test_benches import LIMITS, run, run_folder
CANDIDATES = ("cell", "narrow", "double", "small", "weak")


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    return schematic_of("ls_hl33", tmp_path_factory)


def study(corner, schematic, tmp_path, *settings):
    """Exit code and every measure of the run's log, which holds the levels also when a delay failed."""
    result = run("study_hl33_sizing.sp", corner, schematic, *settings, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)
    folder = run_folder(result)
    assert folder.parent == tmp_path / "bench"
    log = (folder / "run.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE)}
    return result.returncode, figures


def switches(figures, candidate):
    return figures[f"{candidate}_high"] >= 0.9 and figures[f"{candidate}_low"] <= 0.1


def test_every_candidate_switches_at_tt_and_the_cell_is_the_narrow_one(schematic_netlist, tmp_path):
    code, figures = study("tt", schematic_netlist, tmp_path)
    assert code == 0
    assert all(switches(figures, candidate) for candidate in CANDIDATES)
    for measure in ("rise_delay", "fall_delay", "high", "low"):
        assert figures[f"cell_{measure}"] == pytest.approx(figures[f"narrow_{measure}"])
    assert 0 < figures["cell_rise_delay"] < figures["cell_fall_delay"] < 1e-9


@pytest.mark.parametrize("corner, vddl, expected", [
    ("tt", "0.45", True), ("tt", "0.40", False), ("fs_cold", "0.60", True), ("fs_cold", "0.55", False),
])
def test_lowest_vddl_of_the_cell(schematic_netlist, tmp_path, corner, vddl, expected):
    code, figures = study(corner, schematic_netlist, tmp_path, f"vddl={vddl}")
    assert switches(figures, "cell") == expected
    assert (code == 0) == expected


# A stand-in cell whose Y misses its band in one half period, first or last, so that the deck's
# lowest high and highest low levels must find it in either place.
HALVES = [(10, "high"), (20, "low"), (20.5, "high"), (21, "low"), (21.5, "high"), (22, "low"), (22.5, "high"),
          (23, "low")]


def stand_in(folder: Path, missed: int) -> Path:
    points, previous = ["0 0"], 0.0
    for index, (start, kind) in enumerate(HALVES):
        level = 0.5 if index == missed else (1.0 if kind == "high" else 0.0)
        points += [f"{start}u {{{previous}*vddl}}", f"{start + 0.001}u {{{level}*vddl}}"]
        previous = level
    path = folder / "stand_in.spice"
    path.write_text(".subckt ls_hl33 A Y VDDL VDDH VSS\n"
                    f"VY Y VSS pwl({' '.join(points)})\n"
                    ".ends\n")
    return path


@pytest.mark.parametrize("missed, measure", [(0, "high"), (6, "high"), (1, "low"), (7, "low")])
def test_levels_find_a_missed_half_period_first_or_last(tmp_path, missed, measure):
    _, figures = study("tt", stand_in(tmp_path, missed), tmp_path)
    assert figures[f"cell_{measure}"] == pytest.approx(0.5, abs=1e-3)
    other = "low" if measure == "high" else "high"
    assert figures[f"cell_{other}"] == pytest.approx(0.0 if other == "low" else 1.0, abs=1e-3)
