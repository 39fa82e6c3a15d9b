# ---------------------------------------------------------------------------------------------
# compare.py    written tables against fresh ngspice rows
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd

from . import OrsacError
from .arcs import TABLE_QUANTITY, TABLES, TOL_NS, TOL_PCT, interpolate, single_input_rows, worst

# == Rows of a comparison =====================================================================

# Each point is simulated afresh with the same tour and settled starts as the tables, taken
# worst over histories (and over side states for a default arc), and compared with the Liberty
# table as OpenSTA interpolates it.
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
    """Every timing table of the cell in lib_tables (keyed as liberty.read_tables keys them)
    against fresh rows, at every (slew, load) point of the rows."""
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

        # fresh windows of the table's arc
        quantity, rising = TABLE_QUANTITY[name]
        col = "delay_ns" if quantity == "delay" else "slew_ns"
        g = d[(d["pin"] == rel) & (d["output"] == pin) & (d["sense"] == sense)
              & (d["out_rise"] == rising)]
        if when:
            side = side_of(cell, rel, when)
            g = g[g["side"] == side]
        if g.empty:
            raise OrsacError(f"{cell.name} {rel}->{pin} {sense} {when or 'default'} {name}: "
                             f"no fresh window to compare with")

        # worst over histories against the table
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


# == Chords of an arc set =====================================================================

def arcset_tables(cell_name: str, arcset) -> dict:
    """The arc set's timing tables keyed as liberty.read_tables keys a written library."""
    out = {}
    for pin, arcs in arcset.timing.items():
        for a in arcs:
            for name in TABLES:
                table = getattr(a, name)
                key = (cell_name, pin, a.related_pin, a.timing_sense, a.when or "")
                out[key + (name,)] = table.values
                out[key + (f"{name}.index_1",)] = np.asarray(table.index_1, float)
                out[key + (f"{name}.index_2",)] = np.asarray(table.index_2, float)
    return out


def chord_rows(cell, arcset, rows) -> list[GateRow]:
    """Fresh rows at an interval's midpoint against the tables read as OpenSTA reads them,
    which is the chord of the interval."""
    return compare(cell, rows, arcset_tables(cell.name, arcset))


# == When strings =============================================================================

def side_of(cell, pin: str, when: str) -> int:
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
