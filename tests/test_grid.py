# ---------------------------------------------------------------------------------------------
# test_grid.py    grid points gained past the between-point bound
# ---------------------------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from orsac.grid import midpoint_departure, points_needed


def test_straight_table_needs_nothing():
    x = [0.1, 0.2, 0.5, 1.0]
    v = np.array([[1.0 + 2 * a] for a in x])          # linear in the slew axis
    assert np.allclose(midpoint_departure(x, v, 0), 0)
    assert points_needed(x, [v], 0) == []


def test_parabola_departure_by_hand():
    # v = x^2 (ns) on 0.1, 0.2, 0.4: on [0.2, 0.4] the parabola is exact, the line at the
    # midpoint 0.3 gives (0.04 + 0.16)/2 = 0.10 against 0.09: 10 ps off, bound 5 % of
    # 0.09 ns = 4.5 ps -> 10 / 4.5 = 2.22 of the bound
    x = [0.1, 0.2, 0.4]
    v = np.array([[a * a] for a in x])
    dep = midpoint_departure(x, v, 0)
    assert dep[1] == pytest.approx(0.010 / 0.0045)
    # on [0.1, 0.2]: line 0.025 against 0.0225 -> 2.5 ps, bound 2 ps -> 1.25
    assert dep[0] == pytest.approx(0.0025 / 0.002)
    assert points_needed(x, [v], 0) == pytest.approx([0.15, 0.3])


def test_just_past_the_bound_and_just_inside():
    # a bend whose midpoint departure is 1.02 and 0.98 of the bound (2 ps floor)
    x = [0.0, 1.0, 2.0]
    for depart, wanted in ((0.00204, [0.5, 1.5]), (0.00196, [])):
        # parabola a x^2 departs a/4 from the line at each midpoint
        v = np.array([[4 * depart * a * a + 0.001] for a in x])
        # keep values small so the 2 ps floor is the bound
        assert points_needed(x, [v], 0) == pytest.approx(wanted)


def test_load_axis_and_either_table_order():
    loads = [0.001, 0.01, 0.1]
    bent = np.array([[0.1, 0.3, 2.0]])        # one slew row, bent in the load axis
    flat = np.array([[0.1, 0.2, 0.3]])
    a = points_needed(loads, [bent, flat], 1)
    b = points_needed(loads, [flat, bent], 1)
    assert a == b and a            # the larger departure decides, whatever the order


# == Slews past the last ======================================================================

from types import SimpleNamespace

from orsac.grid import (COVER_POINTS_MAX, cover_points, largest_output_slew, round_up,
                        significant_digits)

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


@pytest.mark.parametrize("largest, points", [
    (1.4, []),
    (1.5, []),
    (1.5000012, [1.50001]),                   # just past the last: one point, rounded up
    (3.4575899, [3.45759]),                   # one step of the largest ratio, 2.30506
    (5.0, [2.73862, 5.0]),                    # 1.5 x (5 / 1.5) ** (1 / 2), then 5.0
])
def test_cover_points_by_hand(largest, points):
    assert cover_points(SLEWS, largest) == points


@pytest.mark.parametrize("x, digits, up", [
    (5.193, 6, 5.193),
    (2.4787999999999997, 6, 2.4788),          # float noise is not rounded up a step
    (1.50001234, 6, 1.50002),
    (0.0123451, 3, 0.0124),
])
def test_round_up_to_the_grids_digits(x, digits, up):
    assert round_up(x, digits) == up


@pytest.mark.parametrize("x, digits", [(0.0230506, 6), (1.5, 2), (0.01, 1), (0.650743, 6)])
def test_significant_digits_of_grid_values(x, digits):
    assert significant_digits(x) == digits


def test_cover_points_limit_and_garbled_grid():
    ratio = 0.650743 / 0.282311
    just_inside = 1.5 * ratio ** COVER_POINTS_MAX * 0.999
    assert len(cover_points(SLEWS, just_inside)) == COVER_POINTS_MAX
    with pytest.raises(ValueError, match="needs more than"):
        cover_points(SLEWS, 1.5 * ratio ** COVER_POINTS_MAX * 1.01)
    for bad in ([0.1], [0.2, 0.1], [0.0, 0.1], [0.1, 0.1]):
        with pytest.raises(ValueError):
            cover_points(bad, 1.0)
    with pytest.raises(ValueError):
        cover_points(SLEWS, float("nan"))


