import os
from pathlib import Path

import pytest

from saddle_shift.characterise import harness
from saddle_shift.spice import runner

from conftest import schematic_of
from test_benches import ROOT, measures, run

# Each deck sits on one point of the harness's grid with 10 fF. The down shifter is compared at the
# smallest slew, because its rise delay goes negative with slow input edges.
CASES = {
    "ls_wm_lh33": {"deck": "ls_wm_lh33_delay_check.sp", "slew": 1, "domains": ("low", "high")},
    "ls_hl33": {"deck": "ls_hl33_delay_check.sp", "slew": 0, "domains": ("high", "low")},
}
LOAD = 2
# tight enough to catch a factor of 2 or a swapped edge, since the two edges differ by 17% at tt
# for ls_wm_lh33 and by a factor of 8 for ls_hl33
AGREE = 0.03


@pytest.fixture(scope="module", params=sorted(CASES))
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def schematic_netlist(cell, tmp_path_factory):
    return schematic_of(cell, tmp_path_factory)


def run_deck(deck, netlist, tmp_path_factory):
    """Figures of one deck at tt through benches/run.sh, in a run folder of the test's own."""
    result = run(deck, "tt", netlist, tmp_path=tmp_path_factory.mktemp("bench"), PATH=os.environ["PATH"])
    assert result.returncode == 0, result.stderr
    return measures(result.stdout)


@pytest.fixture(scope="module")
def deck_figures(cell, schematic_netlist, tmp_path_factory):
    return run_deck(CASES[cell]["deck"], schematic_netlist, tmp_path_factory)


@pytest.fixture(scope="module")
def harness_edges(cell, schematic_netlist, tmp_path_factory):
    work = tmp_path_factory.mktemp("harness")
    corner = harness.corners(ROOT / "signoff" / "lh33.limits.toml", ("tt",))[0]
    source, target_domain = CASES[cell]["domains"]
    target = harness.Target(cell, Path(schematic_netlist), "A", "Y", "VDDL", "VDDH", "VSS",
                            input_domain=source, output_domain=target_domain)
    outputs = tuple(harness.edge_name(load, rising) for load in range(len(harness.LOADS_PF)) for rising in (True, False))
    leak_run = runner.Run(work / "leakage", harness.leakage_deck(target, corner), ("leakage-low.txt", "leakage-high.txt"))
    slew_run = runner.Run(work / "slew", harness.table_deck(target, corner, harness.SLEWS_NS[CASES[cell]["slew"]],
                                                                 harness.WINDOW_NS),
                          outputs)
    runner.run_all([leak_run, slew_run])
    edges = harness.tables(target, corner, slew_run.folder, harness.leakage(target, corner, leak_run.folder))
    assert edges is not None
    return {("rise" if item["rising"] else "fall"): item for item in edges if item["load"] == LOAD}


def test_the_points_are_on_the_grid():
    assert harness.SLEWS_NS[CASES["ls_wm_lh33"]["slew"]] == 0.06
    assert harness.SLEWS_NS[CASES["ls_hl33"]["slew"]] == min(harness.SLEWS_NS) == 0.02
    assert harness.LOADS_PF[LOAD] == 0.01


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_delay_agrees_with_the_deck(deck_figures, harness_edges, sense):
    deck = deck_figures[f"delay_{sense}"] * 1e9
    assert harness_edges[sense]["delay"] == pytest.approx(deck, rel=AGREE)


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_transition_agrees_with_the_deck(deck_figures, harness_edges, sense):
    deck = deck_figures[f"transition_{sense}"] * 1e9
    assert harness_edges[sense]["transition"] == pytest.approx(deck, rel=AGREE)


def test_the_edges_differ_by_more_than_the_tolerance(deck_figures):
    rise, fall = deck_figures["delay_rise"], deck_figures["delay_fall"]
    assert abs(rise - fall) / min(rise, fall) > 2 * AGREE


# iso_lo33 with VDDH switched off, against slow ramps, operating points and devices biased alone

def iso_pairs(check):
    """Each figure of benches/iso_lo33_off.sp with its second source and the relative tolerance."""
    return {
        "ivddl_peak": (check["ivddl_peak_check"], 0.05),
        "y_top": (check["y_top_check"], 0.01),
        "y_vddh_0": (check["y_vddh_0_check"], 0.05),
        "ivddl_vddh_0": (check["mnh_off"] + check["mp2_off"] + check["mn2_gate"], 0.05),
        "y_vddh_0v3": (check["y_vddh_0v3_check"], 0.05),
        "ivddl_vddh_0v3": (check["ivddl_vddh_0v3_check"], 0.05),
        "y_vddh_below": (check["y_vddh_below_check"], 0.01),
        "ivddl_vddh_below": (check["ivddl_vddh_below_check"], 0.05),
        "ramp_y_clamped": (check["y_below_check"], 0.01),
        "ramp_follow_high": (check["y_follow_high_check"], 0.01),
        "ramp_follow_low": (check["y_follow_low_check"], 0.05),
    }


@pytest.fixture(scope="module")
def iso_check(tmp_path_factory):
    return run_deck("iso_lo33_off_check.sp", schematic_of("iso_lo33", tmp_path_factory), tmp_path_factory)


@pytest.mark.parametrize("figure", ["ivddl_peak", "y_top", "y_vddh_0", "ivddl_vddh_0", "y_vddh_0v3", "ivddl_vddh_0v3",
                                    "y_vddh_below", "ivddl_vddh_below", "ramp_y_clamped", "ramp_follow_high",
                                    "ramp_follow_low"])
def test_iso_figure_agrees_with_its_second_source(iso_lo33_off_run, iso_check, figure):
    expected, tolerance = iso_pairs(iso_check)[figure]
    assert iso_lo33_off_run.figures[figure] == pytest.approx(expected, rel=tolerance)


def test_iso_release_agrees_with_the_slow_ramp(iso_lo33_off_run, iso_check):
    # The bench interpolates between its 0.2 mV points, and the slow ramp reads Y at its own time steps.
    slow = min(iso_check["release_rise_check"], iso_check["release_fall_check"])
    assert iso_lo33_off_run.figures["release_vddh"] == pytest.approx(slow, abs=0.002)


def test_iso_ramp_release_lies_within_one_period_of_a_above_the_slow_ramp(iso_lo33_off_run, iso_check):
    # Y can only rise while A is high, and VDDH moves 33 mV at tt in one 20 us period of A.
    slow = min(iso_check["release_rise_check"], iso_check["release_fall_check"])
    period_swing = iso_lo33_off_run.corner.vddh / 2e-3 * 20e-6
    assert slow - 0.002 <= iso_lo33_off_run.figures["ramp_release_vddh"] <= slow + period_swing


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_iso_tolerances_catch_a_factor_of_2(iso_check, factor):
    for figure, (expected, tolerance) in iso_pairs(iso_check).items():
        assert factor * expected != pytest.approx(expected, rel=tolerance), figure
    slow = min(iso_check["release_rise_check"], iso_check["release_fall_check"])
    assert abs(factor * slow - slow) > 0.002 + 0.033


def test_iso_levels_tell_y_high_from_y_low(iso_check):
    # A swapped sense turns a level near VDDL into one near 0 V, far outside every level's tolerance.
    for high in ("y_top_check", "y_below_check", "y_follow_high_check", "y_vddh_below_check"):
        assert iso_check[high] > 0.99
    for low in ("y_follow_low_check", "y_vddh_0_check", "y_vddh_0v3_check"):
        assert iso_check[low] < 1e-3
