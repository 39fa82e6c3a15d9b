# ---------------------------------------------------------------------------------------------
# test_ranked.py    full tours, worst histories and the STA delay
# ---------------------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from orsac import OrsacError
from orsac.measure import Thresholds
from orsac.ranked import (arrival_offsets, liberty_tables, rank, reference_point, sta_delay,
                          top_table, windows, worst_windows)
from orsac.transitions import check_full_tour, full_coverage, full_tour, full_triples

CASES = Path(__file__).parent / "cases"
LIB   = CASES / "ranked_ha.lib"
TH    = Thresholds(vdd=1.8)

# states are A + 2 B
A0B0, A1B0, A0B1, A1B1 = 0, 1, 2, 3


def half_adder():
    return SimpleNamespace(name="rk_ha", inputs=["A", "B"], outputs=["COUT", "SUM"],
                           functions={"COUT": lambda s: (s & 1) & (s >> 1),
                                      "SUM": lambda s: (s & 1) ^ (s >> 1)})


# == Full tour ================================================================================

@pytest.mark.parametrize("n, triples", [(2, 36), (3, 392), (4, 3600)])
def test_full_tour_holds_every_triple_once(n, triples):
    m = 1 << n
    assert triples == m * (m - 1) ** 2 == len(full_triples(n))
    tour = full_tour(n)
    assert len(tour) == triples + 2
    seen = full_coverage(tour)
    assert set(seen) == full_triples(n)
    assert set(seen.values()) == {1}
    check_full_tour(tour, n)


def test_full_tour_check_fails_on_a_broken_tour():
    tour = full_tour(2)
    with pytest.raises(ValueError, match="missing"):
        check_full_tour(tour[:-1], 2)
    with pytest.raises(ValueError, match="more than once"):
        check_full_tour(tour + tour[2:4], 2)
    with pytest.raises(ValueError, match="equal consecutive"):
        check_full_tour(tour[:5] + [tour[4]] + tour[5:], 2)
    with pytest.raises(ValueError, match="out of range"):
        check_full_tour(tour + [4], 2)


# == Rows like the report deck's ==============================================================

def deck_rows(cell, delay, skew=0.0, hazard=()):
    """Rows of a full tour and every settled start, one a window and output. delay(h, p, c, o)
    gives seconds for a changing output."""
    n = len(cell.inputs)
    tour = full_tour(n)
    m = 1 << n
    starts = [(tour[w - 1] if w else tour[0], tour[w], tour[w + 1], "tour" if w else "settled")
              for w in range(len(tour) - 1)]
    starts += [(p, p, c, "settled") for p in range(m) for c in range(m) if p != c]
    rows = []
    for h, p, c, kind in starts:
        block = []
        for o in cell.outputs:
            moves = cell.functions[o](p) != cell.functions[o](c)
            block.append(dict(kind=kind, hist=h, prev=p, cur=c, output=o, changes=moves,
                              out_rise=bool(cell.functions[o](c)) if moves else None,
                              delay=delay(h, p, c, o) if moves else np.nan, skew=skew,
                              hazard=(h, p, c, o) in hazard, glitch=False))
        changing = [r["delay"] for r in block if r["changes"]]
        for r in block:
            r["switching_delay"] = max(changing) if changing else np.nan
        rows += block
    return pd.DataFrame(rows)


def flat(h, p, c, o):
    return 100e-12 if o == "SUM" else 120e-12


# == Worst history ============================================================================

@pytest.mark.parametrize("first, second", [(300e-12, 310e-12), (310e-12, 300e-12)])
def test_worst_history_is_the_largest_in_either_order(first, second):
    # A rises with B = 1, after history A0B0 or after A1B0
    def delay(h, p, c, o):
        if (p, c, o) == (A0B1, A1B1, "COUT"):
            return {A0B0: first, A1B0: second}.get(h, 200e-12)
        return flat(h, p, c, o)
    cell = half_adder()
    worst = worst_windows(cell, windows(cell, deck_rows(cell, delay)))
    w = worst[(worst["prev"] == A0B1) & (worst["cur"] == A1B1)].iloc[0]
    assert w["switching_delay"] == 310e-12
    assert w["hist"] == (A0B0 if first > second else A1B0)
    assert w["last_output"] == "COUT" and w["last_rise"]
    assert w["histories"] == 4


