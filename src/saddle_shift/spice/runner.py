"""ngspice runs in folders of their own, spread over the machine's cores.

Every run gets a fresh folder with its deck and a .spiceinit that loads the kit's compiled
models and holds ngspice to one thread, so that a pool of nproc runs uses nproc cores. A run
fails loudly: a non-zero exit, an error line in the log or a missing output file raises
SpiceError with the folder named, so nothing downstream reads a half-written result. A pool
can be stopped at once (on Ctrl-C, or when one run failed), which kills its ngspice processes
and starts no more.
"""

import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from saddle_shift.kit import kit_root, tool

MODELS = ("cornerMOSlv.lib", "cornerMOShv.lib")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# ngspice prints these when a run or a measure went wrong, and may still exit 0
TROUBLE = re.compile(r"^\s*(error.*|.*\bfatal\b|.*\bfailed\b|.*timestep too small|.*singular matrix|"
                     r".*no such (vector|node)|.*could not find|.*doAnalyses:)", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run that did not give a usable result."""


class Stopped(SpiceError):
    """A run that its pool killed or never started, because the pool was stopped."""


@dataclass(frozen=True)
class Run:
    """One deck, run in folder/NAME, whose outputs must exist afterwards."""

    folder: Path
    deck: str
    outputs: tuple[str, ...] = ()


def spiceinit() -> str:
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    return "\n".join(lines) + "\n"


def model_lines(process: str) -> list[str]:
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process}; the kit's are {', '.join(PROCESSES)}")
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / library} mos_{process}" for library in MODELS]


def run(job: Run, pool: "Pool | None" = None) -> str:
    """Run one deck and return its log."""
    ngspice = tool("ngspice")
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    (job.folder / ".spiceinit").write_text(spiceinit())
    (job.folder / "deck.sp").write_text(job.deck)

    # ngspice gets a session of its own, so that a Ctrl-C reaches only us and the pool
    # decides which runs to kill
    with subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=job.folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, stdin=subprocess.DEVNULL, text=True,
                          start_new_session=True) as process:
        if pool is not None:
            pool.started(process, job)
        try:
            stdout, stderr = process.communicate()
        finally:
            if pool is not None:
                pool.ended(process, job)
    log = stdout + stderr
    (job.folder / "run.log").write_text(log)
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited {process.returncode} in {job.folder}")
    trouble = TROUBLE.search(log)
    if trouble:
        raise SpiceError(f"ngspice reported '{trouble.group(0).strip()}' in {job.folder}")
    missing = [name for name in job.outputs if not (job.folder / name).is_file()]
    if missing:
        raise SpiceError(f"ngspice wrote no {missing[0]} in {job.folder}")
    return log


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


class Pool:
    """ngspice runs, nproc at a time, which can all be stopped at once."""

    def __init__(self, count: int | None = None):
        self.executor = ThreadPoolExecutor(max_workers=count or workers())
        self.lock = threading.Lock()
        self.processes = set()
        self.stopped = False

    def __enter__(self) -> "Pool":
        return self

    def __exit__(self, kind, error, trace) -> None:
        if kind is not None:
            self.stop()
        self.executor.shutdown(wait=True, cancel_futures=True)

    def started(self, process: subprocess.Popen, job: Run) -> None:
        with self.lock:
            self.processes.add(process)
            if self.stopped:
                kill(process)

    def ended(self, process: subprocess.Popen, job: Run) -> None:
        with self.lock:
            self.processes.discard(process)
            if self.stopped:
                raise Stopped(f"ngspice was stopped in {job.folder}")

    def run(self, job: Run) -> str:
        with self.lock:
            if self.stopped:
                raise Stopped(f"ngspice was not started in {job.folder}")
        return run(job, self)

    def run_all(self, jobs: list[Run]) -> list[str]:
        """Run every job and return their logs in order; the first failure is raised."""
        futures = [self.executor.submit(self.run, job) for job in jobs]
        return [future.result() for future in futures]

    def stop(self) -> None:
        with self.lock:
            self.stopped = True
            for process in self.processes:
                kill(process)


def kill(process: subprocess.Popen) -> None:
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_all(jobs: list[Run], count: int | None = None) -> list[str]:
    """Run every job, nproc at a time, and return their logs in order; the first failure is raised."""
    with Pool(count) as pool:
        return pool.run_all(jobs)
