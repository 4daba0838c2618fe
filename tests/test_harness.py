"""Tests of the characterisation harness and the ngspice runner, with no ngspice run."""

import json
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from saddle_shift.characterise import harness, measure
from saddle_shift.characterise.harness import (LOADS_PF, SLEWS_NS, STEPS_PER_WINDOW, WINDOW_DOUBLINGS, WINDOW_NS,
                                               CharacteriseError, Corner, Target)
from saddle_shift.spice import runner
from saddle_shift.spice.runner import Run, SpiceError

CASES = Path(__file__).parent / "cases" / "characterise"
LIMITS = CASES / "lh33.limits.toml"
NETLIST = CASES / "ports.spice"
RUN = CASES / "ls_wm_lh33_tt"
RESULT = json.loads((CASES / "ls_wm_lh33_tt.json").read_text())

TARGET = Target("ls_wm_lh33", NETLIST, "A", "Y", "VDDL", "VDDH", "VSS")
CORNER = Corner("tt", "tt", 3.3, 1.2, 25.0)
NO_LEAKAGE = {state: {"low": 0.0, "high": 0.0, "input": 0.0, "total": 0.0} for state in ("low", "high")}
VECTORS = ["v(a)", "v(y)", "i(vlow)", "i(vhigh)", "i(va)"]


def synthetic_edge(rising: bool, settles: bool = True, load_pf: float = 0.01, internal: float = 1e-14,
                   input_charge: float = 3.6e-15) -> dict:
    """An edge of 0.6 ns delay and 0.3 ns slew whose VDDH draws the given charge, plus the load's on a rise."""
    time = np.linspace(0.0, 10e-9, 401)
    a = 1.2 * np.interp(time, [0.1e-9, 0.2e-9], [0, 1])
    y = 3.3 * np.interp(time, [0.5e-9, 1.0e-9], [0, 1.0 if settles else 0.5])
    if not rising:
        a, y = 1.2 - a, 3.3 - y
    triangle = np.interp(time, [1e-9, 2e-9, 3e-9], [0, 1, 0]) / 1e-9
    drawn = internal + (load_pf * 1e-12 * 3.3 if rising else 0.0)
    return {"time": time, "a": a, "y": y, "low": np.zeros_like(time), "high": -drawn * triangle,
            "input": -input_charge * triangle}


def write_edge(path: Path, waves: dict) -> None:
    np.savetxt(path, np.column_stack([waves["time"], *(waves[name] for name in harness.COLUMNS)]), fmt="%.10e")


# corners
def test_corners_in_the_order_asked():
    tt, ss = harness.corners(LIMITS)
    assert tt == Corner("tt", "tt", 3.3, 1.2, 25.0)
    assert ss == Corner("ss", "ss", 3.0, 1.08, 125.0)
    assert [corner.name for corner in harness.corners(LIMITS, ("sf_cold", "tt"))] == ["sf_cold", "tt"]


@pytest.mark.parametrize("limits, names, message", [
    ("lh33.limits.toml", ("tt", "ff"), "has no corner ff"),
    ("no_vddl.limits.toml", ("tt",), "corner ss of .* has no params.vddl"),
    ("garbled.limits.toml", ("tt",), "cannot read the corners"),
    ("nosuch.limits.toml", ("tt",), "cannot read the corners"),
])
def test_bad_corners(limits, names, message):
    with pytest.raises(CharacteriseError, match=message):
        harness.corners(CASES / limits, names)


TT_CORNER = 'name = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\nparams = {vddl = 1.2}\n'


@pytest.mark.parametrize("old, new, message", [
    ("vdd = 3.3", 'vdd = "3.3V"', "gives vdd as '3.3V', which is not a number"),
    ("vdd = 3.3", 'vdd = "3.3"', "gives vdd as '3.3', which is not a number"),
    ("vdd = 3.3", "vdd = true", "gives vdd as True, which is not a number"),
    ("vdd = 3.3", "vdd = nan", "gives vdd as nan, which is not finite"),
    ("vdd = 3.3\n", "", "has no vdd"),
    ("temp = 25", 'temp = "25C"', "gives temp as '25C', which is not a number"),
    ("{vddl = 1.2}", '{vddl = "1.2V"}', "gives params.vddl as '1.2V', which is not a number"),
    ("params = {vddl = 1.2}", "params = 1.2", "has no params.vddl"),
    ('process = "tt"', "process = 1", "gives process as 1, which is not a name"),
    ('name = "tt"\n', "", "a corner of .* has no name"),
])
def test_corner_field_that_is_wrong_is_named(tmp_path, old, new, message):
    limits = tmp_path / "lh33.limits.toml"
    limits.write_text("[[corner]]\n" + TT_CORNER.replace(old, new))
    with pytest.raises(CharacteriseError, match=message) as error:
        harness.corners(limits, ("tt",))
    assert "needs process" not in str(error.value)


