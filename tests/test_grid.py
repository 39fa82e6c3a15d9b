# ---------------------------------------------------------------------------------------------
# test_grid.py    grid points gained past the between-point bound
# ---------------------------------------------------------------------------------------------

import numpy as np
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

from orsac.grid import COVER_POINTS_MAX, cover_points, largest_output_slew

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]


def test_cover_points_by_hand():
    # largest ratio 0.650743 / 0.282311 = 2.30506; 1.5 x 2.30506 = 3.45759, x 2.30506 = 7.96998
    ratio = 0.650743 / 0.282311
    assert cover_points(SLEWS, 1.5) == []
    assert cover_points(SLEWS, 1.4) == []
    assert cover_points(SLEWS, 1.5001) == pytest.approx([1.5 * ratio], rel=1e-5)
    assert cover_points(SLEWS, 1.5 * ratio) == pytest.approx([1.5 * ratio], rel=1e-5)
    assert cover_points(SLEWS, 1.5 * ratio * 1.01) == pytest.approx(
        [1.5 * ratio, 1.5 * ratio ** 2], rel=1e-5)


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