def test_the_settled_start_can_be_the_worst():
    def delay(h, p, c, o):
        return 400e-12 if (h, p, c) == (A0B1, A0B1, A1B1) else flat(h, p, c, o)
    cell = half_adder()
    worst = worst_windows(cell, windows(cell, deck_rows(cell, delay)))
    w = worst[(worst["prev"] == A0B1) & (worst["cur"] == A1B1)].iloc[0]
    assert (w["hist"], w["kind"], w["switching_delay"]) == (A0B1, "settled", 400e-12)


def test_last_output_is_the_later_one_in_either_order():
    for cout, total in ((150e-12, 150e-12), (90e-12, 100e-12)):
        def delay(h, p, c, o, cout=cout):
            return cout if o == "COUT" else 100e-12
        cell = half_adder()
        win = windows(cell, deck_rows(cell, delay))
        w = win[(win["prev"] == A0B1) & (win["cur"] == A1B1)].iloc[0]
        assert w["last_output"] == ("COUT" if cout > 100e-12 else "SUM")
        assert w["last_rise"] == (cout > 100e-12)
        assert w["switching_delay"] == total


def test_a_missing_history_fails():
    cell = half_adder()
    rows = deck_rows(cell, flat)
    gone = rows.index[(rows["hist"] == A1B1) & (rows["prev"] == A0B1) & (rows["cur"] == A1B1)]
    with pytest.raises(OrsacError, match="01->11: no window after histories"):
        worst_windows(cell, windows(cell, rows.drop(gone).reset_index(drop=True)))


@pytest.mark.parametrize("garble, says", [
    (lambda r: r.drop(columns="switching_delay"), "lack switching_delay"),
    (lambda r: r.iloc[:-1], "do not split"),
    (lambda r: r.iloc[::-1].reset_index(drop=True), "outputs"),
    (lambda r: r.assign(changes=~r["changes"].astype(bool)), "function says"),
    (lambda r: r.assign(switching_delay=r["switching_delay"] * 2), "not the last changing output"),
])
def test_garbled_rows_fail(garble, says):
    cell = half_adder()
    with pytest.raises(OrsacError, match=says):
        windows(cell, garble(deck_rows(cell, flat)))


# == STA delay ================================================================================

@pytest.fixture(scope="module")
def tables():
    return liberty_tables(LIB, "rk_ha")


def arc(tables, out, pin, sense, table, slew, load):
    from orsac.arcs import interpolate
    key = ("rk_ha", out, pin, sense, "")
    return interpolate(tables[key + (f"{table}.index_1",)], tables[key + (f"{table}.index_2",)],
                       tables[key + (table,)], slew, load)


def test_sta_delay_takes_the_larger_input_arc_in_either_order(tables):
    # both inputs rise from A0B0: COUT rises through A or B, SUM holds
    cell = half_adder()
    a = arc(tables, "COUT", "A", "positive_unate", "cell_rise", 0.2, 0.04)
    b = arc(tables, "COUT", "B", "positive_unate", "cell_rise", 0.2, 0.04)
    assert b > a
    got = sta_delay(tables, cell, A0B0, A1B1, 0.2, 0.04, 0.0, TH)
    assert (got["input"], got["output"], got["sta_ns"]) == ("B", "COUT", pytest.approx(b))

    swapped = dict(tables)
    for what in ("cell_rise", "cell_rise.index_1", "cell_rise.index_2"):
        ka, kb = [("rk_ha", "COUT", p, "positive_unate", "", what) for p in "AB"]
        swapped[ka], swapped[kb] = tables[kb], tables[ka]
    got = sta_delay(swapped, cell, A0B0, A1B1, 0.2, 0.04, 0.0, TH)
    assert (got["input"], got["sta_ns"]) == ("A", pytest.approx(b))


def test_sta_delay_takes_the_larger_output_in_either_order(tables):
    # A rises with B = 1: COUT rises (A positive_unate) and SUM falls (A negative_unate)
    cell = half_adder()
    cout = arc(tables, "COUT", "A", "positive_unate", "cell_rise", 0.2, 0.04)
    total = arc(tables, "SUM", "A", "negative_unate", "cell_fall", 0.2, 0.04)
    assert cout > total
    got = sta_delay(tables, cell, A0B1, A1B1, 0.2, 0.04, 0.0, TH)
    assert (got["output"], got["sta_ns"]) == ("COUT", pytest.approx(cout))

    lifted = dict(tables)
    key = ("rk_ha", "SUM", "A", "negative_unate", "", "cell_fall")
    lifted[key] = tables[key] + 1.0
    got = sta_delay(lifted, cell, A0B1, A1B1, 0.2, 0.04, 0.0, TH)
    assert (got["output"], got["sta_ns"]) == ("SUM", pytest.approx(total + 1.0))


