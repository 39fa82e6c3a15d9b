# ---------------------------------------------------------------------------------------------
# test_char.py    window delays and energy account on synthetic waveforms
# ---------------------------------------------------------------------------------------------

import os
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from orsac import runs
from orsac.char import Aux, measure_window
from orsac.measure import Thresholds, Trace

VDD = 1.0


def _cell():
    # fa-like pin order; only the functions of the window matter here
    f_cout = lambda s: int(bin(s & 7).count("1") >= 2)
    f_sum = lambda s: bin(s & 7).count("1") & 1
    return SimpleNamespace(name="fa_t", inputs=["A", "B", "CIN"], outputs=["COUT", "SUM"],
                           functions={"COUT": f_cout, "SUM": f_sum})


def _setup():
    return SimpleNamespace(cell=_cell(), n=3, th=Thresholds(vdd=VDD), vdd=VDD)


def _waves(t, supply):
    """A rises 0->1 over 0..100 ps (50 % at 50 ps) from state B=1 (0b010) to 0b011: COUT rises
    with its 50 % at 150 ps, SUM falls with its 50 % at 400 ps, a stage later."""
    ramp = lambda t0, t1, a, b: np.interp(t, [0, t0, t1, 1e-9], [a, a, b, b])
    return {"v(in_A)": ramp(0, 100e-12, 0, 1), "v(in_B)": np.ones_like(t), "v(in_CIN)": np.zeros_like(t),
            "v(o0_COUT)": ramp(100e-12, 200e-12, 0, 1), "v(o0_SUM)": ramp(350e-12, 450e-12, 1, 0),
            "i(vdd0)": supply}


def _aux(leak_prev=2e-9, leak_cur=4e-9):
    dc = {s: {"COUT": float(_cell().functions["COUT"](s)), "SUM": float(_cell().functions["SUM"](s))}
          for s in range(8)}
    leak = {s: 0.0 for s in range(8)}
    leak[0b010], leak[0b011] = leak_prev, leak_cur
    return Aux(dc, leak, {}, {"slowest": 1e-9})


def test_each_output_is_timed_at_its_own_crossing():
    t = np.linspace(0, 1e-9, 10001)
    trace = Trace(t, _waves(t, np.zeros_like(t)), [(0.0, 1e-9)])
    rows = measure_window(_setup(), _aux(0, 0), trace, 0, (0b000, 0b010, 0b011), [0.01], 0.1,
                          "tour", "case")
    by = {r["output"]: r for r in rows}
    assert by["COUT"]["delay"] == pytest.approx(100e-12, abs=1e-15)     # not SUM's 350 ps
    assert by["SUM"]["delay"] == pytest.approx(350e-12, abs=1e-15)
    assert by["COUT"]["out_rise"] is True and by["SUM"]["out_rise"] is False
    # the switching delay runs to the last changing output, for both rows
    assert by["COUT"]["switching_delay"] == by["SUM"]["switching_delay"] == pytest.approx(350e-12, abs=1e-15)
    assert by["COUT"]["pin"] == "A" and by["COUT"]["in_rise"] is True
    assert by["COUT"]["hist"] == 0b000


def test_energy_account_by_hand():
    # the supply delivers 3 mA for 100 ps: 3e-13 C at 1 V = 300 fJ.
    t = np.linspace(0, 1e-9, 10001)
    supply = np.where((t > 100e-12) & (t <= 200e-12), -3e-3, 0.0)
    aux = _aux(leak_prev=2e-6, leak_cur=4e-6)     # watts, large so the term is visible
    trace = Trace(t, _waves(t, supply), [(0.0, 1e-9)])
    rows = measure_window(_setup(), aux, trace, 0, (0b000, 0b010, 0b011), [0.01], 0.1, "tour",
                          "case")
    e_supply = 3e-3 * 100e-12 * VDD
    # leakage: 2 uW until the input's 50 % (50 ps), 4 uW for the remaining 950 ps
    e_leak = 2e-6 * 50e-12 + 4e-6 * 950e-12
    # COUT rises: the supply charged its 10 fF load through 1 V: C V^2 = 10 fJ
    e_load = 0.01e-12 * VDD * VDD
    e_int = e_supply - e_leak - e_load
    by = {r["output"]: r for r in rows}
    assert by["COUT"]["energy"] == pytest.approx(e_int, rel=1e-3)
    # both outputs switched: each table holds half, so their sum is the event's energy once
    assert by["COUT"]["energy_share"] == pytest.approx(e_int / 2, rel=1e-3)
    assert by["COUT"]["energy_share"] + by["SUM"]["energy_share"] == pytest.approx(e_int, rel=1e-3)
    # with SUM's fall only, the load term is not taken (a falling output draws nothing)
    assert e_load == pytest.approx(1e-14)


