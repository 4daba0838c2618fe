import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from saddle_shift.views.schematic import netlist

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run.sh"
BENCH = ROOT / "build" / "bench"
LIMITS = ROOT / "signoff" / "lh33.limits.toml"
FOLDER = re.compile(r"(/\S+/build/bench/[^/\s]+)")

folders = []


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    # xschem needs a HOME with a .xschem folder, which a bare shell may lack
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(tmp_path_factory.mktemp("home")))
        return netlist("ls_wm_lh33", tmp_path_factory.mktemp("build"))["spice"]


@pytest.fixture(autouse=True)
def remove_run_folders():
    yield
    while folders:
        shutil.rmtree(folders.pop(), ignore_errors=True)


def run(*args, tmp_path, cwd=ROOT, **environment):
    settings = {"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                "TMPDIR": str(tmp_path), **environment}
    result = subprocess.run([str(RUN), *map(str, args)], capture_output=True, text=True, cwd=cwd,
                            env={name: value for name, value in settings.items() if value is not None})
    match = FOLDER.search(result.stderr)
    if match and Path(match.group(1)).parent == BENCH:
        folders.append(match.group(1))
    return result


def measures(output):
    return {line.split()[0]: float(line.split()[2]) for line in output.splitlines()}


def run_folder(result):
    return Path(FOLDER.search(result.stderr).group(1))


def test_tt_run_prints_both_delays_and_full_swing(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert 0.1e-9 < figures["rise_delay"] < 5e-9
    assert 0.1e-9 < figures["fall_delay"] < 5e-9
    assert figures["y_low"] < 0.33 and figures["y_high"] > 2.97


def test_supply_just_below_switching_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, "vddl=0.45", "period=1u", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "failed" in result.stderr


def test_supply_at_the_lowest_point_switches(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, "vddl=0.50", "period=1u", tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["y_low"] < 0.33 and figures["y_high"] > 2.97


def test_unknown_corner_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "nokit_corner", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", tmp_path / "none.spice", tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no netlist" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt ls_wm_lh33 A Y VDDL VDDH VSS\nXM1 A Y sg13_nothing w=1u\n.ends\n")
    result = run("ls_wm_lh33_dc.sp", "tt", garbled, tmp_path=tmp_path)
    assert result.returncode == 1


def test_unknown_setting_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_tran.sp", "tt", schematic_netlist, "load=1p", tmp_path=tmp_path)
    assert result.returncode == 2


# deck as a path

def test_deck_given_as_relative_and_absolute_path_runs(schematic_netlist, tmp_path):
    relative = run("benches/ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert relative.returncode == 0, relative.stderr
    absolute = run(ROOT / "benches" / "ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path,
                   cwd=tmp_path)
    assert absolute.returncode == 0, absolute.stderr
    assert measures(relative.stdout)["vddh_a0"] == measures(absolute.stdout)["vddh_a0"]


def test_missing_deck_path_fails(schematic_netlist, tmp_path):
    result = run(tmp_path / "none.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 2
    assert "no deck" in result.stderr


# run folder

def test_run_folder_is_under_build_bench(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    folder = run_folder(result)
    assert folder.parent == BENCH
    assert (folder / "run.log").is_file()
    assert not list(tmp_path.iterdir())


# PDK_ROOT

def test_unset_pdk_root_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=None)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "PDK_ROOT" in result.stderr


def test_pdk_root_without_the_kit_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, PDK_ROOT=str(tmp_path))
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1 and "ihp-sg13g2" in result.stderr


# corners from the limits file

def test_every_corner_comes_from_the_limits_file(schematic_netlist, tmp_path):
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        result = run("ls_wm_lh33_dc.sp", corner["name"], schematic_netlist, tmp_path=tmp_path)
        assert result.returncode == 0, result.stderr
        lines = (run_folder(result) / "corner.spice").read_text().splitlines()
        assert f".lib cornerMOShv.lib mos_{corner['process']}" in lines
        assert float(lines[-1].split()[1]) == corner["temp"]
        settings = dict(item.split("=") for item in lines[2].split()[1:])
        assert float(settings["vddh"]) == corner["vdd"]
        assert float(settings["vddl"]) == corner["params"]["vddl"]


def test_unknown_corner_lists_the_known_ones(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "nokit", schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 2
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        assert corner["name"] in result.stderr


@pytest.mark.parametrize("content, message", [
    ("[[corner]\nname = tt\n", "cannot read"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\n', "params.vddl"),
    ('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 3.3\ntemp = 25\nparams = {vddl = 1.2}\n', "mos_nokit"),
], ids=["garbled", "without_vddl", "process_the_kit_lacks"])
def test_broken_limits_file_fails(schematic_netlist, tmp_path, content, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(content)
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, tmp_path=tmp_path, BENCH_LIMITS=str(limits))
    assert result.returncode == 2
    assert message in result.stderr


# temperature setting

def test_temperature_setting_reaches_the_simulator(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, "temp=-40", tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    assert "TEMP = -40.0" in (run_folder(result) / "run.log").read_text()


def test_temperature_that_is_not_a_number_fails(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_dc.sp", "tt", schematic_netlist, "temp=hot", tmp_path=tmp_path)
    assert result.returncode == 2
    assert "needs a number" in result.stderr


# settled-state bench

def test_settled_bench_passes_at_the_lowest_supply(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_settled.sp", "tt", schematic_netlist, "vddl=0.50", tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert 0 < figures["first_rise_delay"] < 500e-9
    assert 0 < figures["first_fall_delay"] < 500e-9
    assert figures["first_rise_level"] > 0.9 * 3.3
    assert figures["first_fall_level"] < 0.1 * 3.3


def test_settled_bench_fails_just_below_the_lowest_supply(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_settled.sp", "tt", schematic_netlist, "vddl=0.45", tmp_path=tmp_path)
    assert result.returncode == 1
    assert "band_rise_1" in result.stderr


def test_settled_bench_fails_when_the_period_is_too_short_for_the_first_edge(schematic_netlist, tmp_path):
    result = run("ls_wm_lh33_settled.sp", "tt", schematic_netlist, "vddl=0.50", "period=0.8u",
                 tmp_path=tmp_path)
    assert result.returncode == 1
    assert "band_rise_1" in result.stderr


# leakage bench

# MN2, MP2 and MP5 carry nearly all of the cell's VDDH current with A low, so their sum must
# match the cell to within a few percent, which a factor of 2 in either source does not.
LEAK_AGREE = 0.02


@pytest.mark.parametrize("corner", [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]])
def test_leak_bench_biases_the_devices_at_the_cell_levels(schematic_netlist, tmp_path, corner):
    vddh = {item["name"]: item["vdd"] for item in tomllib.loads(LIMITS.read_text())["corner"]}
    result = run("ls_wm_lh33_leak.sp", corner, schematic_netlist, tmp_path=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = measures(result.stdout)
    assert figures["n2_level"] < vddh[corner]
    assert figures["mn2_off"] + figures["pmos_off"] == pytest.approx(figures["cell_off"], rel=LEAK_AGREE)


@pytest.mark.parametrize("factor, agrees", [(1.0, True), (1.019, True), (1.021, False), (0.979, False), (2.0, False),
                                            (0.5, False)])
def test_leak_agreement_catches_a_factor_past_its_bound(factor, agrees):
    assert (1.0 == pytest.approx(factor, rel=LEAK_AGREE)) is agrees