def _arcset(*tables):
    def arc(rise, fall):
        return SimpleNamespace(rise_transition=SimpleNamespace(values=rise),
                               fall_transition=SimpleNamespace(values=fall))
    return SimpleNamespace(timing={"Y": [arc(*tables[i:i + 2]) for i in range(0, len(tables), 2)]})


def test_largest_output_slew_reads_the_last_load_column():
    # 9.0 sits in the first load column: it is not at max_capacitance and must not count
    small = np.array([[9.0, 1.0], [0.5, 2.0]])
    large = np.array([[0.1, 3.0], [0.2, 2.5]])
    assert largest_output_slew(_arcset(small, large)) == 3.0
    assert largest_output_slew(_arcset(large, small)) == 3.0
    with pytest.raises(ValueError):
        largest_output_slew(SimpleNamespace(timing={}))


# == Intervals with one neighbour =============================================================

from orsac.compare import chord_rows
from orsac.grid import Interval, cover_intervals, one_neighbour_intervals
from orsac.model import Table, TimingArc


def test_one_neighbour_intervals_are_the_ends_of_each_axis():
    assert one_neighbour_intervals([0.1, 0.2, 0.4, 0.8], [0.001, 0.01]) == [
        Interval(0, 0.1, 0.2), Interval(0, 0.4, 0.8), Interval(1, 0.001, 0.01)]
    assert cover_intervals(1.5, [2.73862, 5.0]) == [Interval(0, 1.5, 2.73862),
                                                   Interval(0, 2.73862, 5.0)]
    assert Interval(1, 0.001, 0.003).halves() == [Interval(1, 0.001, 0.002),
                                                 Interval(1, 0.002, 0.003)]


def _buffer_arcset():
    """A->Y of a buffer on slews 0.1, 0.3 ns and loads 0.001, 0.01 pF, every table different."""
    def table(base):
        return Table([0.1, 0.3], [0.001, 0.01], [[base, base + 0.1], [base + 0.2, base + 0.3]])
    arc = TimingArc("A", "positive_unate", None, None, table(0.1), table(0.2), table(0.05),
                    table(0.06))
    return SimpleNamespace(timing={"Y": [arc]})


def _midpoint_rows(rise_delay_ns):
    """A rising and falling at slew 0.2 ns and load 0.001 pF, every other value on its chord:
    cell_rise's chord there is (0.1 + 0.3) / 2 = 0.2 ns."""
    rows = []
    for rise, delay, slew in ((True, rise_delay_ns, 0.15), (False, 0.3, 0.16)):
        rows.append(dict(kind="tour", slew=0.2, load=0.001, hist=1 - rise, prev=1 - rise,
                         cur=int(rise), pin="A", in_rise=rise, output="Y", changes=True,
                         out_rise=rise, delay=delay * 1e-9, out_slew=slew * 1e-9))
    return pd.DataFrame(rows)


@pytest.mark.parametrize("delay, holds", [
    (0.2105, True),                           # 10.5 ps off, 5 % of 0.2105 is 10.525 ps
    (0.2106, False),                          # 10.6 ps off, 5 % of 0.2106 is 10.53 ps
    (0.1895, False),                          # 10.5 ps under, 5 % of 0.1895 is 9.475 ps
])
def test_a_midpoint_against_its_chord_by_hand(delay, holds):
    cell = SimpleNamespace(name="buf_t", inputs=["A"], outputs=["Y"])
    found = chord_rows(cell, _buffer_arcset(), _midpoint_rows(delay))
    rise = [r for r in found if r.table == "cell_rise"]
    assert len(found) == 4 and len(rise) == 1
    assert rise[0].liberty_ns == pytest.approx(0.2, abs=1e-12)
    assert rise[0].passes is holds


def test_a_settled_interval_is_passed_over_by_the_parabola():
    loads = [0.001, 0.01, 0.1]
    bent = np.array([[0.1, 0.3, 2.0]])        # the last interval's estimate is 1.12 of the bound
    assert points_needed(loads, [bent], 1) == [0.055]
    assert points_needed(loads, [bent], 1, {(0.01, 0.1)}) == []
    assert points_needed(loads, [bent], 1, {(0.001, 0.01)}) == [0.055]
