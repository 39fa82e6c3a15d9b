# ---------------------------------------------------------------------------------------------
# test_twoback.py    deep history tours, second-history spread and excess
# ---------------------------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pandas as pd
import pytest

from orsac import OrsacError
from orsac.transitions import (check_deep_tour, deep_coverage, deep_history_tour, deep_tuples,
                               history_tour, single_input_transitions)
from orsac.twoback import (bound_ps, deep_windows, excess_lines, excess_passes, history_rows,
                           largest, second_history_spread, spread_lines, table_excess, whole)

# states are A + 2 B
A0B0, A1B0, A0B1, A1B1 = 0, 1, 2, 3


def half_adder():
    return SimpleNamespace(name="tb_ha", inputs=["A", "B"], outputs=["COUT", "SUM"],
                           functions={"COUT": lambda s: (s & 1) & (s >> 1),
                                      "SUM": lambda s: (s & 1) ^ (s >> 1)})


def deck_rows(cell, tour, settled, delay_ps, slew_ps=lambda *a: 40.0):
    """Rows as measure_arc_deck gives them: every tour window, then each settled start as
    window 0. delay_ps(second, hist, prev, cur, output) and slew_ps likewise; a window within
    two of the tour start takes its own history as its second one."""
    rows = []

    def add(kind, w, second, hist, prev, cur):
        single = bin(prev ^ cur).count("1") == 1
        pin = cell.inputs[(prev ^ cur).bit_length() - 1] if single else ""
        for o in cell.outputs:
            changes = cell.functions[o](prev) != cell.functions[o](cur)
            at = (second, hist, prev, cur, o)
            rows.append(dict(kind=kind, window=w, hist=hist, prev=prev, cur=cur, pin=pin,
                             output=o, changes=changes,
                             delay=delay_ps(*at) * 1e-12 if changes else math.nan,
                             out_slew=slew_ps(*at) * 1e-12 if changes else math.nan))

    for w in range(len(tour) - 1):
        hist = tour[w - 1] if w else tour[0]
        second = tour[w - 2] if w >= 2 else hist
        add("tour" if w else "settled", w, second, hist, tour[w], tour[w + 1])
    for p, c in settled:
        add("settled", 0, p, p, p, c)
    return pd.DataFrame(rows)


def deep_model(second, hist, prev, cur, output):
    return 100.0 + (3.0 if second == A1B1 else 0.0)


def history_model(second, hist, prev, cur, output):
    return 100.0 + (1.0 if hist == A1B1 and hist != prev else 0.0)


def measured(deep_delay=deep_model, history_delay=history_model):
    cell = half_adder()
    deep_tour, three_tour = deep_history_tour(2), history_tour(2)
    deep_raw = deck_rows(cell, deep_tour, [], deep_delay)
    three_raw = deck_rows(cell, three_tour, single_input_transitions(2), history_delay)
    return cell, deep_tour, deep_raw, three_raw


def made_up(values, column="delay_ps", by="second"):
    """Processed rows of 00 -> 10 SUM after history 10, one a value: after second histories
    00 and 11 (by second), or after histories 00 and 11 in the history tour (by hist)."""
    rows = []
    for state, value in zip((A0B0, A1B1), values):
        row = dict(prev=A0B0, cur=A1B0, output="SUM", hist=A1B0, second=state, delay_ps=40.0,
                   slew_ps=40.0)
        row[column] = value
        if by == "hist":
            row.update(hist=state, second=None)
        rows.append(row)
    return pd.DataFrame(rows)


# == Deep history tour ========================================================================

# By hand: 2^n start states, then n choices at each of three single-input steps.
@pytest.mark.parametrize("n, tuples", [(1, 2), (2, 32), (3, 216), (4, 1024)])
def test_deep_tour_holds_every_4_tuple_once(n, tuples):
    assert tuples == (1 << n) * n ** 3 == len(deep_tuples(n))
    tour = deep_history_tour(n)
    assert len(tour) == tuples + 3
    seen = deep_coverage(tour)
    assert set(seen) == deep_tuples(n)
    assert set(seen.values()) == {1}
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(tour, tour[1:]))
    assert tour == deep_history_tour(n)
    check_deep_tour(tour, n)


