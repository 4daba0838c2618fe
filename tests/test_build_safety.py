import json
import os
import re
import shutil
import signal
import socket
import stat
import subprocess
from dataclasses import asdict
from pathlib import Path

import pytest

from saddle_shift import cells, cli, flow
from saddle_shift.characterise import harness, library
from saddle_shift.limits import corners

from commands import ROOT, alive, environment, files_under, one_error_line, run_cli, signal_once_ngspice_runs
from conftest import real_pdk_root

CELL = "ls_wm_lh33"
EXTRACTED = ROOT / "tests" / "fixtures" / "ls_wm_lh33_extracted.spice"

# the files that a build of ls_wm_lh33 places, relative to OUT
VIEWS = ["gds/ls_wm_lh33.gds", "schematic/ls_wm_lh33.spice", "cdl/ls_wm_lh33.cdl", "lef/ls_wm_lh33.lef",
         "extracted/ls_wm_lh33.spice", "characterise/lh33_tt/ls_wm_lh33.json",
         "characterise/lh33_ss/ls_wm_lh33.json", "lib/ls_wm_lh33_tt.lib", "lib/ls_wm_lh33_ss.lib",
         "verilog/ls_wm_lh33.v"]


def snapshot(folder: Path) -> dict:
    """Kind, modification time and contents of everything under folder, hidden entries too."""
    state = {}
    for path in [folder, *folder.rglob("*")]:
        info = path.lstat()
        contents = path.read_bytes() if stat.S_ISREG(info.st_mode) else None
        state[str(path.relative_to(folder))] = (stat.S_IFMT(info.st_mode), info.st_mtime_ns, contents)
    return state


def home(tmp_path: Path) -> Path:
    folder = tmp_path / "home"
    folder.mkdir(exist_ok=True)
    return folder


def failing_signoff(folder: Path) -> Path:
    folder.mkdir()
    (folder / "signoff").write_text('#!/bin/sh\necho "FAIL  stand-in: no extraction"\nexit 1\n')
    (folder / "signoff").chmod(0o755)
    return folder


@pytest.fixture
def lock():
    """Make a file or folder unwritable: immutable for root, whom permission bits do not stop."""
    locked = []

    def lock(path: Path) -> None:
        if os.geteuid() == 0:
            subprocess.run(["chattr", "+i", str(path)], check=True, capture_output=True)
        else:
            path.chmod(0o555 if path.is_dir() else 0o444)
        locked.append(path)
        assert not os.access(path, os.W_OK)

    yield lock
    for path in locked:
        if os.geteuid() == 0:
            subprocess.run(["chattr", "-i", str(path)], check=True, capture_output=True)
        else:
            path.chmod(0o755 if path.is_dir() else 0o644)


# an unwritable destination is refused before anything is drawn or replaced

def earlier_build(out: Path) -> None:
    for relative in VIEWS:
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{relative} of an earlier build\n")


def verilog_locked(out: Path, lock) -> tuple:
    lock(out / "verilog")
    return out / "verilog", "Permission denied"


def verilog_a_file(out: Path, lock) -> tuple:
    shutil.rmtree(out / "verilog")
    (out / "verilog").write_text("a file where the verilog folder goes\n")
    return out / "verilog", "Not a directory"


def liberty_locked(out: Path, lock) -> tuple:
    lock(out / "lib" / f"{CELL}_ss.lib")
    return out / "lib" / f"{CELL}_ss.lib", "Permission denied"


def liberty_a_folder(out: Path, lock) -> tuple:
    (out / "lib" / f"{CELL}_ss.lib").unlink()
    (out / "lib" / f"{CELL}_ss.lib" / "held").mkdir(parents=True)
    return out / "lib" / f"{CELL}_ss.lib", "Is a directory"


def out_locked(out: Path, lock) -> tuple:
    lock(out)
    return out, "Permission denied"


@pytest.mark.parametrize("damage", [verilog_locked, verilog_a_file, liberty_locked, liberty_a_folder, out_locked],
                         ids=lambda damage: damage.__name__)
