# ---------------------------------------------------------------------------------------------
# grid.py    grid points gained where the between-point bound needs them
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import numpy as np

from .arcs import TOL_NS, TOL_PCT

# OpenSTA reads a table as linear between its points. The curve's departure from that line at
# an interval's midpoint is estimated from the grid's own values, and the midpoint joins the
# grid where the estimate exceeds the whole 5 % / 2 ps bound in any table. No simulation at an
# unseen point enters this decision.
SHARE_OF_BOUND = 1.0


def _parabola(xs, ys, x):
    """Value at x of the parabola through three points (Lagrange form)."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def midpoint_departure(index, values, axis: int) -> np.ndarray:
    """Largest estimated |curve - line| at each interval's midpoint along axis, relative to the
    bound there (1.0 is the whole 5 % / 2 ps).

    The curve is the parabola through the interval's two ends and one neighbouring point. Where
    the interval has a neighbour on each side, the larger estimate is kept."""
    idx = np.asarray(index, float)
    v = np.moveaxis(np.asarray(values, float), axis, 0)
    n = idx.size
    out = np.zeros(n - 1)
    if n < 3:
        return out
    for i in range(n - 1):
        m = 0.5 * (idx[i] + idx[i + 1])
        line = 0.5 * (v[i] + v[i + 1])
        worst = np.zeros(v.shape[1:])
        for k in (i - 1, i + 2):
            if 0 <= k < n:
                pts = sorted([i, i + 1, k])
                curve = _parabola(idx[pts], [v[p] for p in pts], m)
                bound = np.maximum(TOL_PCT / 100 * np.abs(curve), TOL_NS)
                worst = np.maximum(worst, np.abs(curve - line) / bound)
        out[i] = float(np.max(worst))
    return out


def points_needed(index, tables: list[np.ndarray], axis: int) -> list[float]:
    """Midpoints of the intervals where any table's departure passes SHARE_OF_BOUND."""
    dep = np.zeros(len(index) - 1)
    for t in tables:
        dep = np.maximum(dep, midpoint_departure(index, t, axis))
    return [0.5 * (index[i] + index[i + 1]) for i in range(len(index) - 1)
            if dep[i] > SHARE_OF_BOUND]


def timing_tables(arcset) -> list[np.ndarray]:
    return [getattr(a, name).values for arcs in arcset.timing.values() for a in arcs
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


# == Slews past the last ======================================================================

# A cell's output drives the next cell's input. The slew axis reaches past the shipped grid's
# last point until it holds the largest output slew the cell produces at its max_capacitance,
# so that OpenSTA never reads a chain's slew off the end of a table. Each new point is the last
# times the grid's largest step ratio; at most COVER_POINTS_MAX such points a corner.
COVER_POINTS_MAX = 4


def largest_output_slew(arcset) -> float:
    """Largest rise or fall transition of any arc at the largest load (the tables' last column,
    max_capacitance), in ns."""
    tables = [getattr(a, name).values for arcs in arcset.timing.values() for a in arcs
              for name in ("rise_transition", "fall_transition")]
    if not tables:
        raise ValueError("the cell has no transition table")
    return max(float(np.max(np.asarray(t, float)[:, -1])) for t in tables)


def cover_points(slews, largest: float) -> list[float]:
    """Slew points past the last grid point, each the previous times the largest ratio between
    neighbouring grid points, until one reaches `largest` (ns). None if the grid holds it."""
    xs = [float(x) for x in slews]
    if len(xs) < 2 or xs[0] <= 0 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError(f"slew grid {xs} is not rising and positive")
    if not np.isfinite(largest):
        raise ValueError(f"largest output slew {largest} is not a number")
    ratio = max(b / a for a, b in zip(xs, xs[1:]))
    out, last = [], xs[-1]
    while last < largest:
        if len(out) == COVER_POINTS_MAX:
            raise ValueError(f"covering an output slew of {largest:.4g} ns needs more than "
                             f"{COVER_POINTS_MAX} slew points past {xs[-1]:.4g} ns")
        last = float(f"{last * ratio:.6g}")
        out.append(last)
    return out

# Rounds of added points a cell-corner: the shipped grid's run, then at most GRID_ROUNDS - 1
# rounds of added points; a grid that still needs points after them is an error.
GRID_ROUNDS = 4