def test_deep_tour_check_fails_on_a_broken_tour():
    tour = deep_history_tour(2)
    with pytest.raises(ValueError, match="missing"):
        check_deep_tour(tour[:-1], 2)
    with pytest.raises(ValueError, match="more than once"):
        check_deep_tour(tour + tour[3:5], 2)
    with pytest.raises(ValueError, match="equal consecutive"):
        check_deep_tour(tour[:5] + [tour[4]] + tour[5:], 2)
    with pytest.raises(ValueError, match="out of range"):
        check_deep_tour(tour + [4], 2)
    with pytest.raises(ValueError, match="exactly one input"):
        check_deep_tour(tour[:5] + [tour[4] ^ 3] + tour[5:], 2)
    with pytest.raises(ValueError, match="at least one input"):
        deep_history_tour(0)


# == Bound ====================================================================================

def test_bound_is_five_percent_or_two_ps():
    assert bound_ps(100.0) == pytest.approx(5.0)
    assert bound_ps(-100.0) == pytest.approx(5.0)
    assert bound_ps(39.0) == pytest.approx(2.0)
    assert bound_ps(41.0) == pytest.approx(2.05)


# == Hand calculation =========================================================================

def test_excess_by_hand():
    """Half adder, state A + 2 B, COUT = A&B, SUM = A^B. Every delay is 100 ps, 3 ps more in
    the deep tour after second history 11, and 1 ps more in the history tour after history 11
    (not the settled start at 11). Slews are all 40 ps.

    Spread. After history h, the second histories are h^1 and h^2, and 11 is one of them only
    for h = 10 or 01. The spread there is 103 - 100 = 3 ps, 3 % of 100 ps and 3 / 5 = 0.6 of
    the bound max(5 ps, 2 ps). A history of 10 or 01 before a single-input step needs prev 00
    or 11; the first of these in order is 00 -> 10 (0 -> 1) SUM after 10 (1), slow after 11.

    Excess. The deep worst is 103 ps where prev is 00 or 11 (some history 10 or 01) and
    100 ps where prev is 10 or 01. The history tour holds every history, so its worst is
    101 ps for prev other than 11 and 100 ps for prev 11, whose history 11 is its settled
    start. The excess is 103 - 100 = 3 ps (0.6 of the bound, 3 %) from 11, 103 - 101 = 2 ps
    (2 / 5.05 = 0.396) from 00, and 100 - 101 = -1 ps from 10 and 01. The largest is
    11 -> 10 (3 -> 1) COUT, first in order; its deep worst after history 10 (1) and second
    history 11 (3), the smallest of the ties, and the tables' worst after history 00 (0),
    the smallest of the 100 ps ties."""
    cell, tour, deep_raw, three_raw = measured()
    deep = deep_windows(cell, deep_raw, tour)
    three = history_rows(cell, three_raw)

    spread = second_history_spread(deep, 2)
    top = largest(spread, "delay")
    assert (top["prev"], top["cur"], top["output"], top["hist"]) == (0, 1, "SUM", 1)
    assert top["delay_spread_ps"] == pytest.approx(3.0)
    assert top["delay_spread_pct"] == pytest.approx(3.0)
    assert top["delay_share"] == pytest.approx(0.6)
    assert (top["delay_min_second"], top["delay_max_second"]) == (0, 3)
    assert spread["slew_spread_ps"].abs().max() == pytest.approx(0.0)
    assert sorted(spread[spread["delay_share"] > 0]["hist"].unique()) == [1, 2]

    excess = table_excess(deep, three)
    top = largest(excess, "delay")
    assert (top["prev"], top["cur"], top["output"]) == (3, 1, "COUT")
    assert top["delay_excess_ps"] == pytest.approx(3.0)
    assert top["delay_share"] == pytest.approx(0.6)
    assert top["delay_excess_pct"] == pytest.approx(3.0)
    assert (top["delay_deep_second"], top["delay_deep_hist"]) == (3, 1)
    assert top["delay_history_hist"] == 0
    by_prev = excess.groupby("prev")["delay_excess_ps"].agg(["min", "max"])
    assert by_prev.loc[0].tolist() == pytest.approx([2.0, 2.0])
    assert by_prev.loc[1].tolist() == pytest.approx([-1.0, -1.0])
    assert by_prev.loc[2].tolist() == pytest.approx([-1.0, -1.0])
    share_from_00 = excess[excess["prev"] == 0]["delay_share"]
    assert share_from_00.tolist() == pytest.approx([2.0 / 5.05] * len(share_from_00))
    assert excess_passes(excess)
    assert len(excess) == 8 + 4          # SUM on every single-input step, COUT to and from 11

    # short table: state text in pin order, A first
    assert spread_lines(spread, 2, 1)[1].split() == ["00->10", "SUM", "10", "3.00", "3.00",
                                                     "0.60", "11"]
    assert excess_lines(excess, 2, 1)[1].split() == ["11->10", "COUT", "103.00", "100.00",
                                                     "3.00", "0.60"]


