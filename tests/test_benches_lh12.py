import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import real_pdk_root, schematic_of
from test_benches import measures, run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = str(ROOT / "signoff" / "lh12.limits.toml")


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    return schematic_of("ls_wm_lh12", tmp_path_factory)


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


# the extractor's instance names for the schematic's devices
EXTRACTED_NAMES = {"XMP2": "X0", "XMP4": "X1", "XMP5": "X2", "XMN5": "X3", "XMN3": "X4", "XMP1": "X5",
                   "XMN1": "X6", "XMP3": "X7", "XMN2": "X8"}


def extracted_style(schematic, path, edit=lambda line: line):
    lines = []
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0] in EXTRACTED_NAMES:
            line = " ".join([EXTRACTED_NAMES[words[0]], *words[1:]])
        lines.append(edit(line))
    path.write_text("\n".join(lines) + "\n")
    return path


def leak_study(netlist_path, tmp_path):
    return run("study_lh12_leak.sp", "tt", netlist_path, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)


def test_leak_study_parts_add_up_to_the_supply_current(schematic_netlist, tmp_path):
    result = leak_study(extracted_style(schematic_netlist, tmp_path / "cell.spice"), tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    for state in ("a_low", "a_high"):
        assert figures[f"vddh_parts_{state}"] == pytest.approx(figures[f"vddh_total_{state}"], rel=0.01)
    assert figures["n1_a_low"] < 0.01
    assert figures["mp1_a_high"] == pytest.approx(figures["mn2_a_high"], rel=0.1)


def test_leak_study_refuses_a_device_just_off_its_size(schematic_netlist, tmp_path):
    def widen(line):
        return line.replace("w=0.85u", "w=0.86u") if line.startswith("X5 ") else line
    result = leak_study(extracted_style(schematic_netlist, tmp_path / "cell.spice", widen), tmp_path)
    assert result.returncode == 1
    assert "does not have the size" in result.stderr


def test_leak_study_refuses_renumbered_devices(schematic_netlist, tmp_path):
    def swap(line):
        return {"X0 ": "X5 ", "X5 ": "X0 "}.get(line[:3], line[:3]) + line[3:]
    result = leak_study(extracted_style(schematic_netlist, tmp_path / "cell.spice", swap), tmp_path)
    assert result.returncode == 1
    assert "does not have the size" in result.stderr


def test_leak_study_fails_on_a_missing_device(schematic_netlist, tmp_path):
    def drop(line):
        return "" if line.startswith("X6 ") else line
    result = leak_study(extracted_style(schematic_netlist, tmp_path / "cell.spice", drop), tmp_path)
    assert result.returncode == 1
    assert "x6" in result.stderr


def test_kit_inverter_leaks_from_its_off_device(tmp_path):
    stdcells = real_pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    result = run("study_kit_inv_leak.sp", "ff_hot", stdcells, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["nmos_a_low"] == pytest.approx(figures["vdd_a_low"], rel=0.1)
    assert figures["pmos_a_high"] == pytest.approx(figures["vdd_a_high"], rel=0.1)
    assert figures["y_a_low"] > 0.9 * 1.32
    assert figures["y_a_high"] < 0.1 * 1.32


def test_kit_inverter_study_fails_without_the_cell(schematic_netlist, tmp_path):
    result = run("study_kit_inv_leak.sp", "ff_hot", schematic_netlist, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)
    assert result.returncode == 1


def test_long_lv_nmos_leaks_more_and_a_stack_less(schematic_netlist, tmp_path):
    result = run("study_lv_off.sp", "ff_hot", schematic_netlist, tmp_path=tmp_path, BENCH_LIMITS=LIMITS)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["nmos_l040"] > 3 * figures["nmos_l013"] > 0
    assert figures["nmos_l040_stack"] < figures["nmos_l040"] / 2
    assert figures["pmos_l040"] < figures["pmos_l013"]
