# ---------------------------------------------------------------------------------------------
# library.py    the whole library: gate, merge and listed misses
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import re
import sys
from pathlib import Path

from . import OrsacError, provenance
from .build import corner_library, library_name, writable
from .corners import get_corner, load_corners
from .deep import EXCESS, LOWER_BOUND, deep_figure, deep_verdict
from .extract import config_netlist_kind
from .gate import gate_verdicts, worst_table
from .kit import Kit
from .liberty import merge_libraries
from .textfile import counted, read_text, read_toml

_ROW_RE = re.compile(r"^(\S+)\s{2,}(\S.*)$")


# == Pending rows =============================================================================

def pending_rows(path) -> dict[str, str]:
    """KEY -> REASON of a pending list; a line that is neither a comment nor a row fails."""
    text = read_text(path, "the pending list")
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


# == Sign-off configurations ==================================================================

def config_sample(config: Path) -> tuple[dict, list[str], list[str]]:
    """A sign-off configuration, its cells and its corners (from the included limits file)."""
    config = Path(config)
    cfg = read_toml(config, "the sign-off configuration")
    if "include" not in cfg:
        raise OrsacError(f"{config}: the sign-off configuration includes no limits file")
    limits_file = config.parent / Path(cfg["include"]).name
    limits = read_toml(limits_file, "the limits file")
    try:
        return cfg, limits["library"]["cells"], [c["name"] for c in limits["corner"]]
    except (KeyError, TypeError) as e:
        raise OrsacError(f"{limits_file}: the limits file has no {e}") from None


def pending_config(config: Path, netlist_kind: str | None = None) -> tuple[str, str]:
    """The name that keys a configuration's pending rows (its file's stem) and the netlist its
    limits name, which a netlist given must match."""
    own = config_netlist_kind(Path(config))
    if netlist_kind and netlist_kind != own:
        raise OrsacError(f"{config} is characterised from the {own} netlists, not from the "
                         f"{netlist_kind} ones that --netlist gives")
    return Path(config).stem, own


def config_libraries(config: Path, cfg: dict) -> dict[str, Path]:
    """corner -> the one library file a sign-off configuration (cfg, as read) names for it."""
    out = {}
    for entry in cfg.get("corner", []):
        libs = entry.get("lib", [])
        if len(libs) != 1 or any(ch in libs[0] for ch in "*?["):
            raise OrsacError(f"{config}: corner {entry.get('name')} must name one library file "
                             f"to merge into, not {libs}")
        out[entry["name"]] = Path(libs[0])
    return out


def config_merges(configs, build: Path) -> list[tuple[str, list[str], Path, str]]:
    """(corner, cells, library, netlist kind) of every corner of each configuration, each library
    inside the build folder."""
    merges = []
    for config in configs:
        cfg, cells, corners = config_sample(Path(config))
        netlist_kind = config_netlist_kind(Path(config))
        libs = config_libraries(Path(config), cfg)
        for corner in corners:
            if corner not in libs:
                raise OrsacError(f"{config} names no library for corner {corner}")
            if not libs[corner].resolve().is_relative_to(Path(build).resolve()):
                raise OrsacError(f"the configuration's library {libs[corner]} for {corner} "
                                 f"lies outside the build folder {build}")
            merges.append((corner, cells, libs[corner], netlist_kind))
    return merges


# == Merge ====================================================================================

def corner_verdicts(build: Path, corner: str, cells, netlist_kind: str = "plain"
                    ) -> tuple[list, list, list, list]:
    """(passed, gate misses, deep misses, lower bounds) as (files, verdict): the cells that
    passed the gate and, where a deep verdict exists, show no deep-tour excess; those that
    missed the gate; those that passed it but whose deep tour exceeds the tables' worst; and
    those whose deep figure is a lower bound, which stay in."""
    passed, missed = gate_verdicts(build, corner, cells, netlist_kind)
    deep = {files.cell: deep_verdict(build, corner, files.cell, netlist_kind)
            for files, _ in passed}

    def judged(files, judgement):
        return deep[files.cell] is not None and deep[files.cell]["judgement"] == judgement

    kept = [(files, v) for files, v in passed if not judged(files, EXCESS)]
    deep_missed = [(files, deep[files.cell]) for files, _ in passed if judged(files, EXCESS)]
    lower = [(files, deep[files.cell]) for files, _ in passed if judged(files, LOWER_BOUND)]
    return kept, missed, deep_missed, lower


