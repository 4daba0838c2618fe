"""saddle-shift liberty and figures on result files that lack a figure or hold one of the wrong shape."""

import json
import math
import shutil
from dataclasses import asdict
from pathlib import Path

import pytest

from saddle_shift import cells
from saddle_shift.characterise import harness

from commands import one_error_line, run_cli

ROOT = Path(__file__).resolve().parents[1]
RESULT = ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33_tt.json"
FAMILY = "lh33"
MEMBERS = sorted(name for name, module in cells.CELLS.items() if module.FAMILY == FAMILY)
CELL = "ls_wm_lh33"


def result_path(out: Path, corner: str, name: str) -> Path:
    return out / "characterise" / f"{FAMILY}_{corner}" / f"{name}.json"


@pytest.fixture
def out(tmp_path) -> Path:
    """The LEF of every lh33 cell and the case result under each name, at tt and ss of the family's limits."""
    folder = tmp_path / "out"
    (folder / "lef").mkdir(parents=True)
    result = json.loads(RESULT.read_text())
    for corner in harness.corners(ROOT / "signoff" / f"{FAMILY}.limits.toml"):
        for name in MEMBERS:
            path = result_path(folder, corner.name, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({**result, "cell": name, "corner": asdict(corner)}))
    for name in MEMBERS:
        shutil.copy(ROOT / "lef" / f"{name}.lef", folder / "lef")
    return folder


def edit(path: Path, change) -> None:
    data = json.loads(path.read_text())
    path.write_text(json.dumps(change(data)))


def without(*keys):
    def change(data):
        parent = data
        for key in keys[:-1]:
            parent = parent[key]
        del parent[keys[-1]]
        return data
    return change


def setting(value, *keys):
    def change(data):
        parent = data
        for key in keys[:-1]:
            parent = parent[key]
        parent[keys[-1]] = value(parent[keys[-1]]) if callable(value) else value
        return data
    return change


DAMAGES = {
    "no delay": (without("delay_ns"), "lacks delay_ns"),
    "no fall transition": (without("transition_ns", "fall"), "lacks transition_ns.fall"),
    "no VDDH energy of a rise": (without("energy_pj", "rise", "high"), "lacks energy_pj.rise.high"),
    "no total leakage": (without("leakage_pw", "high", "total"), "lacks leakage_pw.high.total"),
    "no corner": (without("corner"), "lacks corner"),
    "no loads": (without("loads_pf"), "lacks loads_pf"),
    "a row short": (setting(lambda rows: rows[:-1], "delay_ns", "rise"),
                    "gives delay_ns.rise as 4 rows, not 5 (one per slew)"),
    "a row long": (setting(lambda rows: rows + [rows[-1]], "delay_ns", "rise"),
                   "gives delay_ns.rise as 6 rows, not 5 (one per slew)"),
    "a value short": (setting(lambda rows: [rows[0], rows[1][:-1], *rows[2:]], "energy_pj", "fall", "low"),
                      "gives energy_pj.fall.low[1] as 4 values, not 5 (one per load)"),
    "a string for a number": (setting("0.003", "capacitance_pf", "rise"),
                              "gives capacitance_pf.rise as '0.003', which is not a number"),
    "a string in a table": (setting(lambda rows: [["x"] * 5, *rows[1:]], "transition_ns", "rise"),
                            "gives transition_ns.rise[0][0] as 'x', which is not a number"),
    "true for a number": (setting(True, "leakage_pw", "low", "total"),
                          "gives leakage_pw.low.total as True, which is not a number"),
    "not finite": (setting(math.nan, "leakage_pw", "low", "high"),
                   "gives leakage_pw.low.high as nan, which is not finite"),
    "a table for a number": (setting([[1.0]], "capacitance_pf", "fall"),
                             "gives capacitance_pf.fall as [[1.0]], which is not a number"),
    "a number for a table": (setting(1.0, "delay_ns", "fall"), "gives delay_ns.fall as 1.0, which is no table"),
    "slews not rising": (setting([0.02, 0.06, 0.06, 0.6, 1.5], "slews_ns"),
                         "gives slews_ns as [0.02, 0.06, 0.06, 0.6, 1.5], which is no rising list of positive numbers"),
    "a load of zero": (setting([0.0, 0.003, 0.01, 0.03, 0.06], "loads_pf"),
                       "gives loads_pf as [0.0, 0.003, 0.01, 0.03, 0.06], which is no rising list of positive numbers"),
    "no object": (lambda data: [data], "holds no result object"),
    "another cell": (setting("ls_hl33", "cell"), f"holds the results of ls_hl33, not {CELL}"),
}


def test_liberty_of_whole_results_is_written(out):
    run = run_cli("liberty", FAMILY, "--out", str(out))
    assert run.returncode == 0, run.stderr
    assert sorted(path.name for path in (out / "lib").iterdir()) == [f"{FAMILY}_ss.lib", f"{FAMILY}_tt.lib"]


# the damaged result is the last one read, so a library of every corner before it could be written
@pytest.mark.parametrize("case", sorted(DAMAGES))
def test_liberty_refuses_a_damaged_result(out, case):
    change, says = DAMAGES[case]
    path = result_path(out, "ss", CELL)
    edit(path, change)
    line = one_error_line(run_cli("liberty", FAMILY, "--out", str(out)))
    assert line.startswith(f"saddle-shift: {path} {says}"), line
    assert not (out / "lib").exists()


def test_liberty_refuses_a_damaged_result_and_keeps_the_old_library(out):
    (out / "lib").mkdir()
    (out / "lib" / f"{FAMILY}_tt.lib").write_text("an earlier library\n")
    edit(result_path(out, "ss", CELL), without("delay_ns"))
    one_error_line(run_cli("liberty", FAMILY, "--out", str(out)))
    assert [path.name for path in (out / "lib").iterdir()] == [f"{FAMILY}_tt.lib"]
    assert (out / "lib" / f"{FAMILY}_tt.lib").read_text() == "an earlier library\n"


@pytest.mark.parametrize("case", sorted(DAMAGES))
def test_figures_refuse_a_damaged_result(out, case):
    change, says = DAMAGES[case]
    path = result_path(out, "tt", CELL)
    edit(path, change)
    run = run_cli("figures", CELL, "--out", str(out))
    line = one_error_line(run)
    assert line.startswith(f"saddle-shift: {path} {says}"), line
    assert run.stdout == ""


def test_figures_of_whole_results(out):
    run = run_cli("figures", CELL, "--out", str(out))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1].startswith(f"| {CELL} | 0.645 | 0.753 |")


# a result made at another corner than the limits file now gives is refused, whichever field moved
@pytest.mark.parametrize("key, value, given", [
    ("name", "ss", "tt"),
    ("process", "ss", "tt"),
    ("vddh", 3.0, "3.3"),
    ("vddl", 1.08, "1.2"),
    ("temp", 125.0, "25"),
])
def test_liberty_refuses_a_result_of_another_corner(out, key, value, given):
    path = result_path(out, "tt", CELL)
    edit(path, setting(value, "corner", key))
    line = one_error_line(run_cli("liberty", FAMILY, "--out", str(out)))
    shown = f"{value:g}" if isinstance(value, float) else value
    assert line == (f"saddle-shift: {path} gives corner.{key} as {shown}, but signoff/{FAMILY}.limits.toml gives "
                    f"{given} at tt; saddle-shift characterise {CELL} makes it anew")
    assert not (out / "lib").exists()