@pytest.mark.parametrize("layout, one_deck", [
    # 1,728 windows x 110 points x (1 + 4 + 7 x 2) variables x 8 bytes, one analysis
    ("copies", 1728 * 110 * 19 * 8),
    # 1,728 windows x 110 points x (1 + 4 + 2) variables x 8 bytes, seven analyses
    ("alter", 1728 * 110 * 7 * 7 * 8),
])
def test_rows_split_to_stay_under_the_raw_limit(layout, one_deck):
    from orsac import char
    s = SimpleNamespace(n=4, cell=SimpleNamespace(outputs=["Y"]), steps_per_window=10,
                        layout=layout)
    loads = [0.001 * k for k in range(1, 8)]
    assert char.raw_bytes_estimate(s, 1728, len(loads)) == one_deck
    assert char.split_loads(s, loads, 1728) == [loads]

    # a tour 20 times as long passes 256 MB: split, none over the limit
    parts = char.split_loads(s, loads, 1728 * 20)
    assert len(parts) > 1 and sum(parts, []) == loads
    assert all(char.raw_bytes_estimate(s, 1728 * 20, len(p)) <= char.RAW_LIMIT_BYTES for p in parts)


# == Deck layout ==============================================================================

def test_analyses_run_every_tour_first_then_each_settled_start():
    from orsac.char import ArcDeck
    d = ArcDeck("row0", 0.1, [0.001, 0.002, 0.003], 1e-8, [0, 1, 0], [(0, 1), (1, 0)], 1)
    assert d.groups == [[0.001], [0.002], [0.003]]
    assert d.runs() == [(0, None), (1, None), (2, None), (0, (0, 1)), (1, (0, 1)), (2, (0, 1)),
                        (0, (1, 0)), (1, (1, 0)), (2, (1, 0))]
    assert d.copy_windows == 3 * (2 + 2)
    copies = ArcDeck("row0", 0.1, [0.001, 0.002, 0.003], 1e-8, [0, 1, 0], [(0, 1)], 3)
    assert copies.groups == [[0.001, 0.002, 0.003]]
    assert copies.runs() == [(0, None), (0, (0, 1))]


def test_loads_that_do_not_split_into_analyses_fail():
    from orsac import OrsacError
    from orsac.char import ArcDeck
    with pytest.raises(OrsacError, match="3 loads do not split into analyses of 2"):
        ArcDeck("row0", 0.1, [0.001, 0.002, 0.003], 1e-8, [0, 1], [], 2).groups


class _Said(SimpleNamespace):
    """A stand-in setup that keeps its progress lines."""

    def say(self, text):
        self.lines.append(text)


@pytest.mark.parametrize("sizes", [(1, 3, 2), (3, 1, 2)])
def test_decks_run_largest_first_and_return_in_plan_order(monkeypatch, sizes):
    from orsac import char
    from orsac.char import ArcDeck
    from orsac.runs import Tally
    plan = [ArcDeck(f"d{k}", 0.1, [0.001] * n, 1e-8, [0, 1], [], 1) for k, n in enumerate(sizes)]
    started = []

    def fake(s, d, aux, place):
        started.append((d.name, place))
        return pd.DataFrame({"deck": [d.name]}), Tally(runs=1, cpu_s=float(len(d.loads)))
    monkeypatch.setattr(char, "run_arc_deck", fake)
    s = _Said(lines=[])
    rows, tally = char.run_decks(s, None, plan, runs.Cores(1))
    order = sorted(range(3), key=lambda i: -sizes[i])
    assert started == [(plan[i].name, f" ({k + 1} of 3)") for k, i in enumerate(order)]
    assert list(rows["deck"]) == ["d0", "d1", "d2"]
    assert tally == Tally(runs=3, cached=0, cpu_s=6.0)
    assert s.lines[0] == "arc decks: 3 decks, the largest first, 1 at once"
    assert s.lines[1:] == [f"deck {plan[i].name} done ({k + 1} of 3), {sizes[i]:.1f} s CPU"
                           for k, i in enumerate(order)]


