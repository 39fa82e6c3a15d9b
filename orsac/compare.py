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
    single = single_input_rows(rows, cell)
    points = sorted(set(zip(single["slew"], single["load"])))
    out = []
    found = 0
    for key, values in lib_tables.items():
        cell_name, pin, related, sense, when, name = key
        if cell_name != cell.name or name not in TABLES:
            continue
        found += 1
        index_1 = lib_tables[key[:5] + (f"{name}.index_1",)]
        index_2 = lib_tables[key[:5] + (f"{name}.index_2",)]

        # the table's fresh windows
        quantity, rising = TABLE_QUANTITY[name]
        column = "delay_ns" if quantity == "delay" else "slew_ns"
        arc = single[(single["pin"] == related) & (single["output"] == pin)
                     & (single["sense"] == sense) & (single["out_rise"] == rising)]
        if when:
            arc = arc[arc["side"] == side_of(cell, related, when)]
        if arc.empty:
            raise OrsacError(f"{cell.name} {related}->{pin} {sense} {when or 'default'} {name}: "
                             f"no fresh window to compare with")

        # worst over histories
        worst_values = worst(arc, ["slew", "load"], column)
        for slew, load in points:
            if (slew, load) not in worst_values.index:
                raise OrsacError(f"{cell.name} {related}->{pin} {name}: no fresh value at "
                                 f"({slew}, {load})")
            out.append(GateRow(cell.name, pin, related, sense, when, name, slew, load,
                               interpolate(index_1, index_2, values, slew, load),
                               float(worst_values[(slew, load)])))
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
    seen = set()
    for term in when.split("&"):
        negated = term.startswith("!")
        name = term[1:] if negated else term
        if name not in cell.inputs or name == pin or name in seen:
            raise OrsacError(f"{cell.name}: cannot read the when string {when!r}")
        seen.add(name)
        if not negated:
            side |= 1 << cell.inputs.index(name)
    if len(seen) != len(cell.inputs) - 1:
        raise OrsacError(f"{cell.name}: when string {when!r} does not name every side input")
    return side
