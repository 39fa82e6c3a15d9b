# ---------------------------------------------------------------------------------------------
# test_deep.py    deep tours, the state two back, the excess and its verdict
# ---------------------------------------------------------------------------------------------
import json
import math
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from orsac import OrsacError
from orsac.cli import main
from orsac.deep import (DEEPER, DEPTH, EXCESS, LOWER_BOUND, PASS, back_spread, bound_ps,
                        deep_figure, excess_lines, excess_passes, figure_stands, history_rows,
                        judgement, largest, second_history_spread, spread_lines, table_excess,
                        tour_windows, two_back_rows, whole)
from orsac.transitions import (check_deep_tour, deep_coverage, deep_history_tour, deep_tuples,
                               history_tour, single_input_transitions, two_back_sequences)

ROOT = Path(__file__).resolve().parent.parent

# states are A + 2 B
A0B0, A1B0, A0B1, A1B1 = 0, 1, 2, 3


def half_adder():
    return SimpleNamespace(name="tb_ha", inputs=["A", "B"], outputs=["COUT", "SUM"],
                           functions={"COUT": lambda s: (s & 1) & (s >> 1),
                                      "SUM": lambda s: (s & 1) ^ (s >> 1)})


# == Synthetic rows ===========================================================================

def _rows(cell, kind, window, walk, delay_ps, slew_ps, start=None):
    """The rows of one window, as measure_arc_deck gives them; walk ends (hist, prev, cur)."""
    hist, prev, cur = walk[-3:]
    single = bin(prev ^ cur).count("1") == 1
    pin = cell.inputs[(prev ^ cur).bit_length() - 1] if single else ""
    rows = []
    for o in cell.outputs:
        changes = cell.functions[o](prev) != cell.functions[o](cur)
        row = dict(kind=kind, window=window, hist=hist, prev=prev, cur=cur, pin=pin, output=o,
                   changes=changes, delay=delay_ps(walk, o) * 1e-12 if changes else math.nan,
                   out_slew=slew_ps(walk, o) * 1e-12 if changes else math.nan)
        if start is not None:
            row["start"] = start
        rows.append(row)
    return rows


def flat(walk, output):
    return 40.0


def tour_rows(cell, tour, settled, delay_ps, slew_ps=flat):
    """Every tour window, then each settled start as window 0. A window's walk holds every
    state since the tour's start, the first repeated before it (the DC operating point)."""
    rows = []
    lead = [tour[0]] * 6
    for w in range(len(tour) - 1):
        walk = tuple(lead + tour[:w + 2])
        rows += _rows(cell, "tour" if w else "settled", w, walk, delay_ps, slew_ps)
    for p, c in settled:
        rows += _rows(cell, "settled", 0, tuple([p] * 7 + [c]), delay_ps, slew_ps)
    return pd.DataFrame(rows)


def two_back_deck_rows(cell, delay_ps, slew_ps=flat):
    """Each (second history, history, previous, current) from the DC point at the first,
    measured in window 2."""
    rows = []
    for seq in two_back_sequences(len(cell.inputs)):
        rows += _rows(cell, "settled", 2, tuple([seq[0]] * 4) + seq, delay_ps, slew_ps,
                      start=seq[0])
    return pd.DataFrame(rows)


# A hand model. The history tour is 1 ps slower after history 11 (not its settled start). The
# deep tours are 3 ps slower where the third history is 11, and the deeper tour 0.2 ps slower
# still where the fourth history is 01. The two-back copies are 4 ps slower after second
# history 11.
def history_model(walk, output):
    return 100.0 + (1.0 if walk[-3] == A1B1 and walk[-2] != A1B1 else 0.0)


def deep_model(walk, output):
    return 100.0 + (3.0 if walk[-5] == A1B1 else 0.0)


def deeper_model(walk, output):
    return deep_model(walk, output) + (0.2 if walk[-6] == A0B1 else 0.0)


def two_back_model(walk, output):
    return 100.0 + (4.0 if walk[-4] == A1B1 else 0.0)


def measured(deep=deep_model, deeper=deeper_model, history=history_model,
             two_back=two_back_model):
    cell = half_adder()
    tours = {d: deep_history_tour(2, d) for d in (DEPTH, DEEPER)}
    raw = dict(deep=tour_rows(cell, tours[DEPTH], [], deep),
               deeper=tour_rows(cell, tours[DEEPER], [], deeper),
               history=tour_rows(cell, history_tour(2), single_input_transitions(2), history),
               two_back=two_back_deck_rows(cell, two_back))
    return cell, tours, raw


def figures(**models):
    cell, tours, raw = measured(**models)
    deep = tour_windows(cell, raw["deep"], tours[DEPTH], DEPTH)
    deeper = tour_windows(cell, raw["deeper"], tours[DEEPER], DEEPER)
    three = history_rows(cell, raw["history"])
    two_back = two_back_rows(cell, raw["two_back"])
    return deep, deeper, three, two_back