# == Counts on a cached run ===================================================================

def test_a_cached_auxiliary_deck_counts_no_run(fa_setup, monkeypatch, always_hit):
    """The stored result of an auxiliary deck that took 18 s of one ngspice run: on a rerun it
    counts as one deck from the cache, no run and no CPU."""
    from orsac import char
    from orsac.runs import Tally
    stored = _aux()
    stored.tally = Tally(runs=1, cpu_s=18.0)
    monkeypatch.setattr(fa_setup, "cache", always_hit(stored))
    aux = char.run_aux(fa_setup, runs.Cores(1))
    assert aux.tally == Tally(runs=0, cached=1, cpu_s=0.0)


def test_cached_arc_decks_count_apart(fa_setup, monkeypatch, capsys, always_hit):
    from orsac import char
    from orsac.char import ArcDeck
    from orsac.runs import Tally
    monkeypatch.setattr(fa_setup, "cache", always_hit(pd.DataFrame({"x": [1]})))
    monkeypatch.setattr(runs, "run_deck", lambda *a, **k: pytest.fail("ngspice ran"))
    plan = [ArcDeck(f"row{k}", 0.1, [0.001], 1e-8, [0, 1, 0], [(0, 1)], 1) for k in range(2)]
    rows, tally = char.run_decks(fa_setup, _aux(), plan, runs.Cores(1))
    assert tally == Tally(runs=0, cached=2, cpu_s=0.0) and len(rows) == 2
    err = capsys.readouterr().err
    assert "deck row0 done (1 of 2), from the cache" in err and "started" not in err


# == Run folders of one cell-corner ===========================================================

def test_a_second_run_of_one_cell_corner_is_refused(tmp_path):
    from orsac import OrsacError
    from orsac.char import claim
    s = SimpleNamespace(run_root=tmp_path / "run" / "tt_025C_1v20" / "fa_1",
                        cell=SimpleNamespace(name="sky130_fd_sc_hd__fa_1"),
                        corner=SimpleNamespace(name="tt_025C_1v20"))
    with claim(s):
        with pytest.raises(OrsacError, match=r"fa_1 at tt_025C_1v20: its run folder .* is held "
                                             rf"by another Orsac run \(process {os.getpid()},"):
            with claim(s):
                pass
    with claim(s):                  # free again once the first has ended
        pass


def test_decks_in_parallel_report_each_end_once(monkeypatch):
    from orsac import char
    from orsac.char import ArcDeck
    from orsac.runs import Tally
    plan = [ArcDeck(f"d{k}", 0.1, [0.001] * (k + 1), 1e-8, [0, 1], [], 1) for k in range(4)]

    def fake(s, d, aux, place):
        return pd.DataFrame({"deck": [d.name]}), Tally(runs=1, cpu_s=1.0)
    monkeypatch.setattr(char, "run_arc_deck", fake)
    s = _Said(lines=[])
    rows, tally = char.run_decks(s, None, plan, runs.Cores(2))
    assert list(rows["deck"]) == ["d0", "d1", "d2", "d3"] and tally == Tally(4, 0, 4.0)
    ends = [ln for ln in s.lines if " done (" in ln]
    assert [ln.split("(")[1].split(")")[0] for ln in ends] == [f"{k} of 4" for k in range(1, 5)]
    assert sorted(ln.split()[1] for ln in ends) == ["d0", "d1", "d2", "d3"]


# == Grid rounds ==============================================================================