@pytest.mark.parametrize("text", ["vdd = 3.3", "vdd = 3", "vdd = 3.3e0"])
def test_corner_numbers_in_any_toml_form_are_read(tmp_path, text):
    limits = tmp_path / "lh33.limits.toml"
    limits.write_text("[[corner]]\n" + TT_CORNER.replace("vdd = 3.3", text))
    assert harness.corners(limits, ("tt",))[0].vddh == float(text.split()[-1])


def test_corner_that_is_no_table_is_refused(tmp_path):
    limits = tmp_path / "lh33.limits.toml"
    limits.write_text("corner = [1, 2]\n")
    with pytest.raises(CharacteriseError, match="holds no \\[\\[corner\\]\\] tables"):
        harness.corners(limits, ("tt",))


# result files as the views read them back
def test_a_whole_result_passes():
    harness.check_result(json.loads(json.dumps(RESULT)))


def test_a_figure_that_no_view_reads_may_be_missing():
    result = json.loads(json.dumps(RESULT))
    del result["windows_ns"]
    harness.check_result(result)


@pytest.mark.parametrize("slews, passes", [
    ([1e-9, 0.06, 0.2, 0.6, 1.5], True),
    ([0.02, 0.02 + 1e-9, 0.2, 0.6, 1.5], True),
    ([0.02, 0.02, 0.2, 0.6, 1.5], False),
    ([0.06, 0.02, 0.2, 0.6, 1.5], False),
    ([0.0, 0.06, 0.2, 0.6, 1.5], False),
    ([-0.02, 0.06, 0.2, 0.6, 1.5], False),
    ([0.02, 0.06, 0.2, 0.6, float("inf")], False),
    ([], False),
])
def test_grid_must_rise_from_above_zero(slews, passes):
    result = json.loads(json.dumps(RESULT))
    result["slews_ns"] = slews
    if passes:
        harness.check_result(result)
    else:
        with pytest.raises(harness.ResultError, match="which is no rising list of positive numbers"):
            harness.check_result(result)


@pytest.mark.parametrize("rows, message", [
    (4, "gives delay_ns.rise as 4 rows, not 5"),
    (6, "gives delay_ns.rise as 6 rows, not 5"),
])
def test_a_table_one_row_off_fails(rows, message):
    result = json.loads(json.dumps(RESULT))
    table = result["delay_ns"]["rise"]
    result["delay_ns"]["rise"] = (table + table)[:rows]
    with pytest.raises(harness.ResultError, match=message):
        harness.check_result(result)


# ports and deck header
def test_subckt_ports():
    assert harness.subckt_ports(NETLIST, "ls_wm_lh33") == ["A", "Y", "VDDL", "VDDH", "VSS"]
    with pytest.raises(CharacteriseError, match="has no .subckt ls_wm_lh12"):
        harness.subckt_ports(NETLIST, "ls_wm_lh12")


def test_header_maps_ports_in_subckt_order():
    kit = Target("sg13g2_LevelUp", NETLIST, "i", "o", "vdd", "iovdd", "vss")
    assert "xdut a high y low 0 sg13g2_LevelUp" in harness.header(kit, CORNER)
    assert "xdut a y low high 0 ls_wm_lh33" in harness.header(TARGET, CORNER)


def test_header_refuses_other_pins():
    wrong = Target("ls_wm_lh33", NETLIST, "i", "o", "vdd", "iovdd", "vss")
    with pytest.raises(CharacteriseError, match="ports A Y VDDL VDDH VSS do not match"):
        harness.header(wrong, CORNER)


