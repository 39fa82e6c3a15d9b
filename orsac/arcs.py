# ---------------------------------------------------------------------------------------------
# arcs.py    measured windows to Liberty timing and power arcs
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd

from . import OrsacError
from .model import PowerArc, Table, TimingArc

# Arc tolerance, also the bound of the grid and of the unseen-points gate. A side state whose
# table departs from the default by more than this gets its own `when` arc.
TOL_PCT = 5.0
TOL_NS  = 0.002

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TABLE_QUANTITY = {"cell_rise": ("delay", True), "cell_fall": ("delay", False),
               "rise_transition": ("slew", True), "fall_transition": ("slew", False)}


# == Worst values and tolerance ===============================================================

def worst(df: pd.DataFrame, keys: list[str], value: str) -> pd.Series:
    """The worst (largest) value over everything not in keys: histories, and side states
    where the side is not a key. Every Liberty delay and slew goes through here."""
    if df.empty:
        raise OrsacError(f"no measured rows for {value}")
    if df[value].isna().any():
        raise OrsacError(f"a measured {value} is missing")
    return df.groupby(keys, sort=True)[value].max()


def within_tolerance(a, b) -> np.ndarray:
    """|a - b| within 5 % of b or 2 ps (ns values)."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    return np.abs(a - b) <= np.maximum(TOL_PCT / 100.0 * np.abs(b), TOL_NS)


# == Interpolation ============================================================================

def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation in (index_1, index_2) as OpenSTA's table model does it: inside
    the grid between the bracketing points, outside it linear on the end interval."""
    i1 = np.asarray(index_1, float)
    i2 = np.asarray(index_2, float)
    v = np.asarray(values, float)

    def axis(idx, q):
        if idx.size == 1:
            return 0, 0, 0.0
        k = int(np.searchsorted(idx, q, side="right")) - 1
        k = min(max(k, 0), idx.size - 2)
        return k, k + 1, (q - idx[k]) / (idx[k + 1] - idx[k])

    a0, a1, fx = axis(i1, x)
    b0, b1, fy = axis(i2, y)
    return float((1 - fx) * (1 - fy) * v[a0, b0] + fx * (1 - fy) * v[a1, b0]
                 + (1 - fx) * fy * v[a0, b1] + fx * fy * v[a1, b1])


# == Timing arcs ==============================================================================

def _sense(in_rise: bool, out_rise: bool) -> str:
    return "positive_unate" if in_rise == out_rise else "negative_unate"


def single_input_rows(df: pd.DataFrame, cell) -> pd.DataFrame:
    """Windows where one input switched and the output changed, with sense and side state."""
    d = df[(df["pin"] != "") & df["changes"]].copy()
    if d.empty:
        raise OrsacError(f"{cell.name}: no single-input window changed an output")
    d["sense"] = [_sense(a, b) for a, b in zip(d["in_rise"], d["out_rise"])]
    n = len(cell.inputs)
    d["side"] = [cur & ~(1 << cell.inputs.index(pin)) & ((1 << n) - 1)
                 for cur, pin in zip(d["cur"], d["pin"])]
    d["delay_ns"] = d["delay"] * 1e9
    d["slew_ns"] = d["out_slew"] * 1e9
    return d


def _table(series: pd.Series, slews, loads, what: str) -> Table:
    vals = np.full((len(slews), len(loads)), np.nan)
    for (sl, ld), v in series.items():
        vals[slews.index(sl), loads.index(ld)] = v
    if np.isnan(vals).any():
        missing = [(slews[i], loads[j]) for i, j in zip(*np.nonzero(np.isnan(vals)))]
        raise OrsacError(f"{what}: no measurement at (slew, load) {missing[:3]}")
    return Table(list(slews), list(loads), vals)


def _tables(d: pd.DataFrame, slews, loads, what) -> dict:
    """The four timing tables, each entry the worst over the rows' histories and side states."""
    out = {}
    for name in TABLES:
        kind, rising = TABLE_QUANTITY[name]
        sub = d[d["out_rise"] == rising]
        if sub.empty:
            raise OrsacError(f"{what}: no window for {name}")
        col = "delay_ns" if kind == "delay" else "slew_ns"
        out[name] = _table(worst(sub, ["slew", "load"], col), slews, loads, f"{what} {name}")
    return out


