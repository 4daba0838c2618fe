import importlib.util
from decimal import Decimal
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lowest_vddl", ROOT / "benches" / "lowest_vddl.py")
lowest_vddl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lowest_vddl)

RANGE = "0.30:1.20:0.05"
FAILED = ("Error: measure  band_rise_1  when(WHEN) : out of interval\n"
          " .meas tran band_rise_1 when v(y)=    2.97e+00     rise=1 from=    1.0e-05     to=    1.05e-05    failed!\n"
          "Error: measure  band_fall_2  when(WHEN) : out of interval\n"
          " .meas tran band_fall_2 when v(y)=    3.3e-01     fall=1 from=    2.1e-05     to=    2.15e-05    failed!\n"
          "run.sh: a simulation or measure failed, see /work/build/bench/ls_wm_lh33_settled-tt-a1b2c3/run.log\n")


def end_levels(**changed: str) -> str:
    levels = {name: "9.96e-01" if "_rise_" in name else "1.3e-05" for name in lowest_vddl.END_LEVELS}
    levels.update(changed)
    return "".join(f"{name:<20}=  {value}\n" for name, value in levels.items() if value is not None)


def passed(vddl: str, **changed: str) -> SimpleNamespace:
    output = (f"first_rise_delay    =  {vddl}e-07 targ=  1.000041e-05 trig=  1.000002e-05\n"
              "first_fall_delay    =  2.276e-07 targ=  2.000023e-05 trig=  2.000002e-05\n"
              "band_rise_1         =   1.00047e-05\n" + end_levels(**changed))
    return SimpleNamespace(returncode=0, stdout=output, stderr="run.sh: run folder /work/build/bench/x\n")


def stand_in(passing: dict[str, set[str]], special: dict[tuple[str, str], SimpleNamespace] | None = None):
    """A runner for which each corner passes exactly at the VDDL values listed for it."""
    calls = []

    def runner(command, **_):
        corner, setting = command[2], command[4]
        vddl = setting.removeprefix("vddl=")
        calls.append((corner, vddl))
        if special and (corner, vddl) in special:
            return special[(corner, vddl)]
        if vddl in passing[corner]:
            return passed(vddl)
        return SimpleNamespace(returncode=1, stdout="", stderr=FAILED)
    runner.calls = calls
    return runner


def grid(start: str = "0.30", stop: str = "1.20") -> list[str]:
    return [str(vddl) for vddl in lowest_vddl.vddl_points(f"{start}:{stop}:0.05")]


def table(capsys, runner, *corners, jobs=3) -> list[str]:
    code = lowest_vddl.main(["ls_wm_lh33_settled.sp", "dut.spice", RANGE, *corners, "--jobs", str(jobs)],
                            runner=runner)
    assert code == 0, capsys.readouterr().err
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == lowest_vddl.HEADER.splitlines()
    return lines[2:]


def error(capsys, runner, *arguments) -> str:
    code = lowest_vddl.main(["ls_wm_lh33_settled.sp", "dut.spice", *arguments], runner=runner)
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    return captured.err


# range
def test_range_steps_exactly_in_decimal():
    assert grid()[:3] == ["0.30", "0.35", "0.40"]
    assert grid()[-1] == "1.20" and len(grid()) == 19
    assert [str(vddl) for vddl in lowest_vddl.vddl_points("0.3:0.4:0.05")] == ["0.30", "0.35", "0.40"]


@pytest.mark.parametrize("text", ["0.30:1.20", "0.30:1.20:0", "0.30:1.20:-0.05", "1.20:0.30:0.05", "0.30:1.22:0.05",
                                  "0.30:1.20:fast", "0.30:nan:0.05"])
def test_bad_range_fails(text):
    with pytest.raises(lowest_vddl.SweepError, match="range"):
        lowest_vddl.vddl_points(text)


# lowest point
def test_lowest_point_and_the_failure_just_below(capsys):
    runner = stand_in({"tt": set(grid("0.50")), "ss": set(grid("0.35")), "sf_hot": {"1.20"}})
    rows = table(capsys, runner, "tt", "ss", "sf_hot")
    assert rows == ["| tt | 0.50 V | 50.0 ns | 227.6 ns | 0.45 V (band_rise_1) |  |",
                    "| ss | 0.35 V | 35.0 ns | 227.6 ns | 0.30 V (band_rise_1) |  |",
                    "| sf_hot | 1.20 V | 120.0 ns | 227.6 ns | 1.15 V (band_rise_1) |  |"]
    assert sorted(runner.calls) == sorted((corner, vddl) for corner in ("tt", "ss", "sf_hot") for vddl in grid())


def test_every_point_passing_is_a_bound_not_a_number(capsys):
    rows = table(capsys, stand_in({"tt": set(grid())}), "tt")
    assert rows == ["| tt | at or below 0.30 V | 30.0 ns | 227.6 ns |  |  |"]


@pytest.mark.parametrize("passing, also", [(set(), ""), (set(grid("0.50", "1.15")),
                                                         ", ".join(f"{vddl} V" for vddl in grid("0.50", "1.15")))],
                         ids=["none", "all_but_stop"])