# transient decks
def test_steps_per_window_do_not_depend_on_window():
    shares = {}
    for window_ns in (1e8, 1e3):
        lines = [line.split() for line in harness.table_deck(TARGET, CORNER, 0.06, window_ns).splitlines()]
        transients = [line for line in lines if line[0] == "tran"]
        assert len(transients) == 2 * len(LOADS_PF)
        for _, step, stop, start, maximum in transients:
            assert float(stop) >= window_ns * 1e-9
            shares.setdefault(window_ns, set()).add(round(float(stop) / float(maximum), 3))
    assert shares == {1e8: {STEPS_PER_WINDOW}, 1e3: {STEPS_PER_WINDOW}}


def test_deck_saves_only_probed_vectors():
    lines = harness.table_deck(TARGET, CORNER, 0.06, WINDOW_NS).splitlines()
    saves = [line.split()[1:] for line in lines if line.startswith("save ")]
    written = [line.split()[1:] for line in lines if line.startswith("wrdata ")]
    assert saves == [VECTORS]
    assert written == [[harness.edge_name(load, rising), *VECTORS]
                       for load in range(len(LOADS_PF)) for rising in (True, False)]
    assert lines.index("save " + " ".join(VECTORS)) < min(i for i, line in enumerate(lines) if line.startswith("tran"))


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("slew_ns", SLEWS_NS)
def test_ramp_slew(slew_ns, rising):
    points = np.array(harness.ramp(1.2, slew_ns, rising).strip("[ ]").split(), dtype=float).reshape(-1, 2)
    time, volts = points[:, 0], points[:, 1]
    assert (volts[0], volts[-1]) == ((0.0, 1.2) if rising else (1.2, 0.0))
    assert time[1] == pytest.approx(harness.EDGE_START_NS * 1e-9)
    assert measure.transition(time, volts, 0.24, 0.96, rising) == pytest.approx(slew_ns * 1e-9, rel=1e-5)


# leakage from print files
def edited_leakage(tmp_path, state: str, old: str, new: str) -> Path:
    folder = tmp_path / "leakage"
    shutil.copytree(RUN / "leakage", folder)
    path = folder / f"leakage-{state}.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


def test_leakage_of_real_run():
    found = harness.leakage(TARGET, CORNER, RUN / "leakage")
    for state in ("low", "high"):
        assert found[state] == pytest.approx(RESULT["leakage_pw"][state], rel=1e-9)
    assert found["low"]["low"] == pytest.approx(1.2 * 7.936428180)


def test_leakage_missing_line(tmp_path):
    folder = edited_leakage(tmp_path, "high", "v(y) = 3.2999999997e+00\n", "")
    with pytest.raises(measure.MeasureError, match=r"leakage-high.txt lacks v\(y\)"):
        harness.leakage(TARGET, CORNER, folder)


def test_leakage_garbled_number(tmp_path):
    folder = edited_leakage(tmp_path, "low", "-7.936428180e-12", "-7.93642818O-12")
    with pytest.raises(measure.MeasureError, match="not a number"):
        harness.leakage(TARGET, CORNER, folder)


# Y must sit within 330 mV of its rail in both states
@pytest.mark.parametrize("state, old, level, fails", [
    ("high", "3.2999999997e+00", "2.969", True),
    ("high", "3.2999999997e+00", "2.971", False),
    ("low", "1.1307735562e-09", "0.331", True),
    ("low", "1.1307735562e-09", "0.329", False),
])
def test_leakage_output_level(tmp_path, state, old, level, fails):
    folder = edited_leakage(tmp_path, state, old, level)
    if fails:
        with pytest.raises(CharacteriseError, match=f"input {state}, not within 10%"):
            harness.leakage(TARGET, CORNER, folder)
    else:
        assert harness.leakage(TARGET, CORNER, folder)[state]["total"] > 0


# edges
@pytest.mark.parametrize("rising", [True, False])
def test_edge_not_settled(rising):
    waves = synthetic_edge(rising, settles=False)
    assert harness.edge(TARGET, CORNER, waves, LOADS_PF[2], rising, NO_LEAKAGE) == {"settled": False}


