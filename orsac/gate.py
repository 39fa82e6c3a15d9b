# ---------------------------------------------------------------------------------------------
# gate.py    written Liberty against fresh ngspice at unseen points
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import json
import sys
from contextlib import contextmanager
from pathlib import Path

import pandas as pd

from . import OrsacError, provenance
from .arcs import TABLES
from .build import RunFiles
from .char import claim, plan_decks, run_aux, run_decks, same_netlist, setup_run
from .compare import GateRow, compare
from .liberty import read_tables
from .readback import NUMBERS

# keys of the files read back, with their kinds
SUMMARY_KEYS = {"slews": NUMBERS, "loads": NUMBERS}
VERDICT_KEYS = {"cell": str, "passes": bool, "tables": list}


# == Unseen points ============================================================================

def _mid(a: float, b: float) -> float:
    return 0.5 * (a + b)


def unseen_points(slews: list[float], loads: list[float]) -> list[tuple[float, float]]:
    """Fixed (slew, load) points at interval midpoints, never a grid value on either axis.

    Two lie inside the grid, at intervals (1, 2) and (3, 4) of (slew, load). The others lie in
    the last intervals, at (last, last), (first, last) and (last, first)."""
    if len(slews) < 2 or len(loads) < 2:
        raise OrsacError("the unseen-points gate needs at least two points on each axis")
    ns, nl = len(slews) - 1, len(loads) - 1     # interval counts

    def slew_mid(i):
        i = min(i, ns - 1)
        return _mid(slews[i], slews[i + 1])

    def load_mid(j):
        j = min(j, nl - 1)
        return _mid(loads[j], loads[j + 1])

    pts = [(slew_mid(1), load_mid(2)), (slew_mid(3), load_mid(4)),
           (slew_mid(ns - 1), load_mid(nl - 1)), (slew_mid(0), load_mid(nl - 1)),
           (slew_mid(ns - 1), load_mid(0))]
    out = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


# == Summary and run ==========================================================================

def summary(gate_rows: list[GateRow]) -> pd.DataFrame:
    """Worst error per timing table."""
    recs = []
    for name in TABLES:
        rs = [r for r in gate_rows if r.table == name]
        if not rs:
            continue
        worst_r = max(rs, key=lambda r: abs(r.error_ns) / r.allowed_ns)
        recs.append(dict(table=name, points=len(rs),
                         worst_error_pct=100 * worst_r.error_ns / abs(worst_r.ngspice_ns),
                         worst_error_ps=1000 * worst_r.error_ns,
                         ratio=abs(worst_r.error_ns) / worst_r.allowed_ns,
                         at=f"{worst_r.related_pin}->{worst_r.pin} {worst_r.timing_sense} "
                            f"{worst_r.when or 'default'} ({worst_r.slew:.4g} ns, {worst_r.load:.4g} pF)",
                         passes=all(r.passes for r in rs)))
    return pd.DataFrame(recs)


def run_gate(setup, aux, tables: dict, cores):
    """Unseen points simulated afresh against the written library's tables.

    Returns (rows of the comparison, summary, what ran as a runs.Tally)."""
    pts = unseen_points(setup.slews, setup.loads)
    slews = sorted({p[0] for p in pts})
    loads = [sorted({p[1] for p in pts if p[0] == sl}) for sl in slews]
    plan = plan_decks(setup, aux, slews=slews, loads=loads, prefix="unseen")
    setup.say(f"unseen-points gate: {len(pts)} points against {setup.files.liberty}")
    rows, tally = run_decks(setup, aux, plan, cores, "unseen-point decks")

    grows = compare(setup.cell, rows, tables)
    return grows, summary(grows), tally


def cell_tables(liberty: Path, cell_name: str) -> dict:
    """The tables of one cell of a written library, which must hold a timing table of it."""
    tables = read_tables(liberty, cells=[cell_name])
    if not any(key[0] == cell_name and key[5] in TABLES for key in tables):
        raise OrsacError(f"the written library {liberty} holds no timing table of {cell_name}")
    return tables


