"""benches/run.sh with stand-ins for ngspice: its settings, ngspice's own errors, and Ctrl-C."""
import os
import re
import signal
import subprocess
import time
from pathlib import Path

import pytest

from conftest import real_pdk_root

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run.sh"
DECK = "ls_wm_lh33_dc.sp"
NETLIST = ROOT / "tests" / "cases" / "benches" / "band_high_stand_in.spice"
FAILED = re.compile(r"^run\.sh: ngspice failed, see (\S+)/run\.log$")
FOLDER = re.compile(r"^run\.sh: run folder (\S+)$", re.MULTILINE)

# stand-ins for ngspice
RAN = '#!/bin/sh\ntouch "{marker}"\necho "ran = 1"\n'
SLOW = '#!/bin/sh\necho "$$ $PWD" > "{marker}"\nexec sleep 600\n'
LAST_LINES = "#!/bin/sh\nfor line in 1 2 3 4 5 6 7 8; do echo \"line $line\"; done\nexit 3\n"
ONE_ERROR = "#!/bin/sh\necho 'Circuit: stand-in'\necho 'ERROR: no such model'\necho 'last line'\nexit 1\n"


def environment(tmp_path: Path, script: str | None) -> dict:
    """PATH with the stand-in first (or the real ngspice alone), and a run folder and TMPDIR in tmp_path."""
    path = "/usr/local/bin:/usr/bin:/bin"
    if script is not None:
        tools = tmp_path / "tools"
        tools.mkdir()
        (tools / "ngspice").write_text(script.format(marker=tmp_path / "ngspice_ran"))
        (tools / "ngspice").chmod(0o755)
        path = f"{tools}:{path}"
    return {"PATH": path, "PDK_ROOT": str(real_pdk_root()), "BENCH_OUT": str(tmp_path / "bench"),
            "TMPDIR": str(tmp_path)}


def run(tmp_path: Path, *settings: str, corner: str = "tt", deck: str = DECK, script: str | None = RAN):
    return subprocess.run([str(RUN), deck, corner, str(NETLIST), *settings], capture_output=True, text=True,
                          cwd=ROOT, env=environment(tmp_path, script))


def run_folders(tmp_path: Path) -> list[Path]:
    bench = tmp_path / "bench"
    return sorted(bench.iterdir()) if bench.is_dir() else []


# settings that run

@pytest.mark.parametrize("settings, corner, lines", [
    (["vddl=3.3"], "tt", [".param vddl=3.3 vddh=3.3 edge=50p"]),
    (["vddl=3"], "ss", [".param vddl=3 vddh=3 edge=50p"]),
    (["vddl=1e-9"], "tt", [".param vddl=1e-9 vddh=3.3 edge=50p"]),
    (["vddh=1.1", "vddl=1.1"], "tt", [".param vddl=1.1 vddh=1.1 edge=50p"]),
    (["vddl=1.1", "vddh=1.1"], "tt", [".param vddl=1.1 vddh=1.1 edge=50p"]),
    (["vddl=.5"], "tt", [".param vddl=.5 vddh=3.3 edge=50p"]),
    (["vddl=1."], "tt", [".param vddl=1. vddh=3.3 edge=50p"]),
    (["period=5e-9"], "tt", [".param period=5e-9"]),
    (["period=2.5E-09"], "tt", [".param period=2.5E-09"]),
    (["period=1e-12"], "tt", [".param period=1e-12"]),
    (["temp=-273.14"], "tt", [".temp -273.14"]),
    (["temp=200"], "tt", [".temp 200"]),
    (["temp=-40"], "tt", [".temp -40"]),
], ids=["vddl_at_vddh", "vddl_at_vddh_of_ss", "vddl_just_above_zero", "vddh_then_vddl_equal",
        "vddl_then_vddh_equal", "leading_point", "trailing_point", "exponent", "upper_case_exponent",
        "short_period", "temp_just_above_absolute_zero", "temp_at_200", "temp_negative"])