def _grid_run(monkeypatch, largest_of, needed_of=lambda slews: [], share_of=lambda axis, mid: 0.5,
              shipped_last_load=0.01):
    """characterise with every simulation stood in: largest_of(max slew) is the largest output
    slew at max_capacitance, needed_of(slews) the between-point midpoints wanted, and
    share_of(axis, midpoint) a checked interval's error at its midpoint, of the bound."""
    from orsac import char
    from orsac.runs import Tally
    planned = []

    def fake_decks(s, aux, plan, cores, stage="arc decks", per_deck=None):
        planned.append([(d.name, d.slew, tuple(d.loads)) for d in plan])
        if per_deck is not None:
            per_deck.update({d.name: Tally(runs=1, cpu_s=1.0) for d in plan})
        rows = pd.DataFrame([dict(deck=d.name, slew=d.slew, load=load, hazard=False,
                                  glitch=False) for d in plan for load in d.loads])
        return rows, Tally(runs=len(plan))

    def fake_arcs(cell, rows, slews, loads):
        tr = SimpleNamespace(values=np.full((len(slews), len(loads)), 0.1))
        tr.values[:, -1] = largest_of(max(slews))
        arc = SimpleNamespace(rise_transition=tr, fall_transition=tr, cell_rise=tr, cell_fall=tr)
        return SimpleNamespace(timing={"Y": [arc]}, when_arcs=0)

    def fake_chord(cell, arcset, rows):
        axis = 0 if rows["slew"].nunique() == 1 else 1
        mid = float(rows["slew" if axis == 0 else "load"].iloc[0])
        share = share_of(axis, mid)
        return [SimpleNamespace(error_ns=0.002 * share, allowed_ns=0.002, passes=share <= 1.0,
                                table="cell_rise", related_pin="A", pin="Y", when="")]

    monkeypatch.setattr(char, "run_aux", lambda s, cores: SimpleNamespace(tally=Tally()))
    monkeypatch.setattr(char, "window_for", lambda s, slew, aux: 1e-8)
    monkeypatch.setattr(char, "run_decks", fake_decks)
    monkeypatch.setattr(char, "cell_model", lambda s, aux, arcset, comments: list(comments))
    monkeypatch.setattr(char, "build_arcs", fake_arcs)
    monkeypatch.setattr(char, "history_spread", lambda cell, rows: pd.DataFrame())
    monkeypatch.setattr(char, "chord_rows", fake_chord)
    monkeypatch.setattr(char, "points_needed",
                        lambda index, tables, axis, settled=frozenset():
                        needed_of(list(index)) if axis == 0 else [])
    corner = SimpleNamespace(name="c1", comment_lines=lambda: [])
    s = _Said(lines=[], cell=SimpleNamespace(name="x_t", n_states=2, outputs=["Y"]),
              corner=corner, n=1,
              slews=[0.1, 0.23, 0.5], loads=[0.001, 0.01], layout="alter", netlist="x.spice",
              netlist_kind="plain", netlist_sha256=lambda: "0" * 64,
              netlist_name=lambda: "$PDK_ROOT/x.spice",
              steps_per_window=10, ramp_factor=1.0, reference=(0.23, 0.001),
              shipped_last_load=shipped_last_load)
    return char.characterise(s, runs.Cores(1)), planned, s


def _added(round_plan):
    return [name for name, _, _ in round_plan if name.startswith("add")]


def _checked(round_plan):
    return sorted({name.rsplit("_", 2)[0] + "_" + name.rsplit("_", 2)[1]
                   for name, _, _ in round_plan if name.startswith("check")})


def test_slews_past_the_last_reach_the_largest_output_slew(monkeypatch):
    # 2.0 ns from 0.5 ns at a ratio of 2.3 at most: two steps, 0.5 x 4 ** (1/2) = 1.0, then 2.0
    r, planned, s = _grid_run(monkeypatch, lambda top: 2.0)
    assert r.added_slews == pytest.approx([1.0, 2.0]) and r.added_loads == []
    assert s.slews == pytest.approx([0.1, 0.23, 0.5, 1.0, 2.0])
    assert _added(planned[1]) == ["addslew0", "addslew1"]
    assert len(planned) == 2                    # one round of added points, then none needed
    assert any("cover the largest output slew at max_capacitance, 2 ns" in c for c in r.model)


def test_a_grid_covered_already_gains_nothing(monkeypatch):
    r, planned, _ = _grid_run(monkeypatch, lambda top: 0.5)
    assert (r.added_slews, r.added_loads, _added(planned[1])) == ([], [], [])
    assert len(planned) == 2                    # the shipped grid, then its interval checks