def test_build_into_an_unwritable_destination_changes_nothing(tmp_path, lock, damage):
    out = tmp_path / "out"
    earlier_build(out)
    culprit, reason = damage(out, lock)
    before = snapshot(out)
    result = run_cli("build", CELL, "--out", str(out), env=environment(HOME=home(tmp_path)))
    assert snapshot(out) == before
    assert one_error_line(result) == f"saddle-shift: cannot make or write {culprit} ({reason})"
    assert result.stdout == ""


@pytest.mark.parametrize("late", [False, True], ids=["staged file", "model written after the move"])
def test_placing_checks_every_destination_before_the_first_move(tmp_path, lock, late):
    stage, out = tmp_path / "stage", tmp_path / "out"
    written = []
    for relative in VIEWS:
        (out / relative).parent.mkdir(parents=True, exist_ok=True)
        (out / relative).write_text("earlier\n")
        if late and relative.startswith("verilog/"):
            continue
        (stage / relative).parent.mkdir(parents=True, exist_ok=True)
        (stage / relative).write_text("staged\n")
        written.append(stage / relative)
    model = out / "verilog" / f"{CELL}.v"
    lock(model if late else model.parent)
    before = snapshot(out)
    with pytest.raises(PermissionError) as error:
        flow.place(written, stage, out, [Path("verilog", f"{CELL}.v")] if late else [])
    assert error.value.filename == str(model if late else model.parent)
    assert snapshot(out) == before
    assert all(path.read_text() == "staged\n" for path in written)


# a failed extraction names a log that is still there

def kit_without_magic(tmp_path: Path) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 links to every part of the real kit except Magic's tech files."""
    kit = real_pdk_root() / "ihp-sg13g2"
    copy = tmp_path / "pdk" / "ihp-sg13g2"
    (copy / "libs.tech").mkdir(parents=True)
    for entry in kit.iterdir():
        if entry.name != "libs.tech":
            (copy / entry.name).symlink_to(entry)
    for entry in (kit / "libs.tech").iterdir():
        if entry.name != "magic":
            (copy / "libs.tech" / entry.name).symlink_to(entry)
    return tmp_path / "pdk"


def test_failed_extraction_names_a_log_that_exists(tmp_path):
    out = tmp_path / "out"
    result = run_cli("build", "ls_wm_lh12", "--out", str(out),
                     env=environment(HOME=home(tmp_path), PDK_ROOT=kit_without_magic(tmp_path)))
    line = one_error_line(result, code=1)
    assert line.startswith("saddle-shift: signoff extract signoff/lh12.toml exited 1: FAIL  ls_wm_lh12: ")
    log = out / "extract-ls_wm_lh12.log"
    assert line.endswith(str(log))
    assert log.stat().st_size > 0
    assert files_under(out) == [log]


def test_a_kept_log_is_one_under_the_scratch_root(tmp_path):
    root, out = (tmp_path / "root").resolve(), tmp_path / "out"
    (root / "build" / "signoff").mkdir(parents=True)
    (root / "build" / "signoff" / "extract.log").write_text("the extraction's log\n")
    (tmp_path / "outside.log").write_text("a file outside the scratch root\n")
    out.mkdir()
    config, names = Path("signoff/lh12.toml"), ["ls_wm_lh12", "stack_lh12"]

    line = flow.keep_log("FAIL  stack_lh12: stopped; see build/signoff/extract.log.", config, names, root, out)
    assert line == f"FAIL  stack_lh12: stopped; see {out}/extract-stack_lh12.log."
    line = flow.keep_log("SIGNOFF ERROR (see 'build/signoff/extract.log')", config, names, root, out)
    assert line == f"SIGNOFF ERROR (see '{out}/extract-lh12.log')"
    assert sorted(path.name for path in out.iterdir()) == ["extract-lh12.log", "extract-stack_lh12.log"]
    assert (out / "extract-lh12.log").read_text() == "the extraction's log\n"

    for named in ("../outside.log", str(tmp_path / "outside.log"), "build/signoff/missing.log", "build/signoff"):
        line = f"FAIL  ls_wm_lh12: stopped; see {named}"
        assert flow.keep_log(line, config, names, root, out) == line
    assert not (out / "extract-ls_wm_lh12.log").exists()


