# ---------------------------------------------------------------------------------------------
# ngspice.py    batch runs, binary raw reader, result cache
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import functools
import hashlib
import json
import os
import pickle
import re
import shutil
import signal
import subprocess
import threading
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import OrsacError
from .textfile import read_toml, say

MODULE_DIR = Path(__file__).resolve().parent
# The modules whose source is part of every cache key: what turns a raw file into numbers.
MEASURING_MODULES = ("ngspice.py", "measure.py", "char.py")
# Source digests declared to measure alike. The file is kept out of MEASURING_MODULES, so that
# registering a digest changes none.
ALIKE_FILE = MODULE_DIR / "measuring.toml"
ALIKE_KEYS = ("digest", "measures", "evidence")

# Lines of an ngspice log that void a run. ngspice prints most faults this way, in batch mode
# too, and often still exits 0.
_ERROR_RE = re.compile(r"^\s*(error\b|error:|.*\berror on line\b|.*\btimestep too small\b|"
                       r".*\bsingular matrix\b|.*\bno such vector\b|.*\bcould not find\b|"
                       r".*\bunknown (subckt|model|parameter)\b|.*\bfatal\b|.*\baborted\b|"
                       r".*\bcannot alter\b|.*\btoo many args\b)",
                       re.IGNORECASE)


class NgspiceError(OrsacError):
    pass


@dataclass
class RunLabel:
    cell: str
    corner: str
    deck: str

    def __str__(self):
        return f"cell {self.cell}, corner {self.corner}, deck {self.deck}"


@functools.lru_cache(maxsize=1)
def ngspice_version() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    out = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60)
    line = next((ln for ln in out.stdout.splitlines() if "ngspice" in ln.lower()), "")
    if not line:
        raise NgspiceError(f"ngspice -v printed no version: {out.stdout!r} {out.stderr!r}")
    return line.strip(" *")


# == Raw files ================================================================================

@dataclass
class Plot:
    name: str
    names: list[str]
    data: np.ndarray            # (points, variables), a read-only memmap view

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[:, self.index(name)]

    def index(self, name: str) -> int:
        key = name.lower()
        for i, n in enumerate(self.names):
            if n.lower() == key:
                return i
        raise KeyError(name)

    @property
    def time(self) -> np.ndarray:
        return self.data[:, 0]