@dataclass
class ArcSet:
    timing: dict                     # output -> list[TimingArc]
    power: dict                      # output -> list[PowerArc]
    when_arcs: int                   # how many `when` timing groups were written


def build_arcs(cell, df: pd.DataFrame, slews: list[float], loads: list[float]) -> ArcSet:
    d = single_input_rows(df, cell)
    timing, power, n_when = {}, {}, 0
    for out in cell.outputs:
        timing[out], power[out] = [], []
        for pin in cell.inputs:
            po = d[(d["pin"] == pin) & (d["output"] == out)]
            if po.empty:
                continue
            for sense in ("positive_unate", "negative_unate"):
                g = po[po["sense"] == sense]
                if g.empty:
                    continue
                what = f"{cell.name} {pin}->{out} {sense}"
                default = _tables(g, slews, loads, what)
                sides = sorted(g["side"].unique())
                per_side = {}
                for sd in sides:
                    per_side[sd] = _tables(g[g["side"] == sd], slews, loads,
                                           f"{what} side {sd}")
                split = len(sides) > 1 and any(
                    not within_tolerance(per_side[sd][t].values, default[t].values).all()
                    for sd in sides for t in TABLES)
                timing[out].append(TimingArc(pin, sense, None, None, **default))
                if split:
                    for sd in sides:
                        side = side_values(cell, pin, sd)
                        timing[out].append(TimingArc(pin, sense, cell.when_string(side),
                                                     cell.sdf_cond(side), **per_side[sd]))
                        n_when += 1
            power[out].append(_power_arc(cell, po, pin, out, slews, loads))
    return ArcSet(timing, power, n_when)


def side_values(cell, pin: str, side: int) -> dict:
    return {p: (side >> i) & 1 for i, p in enumerate(cell.inputs) if p != pin}


# == Internal energy ==========================================================================

def _power_arc(cell, po: pd.DataFrame, pin, out, slews, loads) -> PowerArc:
    """Internal energy (pJ) per output edge, the mean over side states and histories of this
    output's share of the window's internal energy.

    Leakage and the load's C*V^2 are taken out, and the rest is split evenly among the
    outputs that switched, so that the outputs' tables add up to the event's energy once."""
    tabs = {}
    for rising, name in ((True, "rise_power"), (False, "fall_power")):
        sub = po[po["out_rise"] == rising]
        if sub.empty:
            raise OrsacError(f"{cell.name} {pin}->{out}: no window for {name}")
        mean = sub.groupby(["slew", "load"])["energy_share"].mean() * 1e12
        tabs[name] = _table(mean, slews, loads, f"{cell.name} {pin}->{out} {name}")
    return PowerArc(pin, None, **tabs)


# == History spread ===========================================================================

def history_spread(cell, df: pd.DataFrame) -> pd.DataFrame:
    """Per timing table: how far the worst history departs from the settled start (the history
    signoff re-simulates), and the factor on the 5 % / 2 ps tolerance that departure needs."""
    d = single_input_rows(df, cell)
    rows = []
    keys = ["pin", "output", "sense", "side", "slew", "load"]
    for name in TABLES:
        kind, rising = TABLE_QUANTITY[name]
        col = "delay_ns" if kind == "delay" else "slew_ns"
        sub = d[d["out_rise"] == rising]
        w = worst(sub, keys, col)
        settled = sub[sub["hist"] == sub["prev"]].groupby(keys)[col].max()
        both = pd.concat({"worst": w, "settled": settled}, axis=1).dropna()
        if len(both) != len(w):
            raise OrsacError(f"{cell.name} {name}: a table entry has no settled start")
        diff = both["worst"] - both["settled"]
        allowed = np.maximum(TOL_PCT / 100 * both["settled"].abs(), TOL_NS)
        factor = diff / allowed
        i = factor.idxmax()
        rows.append(dict(table=name, quantity=kind, spread_pct=float((diff / both["settled"].abs()).max() * 100),
                         spread_ps=float(diff.max() * 1000), factor=float(max(factor.max(), 0.0)),
                         where=str(i)))
    return pd.DataFrame(rows)