def test_a_build_that_places_the_views_removes_the_kept_log(tmp_path, monkeypatch, capsys):
    # signoff extract and the harness are stood in for, so the build reaches the move in seconds
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "signoff").write_text(f"#!/bin/sh\nmkdir -p build/extracted\ncp {EXTRACTED} build/extracted/{CELL}.spice\n")
    (tools / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("HOME", str(home(tmp_path)))

    # the typical result stands in at both corners, each with its own corner's supplies
    def characterise(names, out, done=None):
        written = []
        result = json.loads((ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33_tt.json").read_text())
        for corner in corners(ROOT / "signoff" / "lh33.limits.toml", ("tt", "ss")):
            path = out / "characterise" / f"lh33_{corner.name}" / f"{CELL}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({**result, "corner": asdict(corner)}))
            written.append(path)
        return written

    monkeypatch.setattr(library, "characterise", characterise)
    out = tmp_path / "out"
    out.mkdir()
    kept = {out / f"extract-{name}.log": "an earlier failure\n" for name in (CELL, "ls_hl33")}
    for path, text in kept.items():
        path.write_text(text)
    assert cli.main(["build", CELL, "--out", str(out)]) == 0, capsys.readouterr().err
    assert files_under(out) == sorted([out / relative for relative in VIEWS] + [out / "extract-ls_hl33.log"])


# SIGTERM, and the staging folder of a build that was killed

def test_sigterm_stops_build_and_leaves_no_folder(tmp_path):
    out = tmp_path / "out"
    code, stdout, stderr, running = signal_once_ngspice_runs(["build", "ls_wm_lh12", "--out", str(out)], out,
                                                             tmp_path / "tools", signal.SIGTERM,
                                                             HOME=home(tmp_path))
    assert code == 128 + signal.SIGTERM, stderr
    assert stderr == "saddle-shift: stopped by SIGTERM\n"
    assert "ls_wm_lh12: extracted" in stdout.splitlines()
    assert not out.exists()
    assert not any(alive(pid) for pid in running)


def test_sigterm_stops_characterise_and_removes_its_run_folders(tmp_path):
    out = tmp_path / "out"
    (out / "extracted").mkdir(parents=True)
    shutil.copy(EXTRACTED, out / "extracted" / f"{CELL}.spice")
    code, stdout, stderr, running = signal_once_ngspice_runs(["characterise", CELL, "--out", str(out)],
                                                             out / "characterise", tmp_path / "tools",
                                                             signal.SIGTERM, HOME=home(tmp_path))
    assert code == 128 + signal.SIGTERM, stderr
    assert stderr == "saddle-shift: stopped by SIGTERM\n"
    assert files_under(out) == [out / "extracted" / f"{CELL}.spice"]
    assert sorted(path.name for path in out.iterdir()) == ["extracted"]
    assert not any(alive(pid) for pid in running)


def test_next_build_removes_the_staging_folder_of_a_killed_build(tmp_path):
    out = tmp_path / "out"
    code, _, _, running = signal_once_ngspice_runs(["build", "ls_wm_lh12", "--out", str(out)], out,
                                                   tmp_path / "tools", signal.SIGKILL, HOME=home(tmp_path))

    # the held ngspice runs have sessions of their own, so the kill did not reach them
    for pid in running:
        try:
            os.killpg(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    assert code == -signal.SIGKILL
    killed = [path.name for path in out.glob(".build-*")]
    assert len(killed) == 1
    dead = killed[0].rsplit("-", 2)[1]

    # a build still running on this host, one on another host, and folders named in no known way are kept
    host = socket.gethostname()
    kept = [f".build-{host}-{os.getpid()}-running", f".build-nohost-{dead}-elsewhere", ".build-unnamed",
            f".build-{host}-x{dead}-garbled"]
    for name in kept:
        (out / name / "build" / "gds").mkdir(parents=True)
        (out / name / "build" / "gds" / "ls_wm_lh12.gds").write_text("staged\n")
    result = run_cli("build", "ls_wm_lh12", "--out", str(out),
                     env=environment(HOME=home(tmp_path),
                                     PATH=f"{failing_signoff(tmp_path / 'bin')}{os.pathsep}{os.environ['PATH']}"))
    assert one_error_line(result, code=1).startswith("saddle-shift: signoff extract signoff/lh12.toml exited 1")
    assert sorted(path.name for path in out.glob(".build-*")) == sorted(kept)
    assert all((out / name / "build" / "gds" / "ls_wm_lh12.gds").is_file() for name in kept)


# no OUT may reach the project's committed views

@pytest.fixture
def clone(tmp_path) -> Path:
    """The committed views and signoff configurations of the clone, copied, with a layout to abstract."""
    root = tmp_path / "clone"
    for name in ("signoff", "lef", "lib", "verilog"):
        shutil.copytree(ROOT / name, root / name)
    (root / "gds").mkdir()
    cells.build(cells.CELLS[CELL], root / "gds")
    return root


ROOTS = {
    "build .": ["build", CELL, "--out", "."],
    "build to the absolute root": ["build", CELL, "--out", "{clone}"],
    "lef .": ["lef", CELL, "--out", "."],
    "lef lef/..": ["lef", CELL, "--out", "lef/.."],
    "liberty .": ["liberty", "--out", "."],
    "verilog .": ["verilog", "--out", "."],
}


@pytest.mark.parametrize("case", sorted(ROOTS))
def test_the_project_root_is_refused_as_out(tmp_path, clone, case):
    arguments = [argument.format(clone=clone) for argument in ROOTS[case]]
    before = snapshot(clone)
    result = run_cli(*arguments, env=environment(HOME=home(tmp_path)), cwd=clone)
    assert snapshot(clone) == before
    out = arguments[-1]
    assert one_error_line(result) == (f"saddle-shift: --out {out} is the project's root, whose lef/, lib/ and "
                                      "verilog/ hold the committed views; name another folder, such as build")
    assert result.stdout == ""


@pytest.mark.parametrize("command, view", [(["build", CELL], "lef"), (["liberty"], "lib"), (["verilog"], "verilog")])
def test_a_view_folder_linked_to_a_committed_one_is_refused(tmp_path, clone, command, view):
    out = tmp_path / "elsewhere"
    out.mkdir()
    (out / view).symlink_to(clone / view, target_is_directory=True)
    if view != "lib":
        shutil.copytree(clone / "lib", out / "lib")
    before = snapshot(clone)
    result = run_cli(*command, "--out", str(out), env=environment(HOME=home(tmp_path)), cwd=clone)
    assert snapshot(clone) == before
    assert one_error_line(result) == (f"saddle-shift: {out}/{view} is the project's committed {view}/ folder; "
                                      "name another --out folder, such as build")


def test_the_clone_of_the_sources_is_refused_from_another_folder(tmp_path, clone, monkeypatch, capsys):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    monkeypatch.setattr(flow, "SOURCES", clone, raising=False)
    before = snapshot(clone)
    code = cli.main(["verilog", "--out", str(clone)])
    assert snapshot(clone) == before
    assert code == 2
    assert capsys.readouterr().err.startswith(f"saddle-shift: --out {clone} is the project's root")


# every command takes a name given twice once

def stand_in_harness(monkeypatch) -> list:
    """Replace the harness by one that records the cells and corners asked for and measures nothing."""
    from dataclasses import asdict

    asked = []

    def characterise(items, done=None):
        asked.extend((target.name, corner.name) for target, corner, _ in items)
        for target, corner, _ in items:
            done(harness.Progress(target.name, corner.name, 6, 1.5))
        return [harness.Result(target.name, asdict(corner), [], []) for target, corner, _ in items]

    monkeypatch.setattr(harness, "characterise", characterise)
    return asked


def prepare_layouts(out: Path, monkeypatch) -> None:
    (out / "gds").mkdir()
    for name in (CELL, "ls_hl33"):
        cells.build(cells.CELLS[name], out / "gds")


def prepare_home(out: Path, monkeypatch) -> None:
    (out / "home").mkdir()
    monkeypatch.setenv("HOME", str(out / "home"))


def write_netlists(out: Path) -> None:
    (out / "extracted").mkdir()
    for name in (CELL, "ls_hl33"):
        (out / "extracted" / f"{name}.spice").write_text(f".subckt {name} A Y VDDL VDDH VSS\n.ends\n")


def prepare_netlists(out: Path, monkeypatch) -> None:
    write_netlists(out)
    stand_in_harness(monkeypatch)


def prepare_liberty(out: Path, monkeypatch) -> None:
    (out / "lib").mkdir()
    shutil.copy(ROOT / "lib" / "lh33_tt.lib", out / "lib")


def prepare_results(out: Path, monkeypatch) -> None:
    (out / "characterise" / "lh33_tt").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33_tt.json",
                out / "characterise" / "lh33_tt" / f"{CELL}.json")


def prepare_families(out: Path, monkeypatch) -> None:
    monkeypatch.setattr(library, "write_libraries",
                        lambda families, folder: [folder / "lib" / f"{family}_tt.lib" for family in families])


def prepare_nothing(out: Path, monkeypatch) -> None:
    pass


# each command, the cells it is given and what it needs first
TWICE = {
    "gds": (["gds"], [CELL, "ls_hl33"], prepare_nothing),
    "schematic": (["schematic"], [CELL, "ls_hl33"], prepare_home),
    "lef": (["lef"], [CELL, "ls_hl33"], prepare_layouts),
    "check template": (["check", "template"], [CELL, "ls_hl33"], prepare_layouts),
    "characterise": (["characterise"], [CELL, "ls_hl33"], prepare_netlists),
    "verilog": (["verilog"], [CELL, "ls_hl33"], prepare_liberty),
    "figures": (["figures"], [CELL], prepare_results),
}


@pytest.mark.parametrize("case", sorted(TWICE))
def test_a_cell_named_twice_is_taken_once(tmp_path, monkeypatch, capsys, case):
    command, names, prepare = TWICE[case]
    out = tmp_path / "out"
    out.mkdir()
    prepare(out, monkeypatch)
    assert cli.main([*command, *names, "--out", str(out)]) == 0
    once = capsys.readouterr().out
    assert once
    assert cli.main([*command, *names, *names, names[0], "--out", str(out)]) == 0
    assert capsys.readouterr().out == once


def test_a_stack_named_twice_is_drawn_once(tmp_path, capsys):
    assert cli.main(["gds", "stack_lh33", CELL, "stack_lh33", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [str(tmp_path / "gds" / "stack_lh33.gds"),
                                                    str(tmp_path / "gds" / f"{CELL}.gds")]


def test_a_family_named_twice_is_written_once(tmp_path, monkeypatch, capsys):
    prepare_families(tmp_path, monkeypatch)
    assert cli.main(["liberty", "lh33", "lh12", "lh33", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [str(tmp_path / "lib" / "lh33_tt.lib"),
                                                    str(tmp_path / "lib" / "lh12_tt.lib")]


def test_characterise_asks_the_harness_once_for_a_cell_named_twice(tmp_path, monkeypatch, capsys):
    write_netlists(tmp_path)
    asked = stand_in_harness(monkeypatch)
    assert cli.main(["characterise", CELL, CELL, "--out", str(tmp_path)]) == 0
    assert asked == [(CELL, "tt"), (CELL, "ss")]


def test_characterise_of_a_cell_named_twice_runs_ngspice_once_per_corner(tmp_path):
    (tmp_path / "extracted").mkdir()
    shutil.copy(EXTRACTED, tmp_path / "extracted" / f"{CELL}.spice")
    result = run_cli("characterise", CELL, CELL, "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert sorted(re.sub(r": \d+ runs, .*", "", line) for line in lines[:2]) == [f"{CELL} ss", f"{CELL} tt"]
    assert lines[2:] == [str(tmp_path / "characterise" / f"lh33_{corner}" / f"{CELL}.json") for corner in ("tt", "ss")]


# a stack array built alone

def test_a_stack_array_alone_gets_its_views(tmp_path):
    out = tmp_path / "out"
    result = run_cli("build", "stack_lh12", "--out", str(out), env=environment(HOME=home(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert files_under(out) == sorted(out / view / f"stack_lh12.{suffix}" for view, suffix in
                                      (("gds", "gds"), ("schematic", "spice"), ("lef", "lef"),
                                       ("extracted", "spice")))
