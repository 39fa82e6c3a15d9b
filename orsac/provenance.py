# ---------------------------------------------------------------------------------------------
# provenance.py    the commit and ngspice version a file is made at
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import functools
import os
import shutil
import subprocess
from pathlib import Path

from .ngspice import NgspiceError, ngspice_version

PACKAGE       = Path(__file__).resolve().parent
GIT_TIMEOUT_S = 30
MODIFIED      = "work tree modified"
# These would point git at another repository than the one holding the folder asked about.
GIT_LOCATION_VARIABLES = ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE", "GIT_COMMON_DIR",
                          "GIT_OBJECT_DIRECTORY", "GIT_NAMESPACE")


# == Commit ===================================================================================

def _git(folder: Path, *args: str) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k not in GIT_LOCATION_VARIABLES}
    env["LC_ALL"] = "C"
    return subprocess.run(["git", "-C", str(folder), "--no-optional-locks", *args],
                          capture_output=True, text=True, timeout=GIT_TIMEOUT_S, env=env,
                          stdin=subprocess.DEVNULL)


def read_commit(folder) -> str:
    """The short hash of HEAD of the git work tree holding folder, marked where the work tree
    differs from it (a tracked change, or an untracked file that .gitignore does not name).
    Where it cannot be read, 'unknown' and the reason."""
    try:
        inside = _git(Path(folder), "rev-parse", "--is-inside-work-tree")
        if inside.returncode != 0 and "not a git repository" in inside.stderr:
            return "unknown (no git work tree)"
        if inside.returncode != 0:
            return f"unknown (git rev-parse failed with exit status {inside.returncode})"
        if inside.stdout.strip() != "true":
            return "unknown (no git work tree)"
        head = _git(Path(folder), "rev-parse", "--short", "HEAD")
        if head.returncode != 0:
            return "unknown (the git work tree has no commit)"
        status = _git(Path(folder), "status", "--porcelain", "--untracked-files=normal")
    except FileNotFoundError:
        return "unknown (git is not on PATH)"
    except subprocess.TimeoutExpired:
        return f"unknown (git gave no answer within {GIT_TIMEOUT_S} s)"
    commit = head.stdout.strip()
    if status.returncode != 0:
        return f"{commit} (work tree state unknown, git status failed)"
    return f"{commit} ({MODIFIED})" if status.stdout.strip() else commit


@functools.lru_cache(maxsize=1)
def commit_text() -> str:
    """The commit of the work tree holding the orsac package, read once a process."""
    return read_commit(PACKAGE)


# == ngspice ==================================================================================

def ngspice_text() -> str:
    """ngspice-45 of the banner line 'ngspice-45 : Circuit level simulation program'."""
    try:
        version = ngspice_version()
    except (NgspiceError, OSError, subprocess.SubprocessError):
        why = "not on PATH" if shutil.which("ngspice") is None else "ngspice -v gave no version"
        return f"ngspice unknown ({why})"
    return version.split(" : ")[0].strip()


# == Fields of a written file =================================================================

def run_fields() -> dict:
    """The commit and ngspice version as fields of a JSON file."""
    return dict(orsac_commit=commit_text(), ngspice=ngspice_text())


def run_text() -> str:
    """The commit and ngspice version as one line of a Liberty comment."""
    return f"Orsac commit {commit_text()}, {ngspice_text()}"
