import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from saddle_shift import cells, cli, kit
from saddle_shift.draw import layers
from saddle_shift.spice import runner

from conftest import real_pdk_root

ROOT = Path(__file__).resolve().parents[1]
CELL = "ls_wm_lh33"


def files_under(folder: Path) -> list:
    return sorted(path for path in folder.rglob("*") if path.is_file())


def error_line(capsys) -> str:
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert lines[0].startswith("saddle-shift: ")
    return lines[0]


def make_kit(pdk: Path, *parts: str, without: str | None = None) -> Path:
    """A kit of links to the real kit's files of the named parts, less one file."""
    real = real_pdk_root()
    (pdk / kit.KIT).mkdir(parents=True, exist_ok=True)
    for name in parts:
        for relative in kit.PARTS[name].files:
            path = pdk / relative
            if relative == without or path.is_symlink():
                continue
            path.parent.mkdir(parents=True, exist_ok=True)
            path.symlink_to(real / relative)
    return pdk


def first_part(relative: str) -> kit.Part:
    return next(part for part in kit.PARTS.values() if relative in part.files)


@pytest.fixture
def home(tmp_path, monkeypatch) -> Path:
    folder = tmp_path / "home"
    (folder / ".xschem").mkdir(parents=True)
    monkeypatch.setenv("HOME", str(folder))
    return folder


# an empty --out

def commands_with_out(out: str) -> list:
    views = [[name, CELL, "--out", out] for name in ("gds", "schematic", "lef", "build")]
    rest = [["check", "template", "--out", out], ["characterise", "--out", out], ["liberty", "--out", out],
            ["verilog", "--out", out], ["figures", CELL, "--out", out]]
    return views + rest


@pytest.mark.parametrize("command", commands_with_out(""), ids=lambda command: " ".join(command[:2]))
def test_empty_out_is_refused(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(tmp_path)
    assert cli.main(command) == 2
    assert error_line(capsys) == "saddle-shift: --out is empty; it must name the output folder"
    assert list(tmp_path.iterdir()) == []


def test_empty_out_is_refused_by_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "saddle_shift.cli", "gds", "--out", ""], capture_output=True,
                            text=True, cwd=tmp_path, env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"),
                                                          "PDK_ROOT": str(real_pdk_root())})
    assert result.returncode == 2
    assert result.stderr == "saddle-shift: --out is empty; it must name the output folder\n"
    assert list(tmp_path.iterdir()) == []


def test_out_of_one_letter_is_a_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["gds", CELL, "--out", "x"]) == 0
    assert files_under(tmp_path) == [tmp_path / "x" / "gds" / f"{CELL}.gds"]


# an empty or partial kit

def every_command(out: Path) -> list:
    return [["setup"], ["rules", "check"], *commands_with_out(str(out)), ["cells"], ["template"]]


@pytest.mark.parametrize("command", every_command(Path("out")), ids=lambda command: " ".join(command[:2]))
def test_empty_kit_is_refused_naming_the_first_missing_part(tmp_path, monkeypatch, capsys, command):
    pdk = tmp_path / "pdk"
    (pdk / kit.KIT).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.chdir(tmp_path)
    assert cli.main(command) == 2
    assert error_line(capsys) == (f"saddle-shift: no KLayout tech files in the {kit.KIT} kit "
                                  f"({pdk / layers.LAYER_MAP} is missing)")
    assert files_under(tmp_path) == []
    assert sorted(tmp_path.iterdir()) == [pdk]


@pytest.mark.parametrize("relative", sorted({file for part in kit.PARTS.values() for file in part.files}))
def test_setup_names_each_missing_file_of_the_kit(tmp_path, monkeypatch, capsys, home, relative):
    pdk = make_kit(tmp_path / "pdk", *kit.PARTS, without=relative)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert cli.main(["setup"]) == 2
    part = first_part(relative)
    assert error_line(capsys) == f"saddle-shift: no {part.name} in the {kit.KIT} kit ({pdk / relative} is missing)"


def test_setup_passes_on_a_kit_of_exactly_its_parts(tmp_path, monkeypatch, capsys, home):
    pdk = make_kit(tmp_path / "pdk", *kit.PARTS)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert cli.main(["setup"]) == 0
    assert capsys.readouterr().out.startswith(f"setup: kit {pdk / kit.KIT}, ")


def test_a_folder_in_place_of_a_kit_file_is_refused(tmp_path, monkeypatch, capsys, home):
    relative = kit.PARTS["xschem"].files[0]
    pdk = make_kit(tmp_path / "pdk", *kit.PARTS, without=relative)
    (pdk / relative).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert cli.main(["setup"]) == 2
    assert error_line(capsys) == f"saddle-shift: no xschem setup in the {kit.KIT} kit ({pdk / relative} is not a file)"


