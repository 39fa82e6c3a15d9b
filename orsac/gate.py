# ---------------------------------------------------------------------------------------------
# gate.py    written Liberty against fresh ngspice at unseen points
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import pandas as pd

from . import OrsacError
from .arcs import ARC_CLASSES, TABLES, TOL_NS, TOL_PCT, interpolate, single_input_rows, worst
from .liberty import read_tables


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

    def s(i):
        i = min(i, ns - 1)
        return _mid(slews[i], slews[i + 1])

    def l(j):
        j = min(j, nl - 1)
        return _mid(loads[j], loads[j + 1])

    pts = [(s(1), l(2)), (s(3), l(4)), (s(ns - 1), l(nl - 1)), (s(0), l(nl - 1)),
           (s(ns - 1), l(0))]
    out = []
    for p in pts:
        if p not in out:
            out.append(p)
    return out


# == Comparison ===============================================================================

# Each point is simulated afresh with the same tour and settled starts as the tables, taken
# worst over histories (and over side states for a default arc), and compared with the Liberty
# table as OpenSTA interpolates it. A miss fails the run and never goes on the pending list.
@dataclass
class GateRow:
    cell: str
    pin: str
    related_pin: str
    timing_sense: str
    when: str
    table: str
    slew: float
    load: float
    liberty_ns: float
    ngspice_ns: float

    @property
    def error_ns(self) -> float:
        return self.liberty_ns - self.ngspice_ns

    @property
    def allowed_ns(self) -> float:
        return max(TOL_PCT / 100 * abs(self.ngspice_ns), TOL_NS)

    @property
    def passes(self) -> bool:
        return abs(self.error_ns) <= self.allowed_ns


def compare(cell, rows: pd.DataFrame, lib_tables: dict) -> list[GateRow]:
    """Every timing table of the cell in the written library against fresh rows."""
    d = single_input_rows(rows, cell)
    pts = sorted(set(zip(d["slew"], d["load"])))
    out = []
    found = 0
    for key, values in lib_tables.items():
        cname, pin, rel, sense, when, name = key
        if cname != cell.name or name not in TABLES:
            continue
        found += 1
        idx1 = lib_tables[key[:5] + (f"{name}.index_1",)]
        idx2 = lib_tables[key[:5] + (f"{name}.index_2",)]
        kind, rising = ARC_CLASSES[name]
        col = "delay_ns" if kind == "delay" else "slew_ns"
        g = d[(d["pin"] == rel) & (d["output"] == pin) & (d["sense"] == sense)
              & (d["out_rise"] == rising)]
        if when:
            side = _side_of(cell, rel, when)
            g = g[g["side"] == side]
        if g.empty:
            raise OrsacError(f"{cell.name} {rel}->{pin} {sense} {when or 'default'} {name}: "
                             f"no fresh window to compare with")
        w = worst(g, ["slew", "load"], col)
        for (sl, ld) in pts:
            if (sl, ld) not in w.index:
                raise OrsacError(f"{cell.name} {rel}->{pin} {name}: no fresh value at "
                                 f"({sl}, {ld})")
            out.append(GateRow(cell.name, pin, rel, sense, when, name, sl, ld,
                               interpolate(idx1, idx2, values, sl, ld), float(w[(sl, ld)])))
    if not found:
        raise OrsacError(f"{cell.name}: the written library holds no timing table")
    return out


# == When strings =============================================================================

def _side_of(cell, pin: str, when: str) -> int:
    """The side state a written `when` names (inverse of Cell.when_string)."""
    side = 0
    terms = when.split("&")
    seen = set()
    for t in terms:
        neg = t.startswith("!")
        name = t[1:] if neg else t
        if name not in cell.inputs or name == pin or name in seen:
            raise OrsacError(f"{cell.name}: cannot read the when string {when!r}")
        seen.add(name)
        if not neg:
            side |= 1 << cell.inputs.index(name)
    if len(seen) != len(cell.inputs) - 1:
        raise OrsacError(f"{cell.name}: when string {when!r} does not name every side input")
    return side


# == Summary and run ==========================================================================

def summary(gate_rows: list[GateRow]) -> pd.DataFrame:
    """Worst error per arc class (delay/slew, rise/fall)."""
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


def run_gate(s, aux, lib_path, cores):
    """Unseen points simulated afresh against the written library.

    Returns (rows of the comparison, summary, what ran as a char.Tally)."""
    from .char import plan_decks, run_decks
    pts = unseen_points(s.slews, s.loads)
    slews = sorted({p[0] for p in pts})
    loads = [sorted({p[1] for p in pts if p[0] == sl}) for sl in slews]
    plan = plan_decks(s, aux, slews=slews, loads=loads, prefix="unseen")
    s.say(f"unseen-points gate: {len(pts)} points against {lib_path}")
    rows, tally = run_decks(s, aux, plan, cores, "unseen-point decks")

    tables = read_tables(lib_path, cells=[s.cell.name])
    grows = compare(s.cell, rows, tables)
    return grows, summary(grows), tally
