"""The ls_dcvs_lh33 sizing deck on the chosen candidate and the least one, at the edges of the study's table."""

import pytest

from saddle_shift.views.schematic import netlist, subcircuit
from test_benches import LIMITS, ROOT, measures, run

DECK = "study_dcvs_sizing.sp"
CANDIDATES = ROOT / "tests" / "cases" / "dcvs_sizing"
CHOSEN = CANDIDATES / "n2_l130.spice"
LEAST = CANDIDATES / "n1_l040.spice"


def study(netlist_path, corner, vddl, tmp_path, limits=LIMITS):
    return run(DECK, corner, netlist_path, f"vddl={vddl}", tmp_path=tmp_path, BENCH_LIMITS=str(limits))


def test_chosen_candidate_is_the_schematic(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    drawn = subcircuit(netlist("ls_dcvs_lh33", tmp_path / "build")["spice"], "ls_dcvs_lh33")
    assert subcircuit(CHOSEN, "ls_dcvs_lh33") == drawn


@pytest.mark.parametrize("corner, lowest, below", [("sf_cold", "0.90", "0.85"), ("tt", "0.85", "0.80")])
def test_chosen_candidate_switches_down_to_its_lowest_vddl(tmp_path, corner, lowest, below):
    result = study(CHOSEN, corner, lowest, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert 0 < figures["first_rise_delay"] < 500e-9
    assert 0 < figures["first_fall_delay"] < 500e-9

    result = study(CHOSEN, corner, below, tmp_path)
    assert result.returncode == 1
    assert "band_" in result.stderr


def test_least_candidate_loses_the_contention_at_sf_cold(tmp_path):
    result = study(LEAST, "sf_cold", "1.08", tmp_path)
    assert result.returncode == 1
    assert "band_" in result.stderr


def test_deck_without_bench_limits_is_refused(tmp_path):
    result = run(DECK, "tt", CHOSEN, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "cannot be told from its name" in result.stderr


def test_missing_candidate_fails(tmp_path):
    result = study(CANDIDATES / "n9_l999.spice", "tt", "1.2", tmp_path)
    assert result.returncode == 2
    assert "no netlist" in result.stderr


def test_garbled_candidate_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CHOSEN.read_text().replace(".ends\n", ""))
    result = study(garbled, "tt", "1.2", tmp_path)
    assert result.returncode == 1