def test_the_liberty_comment_names_the_netlist_and_its_digest(monkeypatch):
    r, _, _ = _grid_run(monkeypatch, lambda top: 0.5)
    assert f"netlist $PDK_ROOT/x.spice (plain, SHA-256 {'0' * 64})" in r.model


@pytest.mark.parametrize("shipped,moved", [(0.01, False), (0.0099999, True)])
def test_the_liberty_comment_names_a_last_load_moved_out(monkeypatch, shipped, moved):
    r, _, _ = _grid_run(monkeypatch, lambda top: 0.5, shipped_last_load=shipped)
    line = f"last load moved out from the shipped {shipped:.6g} pF to 0.01 pF"
    assert any(line in c for c in r.model) == moved


def test_a_grid_that_keeps_needing_points_fails(monkeypatch):
    from orsac import OrsacError
    from orsac.grid import GRID_ROUNDS

    def midpoint_of_the_second(slews):        # always one more point
        return [0.5 * (slews[1] + slews[2])]
    with pytest.raises(OrsacError, match=f"after {GRID_ROUNDS - 1} rounds"):
        _grid_run(monkeypatch, lambda top: 0.5, midpoint_of_the_second)


@pytest.mark.parametrize("later, added, rounds", [
    (3.0, [1.0, 2.0, 3.0], 3),                # past 2.0 ns by more than 5 %
    (2.11, [1.0, 2.0, 2.2], 3),               # just past 5 %, up to the grid's two digits
    (2.1, [1.0, 2.0], 2),                     # on 5 %: the axis holds it
])
def test_a_later_round_reaches_a_slower_output_past_the_bound(monkeypatch, later, added,
                                                              rounds):
    r, planned, _ = _grid_run(monkeypatch, lambda top: later if top >= 2.0 else 2.0)
    assert r.added_slews == pytest.approx(added) and len(planned) == rounds
    if rounds == 3:
        assert _added(planned[2]) == ["addslew_r1_0"]


# == Intervals with one neighbour =============================================================

def test_intervals_that_hold_add_no_point(monkeypatch):
    """The first and last interval of each axis (one load interval is both) are checked once
    at their midpoints, each at the two ends of the other axis."""
    r, planned, _ = _grid_run(monkeypatch, lambda top: 0.5)
    checks = [(name, slew, loads) for name, slew, loads in planned[1]]
    assert sorted({(slew, loads) for _, slew, loads in checks if len(loads) == 2}) == [
        (0.165, (0.001, 0.01)), (0.365, (0.001, 0.01))]           # slew midpoints
    assert sorted((slew, loads) for _, slew, loads in checks if loads == (0.0055,)) == [
        (0.1, (0.0055,)), (0.5, (0.0055,))]                        # the load midpoint
    assert (r.added_slews, r.added_loads) == ([], [])
    assert [c["held"] for c in r.gained.checks] == [True] * 3


@pytest.mark.parametrize("share, kept", [
    (1.0, []),                                # on the bound: holds
    (1.001, [0.165]),                         # just past it: the midpoint is kept
])
def test_a_midpoint_just_past_the_bound_is_kept(monkeypatch, share, kept):
    def share_of(axis, mid):
        return share if (axis, mid) == (0, 0.165) else 0.5
    r, planned, _ = _grid_run(monkeypatch, lambda top: 0.5, share_of=share_of)
    assert r.added_slews == pytest.approx(kept)


def test_a_miss_on_one_half_only_bisects_that_half(monkeypatch):
    """0.1..0.23 misses, then of its halves 0.1..0.165 misses and 0.165..0.23 holds: 0.1325
    is kept and its halves hold; no other interval is checked again."""
    def share_of(axis, mid):
        return 2.0 if (axis, mid) in {(0, 0.165), (0, 0.1325)} else 0.5
    r, planned, _ = _grid_run(monkeypatch, lambda top: 0.5, share_of=share_of)
    assert r.added_slews == pytest.approx([0.1325, 0.165])
    assert _added(planned[2]) == ["addslew_r1_0"] and _added(planned[3]) == ["addslew_r2_0"]
    checked = [(c["low"], c["high"], c["held"]) for c in r.gained.checks if c["axis"] == 0]
    assert checked[2:] == [(0.1, 0.165, False), (0.165, 0.23, True),
                           (0.1, 0.1325, True), (0.1325, 0.165, True)]
    assert len(planned) == 4