def test_sta_delay_follows_the_edge_and_sense(tables):
    # A rises with B = 0: SUM rises, A->SUM positive_unate cell_rise
    cell = half_adder()
    got = sta_delay(tables, cell, A0B0, A1B0, 0.2, 0.04, 0.0, TH)
    want = arc(tables, "SUM", "A", "positive_unate", "cell_rise", 0.2, 0.04)
    assert (got["sense"], got["table"], got["sta_ns"]) == ("positive_unate", "cell_rise",
                                                           pytest.approx(want))
    others = [arc(tables, "SUM", "A", sense, table, 0.2, 0.04)
              for sense, table in (("negative_unate", "cell_rise"),
                                   ("positive_unate", "cell_fall"),
                                   ("negative_unate", "cell_fall"))]
    assert all(abs(o - want) > 0.005 for o in others)

    # A falls with B = 0: SUM falls, A->SUM positive_unate cell_fall
    got = sta_delay(tables, cell, A1B0, A0B0, 0.2, 0.04, 0.0, TH)
    assert (got["sense"], got["table"]) == ("positive_unate", "cell_fall")
    # A rises with B = 1: SUM falls, A->SUM negative_unate cell_fall
    lifted = dict(tables)
    key = ("rk_ha", "SUM", "A", "negative_unate", "", "cell_fall")
    lifted[key] = tables[key] + 1.0
    got = sta_delay(lifted, cell, A0B1, A1B1, 0.2, 0.04, 0.0, TH)
    assert (got["output"], got["sense"], got["table"]) == ("SUM", "negative_unate", "cell_fall")


def test_a_missing_arc_fails(tables):
    cell = half_adder()
    gone = {k: v for k, v in tables.items() if k[1:4] != ("SUM", "A", "positive_unate")}
    with pytest.raises(OrsacError, match=r"transition 00->10: output SUM rises but no "
                                         r"switching input \(A\) has a default cell_rise arc"):
        sta_delay(gone, cell, A0B0, A1B0, 0.2, 0.04, 0.0, TH)
    # the other sense is there, but does not stand in
    assert ("rk_ha", "SUM", "A", "negative_unate", "", "cell_rise") in gone


def test_a_when_arc_does_not_stand_in(tables):
    cell = half_adder()
    moved = {(k[:4] + ("!B",) + k[5:] if k[1:4] == ("SUM", "A", "positive_unate") else k): v
             for k, v in tables.items()}
    with pytest.raises(OrsacError, match="no switching input"):
        sta_delay(moved, cell, A0B0, A1B0, 0.2, 0.04, 0.0, TH)


@pytest.mark.parametrize("rise_pct, fall_pct, late", [
    (50, 50, None),             # both edges cross at half the ramp
    (40, 50, "B"),              # rising at 40 %, falling at 50 % of the ramp: B falls later
    (60, 50, "A"),              # rising at 60 % of the ramp: A rises later
])
def test_arrival_offsets(rise_pct, fall_pct, late):
    th = Thresholds(vdd=1.8, input_threshold_pct_rise=rise_pct, input_threshold_pct_fall=fall_pct)
    got = arrival_offsets({"A": True, "B": False}, 0.018, th)
    assert got == {"A": 0.018 if late == "A" else 0.0, "B": 0.018 if late == "B" else 0.0}


def constant_tables(cell, arcs):
    """arcs: {(output, pin, sense, table): ns}, each a flat 2 x 2 table."""
    out = {}
    for (o, pin, sense, table), v in arcs.items():
        key = (cell.name, o, pin, sense, "")
        out[key + (table,)] = np.full((2, 2), v)
        out[key + (f"{table}.index_1",)] = np.array([0.01, 1.0])
        out[key + (f"{table}.index_2",)] = np.array([0.001, 0.1])
    return out