def merge_corner(build: Path, corners_file, corner_name: str, cells,
                 out: Path | None = None, netlist_kind: str = "plain",
                 verdicts: tuple | None = None) -> Path | None:
    """Merge the cells that passed the gate at one corner, characterised from their plain or
    extracted netlists, into out (default the corner's library in build); None when none
    passed. verdicts, where given, are the corner's corner_verdicts, read already."""
    kit = Kit()
    corner = get_corner(load_corners(corners_file, kit), corner_name)
    header = kit.library_header(corner.name, corner.process, corner.vdd, corner.temp,
                                corner.source_corner,
                                corner.comment_lines() + [f"merged at {provenance.run_text()}"],
                                library_name(corner.name, netlist_kind))
    out = out or corner_library(build, corner.name, netlist_kind)
    writable(out.parent, "the merged library's folder")
    print(f"orsac merge: {corner.name}: the gate verdicts of {counted(len(cells), 'cell')} "
          f"from their {netlist_kind} netlists", file=sys.stderr)
    if verdicts is None:
        verdicts = corner_verdicts(build, corner.name, cells, netlist_kind)
    passed, missed, deep_missed, lower = verdicts
    for files, verdict in missed:
        print(f"orsac merge: {files.cell} left out of {corner.name}: unseen-point error "
              f"{gate_figure(verdict)}", file=sys.stderr)
    for files, verdict in deep_missed:
        print(f"orsac merge: {files.cell} left out of {corner.name}: deep tour "
              f"{deep_figure(verdict)}", file=sys.stderr)
    for files, verdict in lower:
        print(f"orsac merge: {files.cell} kept at {corner.name}, its deep tour figure "
              f"{deep_figure(verdict)}", file=sys.stderr)
    if not passed:
        out.unlink(missing_ok=True)
        return None
    merge_libraries(header, [files.liberty for files, _ in passed], out)
    print(f"orsac merge: {counted(len(passed), 'cell')} -> {out}", file=sys.stderr)
    return out


# == Misses against the list ==================================================================

def gate_figure(verdict: dict) -> str:
    """The worst table of a missed gate verdict, with its figure."""
    worst = worst_table(verdict)
    return (f"{worst['worst_error_pct']:.1f} % ({worst['worst_error_ps']:.1f} ps) in "
            f"{worst['table']}")


def unlisted(config: str, corner: str, missed: list[tuple[str, dict]], merged: bool,
             rows: dict[str, str], deep_missed: list[tuple[str, dict]] = ()) -> list[str]:
    """Each cell left out, by a missed gate or by its deep tour's excess, and the corner when no
    cell passed, that the pending list does not name by its own key (a wildcard row does not
    count)."""
    left_out = ([(cell, f"missed the unseen-points gate at {corner} by {gate_figure(verdict)}")
                 for cell, verdict in missed]
                + [(cell, f"missed the deep tour at {corner} ({verdict['judgement']}: "
                          f"{deep_figure(verdict)})") for cell, verdict in deep_missed])
    problems = [f"{cell} {why} and is left out of its library, but signoff/pending has no row "
                f"{cell_key(config, cell, corner)}"
                for cell, why in left_out if cell_key(config, cell, corner) not in rows]
    if not merged and corner_key(config, corner) not in rows:
        problems.append(f"no cell passed at {corner}, but signoff/pending has no row "
                        f"{corner_key(config, corner)}")
    return problems


def check_library(build: Path, corners_file, corners, cells, pending, config: str,
                  netlist_kind: str = "plain") -> tuple[list[str], list[str]]:
    """(one line a corner, problems): each corner's passing cells merged, and each miss that
    the pending list does not name by its own key."""
    rows = pending_rows(pending)
    problems, lines = [], []
    for corner in corners:
        verdicts = corner_verdicts(build, corner, cells, netlist_kind)
        merged = merge_corner(build, corners_file, corner, cells, netlist_kind=netlist_kind,
                              verdicts=verdicts)
        passed, missed, deep_missed, lower = verdicts
        left_out = [(verdict["cell"], verdict) for _, verdict in missed]
        deep_out = [(verdict["cell"], verdict) for _, verdict in deep_missed]
        problems += unlisted(config, corner, left_out, merged is not None, rows, deep_out)
        left_out += deep_out
        lines.append(f"{corner}: {counted(len(passed), 'cell')} in {merged or 'no library'}"
                     + (f"; left out: {', '.join(c for c, _ in left_out)}" if left_out else "")
                     + (f"; deep tour figure a lower bound: "
                        f"{', '.join(files.cell for files, _ in lower)}" if lower else ""))
    return lines, problems
