"""benches/input_levels.py, the post script of the down shifters' level benches, on stand-ins and on the decks."""

import importlib.util
import io
import math
import os
import re
import subprocess
import sys
import tomllib
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "input_levels.py"
CONFIG = ROOT / "signoff" / "lh33.toml"
CELLS = ("ls_hl33", "iso_lo33")

SPEC = importlib.util.spec_from_file_location("input_levels", SCRIPT)
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDDH = 3.3
VDDL = 1.2
TRIP = 0.6
LEVELS = {"vil": 0.36, "vih": 0.84, "vimin": 0, "vimax": VDDH, "vol": 0.12, "voh": 1.08}
MILLIVOLT = 1e-3


def liberty_text(corner="tt", vddl=VDDL, vddh=VDDH, cell="ls_hl33", levels=None, a_group="A_levels",
                 y_group="Y_levels", drop=()):
    """A small library with one cell whose A names a_group and whose Y names y_group; drop leaves out attributes."""
    levels = dict(LEVELS, **(levels or {}))

    def attributes(keys):
        return "".join(f"    {key} : {levels[key]};\n" for key in keys if key not in drop)

    input_voltage = f"  input_voltage : {a_group};\n" if "input_voltage" not in drop else ""
    return (f"library (test_{corner}) {{\n"
            f"  voltage_map (VDDL, {vddl});\n  voltage_map (VDDH, {vddh});\n  voltage_map (VSS, 0);\n"
            f"  operating_conditions ({corner}) {{\n    voltage : {vddh};\n  }}\n"
            f"  input_voltage (A_levels) {{\n{attributes(('vil', 'vih', 'vimin', 'vimax'))}  }}\n"
            f"  output_voltage (Y_levels) {{\n{attributes(('vol', 'voh'))}    vomin : 0;\n    vomax : {vddl};\n  }}\n"
            f"  cell ({cell}) {{\n    pin (A) {{\n      direction : input;\n    {input_voltage}    }}\n"
            f"    pin (Y) {{\n      direction : output;\n      output_voltage : {y_group};\n    }}\n  }}\n}}\n")


class Transfer:
    """A stand-in cell whose Y steps from 0 to VDDL where A passes its trip point, with planted values.

    planted maps a sweep ("up" or "down") to {A in mV: Y}; trip maps a sweep to its trip point in volts.
    """

    def __init__(self):
        self.trip = {"up": TRIP, "down": TRIP}
        self.planted = {"up": {}, "down": {}}
        self.top = VDDH

    def lines(self, sweep):
        count = round(self.top / MILLIVOLT)
        points = []
        for index in range(count + 1):
            level = index * MILLIVOLT
            y = self.planted[sweep].get(index, VDDL if level >= self.trip[sweep] - MILLIVOLT / 2 else 0.0)
            points.append((level, y))
        if sweep == "down":
            points.reverse()
        return ["v-sweep a y", *(f"{a:.6e} {a:.6e} {y:.6e}" for a, y in points)]

    def write(self, folder):
        for sweep, name in post.FILES.items():
            lines = self.lines(sweep)
            (folder / name).write_text("\n".join(lines) + "\n" if lines else "")
        return folder


def environment(folder, **changes):
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": f"{VDDH:g}",
                "SIGNOFF_VDDL": f"{VDDL:g}"}
    settings.update(changes)
    return {key: value for key, value in settings.items() if value is not None}


