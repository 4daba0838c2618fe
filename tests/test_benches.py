import subprocess
from pathlib import Path

import pytest

from saddle_shift.views.schematic import netlist

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run.sh"


@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    return netlist("ls_wm_lh33", tmp_path_factory.mktemp("build"))["spice"]


def run(*args, tmp_path):
    return subprocess.run([str(RUN), *map(str, args)], capture_output=True, text=True,
                          env={"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": "/opt/pdk",
                               "TMPDIR": str(tmp_path)})


def measures(output):
    return {line.split()[0]: float(line.split()[2]) for line in output.splitlines()}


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