# == Limits ===================================================================================

@pytest.mark.parametrize("high, ok", [(42.05, False), (41.95, True), (105.1, False),
                                      (104.9, True)])
def test_excess_just_past_and_just_inside_the_bound(high, ok):
    base = 40.0 if high < 50 else 100.0
    deep = made_up([base - 1.0, high])
    three = made_up([base, base - 3.0], by="hist")
    excess = table_excess(deep, three)
    assert bool(excess["delay_share"].iloc[0] <= 1.0) is ok
    assert excess_passes(excess) is ok


@pytest.mark.parametrize("column, name", [("delay_ps", "delay"), ("slew_ps", "slew")])
@pytest.mark.parametrize("high, share", [(42.05, 1.025), (41.95, 0.975)])
def test_spread_just_past_and_just_inside_the_bound(column, name, high, share):
    spread = second_history_spread(made_up([40.0, high], column), 2)
    assert spread[f"{name}_share"].iloc[0] == pytest.approx(share)
    assert bool(spread[f"{name}_share"].iloc[0] <= 1.0) is (share < 1.0)


def test_slew_excess_judged_too():
    deep = made_up([40.0, 42.1], "slew_ps")
    three = made_up([40.0, 40.0], "slew_ps", by="hist")
    excess = table_excess(deep, three)
    assert excess["delay_share"].iloc[0] == pytest.approx(0.0)
    assert excess["slew_share"].iloc[0] == pytest.approx(1.05)
    assert not excess_passes(excess)


# == Worst picked =============================================================================

@pytest.mark.parametrize("values", [[40.0, 43.0], [43.0, 40.0]])
def test_spread_picks_least_and_greatest_in_either_order(values):
    spread = second_history_spread(made_up(values), 2)
    row = spread.iloc[0]
    assert row["delay_spread_ps"] == pytest.approx(3.0)
    assert row["delay_min_ps"] == 40.0 and row["delay_max_ps"] == 43.0
    states = (A0B0, A1B1)
    assert row["delay_max_second"] == states[values.index(43.0)]
    assert row["delay_min_second"] == states[values.index(40.0)]


@pytest.mark.parametrize("deep_values, three_values", [([41.0, 45.0], [40.0, 44.0]),
                                                       ([45.0, 41.0], [44.0, 40.0])])
def test_excess_picks_worst_in_either_order(deep_values, three_values):
    deep = made_up(deep_values)
    three = made_up(three_values, by="hist")
    row = table_excess(deep, three).iloc[0]
    assert row["delay_deep_ps"] == 45.0 and row["delay_history_ps"] == 44.0
    assert row["delay_excess_ps"] == pytest.approx(1.0)
    states = (A0B0, A1B1)
    assert row["delay_deep_second"] == states[deep_values.index(45.0)]
    assert row["delay_history_hist"] == states[three_values.index(44.0)]


@pytest.mark.parametrize("shares", [[0.2, 0.7], [0.7, 0.2]])
def test_largest_picks_the_greatest_share_in_either_order(shares):
    table = pd.DataFrame({"prev": [0, 1], "delay_share": shares})
    assert largest(table, "delay")["delay_share"] == 0.7


# == Missing or garbled rows ==================================================================