# == Tours ====================================================================================

# By hand: 2^n start states, then n choices at each of depth single-input steps.
@pytest.mark.parametrize("n, depth, walks", [(1, 4, 2), (2, 3, 32), (2, 4, 64), (3, 3, 216),
                                             (3, 4, 648), (3, 5, 1944), (4, 4, 4096),
                                             (4, 5, 16384)])
def test_deep_tour_holds_every_walk_once(n, depth, walks):
    assert walks == (1 << n) * n ** depth == len(deep_tuples(n, depth))
    tour = deep_history_tour(n, depth)
    assert len(tour) == walks + depth
    seen = deep_coverage(tour, depth)
    assert set(seen) == deep_tuples(n, depth)
    assert set(seen.values()) == {1}
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(tour, tour[1:]))
    assert tour == deep_history_tour(n, depth)
    check_deep_tour(tour, n, depth)


def test_a_deeper_tour_holds_every_walk_of_the_deep_one():
    """Each of the 648 walks of four steps ends three walks of five, and the tour's first four
    steps add one more."""
    deeper = deep_coverage(deep_history_tour(3, DEEPER), DEPTH)
    assert set(deeper) == deep_tuples(3, DEPTH)
    assert min(deeper.values()) == 3 and sum(deeper.values()) == 3 * 648 + 1


def test_deep_tour_check_fails_on_a_broken_tour():
    tour = deep_history_tour(2, 4)
    with pytest.raises(ValueError, match="missing"):
        check_deep_tour(tour[:-1], 2, 4)
    with pytest.raises(ValueError, match="more than once"):
        check_deep_tour(tour + tour[4:6], 2, 4)
    with pytest.raises(ValueError, match="equal consecutive"):
        check_deep_tour(tour[:5] + [tour[4]] + tour[5:], 2, 4)
    with pytest.raises(ValueError, match="out of range"):
        check_deep_tour(tour + [4], 2, 4)
    with pytest.raises(ValueError, match="exactly one input"):
        check_deep_tour(tour[:5] + [tour[4] ^ 3] + tour[5:], 2, 4)
    with pytest.raises(ValueError, match="missing"):
        check_deep_tour(deep_history_tour(2, 3), 2, 4)
    for n, depth in ((0, 4), (2, 0)):
        with pytest.raises(ValueError, match="at least one input and one step"):
            deep_history_tour(n, depth)


# == Two-back decks ===========================================================================

@pytest.mark.parametrize("n, count", [(2, 32), (3, 216), (4, 1024)])
def test_two_back_sequences_are_every_three_single_input_steps(n, count):
    seqs = two_back_sequences(n)
    assert len(seqs) == len(set(seqs)) == (1 << n) * n ** 3 == count
    assert all(len(s) == 4 and all(bin(a ^ b).count("1") == 1 for a, b in zip(s, s[1:]))
               for s in seqs)


def _pwl_values(line: str) -> list[float]:
    """Time, value, time, value ... of an altered PWL source."""
    return [float(x) for x in line.split("] = [")[1].split("]")[0].split()]


def test_each_two_back_copy_starts_from_the_dc_point_at_its_second_history(fa_setup):
    """fa_1 at 1.20 V, pins A, B, CIN, a window of 10 ns and a ramp of 0.1 ns x the kit's
    factor. The copy of 100/110/111->011 (A + 2 B + 4 CIN: 1, 3, 7, 6) holds A high, B low
    and CIN low at 0 s, where the DC point is taken. B rises at 0 s, CIN at 10 ns and A falls
    at 20 ns, and the analysis stops at 30 ns."""
    from orsac.char import ArcDeck, arc_deck
    seqs = [(1, 3, 7, 6), (0, 1, 3, 2)]
    deck = ArcDeck("twoback", 0.1, [0.002], 10e-9, [], seqs, 1)
    assert deck.runs() == [(0, seqs[0]), (0, seqs[1])]
    assert deck.windows == 6 and deck.copy_windows == 6
    text = arc_deck(fa_setup, deck)
    assert text.count("\ntran ") == 2 and "* history tour, load" not in text
    # the deck names states CIN first, as the other settled starts
    assert "* settled start 001/011/111->110, load 0.002 pF" in text
    first = text.split("* settled start 001/011/111->110")[1].split("* settled start")[0]
    alters = {line.split("[pwl]")[0].split("_")[-1]: _pwl_values(line)
              for line in first.splitlines() if "[pwl]" in line}
    ramp = 0.1e-9 * fa_setup.ramp_factor
    vdd = fa_setup.vdd
    assert alters["A"] == pytest.approx([0, vdd, 20e-9, vdd, 20e-9 + ramp, 0, 30e-9, 0])
    assert alters["B"] == pytest.approx([0, 0, ramp, vdd, 30e-9, vdd])
    assert alters["CIN"] == pytest.approx([0, 0, 10e-9, 0, 10e-9 + ramp, vdd, 30e-9, vdd])
    assert "tran 1.000000000e-09 3.000000000e-08 0 1.000000000e-09" in first