def test_plain_setting_in_range_reaches_the_deck(tmp_path, settings, corner, lines):
    result = run(tmp_path, *settings, corner=corner)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ran = 1\n"
    written = (Path(FOLDER.search(result.stderr).group(1)) / "corner.spice").read_text().splitlines()
    assert all(line in written for line in lines), written


def test_bench_out_holds_the_run_folder(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert run_folders(tmp_path) == [Path(FOLDER.search(result.stderr).group(1))]


# settings refused before ngspice runs

NOT_PLAIN = "needs a plain number such as 1.2 or 5e-9, without a scale suffix"


@pytest.mark.parametrize("settings, corner, message", [
    (["vddl=0"], "tt", "VDDL 0 V must be above 0 V and at most VDDH (3.3 V)"),
    (["vddl=-3"], "tt", "VDDL -3 V must be above 0 V and at most VDDH (3.3 V)"),
    (["vddl=3.3001"], "tt", "VDDL 3.3001 V must be above 0 V and at most VDDH (3.3 V)"),
    (["vddl=3.1"], "ss", "VDDL 3.1 V must be above 0 V and at most VDDH (3 V)"),
    (["vddh=1.0", "vddl=1.1"], "tt", "VDDL 1.1 V must be above 0 V and at most VDDH (1.0 V)"),
    (["vddl=1.1", "vddh=1.0"], "tt", "VDDL 1.1 V must be above 0 V and at most VDDH (1.0 V)"),
    (["vddh=1.0"], "tt", "VDDL 1.2 V must be above 0 V and at most VDDH (1.0 V)"),
    (["vddh=0"], "tt", "VDDH 0 V must be above 0 V"),
    (["vddh=-3.3", "vddl=-3.3"], "tt", "VDDH -3.3 V must be above 0 V"),
    (["period=0"], "tt", "period 0 s must be above 0 s"),
    (["period=-1e-9"], "tt", "period -1e-9 s must be above 0 s"),
    (["period=1e-400"], "tt", "period 1e-400 s must be above 0 s"),
    (["temp=-273.15"], "tt", "temperature -273.15 C must be above -273.15 C and at most 200 C"),
    (["temp=200.01"], "tt", "temperature 200.01 C must be above -273.15 C and at most 200 C"),
    (["vddl=1e"], "tt", f"setting vddl=1e {NOT_PLAIN}"),
    (["vddl=1meg"], "tt", f"setting vddl=1meg {NOT_PLAIN}"),
    (["vddl=1m"], "tt", f"setting vddl=1m {NOT_PLAIN}"),
    (["period=50p"], "tt", f"setting period=50p {NOT_PLAIN}"),
    (["period=20u"], "tt", f"setting period=20u {NOT_PLAIN}"),
    (["vddl=1.2V"], "tt", f"setting vddl=1.2V {NOT_PLAIN}"),
    (["vddl="], "tt", f"setting vddl= {NOT_PLAIN}"),
    (["vddl=inf"], "tt", f"setting vddl=inf {NOT_PLAIN}"),
    (["vddl=nan"], "tt", f"setting vddl=nan {NOT_PLAIN}"),
    (["vddl=1e999"], "tt", f"setting vddl=1e999 {NOT_PLAIN}"),
    (["vddl=1.2.3"], "tt", f"setting vddl=1.2.3 {NOT_PLAIN}"),
    (["vddl=--1"], "tt", f"setting vddl=--1 {NOT_PLAIN}"),
    (["vddl=+1.2"], "tt", f"setting vddl=+1.2 {NOT_PLAIN}"),
    (["vddl= 1.2"], "tt", f"setting vddl= 1.2 {NOT_PLAIN}"),
    (["vddl=1,2"], "tt", f"setting vddl=1,2 {NOT_PLAIN}"),
    (["vddl=0x1"], "tt", f"setting vddl=0x1 {NOT_PLAIN}"),
    (["vddl=\u0661"], "tt", f"setting vddl=\u0661 {NOT_PLAIN}"),
    (["temp=hot"], "tt", f"setting temp=hot {NOT_PLAIN}"),
    (["vddl"], "tt", "unknown setting vddl"),
    (["VDDL=1.2"], "tt", "unknown setting VDDL=1.2"),
], ids=["vddl_zero", "vddl_negative", "vddl_just_above_vddh", "vddl_above_vddh_of_ss", "vddh_then_vddl_above",
        "vddl_above_then_vddh", "vddh_below_corner_vddl", "vddh_zero", "vddh_negative", "period_zero",
        "period_negative", "period_underflow", "temp_absolute_zero", "temp_just_above_200", "exponent_cut_short",
        "mega_suffix", "milli_suffix", "pico_suffix", "micro_suffix", "unit", "empty", "inf", "nan", "overflow",
        "two_points", "two_signs", "plus_sign", "space", "comma", "hex", "other_digit", "word", "no_equals",
        "upper_case_name"])
def test_bad_setting_stops_before_ngspice(tmp_path, settings, corner, message):
    result = run(tmp_path, *settings, corner=corner)
    assert result.returncode == 2
    assert result.stderr == f"run.sh: {message}\n"
    assert result.stdout == ""
    assert not (tmp_path / "ngspice_ran").exists()
    assert run_folders(tmp_path) == []


# ngspice's own errors

def test_failed_ngspice_prints_its_error_lines(tmp_path):
    # The static decks are signoff's own and include no dut.spice, so ngspice stops on an unknown subcircuit.
    result = run(tmp_path, deck="ls_wm_lh33_static.sp", script=None)
    assert result.returncode == 1
    *lines, last = result.stderr.splitlines()
    folder = Path(FAILED.match(last).group(1))
    log = (folder / "run.log").read_text().splitlines()
    assert lines == [line for line in log if "error" in line.lower()]
    assert any(line.startswith("Error: unknown subckt") for line in lines)


def test_failed_ngspice_prints_only_its_lines_that_say_error(tmp_path):
    result = run(tmp_path, script=ONE_ERROR)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert lines[0] == "ERROR: no such model"
    assert FAILED.match(lines[1]) and len(lines) == 2


def test_failed_ngspice_without_an_error_line_prints_its_last_lines(tmp_path):
    result = run(tmp_path, script=LAST_LINES)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert lines[:-1] == [f"line {index}" for index in range(4, 9)]
    assert FAILED.match(lines[-1])


# Ctrl-C and kill

def alive(pid: int) -> bool:
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def default_sigint():
    # pytest may run under a shell that ignores SIGINT, and a shell cannot trap a signal it was started ignoring.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


@pytest.mark.parametrize("sent, code, group", [(signal.SIGINT, 130, True), (signal.SIGINT, 130, False),
                                              (signal.SIGTERM, 143, False)],
                         ids=["ctrl_c", "int_to_run_sh", "term_to_run_sh"])
def test_stop_ends_ngspice_and_removes_the_run_folder(tmp_path, sent, code, group):
    marker = tmp_path / "ngspice_ran"
    process = subprocess.Popen([str(RUN), DECK, "tt", str(NETLIST)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, cwd=ROOT, env=environment(tmp_path, SLOW), start_new_session=True,
                               preexec_fn=default_sigint)
    ngspice = None
    try:
        for _ in range(3000):
            if marker.is_file() and marker.read_text().endswith("\n"):
                pid, folder = marker.read_text().split(maxsplit=1)
                ngspice, folder = int(pid), Path(folder.strip())
                break
            if process.poll() is not None:
                break
            time.sleep(0.05)
        assert ngspice, "the stand-in ngspice never ran"
        assert (folder / "run.log").is_file()

        # Ctrl-C at a terminal signals the whole process group.
        if group:
            os.killpg(process.pid, sent)
        else:
            process.send_signal(sent)
        stdout, stderr = process.communicate(timeout=60)
        assert process.returncode == code, stderr
        assert stderr == "run.sh: stopped, run folder removed\n"
        assert stdout == ""
        assert not folder.exists()
        assert not alive(ngspice)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
        if ngspice and alive(ngspice):
            os.kill(ngspice, signal.SIGKILL)
