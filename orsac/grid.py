# ---------------------------------------------------------------------------------------------
# grid.py    grid points gained where the between-point bound needs them
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass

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


def points_needed(index, tables: list[np.ndarray], axis: int, settled=frozenset()) -> list[float]:
    """Midpoints of the intervals where any table's departure passes SHARE_OF_BOUND. An
    interval (low, high) in settled is judged by simulation instead, and is passed over."""
    dep = np.zeros(len(index) - 1)
    for t in tables:
        dep = np.maximum(dep, midpoint_departure(index, t, axis))
    return [0.5 * (index[i] + index[i + 1]) for i in range(len(index) - 1)
            if dep[i] > SHARE_OF_BOUND and (index[i], index[i + 1]) not in settled]


def timing_tables(arcset) -> list[np.ndarray]:
    return [getattr(a, name).values for arcs in arcset.timing.values() for a in arcs
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]


# == Slews past the last ======================================================================

# A cell's output drives the next cell's input. The slew axis reaches past the shipped grid's
# last point to the largest output slew the cell produces at its max_capacitance, so that
# OpenSTA never reads a chain's slew off the end of a table. The last point is that slew
# rounded up to the grid's digits, and the points between it and the shipped last are spaced
# at no more than the grid's largest step ratio; at most COVER_POINTS_MAX of them a corner.
COVER_POINTS_MAX = 4


def largest_output_slew(arcset) -> float:
    """Largest rise or fall transition of any arc at the largest load (the tables' last column,
    max_capacitance), in ns."""
    tables = [getattr(a, name).values for arcs in arcset.timing.values() for a in arcs
              for name in ("rise_transition", "fall_transition")]
    if not tables:
        raise ValueError("the cell has no transition table")
    return max(float(np.max(np.asarray(t, float)[:, -1])) for t in tables)


def significant_digits(x: float) -> int:
    """Significant digits of a grid value as the kit writes it (0.0230506: 6)."""
    digits = f"{x:.10g}".split("e")[0].replace(".", "").replace("-", "").lstrip("0")
    return max(len(digits), 1)


def round_up(x: float, digits: int) -> float:
    """x rounded up to this many significant digits."""
    step = 10.0 ** (math.floor(math.log10(x)) - digits + 1)
    return float(f"{math.ceil(round(x / step, 6)) * step:.{digits}g}")


def cover_points(slews, largest: float) -> list[float]:
    """Slew points past the last grid point up to `largest` (ns), the last of them `largest`
    rounded up to the grid's digits. None if the grid holds it."""
    xs = [float(x) for x in slews]
    if len(xs) < 2 or xs[0] <= 0 or any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError(f"slew grid {xs} is not rising and positive")
    if not np.isfinite(largest):
        raise ValueError(f"largest output slew {largest} is not a number")
    if largest <= xs[-1]:
        return []

    # the last point, then as few steps to it as the largest ratio allows
    digits = max(significant_digits(x) for x in xs)
    ratio = max(b / a for a, b in zip(xs, xs[1:]))
    target = round_up(largest, digits)
    steps = max(1, math.ceil(round(math.log(target / xs[-1]) / math.log(ratio), 9)))
    if steps > COVER_POINTS_MAX:
        raise ValueError(f"covering an output slew of {largest:.4g} ns needs more than "
                         f"{COVER_POINTS_MAX} slew points past {xs[-1]:.4g} ns")
    inner = [round_up(xs[-1] * (target / xs[-1]) ** (k / steps), digits) for k in range(1, steps)]
    return inner + [target]


# == Load axis ================================================================================

# Both outputs of a cell carry equal loads in the decks, so a cell has one load axis, the first
# output's shipped grid. Where an output's max_capacitance lies past its last load, that last
# load is moved out to the largest max_capacitance, so that every output's tables reach its
# own limit. A point added instead would cost a column of decks, and one a rounding digit past
# the last (o2bb2ai_1's 0.075999 against 0.0759987 pF) would make a parabola of noise.
def load_axis(loads, limits) -> list[float]:
    """The shared load axis, pF, its last load at least the largest output limit."""
    axis = [float(x) for x in loads]
    if len(axis) < 2 or axis[0] <= 0 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"load grid {axis} is not rising and positive")
    reach = max(float(x) for x in limits)
    if not np.isfinite(reach) or reach <= 0:
        raise ValueError(f"max_capacitance {reach} pF is not a positive number")
    axis[-1] = max(axis[-1], reach)
    return axis


# == Intervals with one neighbour =============================================================

# The parabola through an interval's ends and one outer point cannot see a bend that starts
# inside the interval. Such an interval of the shipped grid (the first and the last of each
# axis) and every interval past the shipped grid's last slew is settled by simulating its
# midpoint at the two ends of the other axis against the chord. A miss keeps the midpoint as
# a whole row or column and settles each half the same way, and no other point starts a check.
@dataclass(frozen=True)
class Interval:
    axis: int                        # 0 slew (ns), 1 load (pF)
    low: float
    high: float

    @property
    def mid(self) -> float:
        return 0.5 * (self.low + self.high)

    def halves(self) -> list["Interval"]:
        return [Interval(self.axis, self.low, self.mid), Interval(self.axis, self.mid, self.high)]

    def text(self) -> str:
        unit = "ns" if self.axis == 0 else "pF"
        return f"{'slew' if self.axis == 0 else 'load'} {self.low:.6g}..{self.high:.6g} {unit}"


def one_neighbour_intervals(slews, loads) -> list[Interval]:
    """The first and the last interval of each axis."""
    out = []
    for axis, index in ((0, slews), (1, loads)):
        ends = {(index[0], index[1]), (index[-2], index[-1])} if len(index) >= 2 else set()
        out += [Interval(axis, a, b) for a, b in sorted(ends)]
    return out


def cover_intervals(last: float, past: list[float]) -> list[Interval]:
    """The intervals between the last slew and each slew past it."""
    points = [last] + list(past)
    return [Interval(0, a, b) for a, b in zip(points, points[1:])]


# Rounds of added points a cell-corner: the shipped grid's run, then at most GRID_ROUNDS - 1
# rounds of added points and interval checks. A grid that still needs points after them is
# an error.
GRID_ROUNDS = 6