def test_a_two_back_copy_is_measured_in_its_last_window(tmp_path):
    """On the synthetic deck of tests/test_deck_measure.py a window's waveform depends on its
    own step only, so the last window of 100/110/111->011 (1, 3, 7, 6) must give the figures
    of the settled start 111->011, after history 110, and its rows name the DC point's
    state."""
    from test_deck_measure import LOADS, WINDOW, _aux, _setup, write_raw
    from orsac.char import ArcDeck, measure_arc_deck
    s = _setup()
    deck = ArcDeck("synthetic", 0.0, [LOADS[0]], WINDOW, [], [(1, 3, 7, 6), (7, 6)], 1)
    write_raw(tmp_path / "run.raw", s.cell, deck)
    rows = measure_arc_deck(s, deck, tmp_path, _aux(s.cell))
    deep, settled = rows.iloc[:2], rows.iloc[2:]
    assert list(deep["window"]) == [2, 2] and list(settled["window"]) == [0, 0]
    assert list(deep["hist"]) == [3, 3] and list(deep["start"]) == [1, 1]
    assert settled["start"].isna().all()
    for column in ("changes", "pin", "out_rise"):
        assert list(deep[column]) == list(settled[column])
    for column in ("delay", "out_slew"):
        assert deep[column].tolist() == pytest.approx(settled[column].tolist(), rel=1e-9,
                                                      nan_ok=True)
    assert deep["delay"].notna().sum() == 1


def test_two_back_rows_fail_on_a_missing_doubled_or_garbled_copy():
    cell, _, raw = measured()
    two = raw["two_back"]
    two_back_rows(cell, two)
    with pytest.raises(OrsacError, match="lack start"):
        two_back_rows(cell, two.drop(columns="start"))
    with pytest.raises(OrsacError, match="missing, doubled"):
        two_back_rows(cell, two.drop(index=5))
    with pytest.raises(OrsacError, match="missing, doubled"):
        two_back_rows(cell, pd.concat([two, two.iloc[[5]]]))
    garbled = two.copy()
    garbled.loc[5, "window"] = 1
    with pytest.raises(OrsacError, match="not in the last of three"):
        two_back_rows(cell, garbled)
    garbled = two.copy()
    garbled.loc[5, "start"] = garbled.loc[5, "prev"]
    with pytest.raises(OrsacError, match="missing, doubled"):
        two_back_rows(cell, garbled)
    with pytest.raises(OrsacError, match="no measured rows"):
        two_back_rows(cell, two.iloc[0:0])


# == Bound ====================================================================================

def test_bound_is_five_percent_or_two_ps():
    assert bound_ps(100.0) == pytest.approx(5.0)
    assert bound_ps(-100.0) == pytest.approx(5.0)
    assert bound_ps(39.0) == pytest.approx(2.0)
    assert bound_ps(41.0) == pytest.approx(2.05)


# == Hand calculation =========================================================================

