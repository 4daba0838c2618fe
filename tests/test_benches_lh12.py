import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from saddle_shift.views.schematic import netlist
from test_benches import measures, remove_run_folders, run  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
LIMITS = str(ROOT / "signoff" / "lh12.limits.toml")


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        return netlist("ls_wm_lh12", tmp_path_factory.mktemp("build"))["spice"]


def step(netlist_path, corner, tmp_path, *settings):
    result = run("ls_wm_lh12_step.sp", corner, netlist_path, *settings, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)
    assert result.returncode == 0, result.stderr
    return measures(result.stdout)


def test_ss_is_slower_cold_than_hot(schematic_netlist, tmp_path):
    # the two runs take about half a minute each, so they run side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        cold, hot = pool.map(lambda temp: step(schematic_netlist, "ss", tmp_path, f"temp={temp}"), (-40, 125))
    worst_cold = max(cold["step_rise_delay"], cold["step_fall_delay"])
    worst_hot = max(hot["step_rise_delay"], hot["step_fall_delay"])
    assert worst_cold > 2 * worst_hot
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(LIMITS).read_text())["corner"]}
    assert corners["ss"]["temp"] == (-40 if worst_cold > worst_hot else 125)
    for figures in (cold, hot):
        assert figures["y_high_level"] > 0.9 * 1.08
        assert figures["y_low_level"] < 0.1 * 1.08


def test_tt_operating_points_reach_both_rails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh12_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["v(y0)"] < 0.01
    assert figures["v(y1)"] == pytest.approx(1.2, abs=0.01)
    assert 0 < figures["vddh_a0"] < 5e-9


def test_settled_bench_passes_at_the_lowest_supply(schematic_netlist, tmp_path):
    result = run("ls_wm_lh12_settled.sp", "tt", schematic_netlist, "vddl=0.20", tmp_path=tmp_path,
                 BENCH_LIMITS=LIMITS)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["first_rise_level"] > 0.9 * 1.2
    assert figures["first_fall_level"] < 0.1 * 1.2


def test_settled_bench_fails_just_below_the_lowest_supply(schematic_netlist, tmp_path):
    result = run("ls_wm_lh12_settled.sp", "tt", schematic_netlist, "vddl=0.15", tmp_path=tmp_path,
                 BENCH_LIMITS=LIMITS)
    assert result.returncode == 1
    assert "band_rise_1" in result.stderr