@pytest.mark.parametrize("rise_pct, sta_input, sta_ns", [
    (50, "A", 0.100),           # both cross together: A's 100 ps arc
    (40, "B", 0.120),           # B falls later by the 30 ps skew: 90 + 30 ps
])
def test_the_later_input_carries_the_skew(rise_pct, sta_input, sta_ns):
    # Y = A & !B: A rises and B falls from A0B1 to A1B0, and Y rises
    cell = SimpleNamespace(name="rk_andn", inputs=["A", "B"], outputs=["Y"],
                           functions={"Y": lambda s: (s & 1) & (1 - (s >> 1))})
    tables = constant_tables(cell, {("Y", "A", "positive_unate", "cell_rise"): 0.100,
                                    ("Y", "B", "negative_unate", "cell_rise"): 0.090})
    th = Thresholds(vdd=1.8, input_threshold_pct_rise=rise_pct, input_threshold_pct_fall=50)
    got = sta_delay(tables, cell, A0B1, A1B0, 0.2, 0.04, 0.030, th)
    assert (got["input"], got["sta_ns"]) == (sta_input, pytest.approx(sta_ns))


def test_skew_and_offset_reach_the_ranking():
    cell = SimpleNamespace(name="rk_andn", inputs=["A", "B"], outputs=["Y"],
                           functions={"Y": lambda s: (s & 1) & (1 - (s >> 1))})
    tables = constant_tables(cell, {("Y", "A", "positive_unate", "cell_rise"): 0.100,
                                    ("Y", "A", "positive_unate", "cell_fall"): 0.080,
                                    ("Y", "B", "negative_unate", "cell_rise"): 0.090,
                                    ("Y", "B", "negative_unate", "cell_fall"): 0.070})
    th = Thresholds(vdd=1.8, input_threshold_pct_rise=40, input_threshold_pct_fall=50)
    rows = deck_rows(cell, lambda h, p, c, o: 150e-12, skew=30e-12)
    table = rank(cell, "c", rows, tables, 0.2, 0.04, th)
    assert len(table) == 6
    r = table[(table["prev"] == "01") & (table["cur"] == "10")].iloc[0]
    assert (r["skew_ps"], r["sta_offset_ps"], r["sta_input"]) == (
        pytest.approx(30.0), pytest.approx(30.0), "B")
    assert (r["switching_delay_ps"], r["sta_ps"], r["departure_ps"]) == (
        pytest.approx(150.0), pytest.approx(120.0), pytest.approx(30.0))
    assert r["departure_pct"] == pytest.approx(25.0)


def test_report_deck_walks_every_transition_after_every_history():
    from orsac.ranked import report_deck
    for n, tour_windows, settled in ((3, 393, 56), (4, 3601, 240)):
        s = SimpleNamespace(n=n, ramp_factor=1 / 0.6, window_delays=8)
        aux = SimpleNamespace(pilot={"slowest": 0.5e-9})
        deck = report_deck(s, aux, 0.12, 0.012)
        assert (len(deck.tour) - 1, len(deck.settled)) == (tour_windows, settled)
        assert deck.loads == [0.012] and deck.copies == 1 and deck.name == "ranked"
        assert deck.window == pytest.approx(0.12e-9 / 0.6 + 8 * 0.5e-9)
        assert len(deck.runs()) == 1 + settled


# == Departure by hand ========================================================================