def test_figures_by_hand():
    """Half adder, state A + 2 B, COUT = A&B, SUM = A^B, slews all 40 ps.

    A walk of single-input steps flips the parity at each step, so the third history (three
    steps before the previous state) is 11 only where the previous state is 10 or 01, and the
    fourth history 01 then too. There the deep worst is 103 ps, the deeper 103.2 ps and the
    tables' worst 101 ps (history 11 is a neighbour of 10 and 01). The excess is 2.2 ps, 2.18 %
    and 2.2 / 5.05 = 0.436 of the bound; the deeper step moves the worst by 0.2 / 5.15 = 0.039
    of the bound, so the figure stands. Where the previous state is 00 the tables hold 101 ps
    after history 11 and the deep tours 100 ps, an excess of -1 ps; from 11, 0 ps.

    The two-back copies after second history 11 are 4 ps slower: a spread of 4 ps, 4 % and
    0.8 of the bound wherever the history is 10 or 01. The deep tour's spread over the states
    before the history is 3 ps where the history is 00 or 11, whose third history can be
    11."""
    deep, deeper, three, two_back = figures()
    excess = table_excess(deep, deeper, three)
    top = largest(excess, "delay")
    assert (top["prev"], top["cur"], top["output"]) == (A1B0, A0B0, "SUM")
    assert top["delay_deep_ps"] == pytest.approx(103.0)
    assert top["delay_deeper_ps"] == pytest.approx(103.2)
    assert top["delay_history_ps"] == pytest.approx(101.0)
    assert top["delay_history_hist"] == A1B1
    assert top["delay_worst_tour"] == "deeper"
    assert top["delay_excess_ps"] == pytest.approx(2.2)
    assert top["delay_excess_pct"] == pytest.approx(2.2 / 101 * 100)
    assert top["delay_share"] == pytest.approx(2.2 / 5.05)
    assert top["delay_move_share"] == pytest.approx(0.2 / 5.15)
    assert top["delay_deep_states"][0] == A1B1 and top["delay_deeper_states"][:2] == [A0B1, A1B1]
    by_prev = excess.groupby("prev")["delay_excess_ps"].agg(["min", "max"])
    assert by_prev.loc[A0B0].tolist() == pytest.approx([-1.0, -1.0])
    assert by_prev.loc[A1B1].tolist() == pytest.approx([0.0, 0.0])
    assert by_prev.loc[A1B0].tolist() == pytest.approx([2.2, 2.2])
    assert excess["slew_excess_ps"].abs().max() == pytest.approx(0.0)
    assert len(excess) == 8 + 4          # SUM on every single-input step, COUT to and from 11
    assert excess_passes(excess) and figure_stands(excess) and judgement(excess) == PASS

    spread = second_history_spread(two_back, 2)
    top = largest(spread, "delay")
    assert top["delay_spread_ps"] == pytest.approx(4.0)
    assert top["delay_share"] == pytest.approx(0.8)
    assert (top["delay_min_second"], top["delay_max_second"]) == (A0B0, A1B1)
    assert sorted(spread[spread["delay_share"] > 0]["hist"].unique()) == [A1B0, A0B1]

    back = back_spread(deep, 2, DEPTH)
    top = largest(back, "delay")
    assert top["delay_spread_ps"] == pytest.approx(3.0)
    assert top["delay_max_back"][0] == A1B1
    assert sorted(back[back["delay_share"] > 0]["hist"].unique()) == [A0B0, A1B1]

    # short tables: state text in pin order, A first
    assert excess_lines(excess, 2, 1)[1].split() == ["10->00", "SUM", "103.00", "103.20",
                                                     "101.00", "2.20", "0.44", "0.039"]
    assert spread_lines(spread, 2, "second", 1)[1].split()[-1] == "11"


# == Limits ===================================================================================

def rows_of(values, column="delay_ps", window0=10):
    """Processed rows of 00 -> 10 SUM after history 10, one a value, in windows window0 on,
    after states before the history 00 and then 11."""
    rows = []
    for k, value in enumerate(values):
        row = dict(window=window0 + k, back=((A0B0, A1B1)[k],), hist=A1B0, prev=A0B0,
                   cur=A1B0, output="SUM", second=(A0B0, A1B1)[k], delay_ps=40.0,
                   slew_ps=40.0)
        row[column] = value
        rows.append(row)
    return pd.DataFrame(rows)


def excess_of(deep, deeper, tables, column="delay_ps"):
    """The excess of 00 -> 10 SUM from deep, deeper and history-tour values."""
    history = rows_of(tables, column)
    history["hist"] = [A1B0, A0B1][:len(tables)]
    return table_excess(rows_of(deep, column), rows_of(deeper, column), history)


@pytest.mark.parametrize("column, name", [("delay_ps", "delay"), ("slew_ps", "slew")])
@pytest.mark.parametrize("high, ok", [(42.05, False), (41.95, True), (105.1, False),
                                      (104.9, True)])
def test_excess_just_past_and_just_inside_the_bound(column, name, high, ok):
    base = 40.0 if high < 50 else 100.0
    excess = excess_of([base - 1.0, high], [base - 1.0, high], [base, base - 3.0], column)
    assert bool(excess[f"{name}_share"].iloc[0] <= 1.0) is ok
    assert excess_passes(excess) is ok
    assert judgement(excess) == (PASS if ok else EXCESS)


@pytest.mark.parametrize("deeper, stands", [(100.52, False), (100.50, False), (100.48, True),
                                            (99.52, True), (99.50, False), (99.48, False)])
def test_the_deeper_step_moves_the_worst_just_past_or_within_a_tenth_of_the_bound(deeper,
                                                                                stands):
    """The deep worst is 100 ps, whose bound is 5 ps: the deeper step must move it by less
    than 0.5 ps, up or down."""
    excess = excess_of([100.0, 90.0], [deeper, 90.0], [100.0, 99.0])
    assert excess["delay_move_share"].iloc[0] == pytest.approx(abs(deeper - 100.0) / 5.0)
    assert figure_stands(excess) is stands
    assert judgement(excess) == (PASS if stands else LOWER_BOUND)


def test_a_slew_moved_by_the_deeper_step_makes_a_lower_bound():
    excess = excess_of([40.0, 40.0], [40.21, 40.0], [40.5, 40.0], "slew_ps")
    assert excess["delay_move_share"].iloc[0] == 0.0
    assert excess["slew_move_share"].iloc[0] == pytest.approx(0.21 / 2.0)
    assert excess_passes(excess) and judgement(excess) == LOWER_BOUND