def test_failing_stop_is_not_reached(capsys, passing, also):
    rows = table(capsys, stand_in({"tt": passing}), "tt")
    assert rows == [f"| tt | not reached by 1.20 V |  |  | 1.20 V (band_rise_1) | {also} |"]


# passes below a failure
@pytest.mark.parametrize("passing, row", [
    ({"0.40", *grid("0.50")}, "| tt | 0.50 V | 50.0 ns | 227.6 ns | 0.45 V (band_rise_1) | 0.40 V |"),
    ({"0.30", "0.35", "0.45", *grid("0.55")}, "| tt | 0.55 V | 55.0 ns | 227.6 ns | 0.50 V (band_rise_1) | "
                                              "0.30 V, 0.35 V, 0.45 V |"),
], ids=["one_gap", "two_gaps"])
def test_pass_below_a_failure_is_listed_and_does_not_count(capsys, passing, row):
    assert table(capsys, stand_in({"tt": passing}), "tt") == [row]


@pytest.mark.parametrize("order", [sorted, lambda items: sorted(items, reverse=True)], ids=["rising", "falling"])
def test_row_does_not_depend_on_the_order_of_the_points(order):
    ran = {Decimal("0.40"): True, Decimal("0.45"): False, Decimal("0.50"): True, Decimal("0.55"): True}
    points = {vddl: lowest_vddl.Point(good, {"first_rise_delay": 1e-7, "first_fall_delay": 2e-7} if good else {},
                                      None if good else "band_fall_1") for vddl, good in order(ran.items())}
    assert lowest_vddl.row("tt", points) == "| tt | 0.50 V | 100.0 ns | 200.0 ns | 0.45 V (band_fall_1) | 0.40 V |"


def test_first_failing_measure_is_the_one_named(capsys):
    first = FAILED.replace("band_rise_1", "first_rise_delay")
    runner = stand_in({"tt": set(grid("0.50"))}, {("tt", "0.45"): SimpleNamespace(returncode=1, stdout="",
                                                                                    stderr=first)})
    assert table(capsys, runner, "tt") == ["| tt | 0.50 V | 50.0 ns | 227.6 ns | 0.45 V (first_rise_delay) |  |"]


# runs that neither pass nor fail cleanly
BROKEN = {
    "garbled": (SimpleNamespace(returncode=0, stdout="first_rise_delay = fast\nfirst_fall_delay = 2e-7\n", stderr=""),
                "unparsed bench line 'first_rise_delay = fast'"),
    "no_equals": (SimpleNamespace(returncode=0, stdout="first_rise_delay 4e-7\nfirst_fall_delay = 2e-7\n", stderr=""),
                  "unparsed bench line"),
    "no_rise_delay": (SimpleNamespace(returncode=0, stdout="first_fall_delay = 2e-7\n", stderr=""),
                      "passed without first_rise_delay"),
    "no_delays": (SimpleNamespace(returncode=0, stdout="", stderr=""),
                  "passed without first_rise_delay and first_fall_delay"),
    "no_end_level": (passed("0.50", end_fall_3=None), "passed without the end levels end_fall_3"),
    "no_end_levels": (passed("0.50", **{name: None for name in lowest_vddl.END_LEVELS}),
                      "passed without the end levels end_rise_1, end_fall_1, end_rise_2"),
    "end_level_word": (passed("0.50", end_rise_2="high"), "unparsed bench line 'end_rise_2"),
    "end_level_nan": (passed("0.50", end_fall_4="nan"), "end level end_fall_4 is nan"),
    "setup": (SimpleNamespace(returncode=2, stdout="", stderr="run.sh: unknown corner tt\n"),
              "run.sh exited 2: run.sh: unknown corner tt"),
    "crash": (SimpleNamespace(returncode=1, stdout="", stderr="run.sh: ngspice failed, see x/run.log\n"),
              "which is no failed measure"),
    "no_measure": (SimpleNamespace(returncode=1, stdout="",
                                   stderr="run.sh: a simulation or measure failed, see x/run.log\n"),
                   "failed without naming a measure"),
    "other_error": (SimpleNamespace(returncode=1, stdout="",
                                    stderr="Error: timestep too small\n" + FAILED), "which is no failed measure"),
    "killed": (SimpleNamespace(returncode=-9, stdout="", stderr=""), "run.sh exited -9"),
    "stepping_only": (SimpleNamespace(returncode=1, stdout="", stderr="Warning: source stepping failed\n"
                                      "run.sh: a simulation or measure failed, see x/run.log\n"),
                      "failed without naming a measure"),
}


@pytest.mark.parametrize("vddl", ["0.30", "0.50", "1.20"])
@pytest.mark.parametrize("case", sorted(BROKEN))
def test_unclean_run_stops_the_sweep(capsys, case, vddl):
    result, message = BROKEN[case]
    runner = stand_in({"tt": set(grid("0.50")), "ss": set(grid("0.50"))}, {("ss", vddl): result})
    err = error(capsys, runner, RANGE, "tt", "ss", "--jobs", "3")
    assert err.startswith(f"lowest_vddl: ls_wm_lh33_settled.sp at ss, VDDL {vddl} V")
    assert message in err