def read_raw(path, label: RunLabel | str = "") -> list[Plot]:
    """Read every plot of an ngspice binary raw file as memmap views (nothing is copied)."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{label}: raw file {path} is missing")
    size = path.stat().st_size
    plots = []
    with open(path, "rb") as fh:
        offset = 0
        while offset < size:
            fh.seek(offset)
            header = {}
            names = []
            while True:
                raw_line = fh.readline()
                if not raw_line:
                    raise NgspiceError(f"{label}: raw file {path} ends inside a header")
                try:
                    line = raw_line.decode("ascii").rstrip("\n")
                except UnicodeDecodeError:
                    raise NgspiceError(f"{label}: raw file {path} has a garbled header line")
                if line.startswith("Binary:"):
                    break
                if line.startswith("Values:"):
                    raise NgspiceError(f"{label}: raw file {path} is ASCII; Orsac reads binary")
                if line.startswith("Variables:"):
                    nvar = int(header.get("No. Variables", "-1"))
                    if nvar <= 0:
                        raise NgspiceError(f"{label}: raw file {path} has no variable count")
                    for _ in range(nvar):
                        parts = fh.readline().decode("ascii").split()
                        if len(parts) < 3:
                            raise NgspiceError(f"{label}: raw file {path} has a garbled variable line")
                        names.append(parts[1])
                    continue
                if ":" in line:
                    k, v = line.split(":", 1)
                    header[k.strip()] = v.strip()
            flags = header.get("Flags", "")
            if "complex" in flags:
                raise NgspiceError(f"{label}: raw file {path} holds a complex plot")
            try:
                npts = int(header["No. Points"])
                nvar = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise NgspiceError(f"{label}: raw file {path} has a garbled header")
            start = fh.tell()
            nbytes = npts * nvar * 8
            if start + nbytes > size:
                raise NgspiceError(f"{label}: raw file {path} is cut short "
                                   f"({size - start} of {nbytes} data bytes)")
            data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(npts, nvar))
            if npts and not np.all(np.isfinite(data[:, 0])):
                raise NgspiceError(f"{label}: raw file {path} has a garbled time vector")
            plots.append(Plot(header.get("Plotname", ""), names, data))
            offset = start + nbytes
    if not plots:
        raise NgspiceError(f"{label}: raw file {path} holds no plot")
    return plots


def require_vectors(plot: Plot, names, label) -> None:
    have = {n.lower() for n in plot.names}
    missing = [n for n in names if n.lower() not in have]
    if missing:
        raise NgspiceError(f"{label}: vectors missing from the raw file: {', '.join(missing)}")


# == Includes and keys ========================================================================

_INC_RE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)


def _unquote(tok: str) -> str:
    return tok.strip().strip('"').strip("'")


def _section_lines(path: Path, section: str | None) -> list[str]:
    lines = path.read_text(errors="replace").splitlines()
    if section is None:
        return lines
    out, inside = [], False
    for ln in lines:
        s = ln.strip().split()
        if len(s) == 2 and s[0].lower() == ".lib" and s[1].lower() == section.lower():
            inside = True
            continue
        if inside and s and s[0].lower() == ".endl":
            break
        if inside:
            out.append(ln)
    if not inside:
        raise NgspiceError(f"library {path} has no section {section}")
    return out


def included_files(text: str, base: Path) -> list[Path]:
    """Every file reached from deck text through .include / .lib FILE SECTION, recursively."""
    seen: dict[tuple[str, str | None], None] = {}
    order: list[Path] = []

    def walk(lines, here: Path):
        for ln in lines:
            m = _INC_RE.match(ln)
            if not m:
                continue
            toks = m.group(2).split()
            kind = m.group(1).lower()
            if kind == "lib" and len(toks) == 1:
                continue            # a section marker inside a library file
            if not toks:
                continue
            p = Path(os.path.expandvars(_unquote(toks[0])))
            if not p.is_absolute():
                p = here / p
            section = toks[1] if kind == "lib" and len(toks) > 1 else None
            key = (str(p), section)
            if key in seen:
                continue
            seen[key] = None
            if not p.is_file():
                raise NgspiceError(f"included file {p} is missing")
            if p not in order:
                order.append(p)
            walk(_section_lines(p, section), p.parent)

    walk(text.splitlines(), base)
    return order


@functools.lru_cache(maxsize=4096)
def _file_digest(path: str, mtime_ns: int, size: int) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path: Path) -> str:
    st = path.stat()
    return _file_digest(str(path), st.st_mtime_ns, st.st_size)


_HEX64_RE = re.compile(r"[0-9a-f]{64}")


@functools.lru_cache(maxsize=8)
def _alike_table(path: str, mtime_ns: int, size: int) -> dict[str, str]:
    try:
        tables = read_toml(path, "registry of sources that measure alike")
    except OrsacError as e:
        raise NgspiceError(str(e)) from None

    # file layout
    extra = sorted(set(tables) - {"alike"})
    if extra:
        raise NgspiceError(f"{path}: unknown key {extra[0]!r}; the registry holds [[alike]] "
                           f"entries only")
    entries = tables.get("alike", [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise NgspiceError(f"{path}: alike is not a list of [[alike]] tables")

    # each entry
    alike: dict[str, str] = {}
    first: dict[str, int] = {}
    for k, entry in enumerate(entries, 1):
        where = f"{path}: [[alike]] entry {k}"
        missing = [key for key in ALIKE_KEYS if key not in entry]
        if missing:
            raise NgspiceError(f"{where} has no {missing[0]}")
        extra = sorted(set(entry) - set(ALIKE_KEYS))
        if extra:
            raise NgspiceError(f"{where} has an unknown key {extra[0]!r}")
        for key in ("digest", "measures"):
            value = entry[key]
            if not isinstance(value, str) or not _HEX64_RE.fullmatch(value):
                raise NgspiceError(f"{where}: {key} {value!r} is not 64 lower-case hex digits")
        if not isinstance(entry["evidence"], str) or not entry["evidence"].strip():
            raise NgspiceError(f"{where}: evidence is empty")
        digest = entry["digest"]
        if digest in alike:
            raise NgspiceError(f"{where}: digest {digest} is listed by entry {first[digest]} too")
        alike[digest] = entry["measures"]
        first[digest] = k

    # A digest measures as one that is never itself listed, so that the key of a tree never
    # hangs on the order of the entries.
    for digest, measures in alike.items():
        if measures in alike:
            raise NgspiceError(f"{path}: [[alike]] entry {first[digest]}: measures {measures} "
                               f"is itself listed by entry {first[measures]}")
    return alike


def alike_digests() -> dict[str, str]:
    """Source digest -> the digest it measures as, from the registry (ALIKE_FILE)."""
    path = ALIKE_FILE
    try:
        st = path.stat()
    except OSError as e:
        raise NgspiceError(f"{path}: registry of sources that measure alike cannot be read: "
                           f"{e.strerror}") from None
    return _alike_table(str(path), st.st_mtime_ns, st.st_size)


def measuring_source_digest(alike: bool = True) -> str:
    """SHA-256 of the measuring modules' source, or the digest it is registered to measure as.
    alike=False gives the tree's own digest, the one an entry registers."""
    h = hashlib.sha256()
    for name in MEASURING_MODULES:
        h.update(name.encode())
        h.update((MODULE_DIR / name).read_bytes())
    own = h.hexdigest()
    return alike_digests().get(own, own) if alike else own


