# ---------------------------------------------------------------------------------------------
# runs.py    cores, run-folder locks and one deck's run
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import fcntl
import heapq
import itertools
import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager, nullcontext
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import OrsacError
from .ngspice import Cache, RunLabel, cache_key, run_deck
from .textfile import counted

# == Counts ===================================================================================

@dataclass
class Tally:
    """ngspice runs made, their CPU, the CPU of measuring their raw files, and decks whose
    results came from the cache."""
    runs: int = 0
    cached: int = 0
    cpu_s: float = 0.0
    measure_s: float = 0.0

    def __add__(self, other: "Tally") -> "Tally":
        return Tally(self.runs + other.runs, self.cached + other.cached,
                     self.cpu_s + other.cpu_s, self.measure_s + other.measure_s)

    def text(self) -> str:
        return (f"{counted(self.runs, 'ngspice run')}, {self.cpu_s:.0f} s CPU, "
                f"{self.measure_s:.0f} s measuring, {counted(self.cached, 'deck')} from the cache")


# == Cores ====================================================================================

class Stopped(OrsacError):
    pass


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


class Cores:
    """The cores of one command, shared by every deck of every cell-corner it runs. A deck
    holds one from the start of its ngspice run to its last measured window, and a free core
    goes to the largest deck queued, so that no core idles while another cell-corner's long
    deck runs last."""

    def __init__(self, count: int):
        if count < 1:
            raise OrsacError(f"{count} ngspice runs at once: at least one is needed")
        self.count = count
        self._free = count
        self._queued: list = []
        self._order = itertools.count()
        self._lock = threading.Condition()
        self._stopped = ""

    def queue(self, size: float) -> "Turn":
        """A place in the queue, taken now; entering it waits for a core."""
        with self._lock:
            key = (-size, next(self._order))
            heapq.heappush(self._queued, key)
        return Turn(self, key)

    def stop(self, why: str) -> None:
        """No queued deck starts after a failure; those running end as they are."""
        with self._lock:
            self._stopped = self._stopped or why
            self._lock.notify_all()


class Turn:
    """A deck's place in the queue of cores, entered for as long as the deck holds a core."""

    def __init__(self, cores: Cores, key: tuple):
        self.cores, self.key = cores, key

    def __enter__(self):
        cores = self.cores
        with cores._lock:
            while not cores._stopped and (cores._free == 0 or cores._queued[0] != self.key):
                cores._lock.wait()
            if cores._stopped:
                cores._queued.remove(self.key)
                heapq.heapify(cores._queued)
                raise Stopped(f"not started, because {cores._stopped}")
            heapq.heappop(cores._queued)
            cores._free -= 1
            cores._lock.notify_all()

    def __exit__(self, *exc):
        cores = self.cores
        with cores._lock:
            cores._free += 1
            cores._lock.notify_all()


def together(items: list, work, cores: Cores, name) -> list:
    """work(item) for every item at once, each in a thread of its own; the first failure stops
    every deck of cores not yet started, and is raised once all have ended. name(item) names
    the item in the reason for the stop."""
    def one(item):
        try:
            return work(item)
        except Stopped:
            raise
        except BaseException as e:
            cores.stop(f"{name(item)} failed: {e}")
            raise

    with ThreadPoolExecutor(max_workers=max(len(items), 1)) as pool:
        futures = [pool.submit(one, item) for item in items]
    errors = [future.exception() for future in futures if future.exception() is not None]
    if errors:
        raise next((e for e in errors if not isinstance(e, Stopped)), errors[0])
    return [future.result() for future in futures]


# == Run folders ==============================================================================

@contextmanager
def hold(folder: Path, what: str):
    """Hold a folder for this process through a lock file beside it. A second run that wants
    the same folder stops at once and names the first."""
    folder = Path(folder)
    lock = folder.parent / f"{folder.name}.lock"
    try:
        folder.parent.mkdir(parents=True, exist_ok=True)
        handle = open(lock, "a+")
    except OSError as e:
        raise OrsacError(f"{what}: the lock {lock} of its run folder cannot be written "
                         f"({e.strerror}); give a folder this run may write") from None
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip() or "a process that has not yet written its number"
        handle.close()
        raise OrsacError(f"{what}: its run folder {folder} is held by another Orsac run "
                         f"({holder}, lock {lock}); wait for it to end or give this run "
                         f"another --build folder")
    try:
        handle.seek(0)
        handle.truncate()
        handle.write(f"process {os.getpid()}, since {time.strftime('%Y-%m-%d %H:%M:%S')}\n")
        handle.flush()
        yield
    finally:
        handle.close()


# == One deck =================================================================================

@dataclass
class Job:
    """A rendered deck and what turns its raw files into the result kept in the cache."""
    text: str
    context: dict                        # what else the result depends on, in the cache key
    label: RunLabel
    folder: Path                         # its run folder
    measure: Callable[[Path], object]    # the run folder, its raw files written -> result
    raw_names: tuple = ("run.raw",)
    timeout_s: float = 600.0


def drop_raw(folder: Path) -> None:
    for path in Path(folder).glob("*.raw"):
        path.unlink()


def run(job: Job, cache: Cache, spent: Tally, started=None, core=None):
    """The job's result, from the cache, or from an ngspice run and its measurement, which
    then goes into the cache. core, where given, makes the place on the queue of cores that
    the run and its measurement wait for (a deck from the cache takes none); without it the
    caller holds the core. started() is called as the run starts. spent takes the run's CPU
    and measuring time, a failed measurement's too, or one deck from the cache. Raw files are
    deleted once measured."""

    # cache look-up
    key = cache_key(job.text, job.context, label=job.label)
    hit = cache.get(key, job.label)
    if hit is not None:
        spent.cached += 1
        return hit

    # ngspice run and measurement
    with core() if core is not None else nullcontext():
        if started is not None:
            started()
        stats = run_deck(job.text, job.folder, job.label, raw_names=job.raw_names,
                         timeout_s=job.timeout_s)
        start = time.thread_time()
        try:
            result = job.measure(job.folder)
        finally:
            spent.runs += 1
            spent.cpu_s += stats.cpu_s
            spent.measure_s += time.thread_time() - start
            drop_raw(job.folder)

    # cache store
    cache.put(key, result)
    return result