# a rise draws the load's CV^2 from VDDH beside the internal energy, a fall does not
@pytest.mark.parametrize("rising", [True, False])
def test_edge_energy_less_load(rising):
    found = harness.edge(TARGET, CORNER, synthetic_edge(rising), 0.01, rising, NO_LEAKAGE)
    assert found["settled"]
    assert found["delay"] == pytest.approx(0.6)
    assert found["transition"] == pytest.approx(0.3)
    assert found["energy"]["high"] == pytest.approx(3.3 * 1e-14 * 1e12, rel=1e-6)
    assert found["energy"]["low"] == 0.0
    assert found["capacitance"] == pytest.approx(0.003, rel=1e-6)


# a down shifter: A swings to VDDH, Y to VDDL, and Y may pass its mid point before a slow A does
DOWN = Target("ls_hl33", NETLIST, "A", "Y", "VDDL", "VDDH", "VSS", input_domain="high", output_domain="low")


def down_edge(rising: bool, y_start_ns: float, y_stop_ns: float) -> dict:
    """A ramps over 2 ns from 0.1 ns, so it crosses VDDH/2 at 1.1 ns; Y ramps between the given times."""
    time = np.linspace(0.0, 10e-9, 2001)
    a = 3.3 * np.interp(time, [0.1e-9, 2.1e-9], [0, 1])
    y = 1.2 * np.interp(time, [y_start_ns * 1e-9, y_stop_ns * 1e-9], [0, 1])
    if not rising:
        a, y = 3.3 - a, 1.2 - y
    zero = np.zeros_like(time)
    return {"time": time, "a": a, "y": y, "low": zero, "high": zero, "input": zero}


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("y_start_ns, y_stop_ns, delay_ns", [(0.5, 0.7, -0.5), (1.5, 1.7, 0.5)])
def test_down_shifter_delay_takes_its_sign(rising, y_start_ns, y_stop_ns, delay_ns):
    found = harness.edge(DOWN, CORNER, down_edge(rising, y_start_ns, y_stop_ns), LOADS_PF[2], rising, NO_LEAKAGE)
    assert found["delay"] == pytest.approx(delay_ns, abs=1e-3)
    assert found["transition"] == pytest.approx(0.6 * 0.2, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_output_that_moved_before_the_input_ramp_is_no_delay(rising):
    waves = down_edge(rising, 0.02, 0.08)
    with pytest.raises(measure.MeasureError, match="never crosses"):
        harness.edge(DOWN, CORNER, waves, LOADS_PF[2], rising, NO_LEAKAGE)


# settled by energy: Y at its rail, and the last tenth of the window adding at most 2% of the edge's energy
TAIL_BLOCK_NS = [9.3, 9.4, 9.6, 9.7]
EARLIER_BLOCK_NS = [8.3, 8.4, 8.6, 8.7]
LEAKAGE = {"low": {"low": 0.0, "high": 5e6, "input": 0.0, "total": 5e6},
           "high": {"low": 0.0, "high": 2e6, "input": 0.0, "total": 2e6}}


def edge_with_late_current(rising: bool, supply: str, share: float, block_ns=TAIL_BLOCK_NS, leak=NO_LEAKAGE) -> dict:
    """The synthetic edge, plus a pulse of current from one supply that brings share of the edge's energy."""
    waves = synthetic_edge(rising)
    volts = {"low": CORNER.vddl, "high": CORNER.vddh}
    early = CORNER.vddh * (1e-14 + (LOADS_PF[2] * 1e-12 * CORNER.vddh if rising else 0.0))
    late = share / (1 - share) * early
    block = np.interp(waves["time"], np.array(block_ns) * 1e-9, [0, 1, 1, 0]) / 0.3e-9
    waves[supply] = waves[supply] - late / volts[supply] * block

    # leakage that steps from the state before the edge to the one after at the input's mid point
    before, after = ("low", "high") if rising else ("high", "low")
    for name in ("low", "high"):
        power = np.interp(waves["time"], [0.125e-9, 0.175e-9], [leak[before][name], leak[after][name]]) * 1e-12
        waves[name] = waves[name] - power / volts[name]
    return waves


@pytest.mark.parametrize("leak", [NO_LEAKAGE, LEAKAGE], ids=["no_leakage", "leakage"])
@pytest.mark.parametrize("supply", ["low", "high"])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, settled", [(0.0199, True), (0.0201, False)])
def test_current_in_the_last_tenth_decides_settled(rising, supply, share, settled, leak):
    waves = edge_with_late_current(rising, supply, share, leak=leak)
    assert abs(waves["y"][-1] - (CORNER.vddh if rising else 0.0)) < 1e-9
    found = harness.edge(TARGET, CORNER, waves, LOADS_PF[2], rising, leak)
    assert bool(found["settled"]) is settled


@pytest.mark.parametrize("rising", [True, False])
def test_current_before_the_last_tenth_leaves_the_edge_settled(rising):
    waves = edge_with_late_current(rising, "high", 0.2, block_ns=EARLIER_BLOCK_NS)
    assert bool(harness.edge(TARGET, CORNER, waves, LOADS_PF[2], rising, NO_LEAKAGE)["settled"]) is True


def test_tables_unsettled_edge(tmp_path):
    for load in range(len(LOADS_PF)):
        for rising in (True, False):
            settles = (load, rising) != (3, False)
            write_edge(tmp_path / harness.edge_name(load, rising), synthetic_edge(rising, settles, LOADS_PF[load]))
    assert harness.tables(TARGET, CORNER, tmp_path, NO_LEAKAGE) is None

    write_edge(tmp_path / harness.edge_name(3, False), synthetic_edge(False, True, LOADS_PF[3]))
    edges = harness.tables(TARGET, CORNER, tmp_path, NO_LEAKAGE)
    assert len(edges) == 2 * len(LOADS_PF)
    assert all(item["settled"] for item in edges)


# window doubling, with the decks and runs replaced
def fake_runs(monkeypatch, settles_at_ns: float) -> list:
    windows = []

    def run_all(pool, jobs):
        windows.append(None)
        for job in jobs:
            job.folder.mkdir(parents=True, exist_ok=True)
            if job.deck == "leakage":
                for name in job.outputs:
                    shutil.copy(RUN / "leakage" / name, job.folder / name)
                continue
            window = float(job.deck.split()[1])
            windows[-1] = window
            for name in job.outputs:
                rising = name.startswith("rise")
                write_edge(job.folder / name, synthetic_edge(rising, window >= settles_at_ns))
        return []

    monkeypatch.setattr(harness, "leakage_deck", lambda target, corner: "leakage")
    monkeypatch.setattr(harness, "table_deck", lambda target, corner, slew, window: f"window {window:g}")
    monkeypatch.setattr(runner.Pool, "run_all", run_all)
    return windows


def test_window_doubled_until_settled(tmp_path, monkeypatch):
    windows = fake_runs(monkeypatch, 2 * WINDOW_NS)
    (result,) = harness.characterise([(TARGET, CORNER, tmp_path)])
    assert windows == [None, WINDOW_NS, 2 * WINDOW_NS]
    assert result.windows_ns == [2 * WINDOW_NS] * len(SLEWS_NS)
    assert np.allclose(result.delay_ns["rise"], 0.6)


def test_window_never_settles(tmp_path, monkeypatch):
    windows = fake_runs(monkeypatch, np.inf)
    with pytest.raises(CharacteriseError, match="ls_wm_lh33 at tt: slew 0.02 ns has not settled"):
        harness.characterise([(TARGET, CORNER, tmp_path)])
    assert len(windows) - 1 == WINDOW_DOUBLINGS + 1
    assert windows[1:] == [WINDOW_NS * 2 ** doubling for doubling in range(WINDOW_DOUBLINGS + 1)]


def test_window_never_settles_names_last_window(tmp_path, monkeypatch):
    fake_runs(monkeypatch, np.inf)
    with pytest.raises(CharacteriseError, match=f"within {WINDOW_NS * 2 ** WINDOW_DOUBLINGS:g} ns"):
        harness.characterise([(TARGET, CORNER, tmp_path)])


# runner, with a stand-in ngspice that runs the deck as a shell script
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\nexec /bin/sh "$2"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "run"


def test_run_in_fresh_folder(fake_ngspice):
    fake_ngspice.mkdir()
    (fake_ngspice / "stale.txt").write_text("old\n")
    log = runner.run(Run(fake_ngspice, "echo all done\ntouch out.txt\n", ("out.txt",)))
    assert log == "all done\n"
    assert sorted(path.name for path in fake_ngspice.iterdir()) == [".spiceinit", "deck.sp", "out.txt", "run.log"]
    assert "set num_threads=1" in (fake_ngspice / ".spiceinit").read_text()


@pytest.mark.parametrize("deck, message", [
    ("touch out.txt\nexit 3\n", "ngspice exited 3 in"),
    ("echo 'Error: no such vector v(q)'\ntouch out.txt\n", "reported 'Error: no such vector v(q)' in"),
    ("echo 'doAnalyses: TRAN:  Timestep too small' >&2\ntouch out.txt\n", "reported 'doAnalyses"),
    ("echo 'Warning: singular matrix:  check node y'\ntouch out.txt\n", "singular matrix"),
    ("echo all done\n", "wrote no out.txt in"),
])
def test_run_failures(fake_ngspice, deck, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        runner.run(Run(fake_ngspice, deck, ("out.txt",)))
    assert (fake_ngspice / "run.log").is_file()


def test_run_counts_and_progress_line(tmp_path, monkeypatch):
    fake_runs(monkeypatch, 2 * WINDOW_NS)
    finished = []
    harness.characterise([(TARGET, CORNER, tmp_path)], done=finished.append)
    assert [(item.cell, item.corner, item.runs) for item in finished] == [("ls_wm_lh33", "tt", 1 + 2 * len(SLEWS_NS))]
    assert re.fullmatch(r"ls_wm_lh33 tt: 11 runs, \d+\.\d s", finished[0].line())


def test_no_progress_for_a_cell_that_never_settles(tmp_path, monkeypatch):
    fake_runs(monkeypatch, np.inf)
    finished = []
    with pytest.raises(CharacteriseError):
        harness.characterise([(TARGET, CORNER, tmp_path)], done=finished.append)
    assert finished == []


# a stopped pool kills its runs and starts no more
def alive(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def wait_for(condition, tries: int = 500) -> bool:
    for _ in range(tries):
        if condition():
            return True
        time.sleep(0.02)
    return False


def test_stopped_pool_kills_ngspice_and_its_children(fake_ngspice):
    deck = "sleep 600 &\necho $! > child.pid\nwait\n"
    with runner.Pool(1) as pool:
        running = pool.executor.submit(pool.run, Run(fake_ngspice, deck, ("out.txt",)))
        assert wait_for(lambda: (fake_ngspice / "child.pid").is_file() and pool.processes)
        (process,) = pool.processes
        child = int((fake_ngspice / "child.pid").read_text())
        assert alive(process.pid) and alive(child)
        pool.stop()
        with pytest.raises(runner.Stopped, match="ngspice was stopped in"):
            running.result()
        assert process.returncode == -signal.SIGKILL
        assert wait_for(lambda: not alive(child))
        with pytest.raises(runner.Stopped, match="ngspice was not started in"):
            pool.run(Run(fake_ngspice.parent / "later", deck))
    assert not (fake_ngspice.parent / "later").exists()


def test_pool_stops_when_its_block_fails(fake_ngspice):
    deck = "sleep 600 &\necho $! > child.pid\nwait\n"
    with pytest.raises(KeyboardInterrupt):
        with runner.Pool(1) as pool:
            running = pool.executor.submit(pool.run, Run(fake_ngspice, deck))
            assert wait_for(lambda: (fake_ngspice / "child.pid").is_file() and pool.processes)
            raise KeyboardInterrupt
    assert isinstance(running.exception(), runner.Stopped)
    assert wait_for(lambda: not alive(int((fake_ngspice / "child.pid").read_text())))


def test_failed_cell_stops_the_others(tmp_path, monkeypatch):
    # the first cell's leakage run fails once the second cell's run, which would take ten minutes, has started
    second_started = threading.Event()
    killed = []

    def run(job, pool=None):
        if job.folder.parent.name == "first":
            assert second_started.wait(60)
            raise SpiceError(f"ngspice exited 1 in {job.folder}")
        process = subprocess.Popen(["sleep", "600"], start_new_session=True)
        pool.started(process, job)
        second_started.set()
        process.wait()
        killed.append(process.returncode)
        pool.ended(process, job)

    monkeypatch.setattr(runner, "run", run)
    monkeypatch.setattr(runner, "workers", lambda: 2)
    with pytest.raises(SpiceError, match="ngspice exited 1 in .*first"):
        harness.characterise([(TARGET, CORNER, tmp_path / "first"), (TARGET, CORNER, tmp_path / "second")])
    assert killed == [-signal.SIGKILL]