def cache_key(deck_text: str, context: dict, base: Path | None = None,
              label: RunLabel | str = "") -> str:
    """SHA-256 over the rendered deck, every included file's contents, the ngspice version,
    the measuring modules' source and the measuring context. label names the deck in an
    error."""
    h = hashlib.sha256()
    h.update(b"deck\0" + deck_text.encode())
    for p in included_files(deck_text, base or Path.cwd()):
        h.update(b"file\0" + str(p).encode() + b"\0" + file_digest(p).encode())
    try:
        version = ngspice_version()
        source = measuring_source_digest()
    except NgspiceError as e:
        raise NgspiceError(f"{label}: {e}" if label else str(e)) from None
    h.update(b"ngspice\0" + version.encode())
    h.update(b"source\0" + source.encode())
    h.update(b"context\0" + json.dumps(context, sort_keys=True, default=str).encode())
    return h.hexdigest()


class Cache:
    """build/cache/KEY.pkl holds the measured result of one deck (never a raw file): a header
    line with the SHA-256 of the pickled payload, then the payload. An entry that is cut short,
    edited or unreadable is reported by name, dropped and its deck runs again."""

    MAGIC = b"orsac-cache 1 sha256="
    HEAD = len(MAGIC) + 64 + 1                  # the digest line: magic, hex digest, newline

    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key: str) -> Path:
        return self.folder / f"{key}.pkl"

    def get(self, key: str, label: RunLabel | str = ""):
        p = self.path(key)
        if not p.is_file():
            return None
        blob = p.read_bytes()
        problem = self._problem(blob)
        if problem is None:
            try:
                return pickle.loads(blob[self.HEAD:])
            except Exception as e:          # digest right, payload unreadable: a foreign pickle
                problem = f"its payload does not unpickle ({type(e).__name__}: {e})"
        say(f"orsac: {label}: cache entry {p} refused, {problem}; it is dropped and the deck "
            f"runs again")
        p.unlink(missing_ok=True)
        return None

    def _problem(self, blob: bytes) -> str | None:
        if not blob.startswith(self.MAGIC) or len(blob) < self.HEAD or blob[self.HEAD - 1] != 0x0A:
            return "it has no digest line (cut short or not written by this version)"
        want = blob[len(self.MAGIC):self.HEAD - 1].decode("ascii", errors="replace")
        have = hashlib.sha256(blob[self.HEAD:]).hexdigest()
        if want != have:
            return "its content does not match its digest (cut short or edited)"
        return None

    def put(self, key: str, value):
        self.folder.mkdir(parents=True, exist_ok=True)
        payload = pickle.dumps(value, protocol=pickle.HIGHEST_PROTOCOL)
        digest = hashlib.sha256(payload).hexdigest().encode("ascii")
        tmp = self.folder / f".{key}.{os.getpid()}.tmp"
        tmp.write_bytes(self.MAGIC + digest + b"\n" + payload)
        tmp.replace(self.path(key))


# == Live runs ================================================================================

class StopSignal(BaseException):
    """SIGTERM or SIGHUP, raised in the main thread, or SIGINT once its KeyboardInterrupt has
    ended the live runs."""

    def __init__(self, signum: int):
        super().__init__(signum)
        self.signum = signum

    def __str__(self):
        return f"stopped by {signal.Signals(self.signum).name}"


_live: set[int] = set()             # pidfds of the ngspice runs not yet reaped
_live_lock = threading.Lock()
_ending = threading.Event()         # set once the live runs are killed: no run starts after
_holding = threading.Event()        # the main thread is starting a run
_held: list[int] = []               # a stop signal that came meanwhile


def _kill(pidfd: int) -> None:
    try:
        signal.pidfd_send_signal(pidfd, signal.SIGKILL)
    except ProcessLookupError:
        pass


def end_live_runs() -> None:
    """Kill every ngspice run of this process not yet reaped, and start no more."""
    with _live_lock:
        _ending.set()
        for pidfd in _live:
            _kill(pidfd)