def test_deep_windows_fail_on_missing_or_garbled_rows():
    cell, tour, deep_raw, _ = measured()
    deep_windows(cell, deep_raw, tour)
    with pytest.raises(OrsacError, match="lack delay"):
        deep_windows(cell, deep_raw.drop(columns="delay"), tour)
    with pytest.raises(OrsacError, match="holds outputs"):
        deep_windows(cell, deep_raw.drop(index=10), tour)
    with pytest.raises(OrsacError, match="holds outputs"):
        deep_windows(cell, pd.concat([deep_raw, deep_raw.iloc[[10]]]), tour)
    wrong_hist = deep_raw.copy()
    wrong_hist.loc[10, "hist"] = wrong_hist.loc[10, "prev"]
    with pytest.raises(OrsacError, match="but the tour gives"):
        deep_windows(cell, wrong_hist, tour)
    for bad in (math.nan, 2.5, len(tour) - 1, "7"):
        garbled = deep_raw.astype({"window": object})
        garbled.loc[10, "window"] = bad
        with pytest.raises(OrsacError, match="not a whole number"):
            deep_windows(cell, garbled, tour)
    changing = deep_raw.index[deep_raw["changes"] & (deep_raw["window"] >= 2)][0]
    for column, value in (("delay", math.nan), ("out_slew", -1e-12), ("delay", math.inf)):
        garbled = deep_raw.copy()
        garbled.loc[changing, column] = value
        with pytest.raises(OrsacError, match="finite and positive"):
            deep_windows(cell, garbled, tour)
    garbled = deep_raw.copy()
    garbled.loc[changing, "changes"] = False
    with pytest.raises(OrsacError, match="function says it changes"):
        deep_windows(cell, garbled, tour)
    garbled = deep_raw.copy()
    garbled.loc[changing, "pin"] = "" if garbled.loc[changing, "pin"] != "" else "A"
    with pytest.raises(OrsacError, match="switches"):
        deep_windows(cell, garbled, tour)
    garbled = deep_raw.copy()
    garbled.loc[changing, "output"] = "X"
    with pytest.raises(OrsacError, match="holds outputs"):
        deep_windows(cell, garbled, tour)


def test_history_rows_fail_on_a_missing_history_or_garbled_rows():
    cell, _, _, three_raw = measured()
    history_rows(cell, three_raw)
    settled = three_raw[(three_raw["hist"] == three_raw["prev"]) & (three_raw["prev"] == A1B1)]
    with pytest.raises(OrsacError, match="no window after histories \\[3\\]"):
        history_rows(cell, three_raw.drop(index=settled.index))
    with pytest.raises(OrsacError, match="no measured rows"):
        history_rows(cell, three_raw.iloc[0:0])
    garbled = three_raw.copy()
    garbled.loc[5, "prev"] = 4
    with pytest.raises(OrsacError, match="not a whole number"):
        history_rows(cell, garbled)
    holding = three_raw[~three_raw["changes"]]
    with pytest.raises(OrsacError, match="no single-input window changed"):
        history_rows(cell, holding)


def test_spread_and_excess_fail_on_missing_rows():
    cell, tour, deep_raw, three_raw = measured()
    deep = deep_windows(cell, deep_raw, tour)
    three = history_rows(cell, three_raw)
    with pytest.raises(OrsacError, match="expected each of"):
        second_history_spread(deep.drop(index=deep.index[0]), 2)
    with pytest.raises(OrsacError, match="expected each of"):
        second_history_spread(pd.concat([deep, deep.iloc[[0]]]), 2)
    with pytest.raises(OrsacError, match="no rows"):
        second_history_spread(deep.iloc[0:0], 2)
    only_sum = three[three["output"] == "SUM"]
    with pytest.raises(OrsacError, match="different transitions"):
        table_excess(deep, only_sum)
    with pytest.raises(OrsacError, match="empty"):
        excess_passes(table_excess(deep, three).iloc[0:0])
    with pytest.raises(OrsacError, match="empty"):
        largest(pd.DataFrame({"delay_share": []}), "delay")


@pytest.mark.parametrize("value, ok", [(3, True), (3.0, True), (0, True), (4, False),
                                       (-1, False), (2.5, False), (math.nan, False),
                                       (True, False), ("3", False), (None, False)])
def test_whole_numbers_only(value, ok):
    if ok:
        assert whole(value, 0, 3, "x") == int(value)
    else:
        with pytest.raises(OrsacError, match="not a whole number"):
            whole(value, 0, 3, "x")
