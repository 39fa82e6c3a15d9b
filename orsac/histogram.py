# ---------------------------------------------------------------------------------------------
# histogram.py    unseen-point error histograms per timing table
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import OrsacError
from .arcs import TABLES, TOL_NS, TOL_PCT
from .build import RunFiles, short_name, writable
from .readback import read_csv_rows

TABLE_NAMES = {"cell_rise": "delay rise", "cell_fall": "delay fall",
               "rise_transition": "slew rise", "fall_transition": "slew fall"}

# A value on an edge is counted in the bin nearer zero, so a point exactly on the 5 % bound is
# counted inside it, as the gate passes it. The middle bin is closed on both sides.
EDGES_PCT      = (-10.0, -5.0, -2.0, -1.0, -0.5, 0.5, 1.0, 2.0, 5.0, 10.0)
PLOT_EDGES_PCT = tuple(np.round(np.arange(-10.0, 10.0 + 0.25, 0.5), 6))

TEXT_COLUMNS   = ("cell", "pin", "related_pin", "timing_sense", "when", "table")
NUMBER_COLUMNS = ("slew", "load", "liberty_ns", "ngspice_ns", "error_ns", "allowed_ns")
COLUMNS        = TEXT_COLUMNS + NUMBER_COLUMNS + ("passes",)

assert TOL_PCT in EDGES_PCT and -TOL_PCT in EDGES_PCT
assert set(EDGES_PCT) <= set(PLOT_EDGES_PCT)


# == Gate rows ================================================================================

def read_gate_rows(path: Path) -> pd.DataFrame:
    """One gate CSV, checked, with the error in % of ngspice added as error_pct."""
    path = Path(path)
    if not path.is_file():
        raise OrsacError(f"histogram: no gate rows {path}; run orsac gate")
    d = read_csv_rows(path, "histogram: the gate rows", COLUMNS, dtype=str,
                      keep_default_na=False)
    if d.empty:
        raise OrsacError(f"histogram: {path} holds no rows")

    # Numbers and flags
    for col in NUMBER_COLUMNS:
        values = []
        for i, text in enumerate(d[col]):
            try:
                v = float(text)
            except ValueError:
                v = math.nan
            if not math.isfinite(v):
                raise OrsacError(f"histogram: {path} line {i + 2}: {col} {text!r} is not a "
                                 f"number")
            values.append(v)
        d[col] = values
    bad = ~d["passes"].isin(["True", "False"])
    if bad.any():
        i = int(np.flatnonzero(bad)[0])
        raise OrsacError(f"histogram: {path} line {i + 2}: passes {d['passes'].iloc[i]!r} is "
                         f"not True or False")
    d["passes"] = d["passes"] == "True"

    # Rows against the gate's own rule
    problems = [
        (~d["table"].isin(TABLES), "table is not one of " + ", ".join(TABLES)),
        (d["ngspice_ns"] == 0, "ngspice_ns is zero, no error in % of it"),
        ((d["error_ns"] - (d["liberty_ns"] - d["ngspice_ns"])).abs() > 1e-9,
         "error_ns is not liberty_ns - ngspice_ns"),
        ((d["allowed_ns"] - np.maximum(TOL_PCT / 100 * d["ngspice_ns"].abs(), TOL_NS)).abs()
         > 1e-9, f"allowed_ns is not {TOL_PCT:g} % or {TOL_NS * 1000:g} ps"),
    ]
    for bad, what in problems:
        if bad.any():
            i = int(np.flatnonzero(bad.to_numpy())[0])
            raise OrsacError(f"histogram: {path} line {i + 2}: {what}")

    d["error_pct"] = 100 * (d["liberty_ns"] - d["ngspice_ns"]) / d["ngspice_ns"].abs()
    return d


def corner_rows(build: Path, corner: str, cells: list[str], netlist_kind: str = "plain"
                ) -> pd.DataFrame:
    """The gate rows of the given cells at one corner, every timing table present."""
    if not cells:
        raise OrsacError(f"histogram: no cell given for {corner}")
    parts = []
    for name in cells:
        short = short_name(name)
        path = RunFiles.of(build, corner, name, netlist_kind).require("gate_rows").gate_rows
        d = read_gate_rows(path)
        other = d[d["cell"].str.split("__").str[-1] != short]
        if not other.empty:
            raise OrsacError(f"histogram: {path} holds rows of {other['cell'].iloc[0]}")
        parts.append(d)
    rows = pd.concat(parts, ignore_index=True)
    for table in TABLES:
        if not (rows["table"] == table).any():
            raise OrsacError(f"histogram: no {table} point at {corner} for "
                             f"{', '.join(cells)}")
    return rows


# == Bins and figures =========================================================================

def bin_index(pct, edges=EDGES_PCT) -> np.ndarray:
    """Bin of each error: 0 is below the first edge, len(edges) above the last."""
    pct = np.asarray(pct, float)
    e = np.asarray(edges, float)
    return np.where(pct > 0, np.searchsorted(e, pct, side="left"),
                    np.searchsorted(e, pct, side="right"))


def bin_counts(pct, edges=EDGES_PCT) -> list[int]:
    return np.bincount(bin_index(pct, edges), minlength=len(edges) + 1).tolist()