def test_a_lower_bound_past_the_bound_is_an_excess():
    excess = excess_of([106.0, 90.0], [107.0, 90.0], [100.0, 99.0])
    assert not figure_stands(excess)
    assert judgement(excess) == EXCESS


def test_lower_bound_label():
    verdict = dict(inputs=["A", "B"], judgement=LOWER_BOUND,
                   largest_excess=dict(prev=0, cur=1, output="SUM", quantity="delay",
                                       excess_ps=1.5, excess_pct=1.5, share=0.3),
                   largest_move=dict(share=0.12))
    assert deep_figure(verdict) == ("+1.5 ps (+1.50 %, 0.30 of the bound) over the tables' worst "
                                    "at 00->10 SUM delay, a lower bound: the step one deeper "
                                    "moved a worst by 0.12 of the bound")
    assert "lower bound" not in deep_figure(dict(verdict, judgement=PASS))


@pytest.mark.parametrize("column, name", [("delay_ps", "delay"), ("slew_ps", "slew")])
@pytest.mark.parametrize("high, share", [(42.05, 1.025), (41.95, 0.975)])
def test_two_back_spread_just_past_and_just_inside_the_bound(column, name, high, share):
    spread = second_history_spread(rows_of([40.0, high], column), 2)
    assert spread[f"{name}_share"].iloc[0] == pytest.approx(share)


# == Worst picked =============================================================================

@pytest.mark.parametrize("values", [[40.0, 43.0], [43.0, 40.0]])
def test_spread_picks_least_and_greatest_in_either_order(values):
    spread = second_history_spread(rows_of(values), 2)
    row = spread.iloc[0]
    assert row["delay_spread_ps"] == pytest.approx(3.0)
    assert row["delay_min_ps"] == 40.0 and row["delay_max_ps"] == 43.0
    states = (A0B0, A1B1)
    assert row["delay_max_second"] == states[values.index(43.0)]
    assert row["delay_min_second"] == states[values.index(40.0)]


@pytest.mark.parametrize("deep, deeper, tables", [([41.0, 45.0], [41.5, 44.0], [40.0, 44.0]),
                                                  ([45.0, 41.0], [44.0, 41.5], [44.0, 40.0])])
def test_excess_picks_each_worst_in_either_order(deep, deeper, tables):
    row = excess_of(deep, deeper, tables).iloc[0]
    assert row["delay_deep_ps"] == 45.0 and row["delay_deeper_ps"] == 44.0
    assert row["delay_history_ps"] == 44.0 and row["delay_worst_ps"] == 45.0
    assert row["delay_worst_tour"] == "deep"
    assert row["delay_excess_ps"] == pytest.approx(1.0)
    assert row["delay_move_ps"] == pytest.approx(-1.0)
    assert row["delay_deep_window"] == 10 + deep.index(45.0)
    assert row["delay_deeper_window"] == 10 + deeper.index(44.0)
    assert row["delay_history_hist"] == [A1B0, A0B1][tables.index(44.0)]


