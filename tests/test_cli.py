import errno
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from saddle_shift import cells, cli

from commands import ROOT, alive, environment, files_under, make_environment, one_error_line, run_cli, signal_once_ngspice_runs
from conftest import real_pdk_root

CELL = "ls_wm_lh33"


def tool_folder(folder: Path, *names: str) -> Path:
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return folder


# unknown cells and missing inputs

def test_unknown_cell_is_refused(tmp_path):
    result = run_cli("gds", "nosuch_cell", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "unknown cell nosuch_cell" in result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_cell_is_refused_by_make():
    result = subprocess.run(["make", "-s", "gds", "CELL=nosuch_cell"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "unknown cell nosuch_cell" in result.stderr


def test_missing_tool_is_reported_by_the_command(tmp_path):
    env = {"PATH": str(tmp_path), "PDK_ROOT": str(real_pdk_root()), "HOME": str(tmp_path),
           "PYTHONPATH": str(ROOT / "src")}
    result = subprocess.run([sys.executable, "-m", "saddle_shift.cli", "schematic", "ls_wm_lh33",
                             "--out", str(tmp_path)], capture_output=True, text=True, env=env, cwd=ROOT)
    assert result.returncode == 2
    assert "xschem is not on PATH" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_gds_for_lef_is_reported(tmp_path):
    result = run_cli("lef", "ls_wm_lh33", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "Traceback" not in result.stderr


def test_lef_without_gds_makes_no_folder(tmp_path):
    line = one_error_line(run_cli("lef", CELL, "--out", str(tmp_path / "out")))
    assert f"no GDS of {CELL}" in line
    assert not (tmp_path / "out").exists()


# output folders

# build checks every destination before it makes a folder, so it names OUT itself
@pytest.mark.parametrize("command, named", [("gds", "{target}/"), ("schematic", "{target}/"),
                                            ("build", "{target} (Not a directory)")])
def test_output_into_a_file_fails_in_one_line(tmp_path, command, named):
    target = tmp_path / "file"
    target.write_text("a file, not a folder\n")
    line = one_error_line(run_cli(command, CELL, "--out", str(target)))
    assert f"cannot make or write {named.format(target=target)}" in line
    assert target.read_text() == "a file, not a folder\n"


def test_output_under_proc_fails_in_one_line():
    line = one_error_line(run_cli("build", CELL, "--out", "/proc/x"))
    assert "cannot make or write /proc/x" in line


def test_output_file_that_cannot_be_written_fails_in_one_line(tmp_path, monkeypatch, capsys):
    def full_disk(module, folder):
        raise OSError(errno.ENOSPC, "No space left on device", str(folder / f"{module.NAME}.gds"))

    monkeypatch.setattr(cells, "build", full_disk)
    assert cli.main(["gds", CELL, "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert error == f"saddle-shift: cannot make or write {tmp_path}/gds/{CELL}.gds (No space left on device)\n"


def test_os_error_without_a_path_fails_in_one_line(tmp_path, monkeypatch, capsys):
    def broken(module, folder):
        raise OSError("stream closed")

    monkeypatch.setattr(cells, "build", broken)
    assert cli.main(["gds", CELL, "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err == "saddle-shift: cannot make or write the output (stream closed)\n"


# build checks before it writes

BROKEN_SETUPS = {
    "unset PDK_ROOT": (lambda tmp: {"PDK_ROOT": None}, "PDK_ROOT is not set"),
    "PDK_ROOT not a folder": (lambda tmp: {"PDK_ROOT": "/nonexistent"}, "PDK_ROOT=/nonexistent is not a folder"),
    "only nokit under PDK_ROOT": (lambda tmp: {"PDK_ROOT": tmp / "pdk"}, "no ihp-sg13g2 kit under PDK_ROOT"),
    "no xschem": (lambda tmp: {"PATH": tmp / "bin"}, "xschem is not on PATH"),
    "unset HOME": (lambda tmp: {"HOME": None}, "HOME is not set"),
    "HOME is a file": (lambda tmp: {"HOME": tmp / "home_file"}, ".xschem folder"),
    "HOME is missing": (lambda tmp: {"HOME": tmp / "no_home"}, ".xschem folder"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_SETUPS))
def test_failing_build_leaves_no_file(tmp_path, case):
    changes, says = BROKEN_SETUPS[case]
    (tmp_path / "pdk" / "nokit").mkdir(parents=True)
    (tmp_path / "bin").mkdir()
    (tmp_path / "home_file").write_text("a file, not a folder\n")
    out = tmp_path / "out"
    line = one_error_line(run_cli("build", "--out", str(out), env=environment(**changes(tmp_path))))
    assert says in line
    assert not out.exists()
    assert files_under(tmp_path) == [tmp_path / "home_file"]


def test_build_refuses_a_missing_signoff(tmp_path):
    tools = tool_folder(tmp_path / "bin", "xschem", "ngspice")
    out = tmp_path / "out"
    line = one_error_line(run_cli("build", CELL, "--out", str(out), env=environment(PATH=tools)))
    assert line == "saddle-shift: signoff is not on PATH"
    assert not out.exists()


@pytest.mark.parametrize("text, says", [
    ('[library]\ncells = ["stack_lh12"]\n', "signoff/lh12.toml does not list ls_wm_lh12"),
    ('[library]\ncells = [\n', "cannot read the cells of signoff/lh12.toml"),
    ('kind = "cells"\n', "cannot read the cells of signoff/lh12.toml"),
])
def test_build_refuses_a_configuration_without_the_cell(tmp_path, monkeypatch, capsys, text, says):
    from saddle_shift import flow

    configs = tmp_path / "signoff"
    configs.mkdir()
    (configs / "lh12.toml").write_text(text)
    monkeypatch.setattr(flow, "CONFIGS", Path("signoff"))
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "out"
    assert cli.main(["build", "ls_wm_lh12", "--out", str(out)]) == 2
    assert says in capsys.readouterr().err
    assert not out.exists()


# build with a stand-in signoff whose extraction fails or writes nothing

STAND_INS = {
    "extraction fails": ('echo "FAIL  ls_wm_lh12: the layout does not match the schematic"; exit 1\n',
                         "signoff extract signoff/lh12.toml exited 1: FAIL  ls_wm_lh12: the layout does not match"),
    "no netlist written": ('echo "wrote build/extracted/ls_wm_lh12.spice"\n',
                           "signoff extract signoff/lh12.toml wrote no netlist of ls_wm_lh12"),
}


@pytest.mark.parametrize("case", sorted(STAND_INS))
def test_build_after_a_failed_extraction_leaves_the_old_views(tmp_path, case):
    script, says = STAND_INS[case]
    stand_in = tool_folder(tmp_path / "bin")
    (stand_in / "signoff").write_text("#!/bin/sh\n" + script)
    (stand_in / "signoff").chmod(0o755)
    out = tmp_path / "out"
    old = {out / "extracted" / "ls_wm_lh12.spice": "* ls_wm_lh12, an old extraction\n",
           out / "gds" / "ls_wm_lh12.gds": "an old layout\n"}
    for path, text in old.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    result = run_cli("build", "ls_wm_lh12", "--out", str(out),
                     env=environment(PATH=f"{stand_in}:{os.environ['PATH']}"))
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("saddle-shift: ") and says in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert "extracted" not in result.stdout and " runs, " not in result.stdout
    assert files_under(out) == sorted(old)
    assert all(path.read_text() == text for path, text in old.items())
    assert sorted(path.name for path in out.iterdir()) == ["extracted", "gds"]


def test_build_of_a_cell_named_twice_builds_it_once(tmp_path):
    stand_in = tool_folder(tmp_path / "bin")
    calls = tmp_path / "calls"
    (stand_in / "signoff").write_text(f'#!/bin/sh\necho "$@" >> {calls}\nexit 1\n')
    (stand_in / "signoff").chmod(0o755)
    result = run_cli("build", "ls_wm_lh12", "stack_lh12", "ls_wm_lh12", "--out", str(tmp_path / "out"),
                     env=environment(PATH=f"{stand_in}:{os.environ['PATH']}"))
    assert result.returncode == 1, result.stderr
    assert result.stdout.splitlines() == ["ls_wm_lh12: drawn, netlisted and abstracted",
                                          "stack_lh12: drawn, netlisted and abstracted"]
    assert calls.read_text().split()[-3:] == ["signoff/lh12.toml", "ls_wm_lh12", "stack_lh12"]
    assert not (tmp_path / "out").exists()


# build of one cell into a fresh folder, with a fresh HOME: every view, and nothing else

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    home = folder / "home"
    home.mkdir()
    out = folder / "out"
    result = run_cli("build", "ls_wm_lh12", "--out", str(out), env=environment(HOME=home))
    return out, result


def test_build_writes_every_view(built):
    out, result = built
    assert result.returncode == 0, result.stderr
    name = "ls_wm_lh12"
    views = sorted([out / "gds" / f"{name}.gds", out / "schematic" / f"{name}.spice", out / "cdl" / f"{name}.cdl",
                    out / "lef" / f"{name}.lef", out / "extracted" / f"{name}.spice",
                    out / "characterise" / "lh12_tt" / f"{name}.json", out / "characterise" / "lh12_ss" / f"{name}.json",
                    out / "lib" / f"{name}_tt.lib", out / "lib" / f"{name}_ss.lib", out / "verilog" / f"{name}.v"])
    assert files_under(out) == views
    assert sorted(Path(line) for line in result.stdout.splitlines() if line.startswith("/")) == views
    assert result.stderr == ""


def test_build_prints_progress_for_each_cell_and_corner(built):
    out, result = built
    progress = [line for line in result.stdout.splitlines() if not line.startswith("/")]
    assert progress[:2] == ["ls_wm_lh12: drawn, netlisted and abstracted", "ls_wm_lh12: extracted"]
    corners = [re.fullmatch(r"ls_wm_lh12 (tt|ss): (\d+) runs, \d+\.\d s", line) for line in progress[2:]]
    assert all(corners), progress
    assert sorted(match.group(1) for match in corners) == ["ss", "tt"]
    assert all(int(match.group(2)) >= 6 for match in corners)


def test_build_names_the_placed_views(built):
    out, result = built
    assert result.returncode == 0, result.stderr
    for corner in ("tt", "ss"):
        text = (out / "lib" / f"ls_wm_lh12_{corner}.lib").read_text()
        assert f"library (ls_wm_lh12_{corner})" in text
        assert f"default_operating_conditions : {corner};" in text
    model = (out / "verilog" / "ls_wm_lh12.v").read_text()
    assert model.startswith(f"// Generated by saddle-shift from {out}/lib/ls_wm_lh12_tt.lib ")
    assert "module ls_wm_lh12 (A, Y);" in model


# every command needs the kit

def every_command(out: Path) -> list:
    views = [[name, "--out", str(out)] for name in ("gds", "schematic", "lef", "build")]
    return [["rules", "check"], *views, ["setup"], ["cells"], ["template"]]


def test_every_command_refuses_an_unset_pdk_root(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for command in every_command(tmp_path / "out"):
        assert cli.main(command) == 2, command
        captured = capsys.readouterr()
        assert captured.out == ""
        assert captured.err == "saddle-shift: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2\n"
    assert not (tmp_path / "out").exists()


def test_every_command_refuses_a_pdk_root_without_the_kit(tmp_path, monkeypatch, capsys):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for command in every_command(tmp_path / "out"):
        assert cli.main(command) == 2, command
        captured = capsys.readouterr()
        assert captured.out == ""
        assert captured.err.startswith("saddle-shift: no ihp-sg13g2 kit under PDK_ROOT")
    assert not (tmp_path / "out").exists()


# setup

def test_setup_prints_one_line_of_what_it_found():
    result = run_cli("setup", env=environment())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"setup: kit {real_pdk_root() / 'ihp-sg13g2'}, ")
    for name in ("xschem", "ngspice", "signoff", "sta", "yosys", "iverilog"):
        assert f" {name} /" in lines[0]


def test_setup_names_one_missing_tool(tmp_path):
    tools = tool_folder(tmp_path / "bin", "xschem", "ngspice", "signoff", "sta", "yosys")
    line = one_error_line(run_cli("setup", env=environment(PATH=tools)))
    assert line == "saddle-shift: iverilog is not on PATH"


def test_setup_names_every_missing_tool(tmp_path):
    tools = tool_folder(tmp_path / "bin", "xschem")
    line = one_error_line(run_cli("setup", env=environment(PATH=tools)))
    assert line == "saddle-shift: ngspice, signoff, sta, yosys and iverilog are not on PATH"


def test_setup_refuses_a_home_without_xschem_folder(tmp_path):
    home = tmp_path / "home_file"
    home.write_text("a file, not a folder\n")
    line = one_error_line(run_cli("setup", env=environment(HOME=home)))
    assert ".xschem" in line


# make

def test_make_has_no_default_pdk_root():
    result = subprocess.run(["make", "setup"], capture_output=True, text=True, cwd=ROOT,
                            env=make_environment(PDK_ROOT=None), timeout=60)
    assert result.returncode != 0
    assert "saddle-shift: PDK_ROOT is not set" in result.stderr


def test_make_check_with_a_wrong_pdk_root_stops_at_setup():
    result = subprocess.run(["make", "check", "PDK_ROOT=/nonexistent"], capture_output=True, text=True,
                            cwd=ROOT, env=make_environment(), timeout=60)
    assert result.returncode != 0
    messages = [line for line in result.stderr.splitlines() if line.startswith("saddle-shift: ")]
    assert messages == ["saddle-shift: PDK_ROOT=/nonexistent is not a folder; "
                        "it must name the folder that holds ihp-sg13g2"]
    assert "Traceback" not in result.stderr
    assert "passed" not in result.stdout and "failed" not in result.stdout
    assert "signoff/pending" not in result.stdout


def test_make_cells_runs_setup_first():
    result = subprocess.run(["make", "-n", "cells"], capture_output=True, text=True, cwd=ROOT,
                            env=make_environment(), timeout=60)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.splitlines() if "saddle_shift.cli" in line]
    assert commands[0].endswith("saddle_shift.cli setup")


@pytest.mark.parametrize("cell, config", [("ls_wm_lh12", "signoff/lh12.toml"), ("stack_lh33", "signoff/lh33.toml")])
def test_make_extract_of_one_cell_asks_only_its_configuration(tmp_path, cell, config):
    # a stand-in signoff on PATH records its arguments; gds and schematics are taken as made
    calls = tmp_path / "calls"
    stand_in = tmp_path / "signoff"
    stand_in.write_text(f'#!/bin/sh\necho "$@" >> {calls}\n')
    stand_in.chmod(0o755)
    env = make_environment(PATH=f"{tmp_path}:{os.environ['PATH']}")
    result = subprocess.run(["make", "-s", "-o", "gds", "-o", "schematics", "extract", f"CELL={cell}"],
                            capture_output=True, text=True, cwd=ROOT, env=env, timeout=60)
    assert result.returncode == 0, result.stderr
    assert calls.read_text().splitlines() == [f"extract {config} {cell}"]


# characterise: progress, and Ctrl-C

def test_characterise_prints_each_cell_and_corner_as_it_finishes(tmp_path, monkeypatch, capsys):
    from dataclasses import asdict

    from saddle_shift.characterise import harness

    (tmp_path / "extracted").mkdir()
    for name in ("ls_wm_lh12", "ls_wm_lh33"):
        (tmp_path / "extracted" / f"{name}.spice").write_text(f".subckt {name} A Y VDDL VDDH VSS\n.ends\n")

    # the stand-in harness finishes the items last first, as a shared pool may
    def characterise(items, done=None):
        for index, (target, corner, work) in reversed(list(enumerate(items))):
            done(harness.Progress(target.name, corner.name, 6 + index, 1.5 + index))
        return [harness.Result(target.name, asdict(corner), [], []) for target, corner, _ in items]

    monkeypatch.setattr(harness, "characterise", characterise)
    assert cli.main(["characterise", "ls_wm_lh12", "ls_wm_lh33", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:4] == ["ls_wm_lh33 ss: 9 runs, 4.5 s", "ls_wm_lh33 tt: 8 runs, 3.5 s",
                         "ls_wm_lh12 ss: 7 runs, 2.5 s", "ls_wm_lh12 tt: 6 runs, 1.5 s"]
    assert lines[4:] == [str(tmp_path / "characterise" / f"{family}_{corner}" / f"{name}.json")
                         for name, family in (("ls_wm_lh12", "lh12"), ("ls_wm_lh33", "lh33"))
                         for corner in ("tt", "ss")]


def test_ctrl_c_stops_characterise_and_removes_its_run_folders(built, tmp_path):
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    shutil.copy(built[0] / "extracted" / "ls_wm_lh12.spice", out / "extracted")
    earlier = out / "characterise" / "lh12_tt" / "ls_wm_lh12.json"
    earlier.parent.mkdir(parents=True)
    earlier.write_text('{"cell": "ls_wm_lh12", "from": "an earlier run"}\n')

    code, stdout, stderr, running = signal_once_ngspice_runs(["characterise", "ls_wm_lh12", "--out", str(out)],
                                                             out / "characterise", tmp_path / "tools")
    assert code == 130, stderr
    assert stderr == "saddle-shift: stopped by Ctrl-C\n"
    assert "json" not in stdout
    assert files_under(out) == [earlier, out / "extracted" / "ls_wm_lh12.spice"]
    assert sorted(path.name for path in (out / "characterise").iterdir()) == ["lh12_tt"]
    assert not any(alive(pid) for pid in running)


def test_ctrl_c_stops_build_and_leaves_no_folder(tmp_path):
    out = tmp_path / "out"
    code, stdout, stderr, running = signal_once_ngspice_runs(["build", "ls_wm_lh12", "--out", str(out)], out,
                                                             tmp_path / "tools")
    assert code == 130, stderr
    assert stderr == "saddle-shift: stopped by Ctrl-C\n"
    assert "ls_wm_lh12: extracted" in stdout.splitlines()
    assert not out.exists()
    assert not any(alive(pid) for pid in running)


# figures name the corners that have results

@pytest.fixture
def results(tmp_path) -> Path:
    source = ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33_tt.json"
    for corner in ("tt", "ss"):
        folder = tmp_path / "characterise" / f"lh33_{corner}"
        folder.mkdir(parents=True)
        shutil.copy(source, folder / f"{CELL}.json")
    return tmp_path


LH33_CORNERS = "tt, ss, ss_cold, sf_cold, sf_hot, fs_cold, ff_hot"


@pytest.mark.parametrize("corner, kept, says", [
    ("ss_cold", ("tt", "ss"), f"no results of {CELL} at ss_cold, which is no Liberty corner; {CELL} has results at tt, ss"),
    ("nocorner", ("tt", "ss"), f"unknown corner nocorner; the corners of signoff/lh33.limits.toml are {LH33_CORNERS}, "
                               f"and {CELL} has results at tt, ss"),
    ("ss", ("tt",), f"no results of {CELL} at ss; {CELL} has results at tt"),
    ("tt", ("ss",), f"no results of {CELL} at tt; {CELL} has results at ss"),
    ("ss_cold", (), f"no results of {CELL} at ss_cold, which is no Liberty corner; {CELL} has no results yet; "
                    f"saddle-shift characterise {CELL} makes them at tt, ss"),
    ("nocorner", (), f"unknown corner nocorner; the corners of signoff/lh33.limits.toml are {LH33_CORNERS}, "
                     f"and {CELL} has no results yet"),
])
def test_figures_name_the_corners_with_results(results, corner, kept, says):
    for folder in (results / "characterise").iterdir():
        if folder.name.split("_", 1)[1] not in kept:
            shutil.rmtree(folder)
    line = one_error_line(run_cli("figures", CELL, "--corner", corner, "--out", str(results)))
    assert line == f"saddle-shift: {says}"


def test_figures_at_a_corner_with_results(results):
    result = run_cli("figures", CELL, "--corner", "ss", "--out", str(results))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].startswith(f"| {CELL} | 0.645 | 0.753 |")


# characterise without an extracted netlist names the step that makes it

@pytest.mark.parametrize("cell, step", [("sg13g2_LevelUp", "make kit-extract"),
                                        ("ls_wm_lh12", "make extract or saddle-shift build ls_wm_lh12")])
def test_characterise_without_a_netlist_names_its_step(tmp_path, cell, step):
    line = one_error_line(run_cli("characterise", cell, "--out", str(tmp_path)))
    assert line == (f"saddle-shift: no extracted netlist of {cell} at {tmp_path}/extracted/{cell}.spice; "
                    f"run {step} first")
    assert not any(tmp_path.iterdir())


# a stack array given to a command of slices is named as one

STACK_LINE = "saddle-shift: {name} is a stack array, not a slice; only gds, schematic, lef and build take it"


@pytest.mark.parametrize("command", [["check", "template"], ["characterise"], ["verilog"], ["figures"]],
                         ids=" ".join)
@pytest.mark.parametrize("name", ["stack_lh12", "stack_lh33"])
def test_a_stack_array_is_named_as_one(tmp_path, command, name):
    line = one_error_line(run_cli(*command, "ls_wm_lh12", name, "--out", str(tmp_path)))
    assert line == STACK_LINE.format(name=name)
    assert not any(tmp_path.iterdir())


def test_cells_lists_slices_and_stack_arrays(capsys):
    assert cli.main(["cells"]) == 0
    listed = capsys.readouterr().out.splitlines()
    assert listed == sorted(cells.CELLS) + ["stack_lh12 (stack array)", "stack_lh33 (stack array)"]
    assert cli.main(["cells", "--slices"]) == 0
    assert capsys.readouterr().out.splitlines() == sorted(cells.CELLS)
    assert cli.main(["cells", "stack_lh33", "ls_hl33"]) == 0
    assert capsys.readouterr().out.splitlines() == ["stack_lh33 (stack array)", "ls_hl33"]


def test_cells_of_slices_refuses_a_stack_array_and_an_unknown_name(capsys):
    assert cli.main(["cells", "--slices", "ls_hl33"]) == 0
    assert capsys.readouterr().out == "ls_hl33\n"
    assert cli.main(["cells", "--slices", "ls_hl33", "stack_lh33"]) == 2
    captured = capsys.readouterr()
    assert (captured.out, captured.err) == ("", STACK_LINE.format(name="stack_lh33") + "\n")
    assert cli.main(["cells", "--slices", "nosuch_cell"]) == 2
    assert "unknown cell nosuch_cell" in capsys.readouterr().err


def project_copy(folder: Path) -> Path:
    """A project root of links to ours, with a build/ of its own."""
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml", "src", "signoff", "schematics", ".venv"):
        (folder / name).symlink_to(ROOT / name)
    return folder


# make stops at the name, before gds or extract write build/. A stand-in signoff keeps extract out of the
# kit's tools, and -o keeps make from installing the copy into the shared venv.
@pytest.mark.parametrize("target", ["template-check", "lib"])
def test_make_refuses_a_stack_array_before_it_writes(tmp_path, target):
    project = project_copy(tmp_path / "project")
    stand_in = tool_folder(tmp_path / "bin")
    (stand_in / "signoff").write_text("#!/bin/sh\nexit 0\n")
    (stand_in / "signoff").chmod(0o755)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = make_environment(PATH=f"{stand_in}:{os.environ['PATH']}", HOME=home)
    result = subprocess.run(["make", "-s", "-o", ".venv/stamp", target, "CELL=stack_lh12"], capture_output=True,
                            text=True, cwd=project, env=env, timeout=300)
    assert result.returncode != 0
    messages = [line for line in result.stderr.splitlines() if line.startswith("saddle-shift: ")]
    assert messages == [STACK_LINE.format(name="stack_lh12")]
    assert not (project / "build").exists()


# check template reads the GDS that gds wrote, so a folder without it is a missing input

@pytest.mark.parametrize("case", ["empty folder", "a file"])
def test_check_template_without_gds_fails_in_one_line(tmp_path, case):
    out = tmp_path / "out"
    if case == "a file":
        out.write_text("a file, not a folder\n")
    else:
        out.mkdir()
    result = run_cli("check", "template", "--out", str(out))
    line = one_error_line(result)
    assert line == (f"saddle-shift: no GDS of ls_wm_lh12 at {out}/gds/ls_wm_lh12.gds; "
                    "draw it first with saddle-shift gds")
    assert result.stdout == ""


def test_check_template_names_the_first_missing_gds(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "ls_wm_lh12.gds").write_bytes(b"")
    line = one_error_line(run_cli("check", "template", "ls_wm_lh12", "ls_hl33", "--out", str(tmp_path)))
    assert line.startswith(f"saddle-shift: no GDS of ls_hl33 at {tmp_path}/gds/ls_hl33.gds;")


# liberty takes every cell of a family, and names the command that builds them all

LH33 = "iso_lo33 ls_dcvs_lh33 ls_hl33 ls_wm_lh33"


def test_liberty_in_an_empty_folder_names_the_family_build(tmp_path):
    line = one_error_line(run_cli("liberty", "--out", str(tmp_path)))
    assert line == (f"saddle-shift: no LEF of ls_wm_lh12 at {tmp_path}/lef/ls_wm_lh12.lef; the lh12 library needs "
                    f"every lh12 cell built, so run saddle-shift build ls_wm_lh12 --out {tmp_path} first")
    assert not any(tmp_path.iterdir())


def test_liberty_after_a_one_cell_build_names_the_family_build(tmp_path):
    # what saddle-shift build ls_wm_lh33 leaves that liberty reads
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33.lef", tmp_path / "lef")
    for corner in ("tt", "ss"):
        folder = tmp_path / "characterise" / f"lh33_{corner}"
        folder.mkdir(parents=True)
        shutil.copy(ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33_tt.json", folder / f"{CELL}.json")
    before = files_under(tmp_path)
    line = one_error_line(run_cli("liberty", "lh33", "--out", str(tmp_path)))
    assert line == (f"saddle-shift: no LEF of iso_lo33 at {tmp_path}/lef/iso_lo33.lef; the lh33 library needs "
                    f"every lh33 cell built, so run saddle-shift build {LH33} --out {tmp_path} first")
    assert files_under(tmp_path) == before


def test_liberty_in_the_default_folder_names_make_cells(tmp_path, monkeypatch, capsys):
    from saddle_shift.characterise import library

    monkeypatch.setattr(library, "LIMITS", ROOT / "signoff")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["liberty", "lh33"]) == 2
    assert capsys.readouterr().err == ("saddle-shift: no LEF of iso_lo33 at build/lef/iso_lo33.lef; the lh33 library "
                                       f"needs every lh33 cell built, so run make cells or saddle-shift build {LH33} "
                                       "first\n")
    assert not any(tmp_path.iterdir())