def bin_labels(edges=EDGES_PCT) -> list[str]:
    def bracket(a, b):
        if b <= 0:
            return f"[{a:g}, {b:g})"
        if a >= 0:
            return f"({a:g}, {b:g}]"
        return f"[{a:g}, {b:g}]"
    return ([f"below {edges[0]:g}"] + [bracket(a, b) for a, b in zip(edges, edges[1:])]
            + [f"above {edges[-1]:g}"])


def table_figures(rows: pd.DataFrame, table: str) -> dict:
    """Counts, median, worst and the 2 ps floor for one timing table."""
    d = rows[rows["table"] == table].reset_index(drop=True)
    if d.empty:
        raise OrsacError(f"histogram: no {table} point")
    pct = d["error_pct"].to_numpy()
    outside_pct = np.abs(pct) > TOL_PCT
    within_floor = d["error_ns"].abs().to_numpy() <= TOL_NS
    w = d.iloc[int(np.argmax(np.abs(pct)))]
    return dict(points=len(d), counts=bin_counts(pct), median_pct=float(np.median(pct)),
                worst_pct=float(w["error_pct"]), worst_ps=1000 * float(w["error_ns"]),
                worst_at=f"{w['cell'].split('__')[-1]} {w['related_pin']}->{w['pin']} "
                         f"{w['timing_sense']} {w['when'] or 'default'} "
                         f"({w['slew']:.4g} ns, {w['load']:.4g} pF)",
                floor_only=int((outside_pct & within_floor).sum()),
                misses=int((outside_pct & ~within_floor).sum()))


def markdown_lines(corner: str, rows: pd.DataFrame) -> list[str]:
    """The bin table of one corner, rows bins and columns timing tables."""
    figs = [table_figures(rows, t) for t in TABLES]
    cells = sorted({c.split("__")[-1] for c in rows["cell"]})
    lines = [f"The unseen-point errors of {', '.join(cells)} at {corner} are counted below by "
             f"timing table, as Liberty less ngspice in % of ngspice against the bound of "
             f"{TOL_PCT:g} % or {TOL_NS * 1000:g} ps.", "",
             "| error % | " + " | ".join(f"{TABLE_NAMES[t]} ({t})" for t in TABLES) + " |",
             "|---|" + "---:|" * len(TABLES)]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    for k, label in enumerate(bin_labels()):
        row(label, [str(f["counts"][k]) for f in figs])
    row("points", [str(f["points"]) for f in figs])
    row("median %", [f"{f['median_pct']:+.2f}" for f in figs])
    row("worst %", [f"{f['worst_pct']:+.2f} ({f['worst_ps']:+.1f} ps)" for f in figs])
    row("worst at", [f["worst_at"] for f in figs])
    row(f"past {TOL_PCT:g} %, within {TOL_NS * 1000:g} ps", [str(f["floor_only"]) for f in figs])
    row("misses", [str(f["misses"]) for f in figs])
    return lines


def write_png(corner: str, rows: pd.DataFrame, path: Path) -> None:
    """Four panels, one a timing table, with the 5 % bound marked."""
    fig = Figure(figsize=(10, 7), layout="constrained")
    FigureCanvasAgg(fig)
    fig.suptitle(f"Unseen-point errors, {corner}")
    edges = np.asarray(PLOT_EDGES_PCT)
    for ax, table in zip(fig.subplots(2, 2).flat, TABLES):
        f = table_figures(rows, table)
        counts = bin_counts(rows.loc[rows["table"] == table, "error_pct"], edges)
        ax.bar(edges[:-1], counts[1:-1], width=np.diff(edges), align="edge", log=True,
               color="tab:blue", edgecolor="white")
        for x in (-TOL_PCT, TOL_PCT):
            ax.axvline(x, color="tab:red", linestyle="--", linewidth=1,
                       label=f"{TOL_PCT:g} % bound" if x > 0 else None)
        ax.legend(loc="upper right", fontsize=8)
        ax.set_xlim(edges[0], edges[-1])
        ax.set_ylim(bottom=0.5)
        ax.set_title(f"{TABLE_NAMES[table]} ({table})")
        ax.set_xlabel("Liberty - ngspice, % of ngspice")
        ax.set_ylabel("points")
        ax.text(0.02, 0.97, f"{f['points']} points\nmedian {f['median_pct']:+.2f} %\n"
                            f"worst {f['worst_pct']:+.2f} %\n"
                            f"{counts[0]} below {edges[0]:g} %, {counts[-1]} above "
                            f"{edges[-1]:g} %\n"
                            f"{f['floor_only']} past {TOL_PCT:g} %, within {TOL_NS * 1000:g} ps",
                transform=ax.transAxes, va="top", fontsize=8,
                bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, format="png", dpi=100)


# == Files ====================================================================================

def write_histograms(build: Path, corners, cells, out: Path, netlist_kind: str = "plain") -> None:
    """DIR/errors_CORNER.md and .png of each corner."""
    out = writable(out, "the histograms' folder")
    for corner in corners:
        rows = corner_rows(Path(build), corner, cells, netlist_kind)
        md = out / f"errors_{corner}.md"
        png = out / f"errors_{corner}.png"
        out.mkdir(parents=True, exist_ok=True)
        md.write_text("\n".join([f"# Unseen-point errors at {corner}", ""]
                                + markdown_lines(corner, rows)) + "\n")
        write_png(corner, rows, png)
        print(f"orsac histogram: {corner}: {len(rows)} points -> {md}, {png}", file=sys.stderr)