def test_the_deeper_worst_is_taken_where_it_is_the_greater():
    row = excess_of([41.0, 43.0], [44.0, 41.0], [40.0, 42.0]).iloc[0]
    assert row["delay_worst_tour"] == "deeper" and row["delay_worst_ps"] == 44.0
    assert row["delay_excess_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("shares", [[0.2, 0.7], [0.7, 0.2]])
def test_largest_picks_the_greatest_share_in_either_order(shares):
    table = pd.DataFrame({"prev": [0, 1], "delay_share": shares})
    assert largest(table, "delay")["delay_share"] == 0.7


# == Missing or garbled rows ==================================================================

def test_tour_windows_fail_on_missing_or_garbled_rows():
    cell, tours, raw = measured()
    tour, rows = tours[DEPTH], raw["deep"]
    tour_windows(cell, rows, tour, DEPTH)
    with pytest.raises(OrsacError, match="lack delay"):
        tour_windows(cell, rows.drop(columns="delay"), tour, DEPTH)
    with pytest.raises(OrsacError, match="holds outputs"):
        tour_windows(cell, rows.drop(index=10), tour, DEPTH)
    with pytest.raises(OrsacError, match="holds outputs"):
        tour_windows(cell, pd.concat([rows, rows.iloc[[10]]]), tour, DEPTH)
    with pytest.raises(OrsacError, match="but the tour gives"):
        tour_windows(cell, rows, deep_history_tour(2, DEEPER), DEPTH)
    for bad in (math.nan, 2.5, len(tour) - 1, "7"):
        garbled = rows.astype({"window": object})
        garbled.loc[10, "window"] = bad
        with pytest.raises(OrsacError, match="not a whole number"):
            tour_windows(cell, garbled, tour, DEPTH)
    changing = rows.index[rows["changes"] & (rows["window"] >= DEPTH)][0]
    for column, value in (("delay", math.nan), ("out_slew", -1e-12), ("delay", math.inf)):
        garbled = rows.copy()
        garbled.loc[changing, column] = value
        with pytest.raises(OrsacError, match="finite and positive"):
            tour_windows(cell, garbled, tour, DEPTH)
    garbled = rows.copy()
    garbled.loc[changing, "changes"] = False
    with pytest.raises(OrsacError, match="function says it changes"):
        tour_windows(cell, garbled, tour, DEPTH)


def test_history_rows_fail_on_a_missing_history():
    cell, _, raw = measured()
    three = raw["history"]
    settled = three[(three["hist"] == three["prev"]) & (three["prev"] == A1B1)]
    with pytest.raises(OrsacError, match="no window after histories \\[3\\]"):
        history_rows(cell, three.drop(index=settled.index))
    with pytest.raises(OrsacError, match="no measured rows"):
        history_rows(cell, three.iloc[0:0])


def test_spread_and_excess_fail_on_missing_rows():
    deep, deeper, three, two_back = figures()
    with pytest.raises(OrsacError, match="expected each of"):
        second_history_spread(two_back.drop(index=two_back.index[0]), 2)
    with pytest.raises(OrsacError, match="expected each of"):
        back_spread(deep.drop(index=deep.index[0]), 2, DEPTH)
    with pytest.raises(OrsacError, match="no rows"):
        second_history_spread(two_back.iloc[0:0], 2)
    with pytest.raises(OrsacError, match="deeper tour and the history tour hold different"):
        table_excess(deep, deeper[deeper["output"] == "SUM"], three)
    with pytest.raises(OrsacError, match="empty"):
        excess_passes(table_excess(deep, deeper, three).iloc[0:0])
    with pytest.raises(OrsacError, match="empty"):
        figure_stands(table_excess(deep, deeper, three).iloc[0:0])


@pytest.mark.parametrize("value, ok", [(3, True), (3.0, True), (0, True), (4, False),
                                       (-1, False), (2.5, False), (math.nan, False),
                                       (True, False), ("3", False), (None, False)])
def test_whole_numbers_only(value, ok):
    if ok:
        assert whole(value, 0, 3, "x") == int(value)
    else:
        with pytest.raises(OrsacError, match="not a whole number"):
            whole(value, 0, 3, "x")


# == Verdict in the merge and checklib ========================================================

CORNER = "tt_025C_1v20"
DIGEST = "ab" * 32
SAMPLES = {"fa_1": "samples/ci_sample/orsac_hd__tt_025C_1v20.lib",
           "o2bb2ai_1": "samples/ci_sample_o2bb2ai_1/orsac_hd__tt_025C_1v20.lib"}


def verdict_of(cell: str, judged: str = PASS, **changes) -> dict:
    v = dict(cell=f"sky130_fd_sc_hd__{cell}", corner=CORNER, passes=judged == PASS,
             judgement=judged, netlist_sha256=DIGEST, reference_slew_ns=0.1,
             reference_load_pf=0.005, inputs=["A", "B", "CIN"],
             largest_excess=dict(prev=2, cur=6, output="SUM", quantity="delay",
                                 excess_ps=312.5, excess_pct=6.2, share=1.24),
             largest_move=dict(prev=2, cur=6, output="SUM", quantity="delay", move_ps=1.0,
                               share=0.01))
    return v | changes


def gated(b: Path, verdicts: dict) -> None:
    """fa_1 and o2bb2ai_1, each with its Liberty, a passed gate verdict, a run summary and,
    where given, a deep verdict one second younger than the rest."""
    for cell, sample in SAMPLES.items():
        files = {"lib": b / "lib" / CORNER / f"{cell}.lib",
                 "gate": b / "gate" / CORNER / f"{cell}.json",
                 "char": b / "char" / CORNER / f"{cell}.json"}
        for p in files.values():
            p.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / sample, files["lib"])
        files["gate"].write_text(json.dumps(dict(cell=f"sky130_fd_sc_hd__{cell}", corner=CORNER,
                                                 passes=True, tables=[])))
        files["char"].write_text(json.dumps(dict(netlist_sha256=DIGEST, reference_slew_ns=0.1,
                                                 reference_load_pf=0.005)))
        for p in files.values():
            os.utime(p, (2000, 2000))
        if cell in verdicts:
            deep = b / "deep" / CORNER / f"{cell}.json"
            deep.parent.mkdir(parents=True, exist_ok=True)
            value = verdicts[cell]
            deep.write_text(value if isinstance(value, str) else json.dumps(value))
            os.utime(deep, (2001, 2001))