@contextmanager
def runs_end_with_orsac():
    """SIGTERM and SIGHUP raise StopSignal in the main thread. Leaving by it or by
    KeyboardInterrupt kills the live ngspice runs; SIGINT leaves as StopSignal too."""
    fired = []

    def stop(signum, frame):
        if not fired:
            fired.append(signum)
            if _holding.is_set():
                _held.append(signum)
                return
            raise StopSignal(signum)

    _ending.clear()
    old = {sig: signal.signal(sig, stop) for sig in (signal.SIGTERM, signal.SIGHUP)}
    try:
        yield
    except StopSignal:
        end_live_runs()
        raise
    except KeyboardInterrupt:
        end_live_runs()
        raise StopSignal(signal.SIGINT) from None
    finally:
        for sig, handler in old.items():
            signal.signal(sig, handler)


class _HeldStop:
    """In the main thread, a stop signal that comes while a run starts waits until the run is
    registered and waited for, so that the run is killed and reaped with it. Raised at once it
    would leave the run unreaped, or unkilled where it came before the run was registered."""

    def __enter__(self):
        self.main = threading.current_thread() is threading.main_thread()
        if self.main:
            _held.clear()
            _holding.set()
        return self

    def __exit__(self, exc_type, exc, tb):
        if self.main and exc_type is not None:
            _holding.clear()
            if _held:
                raise StopSignal(_held.pop()) from exc
        return False

    def raise_held(self) -> None:
        """Stop holding, from inside the run's wait, and raise a signal that came meanwhile."""
        if self.main:
            _holding.clear()
            if _held:
                raise StopSignal(_held.pop())


# == Running ==================================================================================

@dataclass
class RunStats:
    label: str
    cpu_s: float
    wall_s: float


def run_deck(deck_text: str, run_dir, label: RunLabel, raw_names=("run.raw",),
             timeout_s: float = 3600.0) -> RunStats:
    """Run one deck in batch mode, single-threaded, in run_dir; raise on any failure."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError(f"{label}: ngspice is not on PATH")
    setpriv = shutil.which("setpriv")
    if setpriv is None:
        raise NgspiceError(f"{label}: setpriv is not on PATH (util-linux); ngspice is run "
                           f"through it so that it dies with Orsac")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = run_dir / "ngspice.log"

    # The run is reaped here with wait4, so that its CPU is its own and not that of another
    # deck's run ending meanwhile in a thread beside it.
    # It is killed through a pidfd, which names this process alone even once it has been
    # reaped and its number given to another.
    # setpriv execs ngspice with SIGKILL as its parent death signal, sent when the thread that
    # started it ends; that thread waits for it, so this fires only when Orsac itself dies.
    late = threading.Event()

    def overdue():
        late.set()
        try:
            signal.pidfd_send_signal(pidfd, signal.SIGKILL)
        except ProcessLookupError:
            pass

    t0 = time.monotonic()
    with open(log_path, "w") as log_fh:
        with _HeldStop() as held:
            proc = subprocess.Popen([setpriv, "--pdeathsig", "KILL", exe, "-b", "deck.sp"],
                                    cwd=run_dir, stdout=log_fh, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=env)
            pidfd = os.pidfd_open(proc.pid)
            with _live_lock:
                _live.add(pidfd)
                if _ending.is_set():
                    _kill(pidfd)
            timer = threading.Timer(timeout_s, overdue)
            timer.start()
        try:
            held.raise_held()
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:
            # a signal's exception, where this is the main thread: the run ends with it
            _kill(pidfd)
            os.waitpid(proc.pid, 0)
            raise
        finally:
            timer.cancel()
            timer.join()
            with _live_lock:
                _live.discard(pidfd)
            os.close(pidfd)
        proc.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - t0
    if _ending.is_set():
        raise NgspiceError(f"{label}: ngspice killed, Orsac is stopping (run folder {run_dir})")
    if late.is_set():
        raise NgspiceError(f"{label}: ngspice did not finish within {timeout_s:.0f} s "
                           f"(run folder {run_dir})")
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text(errors="replace")
    bad = [ln for ln in log.splitlines() if _ERROR_RE.match(ln)]
    if proc.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit status {proc.returncode}"
        raise NgspiceError(f"{label}: ngspice failed: {detail} (log {log_path})")
    for name in raw_names:
        if not (run_dir / name).is_file():
            raise NgspiceError(f"{label}: ngspice wrote no {name} (log {run_dir / 'ngspice.log'})")
    return RunStats(str(label), cpu, wall)
