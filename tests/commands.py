"""Helpers of the tests that run the command line, make and ngspice as subprocesses."""

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def default_signals() -> None:
    """Reset SIGINT and SIGTERM in a child before it starts the command under test.

    A shell that starts pytest in the background leaves SIGINT ignored, the child inherits
    that, and Python then installs no handler, so the test would judge the shell and not the command.
    """
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def environment(**changes) -> dict:
    """This environment with the clone's sources first, and each change made (None removes a name)."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = str(value)
    return env


def make_environment(**changes) -> dict:
    """The same for a make started afresh, without the flags of a make that runs pytest."""
    env = environment(**changes)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    return env


def run_cli(*args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "saddle_shift.cli", *args], capture_output=True, text=True,
                          env=env or environment(), cwd=cwd, preexec_fn=default_signals)


def one_error_line(result, code=2) -> str:
    assert result.returncode == code, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("saddle-shift: ")
    return lines[0]


def files_under(folder: Path) -> list:
    return sorted(path for path in folder.rglob("*") if path.is_file())


def processes_under(pid: int) -> dict:
    """The children of pid, by process id, with their names."""
    found = {}
    for path in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = path.read_text()
        except OSError:
            continue
        name, rest = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 1:].split()
        if int(rest[1]) == pid:
            found[int(path.parent.name)] = name
    return found


def alive(pid: int) -> bool:
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


# A batch run of ngspice waits a minute before it starts, so that no run can end before the signal
# arrives. On a loaded machine the real runs sometimes all finished first, and the command then exited 0.
SLOW_NGSPICE = """#!/bin/sh
case " $* " in *" -b "*) sleep 60 ;; esac
exec {ngspice} "$@"
"""


def signal_once_ngspice_runs(arguments: list, folder: Path, tools: Path, number=signal.SIGINT, **changes) -> tuple:
    """Start saddle-shift, send it the signal once an ngspice run of it has a deck under folder, and wait."""
    tools.mkdir(parents=True)
    (tools / "ngspice").write_text(SLOW_NGSPICE.format(ngspice=shutil.which("ngspice")))
    (tools / "ngspice").chmod(0o755)
    env = environment(PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", **changes)
    process = subprocess.Popen([sys.executable, "-m", "saddle_shift.cli", *arguments], stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, env=env, cwd=ROOT, preexec_fn=default_signals)
    running = {}
    for _ in range(3000):
        running = {pid: name for pid, name in processes_under(process.pid).items() if name == "ngspice"}
        if running and any(folder.rglob("deck.sp")) or process.poll() is not None:
            break
        time.sleep(0.05)
    assert running, "no ngspice run was seen"
    process.send_signal(number)
    stdout, stderr = process.communicate(timeout=300)
    return process.returncode, stdout, stderr, running