def checklib(b: Path, pending: Path) -> int:
    return main(["checklib", "--corner", CORNER, "--cell", "fa_1", "--cell", "o2bb2ai_1",
                 "--build", str(b), "--pending", str(pending),
                 "--config", str(ROOT / "signoff" / "hd_adders.toml"),
                 "--netlist", "plain"])


def test_a_missed_deep_verdict_leaves_the_cell_out_of_merge_and_checklib(tmp_path, capsys):
    b = tmp_path / "b"
    gated(b, {"fa_1": verdict_of("fa_1", EXCESS), "o2bb2ai_1": verdict_of("o2bb2ai_1")})
    out = tmp_path / "merged.lib"
    assert main(["merge", "--corner", CORNER, "--cell", "fa_1", "--cell", "o2bb2ai_1",
                 "--build", str(b), "--out", str(out), "--netlist", "plain"]) == 0
    err = capsys.readouterr().err
    assert "fa_1 left out of tt_025C_1v20: deep tour +312.5 ps (+6.20 %, 1.24 of the bound)" in err
    merged = out.read_text()
    assert "sky130_fd_sc_hd__o2bb2ai_1" in merged and "sky130_fd_sc_hd__fa_1" not in merged

    key = f"hd_adders:liberty:sky130_fd_sc_hd__fa_1/{CORNER}/present"
    pending = tmp_path / "pending"
    pending.write_text("miss:x  another row\n")
    assert checklib(b, pending) == 1
    err = capsys.readouterr().err
    assert f"signoff/pending has no row {key}" in err and "+312.5 ps" in err
    assert "left out: sky130_fd_sc_hd__fa_1" in err
    pending.write_text(f"{key}  deep tour +312.5 ps (1.24 of the bound)\n")
    assert checklib(b, pending) == 0


def test_a_passed_or_absent_deep_verdict_keeps_the_cell(tmp_path, capsys):
    b = tmp_path / "b"
    gated(b, {"fa_1": verdict_of("fa_1")})
    pending = tmp_path / "pending"
    pending.write_text("miss:x  another row\n")
    assert checklib(b, pending) == 0
    assert "2 cells in" in capsys.readouterr().err


def test_a_lower_bound_keeps_the_cell_and_names_it(tmp_path, capsys):
    b = tmp_path / "b"
    lower = verdict_of("fa_1", LOWER_BOUND,
                       largest_excess=dict(prev=2, cur=6, output="SUM", quantity="delay",
                                           excess_ps=12.0, excess_pct=0.2, share=0.05),
                       largest_move=dict(prev=2, cur=6, output="SUM", quantity="delay",
                                         move_ps=30.0, share=0.12))
    gated(b, {"fa_1": lower})
    pending = tmp_path / "pending"
    pending.write_text("miss:x  another row\n")
    assert checklib(b, pending) == 0
    err = capsys.readouterr().err
    assert "fa_1 kept at tt_025C_1v20, its deep tour figure +12.0 ps" in err
    assert "a lower bound: the step one deeper moved a worst by 0.12" in err
    assert "2 cells in" in err and "deep tour figure a lower bound: fa_1" in err


@pytest.mark.parametrize("deep, message", [
    ('{"cell": "sky130_fd_sc_hd__fa_1", "passes": fal', "does not parse as JSON, it is cut short"),
    ("[]", "not a JSON object"),
    (verdict_of("fa_1", passes="yes"), "'passes' is not true or false"),
    (verdict_of("fa_1", netlist_sha256=None), "'netlist_sha256' is not a string"),
    (verdict_of("fa_1", largest_excess={"prev": 2}), "largest_excess has no 'cur'"),
    (verdict_of("fa_1", EXCESS, passes=True), "which do not agree"),
    (verdict_of("fa_1", judgement="fine", passes=False), "which do not agree"),
    (verdict_of("o2bb2ai_1"), "is of sky130_fd_sc_hd__o2bb2ai_1"),
    (verdict_of("fa_1", netlist_sha256="cd" * 32), "made from the netlist of SHA-256 cdcd"),
    (verdict_of("fa_1", reference_load_pf=0.006), "reference_load_pf 0.006"),
])
def test_a_garbled_or_foreign_deep_verdict_fails(tmp_path, capsys, deep, message):
    b = tmp_path / "b"
    gated(b, {"fa_1": deep})
    pending = tmp_path / "pending"
    pending.write_text("miss:x  another row\n")
    assert checklib(b, pending) == 2
    assert message in capsys.readouterr().err
    assert main(["merge", "--corner", CORNER, "--cell", "fa_1", "--build", str(b),
                 "--out", str(tmp_path / "m.lib"), "--netlist", "plain"]) == 2