def test_rules_check_passes_on_its_own_parts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(make_kit(tmp_path / "pdk", "klayout", "decks", "lef")))
    assert cli.main(["rules", "check"]) == 0
    assert capsys.readouterr().out.endswith("all match\n")


@pytest.mark.parametrize("part", ["decks", "lef"])
def test_rules_check_on_a_partial_kit_prints_one_line(tmp_path, monkeypatch, capsys, part):
    relative = kit.PARTS[part].files[-1]
    pdk = make_kit(tmp_path / "pdk", "klayout", "decks", "lef", without=relative)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert cli.main(["rules", "check"]) == 2
    assert error_line(capsys) == (f"saddle-shift: no {kit.PARTS[part].name} in the {kit.KIT} kit "
                                  f"({pdk / relative} is missing)")


def test_schematic_runs_on_its_own_parts(tmp_path, monkeypatch, capsys, home):
    monkeypatch.setenv("PDK_ROOT", str(make_kit(tmp_path / "pdk", "klayout", "xschem")))
    out = tmp_path / "out"
    assert cli.main(["schematic", CELL, "--out", str(out)]) == 0
    assert files_under(out) == [out / "cdl" / f"{CELL}.cdl", out / "schematic" / f"{CELL}.spice"]


@pytest.mark.parametrize("command", ["schematic", "build"])
def test_schematic_without_the_symbols_is_refused(tmp_path, monkeypatch, capsys, home, command):
    relative = kit.PARTS["xschem"].files[-1]
    pdk = make_kit(tmp_path / "pdk", "klayout", "xschem", without=relative)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    out = tmp_path / "out"
    assert cli.main([command, CELL, "--out", str(out)]) == 2
    assert error_line(capsys) == f"saddle-shift: no xschem setup in the {kit.KIT} kit ({pdk / relative} is missing)"
    assert not out.exists()


def test_characterise_without_the_models_is_refused(tmp_path, monkeypatch, capsys):
    relative = kit.PARTS["ngspice"].files[0]
    pdk = make_kit(tmp_path / "pdk", "klayout", "ngspice", without=relative)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    assert cli.main(["characterise", CELL, "--out", str(tmp_path / "out")]) == 2
    assert error_line(capsys) == f"saddle-shift: no ngspice models in the {kit.KIT} kit ({pdk / relative} is missing)"


def test_characterise_gets_past_the_kit_with_its_own_parts(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(make_kit(tmp_path / "pdk", "klayout", "ngspice")))
    assert cli.main(["characterise", CELL, "--out", str(tmp_path / "out")]) == 2
    assert "no extracted netlist of ls_wm_lh33" in error_line(capsys)


def test_the_ngspice_part_holds_what_the_runner_loads():
    files = kit.PARTS["ngspice"].files
    for name in runner.MODELS:
        assert f"{kit.NGSPICE}/models/{name}" in files
    for name in runner.OSDI:
        assert f"{kit.NGSPICE}/osdi/{name}" in files


# nothing left behind

def stand_in_tool(folder: Path, name: str, script: str) -> Path:
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return folder


@pytest.mark.parametrize("command", ["schematic", "build"])
def test_failing_xschem_leaves_no_folder(tmp_path, monkeypatch, capsys, home, command):
    tools = stand_in_tool(tmp_path / "bin", "xschem", "echo 'stand-in xschem' >&2; exit 1")

    # build looks for its later tools before it writes, and xschem must fail before they run
    for name in ("ngspice", "signoff"):
        stand_in_tool(tools, name, "exit 1")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    out = tmp_path / "out"
    assert cli.main([command, CELL, "--out", str(out)]) == 2
    assert "xschem exited 1" in error_line(capsys)
    assert not out.exists()


def test_failing_xschem_keeps_what_was_there(tmp_path, monkeypatch, capsys, home):
    tools = stand_in_tool(tmp_path / "bin", "xschem", "exit 1")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    out = tmp_path / "out"
    (out / "schematic").mkdir(parents=True)
    (out / "schematic" / "notes.txt").write_text("kept\n")
    assert cli.main(["schematic", CELL, "--out", str(out)]) == 2
    capsys.readouterr()
    assert files_under(out) == [out / "schematic" / "notes.txt"]
    assert sorted(out.iterdir()) == [out / "schematic"]


def drawn(out: Path, *names: str) -> None:
    assert cli.main(["gds", *names, "--out", str(out)]) == 0


def truncate(path: Path) -> None:
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def test_lef_of_a_truncated_gds_leaves_no_folder(tmp_path, capsys):
    out = tmp_path / "out"
    drawn(out, CELL)
    truncate(out / "gds" / f"{CELL}.gds")
    capsys.readouterr()
    assert cli.main(["lef", CELL, "--out", str(out)]) == 2
    assert "cannot be read" in error_line(capsys)
    assert sorted(out.iterdir()) == [out / "gds"]


