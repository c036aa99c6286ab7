"""Run decks as parallel ngspice processes (one thread each, at most one per CPU this process
may use), each in its own folder, and reuse a folder whose deck is unchanged and complete."""
from __future__ import annotations

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import StageError
from ..fileio import write_text
from .deck import WAVE_FILE, spiceinit_text

STATUS_FILE = "status.txt"  # written last: "rc 0" marks a complete run


@dataclass(frozen=True)
class Job:
    folder: Path
    deck: str


def cpu_slots() -> int:
    """The CPUs this process may run on (taskset), one ngspice thread each."""
    if hasattr(os, "sched_getaffinity"):
        return max(1, len(os.sched_getaffinity(0)))
    return max(1, os.cpu_count() or 1)


def is_cached(job: Job) -> bool:
    deck, status = job.folder / "deck.sp", job.folder / STATUS_FILE
    return (deck.is_file() and deck.read_text() == job.deck and status.is_file()
            and status.read_text().strip() == "rc 0" and (job.folder / WAVE_FILE).is_file())


def _run(job: Job, spiceinit: str) -> None:
    if is_cached(job):
        return
    job.folder.mkdir(parents=True, exist_ok=True)
    for stale in (STATUS_FILE, WAVE_FILE):
        (job.folder / stale).unlink(missing_ok=True)
    (job.folder / ".spiceinit").write_text(spiceinit)
    (job.folder / "deck.sp").write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(job.folder / "ngspice.log", "w") as log:
        # no time limit: each deck is bounded by its own stop time and step; no stdin, so
        # ngspice never waits at a prompt
        proc = subprocess.run([kit.tool("ngspice"), "-b", "deck.sp"], cwd=job.folder, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    if proc.returncode != 0 or not (job.folder / WAVE_FILE).is_file():
        raise StageError(f"ngspice failed (exit {proc.returncode}) in {job.folder}, see ngspice.log")
    write_text(job.folder / STATUS_FILE, f"rc {proc.returncode}\n")


def run_jobs(jobs: list[Job]) -> None:
    """Run every job not already complete; raise on the first that fails."""
    if not jobs:
        return
    spiceinit = spiceinit_text()
    with ThreadPoolExecutor(max_workers=min(cpu_slots(), len(jobs))) as pool:
        for f in [pool.submit(_run, j, spiceinit) for j in jobs]:
            f.result()