def test_departure_by_hand_off_the_grid(tables):
    """A rises with B = 1 at slew 0.2 ns, load 0.04 pF: the last interval of both axes, a
    quarter of the way along the slew interval 0.1..0.5 and three quarters along the load
    interval 0.01..0.05. A->COUT cell_rise corners: 0.300 (0.1, 0.01), 0.485 (0.1, 0.05),
    0.527 (0.5, 0.01), 0.808 (0.5, 0.05).
      0.75 x 0.25 x 0.300 + 0.25 x 0.25 x 0.527 + 0.75 x 0.75 x 0.485 + 0.25 x 0.75 x 0.808
      = 0.05625 + 0.0329375 + 0.2728125 + 0.1515 = 0.5135 ns
    A->SUM negative_unate cell_fall is smaller there, so STA gives 513.5 ps. The worst
    history measures 580 ps: departure 66.5 ps, 12.95 % of 513.5 ps."""
    def delay(h, p, c, o):
        if (p, c) == (A0B1, A1B1):
            return {"COUT": 580e-12, "SUM": 400e-12}[o] if h == A1B0 else 500e-12
        return 10e-12
    cell = half_adder()
    table = rank(cell, "c", deck_rows(cell, delay), tables, 0.2, 0.04, TH)
    top = table.iloc[0]
    assert (top["prev"], top["cur"], top["hist"]) == ("01", "11", "10")
    assert (top["inputs"], top["outputs"], top["last_output"], top["last_edge"]) == (
        "A", "COUT SUM", "COUT", "rise")
    assert (top["sta_input"], top["sta_output"], top["sta_table"]) == ("A", "COUT", "cell_rise")
    assert top["switching_delay_ps"] == pytest.approx(580.0, abs=1e-6)
    assert top["sta_ps"] == pytest.approx(513.5, abs=1e-6)
    assert top["departure_ps"] == pytest.approx(66.5, abs=1e-6)
    assert top["departure_pct"] == pytest.approx(66.5 / 513.5 * 100, abs=1e-6)
    assert top["rank"] == 1 and list(table["rank"]) == list(range(1, len(table) + 1))
    assert table["departure_ps"].is_monotonic_decreasing
    # the half adder has 12 transitions with prev != cur, of which 10 change an output
    assert len(table) == 10


def test_hazard_of_the_worst_window_goes_along(tables):
    def delay(h, p, c, o):
        return 600e-12 if (h, p, c) == (A1B0, A0B1, A1B1) else 100e-12
    cell = half_adder()
    rows = deck_rows(cell, delay, hazard={(A1B0, A0B1, A1B1, "SUM"), (A0B0, A0B1, A1B1, "SUM")})
    table = rank(cell, "c", rows, tables, 0.2, 0.04, TH)
    assert table.iloc[0]["hazard"] and not table.iloc[0]["glitch"]
    assert not table.iloc[1:]["hazard"].any()


# == OpenSTA ==================================================================================