def test_a_point_gained_by_the_parabola_starts_no_check(monkeypatch):
    def once(slews):
        return [0.5 * (slews[1] + slews[2])] if len(slews) == 3 else []
    r, planned, _ = _grid_run(monkeypatch, lambda top: 0.5, once)
    assert r.added_slews == pytest.approx([0.365])
    assert len(r.gained.checks) == 3 and len(planned) == 2


# == Cores shared by cell-corners =============================================================

def _blocking_plan(sizes, prefix):
    from orsac.char import ArcDeck
    return [ArcDeck(f"{prefix}{k}", 0.1, [0.001] * n, 1e-8, [0, 1], [], 1)
            for k, n in enumerate(sizes)]


def test_cores_go_to_the_largest_deck_of_any_cell_corner(monkeypatch):
    """One core, held while two cell-corners queue decks of 1 and 5 loads and of 3: once it is
    free the decks start 5, 3, 1, across the two."""
    import threading
    from orsac import char
    from orsac.runs import Cores, Tally
    started = []

    def fake(s, d, aux, place):
        started.append(d.name)
        return pd.DataFrame({"deck": [d.name]}), Tally(runs=1)
    monkeypatch.setattr(char, "run_arc_deck", fake)
    cores = Cores(1)
    blocker = cores.queue(1e9)
    blocker.__enter__()
    runs = [threading.Thread(target=char.run_decks,
                             args=(_Said(lines=[]), None, _blocking_plan(sizes, name), cores))
            for sizes, name in (((1, 5), "a"), ((3,), "b"))]
    for r in runs:
        r.start()
    while len(cores._queued) < 3:
        threading.Event().wait(0.01)
    blocker.__exit__(None, None, None)
    for r in runs:
        r.join()
    assert started == ["a1", "b0", "a0"]


def test_two_cores_run_two_decks_at_once_never_three(monkeypatch):
    import threading
    from orsac import char
    from orsac.runs import Cores, Tally
    lock = threading.Lock()
    now, most = [0], [0]

    def fake(s, d, aux, place):
        with lock:
            now[0] += 1
            most[0] = max(most[0], now[0])
        threading.Event().wait(0.05)
        with lock:
            now[0] -= 1
        return pd.DataFrame({"deck": [d.name]}), Tally(runs=1)
    monkeypatch.setattr(char, "run_arc_deck", fake)
    rows, tally = char.run_decks(_Said(lines=[]), None, _blocking_plan((1, 2, 3, 4, 5), "d"),
                                 Cores(2))
    assert most[0] == 2 and tally.runs == 5


def test_a_failed_deck_stops_the_decks_not_started(monkeypatch):
    """One core, decks of 3, 2 and 1 loads: the first (largest) fails, the other two never
    start, and the failure itself is raised, not the stop."""
    from orsac import OrsacError, char
    from orsac.runs import Cores
    started = []

    def fake(s, d, aux, place):
        started.append(d.name)
        raise OrsacError(f"deck {d.name}: ngspice failed")
    monkeypatch.setattr(char, "run_arc_deck", fake)
    s = _Said(lines=[], label=lambda deck: f"deck {deck}")
    with pytest.raises(OrsacError, match="d0: ngspice failed"):
        char.run_decks(s, None, _blocking_plan((3, 2, 1), "d"), Cores(1))
    assert started == ["d0"]


@pytest.mark.parametrize("count", [0, -1])
def test_no_cores_is_refused(count):
    from orsac import OrsacError
    from orsac.runs import Cores
    with pytest.raises(OrsacError, match="at least one"):
        Cores(count)


@pytest.mark.parametrize("values,text", [
    ([2.4787999999999997], "[2.4788]"),          # a midpoint of 1.5 and 3.4576
    ([3.4576, 5.713805, 7.97001], "[3.4576, 5.713805, 7.97001]"),
    ([], "[]"),
])
def test_gained_points_are_printed_with_the_grids_digits(values, text):
    from orsac.char import grid_text
    assert grid_text(values) == text


@pytest.mark.parametrize("n,text", [(0, "0 decks"), (1, "1 deck"), (2, "2 decks")])
def test_counts_take_the_plural_past_one(n, text):
    from orsac.textfile import counted
    assert counted(n, "deck") == text
