# ---------------------------------------------------------------------------------------------
# library.py    the whole library: gate, merge and listed misses
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import re
import sys
from pathlib import Path

from . import OrsacError

_ROW_RE = re.compile(r"^(\S+)\s{2,}(\S.*)$")


# == Pending rows =============================================================================

def pending_rows(path) -> dict[str, str]:
    """KEY -> REASON of a pending list; a line that is neither a comment nor a row fails."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise OrsacError(f"cannot read the pending list {path}: {e}") from e
    rows = {}
    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = _ROW_RE.match(line)
        if not m:
            raise OrsacError(f"{path}:{k}: not a row (KEY, two spaces, REASON): {line!r}")
        rows[m.group(1)] = m.group(2)
    return rows


def cell_key(config: str, cell: str, corner: str) -> str:
    return f"{config}:liberty:{cell}/{corner}/present"


def corner_key(config: str, corner: str) -> str:
    return f"{config}:liberty:{corner}/present"


# == Misses against the list ==================================================================

def unlisted(config: str, corner: str, missed: list[tuple[str, dict]], merged: bool,
             rows: dict[str, str]) -> list[str]:
    """Each cell that missed the gate, and the corner when no cell passed, that the pending
    list does not name by its own key (a wildcard row does not count)."""
    from .cli import worst_class
    problems = []
    for cell, verdict in missed:
        worst = worst_class(verdict)
        figure = (f"{worst['worst_error_pct']:.1f} % ({worst['worst_error_ps']:.1f} ps) in "
                  f"{worst['table']}")
        key = cell_key(config, cell, corner)
        if key not in rows:
            problems.append(f"{cell} missed the unseen-points gate at {corner} by {figure} and "
                            f"is left out of its library, but signoff/pending has no row {key}")
    if not merged and corner_key(config, corner) not in rows:
        problems.append(f"no cell passed at {corner}, but signoff/pending has no row "
                        f"{corner_key(config, corner)}")
    return problems


def check_fresh(build: Path, corner: str, cells) -> None:
    """Each cell's gate verdict exists and is no older than its Liberty."""
    from .cli import _paths
    for name in cells:
        p = _paths(build, corner, name.split("__")[-1])
        for key in ("lib", "gate"):
            if not p[key].is_file():
                raise OrsacError(f"{name} at {corner}: {p[key]} is missing; run make check-lib")
        if p["gate"].stat().st_mtime < p["lib"].stat().st_mtime:
            raise OrsacError(f"{name} at {corner}: the gate verdict {p['gate']} is older than "
                             f"{p['lib']}; run the gate again")


def main(args) -> int:
    from .cli import gate_verdicts, merge_corner
    build = Path(args.build)
    rows = pending_rows(args.pending)
    problems, table = [], []
    for corner in args.corner:
        check_fresh(build, corner, args.cell)
        merged = merge_corner(build, args.corners, corner, args.cell)
        keep, left = gate_verdicts(build, corner, args.cell)
        missed = [(v["cell"], v) for _, _, v in left]
        problems += unlisted(args.config, corner, missed, merged is not None, rows)
        table.append(f"{corner}: {len(keep)} cells in {merged or 'no library'}"
                     + (f"; left out: {', '.join(c for c, _ in missed)}" if missed else ""))
    for line in table:
        print(f"orsac checklib: {line}", file=sys.stderr)
    for p in problems:
        print(f"orsac checklib: {p}", file=sys.stderr)
    return 1 if problems else 0