def test_lef_stopped_at_the_second_cell_leaves_no_abstract(tmp_path, capsys):
    out = tmp_path / "out"
    drawn(out, CELL, "ls_wm_lh12")
    truncate(out / "gds" / "ls_wm_lh12.gds")
    (out / "lef").mkdir()
    (out / "lef" / "older.lef").write_text("kept\n")
    capsys.readouterr()
    assert cli.main(["lef", CELL, "ls_wm_lh12", "--out", str(out)]) == 2
    assert "ls_wm_lh12.gds cannot be read" in capsys.readouterr().err
    assert files_under(out / "lef") == [out / "lef" / "older.lef"]


def test_lef_of_a_whole_gds_is_written(tmp_path, capsys):
    out = tmp_path / "out"
    drawn(out, CELL)
    assert cli.main(["lef", CELL, "--out", str(out)]) == 0
    assert files_under(out / "lef") == [out / "lef" / f"{CELL}.lef"]


def test_verilog_without_liberty_leaves_no_folder(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["verilog", CELL, "--out", str(out)]) == 2
    assert error_line(capsys) == (f"saddle-shift: no Liberty file for {CELL} at {out}/lib/lh33_tt.lib; "
                                  "write it first with saddle-shift liberty")
    assert not out.exists()


def test_verilog_of_a_garbled_liberty_leaves_no_folder(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "lib").mkdir(parents=True)
    (out / "lib" / "lh33_tt.lib").write_text("library (lh33_tt) {\n  cell (ls_wm_lh33) {\n")
    assert cli.main(["verilog", CELL, "--out", str(out)]) == 1
    assert "is not a readable Liberty file" in capsys.readouterr().err
    assert sorted(out.iterdir()) == [out / "lib"]


def test_verilog_of_the_committed_liberty_is_written(tmp_path, capsys):
    out = tmp_path / "out"
    (out / "lib").mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "lh33_tt.lib", out / "lib")
    assert cli.main(["verilog", CELL, "--out", str(out)]) == 0
    assert (out / "verilog" / f"{CELL}.v").is_file()


def test_liberty_stopped_at_the_second_corner_leaves_no_file(tmp_path, monkeypatch, capsys):
    out = tmp_path / "out"
    (out / "lef").mkdir(parents=True)
    (out / "characterise" / "lh33_tt").mkdir(parents=True)
    result = json.loads((ROOT / "tests" / "cases" / "characterise" / "ls_wm_lh33_tt.json").read_text())
    members = sorted(name for name, module in cells.CELLS.items() if module.FAMILY == "lh33")
    for name in members:
        shutil.copy(ROOT / "lef" / f"{name}.lef", out / "lef")
        (out / "characterise" / "lh33_tt" / f"{name}.json").write_text(json.dumps({**result, "cell": name}))
    monkeypatch.chdir(ROOT)
    assert cli.main(["liberty", "lh33", "--out", str(out)]) == 2
    assert f"no results of {members[0]} at ss" in error_line(capsys)
    assert not (out / "lib").exists()


# make setup

STAND_IN_PYTHON = """#!/bin/sh
[ "$1 $2" = "-m venv" ] || exec {python} "$@"
mkdir -p "$3/bin"
cat > "$3/bin/pip" <<'END'
#!/bin/sh
case " $* " in *" --quiet "*|*" -q "*) ;; *) echo "Successfully installed saddle-shift" ;; esac
case " $* " in *" --disable-pip-version-check "*) ;; *) echo "[notice] A new release of pip is available" >&2 ;; esac
END
printf '#!/bin/sh\\nexec %s "$@"\\n' "{python}" > "$3/bin/python"
chmod +x "$3/bin/pip" "$3/bin/python"
"""


def test_make_setup_prints_one_line_on_the_run_that_makes_the_venv(tmp_path, home):
    # a stand-in for python3 makes a venv whose pip is as loud as the real one unless quieted,
    # and runs the kit's check before the venv with the real interpreter
    python = tmp_path / "python3"
    python.write_text(STAND_IN_PYTHON.replace("{python}", sys.executable))
    python.chmod(0o755)
    venv = tmp_path / "venv"
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": str(real_pdk_root()), "HOME": str(home)}
    result = subprocess.run(["make", "setup", f"PYTHON={python}", f"VENV={venv}"], capture_output=True, text=True,
                            cwd=ROOT, env=environment, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert len(result.stdout.splitlines()) == 1, result.stdout
    assert result.stdout.startswith("setup: kit ")
    assert (venv / "stamp").is_file()