@contextmanager
def written_grid(corners_file, corner: str, cell: str, build: Path, cache, cores,
                 netlist_kind: str = "plain", writes=()):
    """The cell-corner held, its run summary and Liberty read, its auxiliary deck run on the
    kit's grid as the characterisation ran it, and its setup on the grid its written tables
    were made on: (setup, aux, the cell's tables). writes names the files the caller writes."""
    setup = setup_run(corners_file, corner, cell, build, cache, netlist_kind=netlist_kind,
                      writes=writes)
    with claim(setup):
        files = setup.files.require("liberty")
        done = files.read_json("summary", SUMMARY_KEYS)
        same_netlist(setup, done)
        tables = cell_tables(files.liberty, setup.cell.name)
        aux = run_aux(setup, cores)
        setup.slews, setup.loads = done["slews"], done["loads"]
        yield setup, aux, tables


def gate_cell(corners_file, corner: str, cell: str, build: Path, cache, cores,
              netlist_kind: str = "plain") -> bool:
    """The unseen-points gate of one cell at one corner; its rows and verdict are written."""
    with written_grid(corners_file, corner, cell, build, cache, cores, netlist_kind,
                      writes=("verdict", "gate_rows")) as (setup, aux, tables):
        files = setup.files
        rows, table_summary, tally = run_gate(setup, aux, tables, cores)
        tally = tally + aux.tally

        # rows and verdict
        passed = bool(table_summary["passes"].all())
        files.verdict.parent.mkdir(parents=True, exist_ok=True)
        pd.DataFrame([r.__dict__ | dict(error_ns=r.error_ns, allowed_ns=r.allowed_ns,
                                        passes=r.passes) for r in rows]).to_csv(
            files.gate_rows, index=False)
        files.verdict.write_text(json.dumps(
            dict(cell=setup.cell.name, corner=setup.corner.name, passes=passed,
                 netlist=setup.netlist_name(), netlist_kind=setup.netlist_kind,
                 netlist_sha256=setup.netlist_sha256(),
                 cpu_s=round(tally.cpu_s, 1), measure_s=round(tally.measure_s, 1),
                 processes=tally.runs, cached_decks=tally.cached,
                 tables=table_summary.to_dict("records"), **provenance.run_fields()),
            indent=1))
    setup.say(f"unseen-points gate {'PASS' if passed else 'MISS'}: {tally.text()}")
    print(table_summary.to_string(index=False), file=sys.stderr)
    return passed


def point_gate(corners_file, corner: str, cell: str, build: Path, cache, slew: float,
               load: float, cores, netlist_kind: str = "plain") -> list[GateRow]:
    """One off-grid point simulated afresh against the cell's written library, every timing
    table compared, each worst over histories."""
    with written_grid(corners_file, corner, cell, build, cache, cores,
                      netlist_kind) as (setup, aux, tables):
        plan = plan_decks(setup, aux, slews=[slew], loads=[[load]], prefix="point")
        rows, tally = run_decks(setup, aux, plan, cores, "the point's deck")
    liberty = setup.files.liberty
    found = compare(setup.cell, rows, tables)
    setup.say(f"point {slew:.6g} ns, {load:.6g} pF against {liberty}: "
              f"{sum(not r.passes for r in found)} of {len(found)} table entries past the bound, "
              f"{(tally + aux.tally).text()}")
    return found


# == Verdicts =================================================================================

def fresh_files(build: Path, corner: str, cell: str, netlist_kind: str = "plain") -> RunFiles:
    """A cell-corner's files whose gate verdict exists and is no older than its Liberty and
    its run summary."""
    files = RunFiles.of(build, corner, cell, netlist_kind).require("liberty", "summary",
                                                                   "verdict")
    judged = files.verdict.stat().st_mtime
    for path in (files.liberty, files.summary):
        if judged < path.stat().st_mtime:
            raise OrsacError(f"{files.cell} at {corner}: the gate verdict {files.verdict} is "
                             f"older than {path}{files.again('verdict')}")
    return files


def gate_verdicts(build: Path, corner: str, cells, netlist_kind: str = "plain"
                  ) -> tuple[list, list]:
    """(passed, missed) as (files, verdict) from the written gate verdicts, each no older than
    its Liberty and its run summary."""
    passed, missed = [], []
    for cell in cells:
        files = fresh_files(build, corner, cell, netlist_kind)
        verdict = files.read_json("verdict", VERDICT_KEYS)
        (passed if verdict["passes"] else missed).append((files, verdict))
    return passed, missed


def worst_table(verdict: dict) -> dict:
    """The table of a gate verdict that comes nearest its bound, or passes it furthest."""
    return max(verdict["tables"], key=lambda c: c["ratio"])