def run(tmp_path, transfer=None, library=None, cell="ls_hl33", **changes):
    """The script's exit status, stdout and stderr, run in this process with its own environment."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (transfer or Transfer()).write(folder)
    liberty = tmp_path / "test.lib"
    liberty.write_text(liberty_text() if library is None else library)
    with pytest.MonkeyPatch.context() as patch:
        for key in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
            patch.delenv(key, raising=False)
        for key, value in environment(folder, **changes).items():
            patch.setenv(key, value)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = post.main([cell, str(liberty)])
    return status, out.getvalue(), err.getvalue()


def figures(tmp_path, transfer=None, library=None, **changes):
    status, out, err = run(tmp_path, transfer, library, **changes)
    assert status == 0, err
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def assert_fails(tmp_path, message, transfer=None, library=None, **changes):
    status, out, err = run(tmp_path, transfer, library, **changes)
    assert status == 1
    assert out == ""
    assert message in err, err
    assert len(err.strip().splitlines()) == 1


def test_stand_in_gives_the_four_figures(tmp_path):
    found = figures(tmp_path)
    assert list(found) == ["low_margin", "high_margin", "a_leaves_vol", "a_reaches_voh"]
    assert found["low_margin"] == pytest.approx(LEVELS["vol"])
    assert found["high_margin"] == pytest.approx(VDDL - LEVELS["voh"])
    assert found["a_leaves_vol"] == pytest.approx(TRIP)
    assert found["a_reaches_voh"] == pytest.approx(TRIP)


def test_script_runs_as_signoff_starts_it(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    Transfer().write(folder)
    liberty = tmp_path / "test.lib"
    liberty.write_text(liberty_text())
    done = subprocess.run([sys.executable, str(SCRIPT), "ls_hl33", str(liberty)], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, **environment(folder)))
    assert done.returncode == 0, done.stderr
    assert re.fullmatch(r"(\w+ = \S+\n){4}", done.stdout)


@pytest.mark.parametrize("above", (True, False))
def test_y_at_vil_just_past_vol_gives_a_margin_of_that_sign(tmp_path, above):
    transfer = Transfer()
    transfer.planted["up"][round(LEVELS["vil"] / MILLIVOLT)] = LEVELS["vol"] + (MILLIVOLT if above else -MILLIVOLT)
    margin = figures(tmp_path, transfer)["low_margin"]
    assert margin == pytest.approx(-MILLIVOLT if above else MILLIVOLT)


@pytest.mark.parametrize("below", (True, False))
def test_y_at_vih_just_past_voh_gives_a_margin_of_that_sign(tmp_path, below):
    transfer = Transfer()
    transfer.planted["down"][round(LEVELS["vih"] / MILLIVOLT)] = LEVELS["voh"] + (-MILLIVOLT if below else MILLIVOLT)
    margin = figures(tmp_path, transfer)["high_margin"]
    assert margin == pytest.approx(-MILLIVOLT if below else MILLIVOLT)


@pytest.mark.parametrize("index, counted", ((0, True), (100, True), (360, True), (361, False)))
def test_low_margin_takes_every_a_from_vimin_to_vil_and_no_higher(tmp_path, index, counted):
    transfer = Transfer()
    transfer.planted["up"][index] = 0.5
    margin = figures(tmp_path, transfer)["low_margin"]
    assert margin == pytest.approx(LEVELS["vol"] - 0.5 if counted else LEVELS["vol"])


@pytest.mark.parametrize("index, counted", ((839, False), (840, True), (2000, True), (3200, True), (3201, False)))
def test_high_margin_takes_every_a_from_vih_to_vimax_and_no_other(tmp_path, index, counted):
    transfer = Transfer()
    transfer.planted["up"][index] = 0.9
    margin = figures(tmp_path, transfer, liberty_text(levels={"vimax": 3.2}))["high_margin"]
    assert margin == pytest.approx(0.9 - LEVELS["voh"] if counted else VDDL - LEVELS["voh"])


def test_level_between_two_points_is_interpolated(tmp_path):
    transfer = Transfer()
    transfer.planted["up"][361] = 2 * LEVELS["vol"]
    library = liberty_text(levels={"vil": 0.3605})
    assert figures(tmp_path, transfer, library)["low_margin"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("up, down", ((0.05, 0.08), (0.08, 0.05)))
def test_low_margin_takes_the_higher_y_of_the_two_sweeps(tmp_path, up, down):
    transfer = Transfer()
    transfer.planted["up"][200] = up
    transfer.planted["down"][200] = down
    assert figures(tmp_path, transfer)["low_margin"] == pytest.approx(LEVELS["vol"] - 0.08)


@pytest.mark.parametrize("up, down", ((1.10, 1.15), (1.15, 1.10)))
def test_high_margin_takes_the_lower_y_of_the_two_sweeps(tmp_path, up, down):
    transfer = Transfer()
    transfer.planted["up"][1500] = up
    transfer.planted["down"][1500] = down
    assert figures(tmp_path, transfer)["high_margin"] == pytest.approx(1.10 - LEVELS["voh"])


@pytest.mark.parametrize("up, down", ((0.55, 0.65), (0.65, 0.55)))
def test_trip_points_are_the_outer_of_the_two_sweeps(tmp_path, up, down):
    transfer = Transfer()
    transfer.trip = {"up": up, "down": down}
    found = figures(tmp_path, transfer)
    assert found["a_leaves_vol"] == pytest.approx(0.55)
    assert found["a_reaches_voh"] == pytest.approx(0.65)


def test_dip_below_voh_above_the_trip_moves_a_reaches_voh(tmp_path):
    transfer = Transfer()
    transfer.planted["down"][1000] = 1.0
    assert figures(tmp_path, transfer)["a_reaches_voh"] == pytest.approx(1.001)


@pytest.mark.parametrize("variable", ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL"))
def test_unset_environment_fails(tmp_path, variable):
    assert_fails(tmp_path, f"{variable} is not set", **{variable: None})


@pytest.mark.parametrize("value", ("3.3V", "nan", ""))
def test_garbled_supply_fails(tmp_path, value):
    assert_fails(tmp_path, "SIGNOFF_VDD", SIGNOFF_VDD=value)


@pytest.mark.parametrize("name", tuple(post.FILES.values()))
def test_missing_sweep_fails(tmp_path, name):
    folder = tmp_path / "run"
    folder.mkdir()

    class Missing(Transfer):
        def write(self, target):
            super().write(target)
            (target / name).unlink()
            return target

    assert_fails(tmp_path, f"cannot read {name}", Missing())


@pytest.mark.parametrize("damage, message", (
    (lambda lines: [], "is empty"),
    (lambda lines: ["v-sweep a", *(" ".join(line.split()[:2]) for line in lines[1:])], "has no column y"),
    (lambda lines: lines[:1000], "runs from"),
    (lambda lines: lines[:1] + lines[2:], "runs from"),
    (lambda lines: lines[:500] + lines[502:], "steps from"),
    (lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0] + " 0.1x"] + lines[501:], "not a number"),
    (lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0] + " nan"] + lines[501:], "holds nan"),
    (lambda lines: lines[:500] + [lines[500].rsplit(" ", 1)[0]] + lines[501:], "holds 2 values, expected 3"),
    (lambda lines: lines[:2], "fewer than two points"),
))
@pytest.mark.parametrize("sweep", ("up", "down"))
def test_damaged_sweep_fails(tmp_path, sweep, damage, message):
    class Damaged(Transfer):
        def lines(self, name):
            lines = super().lines(name)
            return damage(lines) if name == sweep else lines

    assert_fails(tmp_path, message, Damaged())


def test_sweep_in_the_wrong_direction_fails(tmp_path):
    class Reversed(Transfer):
        def lines(self, name):
            lines = super().lines(name)
            return [lines[0], *reversed(lines[1:])] if name == "down" else lines

    assert_fails(tmp_path, "runs from 0 to 3.3, expected 3.3 to 0", Reversed())


def test_sweep_that_stops_short_of_vddh_fails(tmp_path):
    transfer = Transfer()
    transfer.top = 3.0
    assert_fails(tmp_path, "expected 0 to 3.3", transfer)


def test_vimax_above_the_sweep_fails(tmp_path):
    assert_fails(tmp_path, "A may range from 0 V to 3.4 V", library=liberty_text(levels={"vimax": 3.4}))


def test_y_that_never_leaves_vol_fails(tmp_path):
    transfer = Transfer()
    transfer.trip = {"up": 10.0, "down": TRIP}
    assert_fails(tmp_path, "in the up sweep Y never rises above vol", transfer)


def test_y_that_ends_below_voh_fails(tmp_path):
    transfer = Transfer()
    transfer.planted["down"][3300] = 1.0
    assert_fails(tmp_path, "in the down sweep Y ends below voh", transfer)


@pytest.mark.parametrize("library, message", (
    ("library (x) {\n  cell (ls_hl33) {\n", "not a Liberty file"),
    (liberty_text(cell="ls_wm_lh33"), "holds 0 cells named ls_hl33"),
    (liberty_text(drop=("input_voltage",)), "pin A of ls_hl33 names no input_voltage"),
    (liberty_text(a_group="elsewhere"), "holds 0 input_voltage groups named elsewhere"),
    (liberty_text(drop=("vil",)), "input_voltage A_levels gives no vil"),
    (liberty_text(drop=("voh",)), "output_voltage Y_levels gives no voh"),
    (liberty_text(levels={"vil": "low"}), "vil is 'low', not a number"),
    (liberty_text(levels={"vil": 0.84}), "which do not rise in that order"),
    (liberty_text(levels={"vih": 3.31}), "which do not rise in that order"),
    (liberty_text(levels={"vol": 1.08}), "vol 1.08 at or above voh 1.08"),
    (liberty_text(corner="ss"), "not those of corner tt"),
    (liberty_text(vddl=1.08), "maps VDDL to 1.08 V, and corner tt runs it at 1.2 V"),
    (liberty_text(vddh=3.0), "maps VDDH to 3 V, and corner tt runs it at 3.3 V"),
))
def test_liberty_that_cannot_be_judged_fails(tmp_path, library, message):
    assert_fails(tmp_path, message, library=library)


def test_missing_liberty_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    Transfer().write(folder)
    done = subprocess.run([sys.executable, str(SCRIPT), "ls_hl33", str(tmp_path / "none.lib")], capture_output=True,
                          text=True, cwd=ROOT, env=dict(os.environ, **environment(folder)))
    assert (done.returncode, done.stdout) == (1, "")
    assert "cannot read" in done.stderr and "none.lib" in done.stderr


def test_wrong_argument_count_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "ls_hl33"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "usage" in done.stderr


def test_supply_just_off_the_liberty_fails_and_just_on_passes(tmp_path):
    figures(tmp_path, SIGNOFF_VDDL=f"{VDDL + 0.5 * post.VOLT_TOLERANCE:.9f}")
    assert_fails(tmp_path, "maps VDDL", SIGNOFF_VDDL=f"{VDDL + 2 * post.VOLT_TOLERANCE:.9f}")


def bench_settings():
    config = tomllib.loads(CONFIG.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = {row["name"]: row for row in config["spec"]}
    return benches, rows


@pytest.mark.parametrize("cell", CELLS)
def test_each_down_shifter_has_its_bench_and_two_rows_at_the_liberty_corners(cell):
    benches, rows = bench_settings()
    bench = benches[f"{cell}_levels"]
    assert bench["deck"] == f"benches/{cell}_levels.sp"
    assert bench["post"].split()[1:] == ["benches/input_levels.py", cell, "lib/lh33_$SIGNOFF_CORNER.lib"]
    for side, figure in (("low", "low_margin"), ("high", "high_margin")):
        row = rows[f"{cell}_input_{side}_margin"]
        assert (row["figure"], row["cell"], row["min"], row["corners"]) == (f"{cell}_levels.{figure}", cell, 0,
                                                                            ["tt", "ss"])
        assert "max" not in row


@pytest.mark.parametrize("cell", CELLS)
def test_deck_sweeps_both_ways_in_the_scripts_step_and_names_its_files(cell):
    deck = (ROOT / "benches" / f"{cell}_levels.sp").read_text()
    sweeps = re.findall(r"^dc va (\S+) (\S+) (\S+)$", deck, re.MULTILINE)
    assert sweeps == [("0", "$&a_end", "1m"), ("$&a_end", "0", "-1m")]
    assert math.isclose(post.STEP, 1e-3)
    assert ".csparam a_end={vdd}" in deck
    written = re.findall(r"^wrdata (\S+) (.*)$", deck, re.MULTILINE)
    assert written == [(post.FILES["up"], "a y"), (post.FILES["down"], "a y")]
    assert re.search(rf"^X0 a y vddl vddh 0 {cell}$", deck, re.MULTILINE)


@pytest.fixture(scope="module")
def level_figures(tmp_path_factory):
    """Both level decks and the post script at tt on the schematic netlists, against the shipped lib/lh33_tt.lib."""
    from conftest import run_as_signoff, schematic_of

    from saddle_shift.limits import corners

    corner = corners(ROOT / "signoff" / "lh33.limits.toml", ("tt",))[0]
    found = {}
    for cell in CELLS:
        folder = tmp_path_factory.mktemp(f"{cell}_levels")
        run_as_signoff(ROOT / "benches" / f"{cell}_levels.sp", corner, schematic_of(cell, tmp_path_factory), folder)
        done = subprocess.run([sys.executable, str(SCRIPT), cell, "lib/lh33_tt.lib"], capture_output=True, text=True,
                              cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                                                 SIGNOFF_VDD=f"{corner.vddh:g}", SIGNOFF_VDDL=f"{corner.vddl:g}"))
        assert done.returncode == 0, done.stderr
        found[cell] = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_shipped_levels_hold_on_the_schematic_at_tt(level_figures, cell):
    found = level_figures[cell]
    assert found["low_margin"] >= 0 and found["high_margin"] >= 0, found
    # the stage on VDDL trips near half of its 1.2 V, between the declared vil and vih
    assert 0.36 < found["a_leaves_vol"] <= found["a_reaches_voh"] < 0.84, found