@pytest.mark.parametrize("arguments, message", [([RANGE, "tt", "--jobs", "0"], "--jobs 0 must be at least 1"),
                                                (["0.30:1.20:0.07", "tt"], "range 0.30:1.20:0.07")])
def test_bad_arguments_fail(capsys, arguments, message):
    assert message in error(capsys, stand_in({"tt": set(grid())}), *arguments)


def test_netlist_and_deck_paths_reach_run_sh_whole(capsys, tmp_path, monkeypatch):
    runner = stand_in({"tt": set(grid())})
    seen = []

    def recording(command, **options):
        seen.append((command[1], command[3], options["cwd"]))
        return runner(command, **options)
    monkeypatch.chdir(tmp_path)
    lowest_vddl.main(["decks/mine.sp", "dut.spice", "0.30:0.30:0.05", "tt"], runner=recording)
    assert seen == [(str(tmp_path / "decks" / "mine.sp"), str(tmp_path / "dut.spice"), ROOT)]
    assert "at or below 0.30 V" in capsys.readouterr().out


# operating point by stepping
def stepped(log: Path) -> SimpleNamespace:
    warnings = "".join(f"Warning: {kind} stepping failed\n" for kind in ("Dynamic gmin", "True gmin", "source"))
    return SimpleNamespace(returncode=1, stdout="", stderr=warnings + FAILED.replace(
        "/work/build/bench/ls_wm_lh33_settled-tt-a1b2c3/run.log", str(log)))


@pytest.mark.parametrize("log_text", [
    "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
    "Note: Transient op finished successfully\n",
    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n",
], ids=["transient_op", "true_gmin"])
def test_failure_after_a_converged_op_is_clean(capsys, tmp_path, log_text):
    log = tmp_path / "run.log"
    log.write_text(log_text)
    runner = stand_in({"tt": set(grid("0.50"))}, {("tt", "0.45"): stepped(log)})
    assert table(capsys, runner, "tt") == ["| tt | 0.50 V | 50.0 ns | 227.6 ns | 0.45 V (band_rise_1) |  |"]


@pytest.mark.parametrize("log_text, message", [
    ("Note: Transient op started\n", "does not show it converged"),
    ("Warning: True gmin stepping failed\nNote: True gmin stepping completed later\n", "does not show it converged"),
    (None, "cannot read the run log"),
], ids=["op_failed", "other_note", "no_log"])
def test_failure_after_stepping_without_a_converged_op_stops_the_sweep(capsys, tmp_path, log_text, message):
    log = tmp_path / "run.log"
    if log_text is not None:
        log.write_text(log_text)
    runner = stand_in({"tt": set(grid("0.50"))}, {("tt", "0.45"): stepped(log)})
    assert message in error(capsys, runner, RANGE, "tt")


# end levels
@pytest.mark.parametrize("name, level, inside", [
    ("end_rise_4", "9.001e-01", True), ("end_rise_4", "8.999e-01", False), ("end_rise_1", "9.0e-01", True),
    ("end_fall_2", "9.99e-02", True), ("end_fall_2", "1.001e-01", False), ("end_fall_1", "1.0e-01", True),
    ("end_rise_3", "5.0e-01", False), ("end_fall_4", "5.0e-01", False),
], ids=["rise_just_inside", "rise_just_outside", "rise_at_the_edge", "fall_just_inside", "fall_just_outside",
        "fall_at_the_edge", "rise_left_the_band", "fall_left_the_band"])
def test_end_level_outside_its_band_fails_the_point(capsys, name, level, inside):
    runner = stand_in({"tt": set(grid("0.50"))}, {("tt", "0.50"): passed("0.50", **{name: level})})
    if inside:
        assert table(capsys, runner, "tt") == ["| tt | 0.50 V | 50.0 ns | 227.6 ns | 0.45 V (band_rise_1) |  |"]
    else:
        assert table(capsys, runner, "tt") == [f"| tt | 0.55 V | 55.0 ns | 227.6 ns | 0.50 V ({name}) |  |"]


@pytest.mark.parametrize("levels, name", [({"end_fall_1": "0.2", "end_rise_4": "0.8"}, "end_fall_1"),
                                          ({"end_rise_2": "0.8", "end_fall_3": "0.2"}, "end_rise_2")],
                         ids=["fall_first", "rise_first"])
def test_first_end_level_in_time_is_the_one_named(capsys, levels, name):
    runner = stand_in({"tt": set(grid("0.50"))}, {("tt", "0.50"): passed("0.50", **levels)})
    assert table(capsys, runner, "tt") == [f"| tt | 0.55 V | 55.0 ns | 227.6 ns | 0.50 V ({name}) |  |"]


def test_end_level_outside_its_band_below_the_lowest_point_is_listed_as_failing(capsys):
    runner = stand_in({"tt": set(grid("0.50"))}, {("tt", "0.40"): passed("0.40", end_rise_1="0.89")})
    assert table(capsys, runner, "tt") == ["| tt | 0.50 V | 50.0 ns | 227.6 ns | 0.45 V (band_rise_1) |  |"]