@pytest.mark.parametrize("age_s, rc", [(-1, 2), (0, 0), (1, 0)])
def test_a_deep_verdict_older_than_the_run_summary_is_refused(tmp_path, capsys, age_s, rc):
    b = tmp_path / "b"
    gated(b, {"fa_1": verdict_of("fa_1")})
    os.utime(b / "deep" / CORNER / "fa_1.json", (2000 + age_s, 2000 + age_s))
    pending = tmp_path / "pending"
    pending.write_text("miss:x  another row\n")
    assert checklib(b, pending) == rc
    assert ("older than the run summary" in capsys.readouterr().err) is (rc == 2)


def test_a_deep_verdict_without_its_run_summary_fails(tmp_path, capsys):
    b = tmp_path / "b"
    gated(b, {"fa_1": verdict_of("fa_1")})
    (b / "char" / CORNER / "fa_1.json").unlink()
    pending = tmp_path / "pending"
    pending.write_text("miss:x  another row\n")
    assert checklib(b, pending) == 2
    assert "no run summary" in capsys.readouterr().err


# == Command and report =======================================================================

@pytest.mark.parametrize("judged, rc", [(PASS, 0), (EXCESS, 1), (LOWER_BOUND, 1)])
def test_deep_exits_one_on_a_miss(monkeypatch, capsys, judged, rc):
    from orsac import cli
    monkeypatch.setattr(cli, "deep_cells",
                        lambda *a, **k: [verdict_of("fa_1", judged), verdict_of("ha_2")])
    assert main(["deep", "--corner", CORNER, "--cell", "fa_1", "--cell", "ha_2"]) == rc
    assert (f"sky130_fd_sc_hd__fa_1 ({judged})" in capsys.readouterr().err) is (rc == 1)


def test_the_deep_report_refuses_a_missing_or_garbled_input(tmp_path, capsys):
    b = tmp_path / "b"
    replay = tmp_path / "replay.json"
    replay.write_text(json.dumps(dict(checks=[], agrees=True)))
    args = ["deepreport", "--corner", CORNER, "--cell", "fa_1", "--build", str(b),
            "--netlist", "plain", "--replay", str(replay), "--command", "make deep-tour",
            "--out", str(tmp_path / "r.md")]
    assert main(args) == 2
    assert "fa_1 at tt_025C_1v20: no deep verdict" in capsys.readouterr().err
    gated(b, {"fa_1": verdict_of("fa_1")})
    assert main(args) == 2
    assert "holds no largest excess" in capsys.readouterr().err
    replay.write_text("{")
    assert main(args) == 2
    assert "the replay result" in (err := capsys.readouterr().err) and "is cut short" in err
    assert not (tmp_path / "r.md").exists()


def full_verdict(cell: str, judged: str) -> dict:
    excess = dict(prev=2, cur=6, output="SUM", excess_ps=312.5, excess_pct=6.2, share=1.24)
    spread = dict(prev=7, cur=3, output="SUM", hist=5, delay_spread_ps=102.06,
                  delay_spread_pct=2.1, delay_share=0.42, delay_max_second=1,
                  delay_max_back=[3, 2])
    return verdict_of(cell, judged) | dict(
        largest_excess_by_quantity=dict(delay=excess | dict(quantity="delay"),
                                        slew=excess | dict(quantity="slew", share=0.1)),
        largest_two_back=dict(delay=spread), largest_back=dict(delay=spread),
        deck_windows={"deep4": 651, "deep5": 1948, "history": 288, "twoback": 648},
        window_s=219.6e-9, cpu_s=200.0, ngspice_runs=6)


def test_the_deep_report_names_what_is_left_out_and_what_is_a_lower_bound(tmp_path):
    from orsac.deep import render_deep_report
    b = tmp_path / "b"
    gated(b, {"fa_1": full_verdict("fa_1", EXCESS),
              "o2bb2ai_1": full_verdict("o2bb2ai_1", LOWER_BOUND)})
    replay = dict(agrees=True, options="reltol=1e-6", steps_per_window=100, commit="def5678",
                  command="make deep-replay",
                  checks=[dict(figure="fa_1 x", orsac_ps=100.0, replay_ps=100.4,
                               difference_ps=0.4, bound_ps=1.0, bound="1 ps")])
    text = render_deep_report(b, CORNER, ["fa_1", "o2bb2ai_1"], "plain", replay,
                              "`make deep-tour`", "abc1234")
    assert "fa_1 is left out of the tt_025C_1v20 library" in text
    assert "The deep figure of o2bb2ai_1 is a lower bound." in text
    assert "| fa_1 | excess | +312.50 | +6.200 | 1.240 | 010 -> 011 SUM |" in text
    assert "| 102.06 | 2.10 | 0.420 | 111 -> 110 SUM, 101 (100) |" in text
    assert "| fa_1 x | 100.00 | 100.40 | +0.40 | 1.00 |" in text
    assert "wrote this report at commit abc1234" in text
    assert "`make deep-replay` wrote at commit def5678" in text
    assert "states up to four back" in text and "2^n n^5" in text