def test_sta_delay_agrees_with_opensta(tables, tmp_path):
    """A second computation of the STA delay: OpenSTA's report_dcalc on the same library."""
    exe = shutil.which("sta")
    assert exe is not None, "OpenSTA (sta) is not on PATH"
    cell = half_adder()
    got = sta_delay(tables, cell, A0B1, A1B1, 0.2, 0.04, 0.0, TH)
    assert (got["input"], got["output"], got["table"]) == ("A", "COUT", "cell_rise")
    (tmp_path / "top.v").write_text(
        "module top(a, b, cout, sum);\n  input a, b;\n  output cout, sum;\n"
        "  rk_ha u (.A(a), .B(b), .COUT(cout), .SUM(sum));\nendmodule\n")
    (tmp_path / "dcalc.tcl").write_text(
        f"read_liberty {LIB}\nread_verilog top.v\nlink_design top\n"
        "set_input_transition 0.2 [get_ports a]\nset_load 0.04 [get_ports cout]\n"
        "report_dcalc -from u/A -to u/COUT -digits 6\n")
    r = subprocess.run([exe, "-no_init", "-exit", "dcalc.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Warning" not in out and "Error" not in out, out
    found = re.findall(r"^A \^ -> COUT \^\n.*?^Delay = (\S+)", out, re.M | re.S)
    assert len(found) == 1, out
    assert float(found[0]) == pytest.approx(got["sta_ns"], abs=1e-6)


# == Inputs ===================================================================================

def summary(tmp_path, **fields):
    path = tmp_path / "fa_1.json"
    path.write_text(json.dumps(fields))
    return path


@pytest.mark.parametrize("slews, loads, point", [
    ([0.01, 0.1, 0.5], [0.001, 0.01], (0.1, 0.001)),
    ([0.01, 0.1, 0.5, 1.5, 3.4576], [0.001, 0.01, 0.05], (0.1, 0.01)),   # a slew gained
    ([0.3], [0.02], (0.3, 0.02)),
])
def test_reference_point_is_the_summarys_on_its_grid(tmp_path, slews, loads, point):
    path = summary(tmp_path, slews=slews, loads=loads, reference_slew_ns=point[0],
                   reference_load_pf=point[1])
    assert reference_point(path) == point


@pytest.mark.parametrize("fields, says", [
    (dict(reference_slew_ns=0.2, reference_load_pf=0.01), "reference_slew_ns 0.2 is not a point"),
    (dict(reference_slew_ns=0.1, reference_load_pf=0.02), "reference_load_pf 0.02 is not a point"),
    (dict(reference_load_pf=0.01), "reference_slew_ns None is not a point"),
])
def test_a_reference_point_off_the_grid_fails(tmp_path, fields, says):
    path = summary(tmp_path, slews=[0.01, 0.1, 0.5], loads=[0.001, 0.01], **fields)
    with pytest.raises(OrsacError, match=says):
        reference_point(path)


@pytest.mark.parametrize("text, says", [
    (None, "is missing"),
    ('{"slews": [0.1, 0.2], "loads": [0.01', "does not parse"),
    ('[0.1, 0.2]', "not a JSON object"),
    ('{"loads": [0.01]}', "'slews' is not a list"),
    ('{"slews": [], "loads": [0.01]}', "'slews' is not a list"),
    ('{"slews": [0.1, "x"], "loads": [0.01]}', "'slews' is not a list"),
    ('{"slews": [0.2, 0.1], "loads": [0.01]}', "not a rising list"),
    ('{"slews": [0.1, 0.2], "loads": [0, 0.01]}', "not a rising list"),
])
def test_missing_or_garbled_summary_fails(tmp_path, text, says):
    path = tmp_path / "fa_1.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(OrsacError, match=says):
        reference_point(path)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(OrsacError, match="cannot read"):
        liberty_tables(tmp_path / "none.lib", "rk_ha")
    cut = tmp_path / "cut.lib"
    cut.write_text(LIB.read_text()[:1500])
    with pytest.raises(OrsacError, match="does not parse"):
        liberty_tables(cut, "rk_ha")
    other = tmp_path / "ps.lib"
    other.write_text(LIB.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(OrsacError, match="time_unit"):
        liberty_tables(other, "rk_ha")
    with pytest.raises(OrsacError, match="no cell fa_9"):
        liberty_tables(LIB, "fa_9")
    quoted = tmp_path / "quoted.lib"
    quoted.write_text(LIB.read_text().replace("capacitive_load_unit (1, pf)",
                                              'capacitive_load_unit(1, "pf")'))
    assert liberty_tables(quoted, "rk_ha").keys() == liberty_tables(LIB, "rk_ha").keys()
    femto = tmp_path / "ff.lib"
    femto.write_text(LIB.read_text().replace("capacitive_load_unit (1, pf)",
                                             "capacitive_load_unit (1, ff)"))
    with pytest.raises(OrsacError, match="capacitive_load_unit"):
        liberty_tables(femto, "rk_ha")


# == Report table =============================================================================

def test_top_table(tables, tmp_path):
    def delay(h, p, c, o):
        return 580e-12 if (h, p, c) == (A1B0, A0B1, A1B1) else 100e-12
    cell = half_adder()
    path = tmp_path / "rk_ha.csv"
    rank(cell, "c", deck_rows(cell, delay), tables, 0.2, 0.04, TH).to_csv(path, index=False)
    lines = top_table(path, 3)
    assert len(lines) == 5
    assert lines[0].startswith("| rank | prev -> cur (A B) |")
    assert lines[2].startswith("| 1 | 01 -> 11 | A | 10 (tour) | COUT rise | 580.0 | "
                               "A -> COUT rise | 513.5 | 66.5 | 13.0 | - |")
    with pytest.raises(OrsacError, match="is missing"):
        top_table(tmp_path / "none.csv", 3)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(path.read_text().replace("departure_ps", "departure"))
    with pytest.raises(OrsacError, match="has no column departure_ps"):
        top_table(garbled, 3)
    with pytest.raises(OrsacError, match="at least 1"):
        top_table(path, 0)
    text = path.read_text().splitlines()
    head = text[0].split(",")
    cells = text[1].split(",")
    cells[head.index("sta_ps")] = "n/a"
    (tmp_path / "word.csv").write_text("\n".join([text[0], ",".join(cells)] + text[2:]) + "\n")
    with pytest.raises(OrsacError, match="column sta_ps holds a value that is not a number"):
        top_table(tmp_path / "word.csv", 3)
    (tmp_path / "empty.csv").write_text(text[0] + "\n")
    with pytest.raises(OrsacError, match="holds no transition"):
        top_table(tmp_path / "empty.csv", 3)
