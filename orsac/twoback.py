# ---------------------------------------------------------------------------------------------
# twoback.py    the state two windows back on single-input arcs
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import sys
import time
from numbers import Real
from pathlib import Path

import numpy as np
import pandas as pd

from . import OrsacError, provenance
from .arcs import TOL_NS, TOL_PCT
from .transitions import (check_deep_tour, check_tour, deep_history_tour, history_tour,
                          single_input_transitions, switching_input)

ROW_COLUMNS = ("window", "hist", "prev", "cur", "pin", "output", "changes", "delay",
               "out_slew")
QUANTITIES  = {"delay": "delay_ps", "slew": "slew_ps"}
KEYS        = ["prev", "cur", "output"]
TOP_ROWS    = 5


def bound_ps(value_ps):
    """The arc tolerance at a value in ps: 5 % of it or 2 ps, the larger."""
    return np.maximum(TOL_PCT / 100.0 * np.abs(value_ps), TOL_NS * 1e3)


def state_text(state: int, n: int) -> str:
    """Input values in pin order, the first pin first."""
    return "".join(str((state >> i) & 1) for i in range(n))


# == Measured rows ============================================================================

def whole(value, low: int, high: int, what: str) -> int:
    """A whole number from a row, within low .. high."""
    number = float(value) if isinstance(value, Real) and not isinstance(value, bool) else 0.5
    if not number.is_integer() or not low <= number <= high:
        raise OrsacError(f"{what}: {value!r} is not a whole number in {low} .. {high}")
    return int(number)


def _checked(cell, rows: pd.DataFrame, what: str) -> pd.DataFrame:
    """Rows with every column, each changing or holding as the cell's function says, and each
    changing one a finite positive delay and slew. Returns the single-input changing rows in
    ps."""
    missing = [c for c in ROW_COLUMNS if c not in rows.columns]
    if missing:
        raise OrsacError(f"{what}: measured rows lack {', '.join(missing)}")
    if rows.empty:
        raise OrsacError(f"{what}: no measured rows")
    n = len(cell.inputs)
    top = (1 << n) - 1
    out = []
    for r in rows.to_dict("records"):
        hist, prev, cur = (whole(r[c], 0, top, f"{what}, window {r['window']}, {c}")
                           for c in ("hist", "prev", "cur"))
        where = (f"{what}, window {r['window']} ({state_text(hist, n)}/"
                 f"{state_text(prev, n)}->{state_text(cur, n)}), output {r['output']}")
        if r["output"] not in cell.functions:
            raise OrsacError(f"{where}: not an output of {cell.name}")
        moves = cell.functions[r["output"]](prev) != cell.functions[r["output"]](cur)
        if bool(r["changes"]) != moves:
            raise OrsacError(f"{where}: {'changes' if r['changes'] else 'holds'}, but the "
                             f"function says it {'changes' if moves else 'holds'}")
        single = bin(prev ^ cur).count("1") == 1
        pin = cell.inputs[switching_input(prev, cur)] if single else ""
        if r["pin"] != pin:
            raise OrsacError(f"{where}: pin {r['pin']!r} named, but {pin or 'no one pin'} "
                             f"switches")
        if not (single and moves):
            continue
        delay, slew = float(r["delay"]), float(r["out_slew"])
        if not (np.isfinite(delay) and np.isfinite(slew) and delay > 0 and slew > 0):
            raise OrsacError(f"{where}: delay {delay!r} s and slew {slew!r} s are not both "
                             f"finite and positive")
        out.append(dict(window=int(r["window"]), hist=hist, prev=prev, cur=cur,
                        output=r["output"], delay_ps=delay * 1e12, slew_ps=slew * 1e12))
    if not out:
        raise OrsacError(f"{what}: no single-input window changed an output")
    return pd.DataFrame(out)


def deep_windows(cell, rows: pd.DataFrame, tour: list[int]) -> pd.DataFrame:
    """The changing rows of the deep tour deck from window 2 on, each with its second history.

    Window w is tour[w] -> tour[w + 1] after tour[w - 1], so its second history is
    tour[w - 2]. Windows 0 and 1 start from a DC operating point within two windows and are
    left out. Every later window must hold every output once and its history must be
    tour[w - 1]."""
    what = f"{cell.name} deep tour"
    missing = [c for c in ROW_COLUMNS if c not in rows.columns]
    if missing:
        raise OrsacError(f"{what}: measured rows lack {', '.join(missing)}")
    last = len(tour) - 2
    top = (1 << len(cell.inputs)) - 1
    for r in rows[["window", "hist", "prev", "cur"]].to_dict("records"):
        w = whole(r["window"], 0, last, f"{what}, window")
        found = tuple(whole(r[c], 0, top, f"{what}, window {w}, {c}")
                      for c in ("hist", "prev", "cur"))
        want = (tour[w - 1] if w else tour[0], tour[w], tour[w + 1])
        if found != want:
            raise OrsacError(f"{what}: window {w} holds (hist, prev, cur) {found}, but the tour "
                             f"gives {want}")
    outputs = sorted(cell.outputs)
    held = rows.groupby("window")["output"].apply(sorted)
    for w in range(2, last + 1):
        if w not in held.index or held[w] != outputs:
            got = held[w] if w in held.index else []
            raise OrsacError(f"{what}: window {w} holds outputs {got}, expected {outputs}")
    deep = _checked(cell, rows[rows["window"] >= 2], what)
    deep.insert(1, "second", [tour[w - 2] for w in deep["window"]])
    return deep


def history_rows(cell, rows: pd.DataFrame) -> pd.DataFrame:
    """The changing rows of the history tour deck and its settled starts, as the tables see
    them. Every single-input transition that changes an output must come after every
    history, its own state (the settled start) included."""
    what = f"{cell.name} history tour"
    three = _checked(cell, rows, what)
    m = 1 << len(cell.inputs)
    for (prev, cur, output), group in three.groupby(KEYS):
        gone = sorted(set(range(m)) - set(group["hist"]))
        if gone:
            raise OrsacError(f"{what}: {prev}->{cur} output {output} has no window after "
                             f"histories {gone}")
    return three


# == Spread and excess ========================================================================

def _extremes(group: pd.DataFrame, column: str, by: list[str]) -> tuple:
    """The rows of least and of greatest value of a column; ties go to the smallest by."""
    low = group.sort_values([column] + by, kind="mergesort").iloc[0]
    high = group.sort_values([column] + by, ascending=[False] + [True] * len(by),
                             kind="mergesort").iloc[0]
    return low, high


def second_history_spread(deep: pd.DataFrame, n: int) -> pd.DataFrame:
    """For every single-input transition, output and history, the spread of delay and slew over
    the n second histories, in ps, in % of the least and as a share of the bound at the least.
    The largest delay share first."""
    if deep.empty:
        raise OrsacError("second-history spread: no rows")
    lines = []
    for (prev, cur, output, hist), group in deep.groupby(KEYS + ["hist"], sort=True):
        want = {hist ^ (1 << i) for i in range(n)}
        if set(group["second"]) != want or len(group) != n:
            raise OrsacError(f"second-history spread: {prev}->{cur} output {output} after "
                             f"{hist} has second histories {sorted(group['second'])}, expected "
                             f"each of {sorted(want)} once")
        line = dict(prev=int(prev), cur=int(cur), output=output, hist=int(hist))
        for name, column in QUANTITIES.items():
            low, high = _extremes(group, column, ["second"])
            spread = high[column] - low[column]
            line.update({f"{name}_min_ps": low[column], f"{name}_max_ps": high[column],
                         f"{name}_min_second": int(low["second"]),
                         f"{name}_max_second": int(high["second"]),
                         f"{name}_spread_ps": spread,
                         f"{name}_spread_pct": spread / low[column] * 100,
                         f"{name}_share": spread / float(bound_ps(low[column]))})
        lines.append(line)
    table = pd.DataFrame(lines)
    return table.sort_values(["delay_share"] + KEYS + ["hist"],
                             ascending=[False, True, True, True, True],
                             kind="mergesort").reset_index(drop=True)


def table_excess(deep: pd.DataFrame, three: pd.DataFrame) -> pd.DataFrame:
    """For every single-input transition and output, the worst delay and slew over the deep
    tour against the worst over the history tour, which the tables take: the excess in ps, in
    % of the history-tour worst and as a share of the bound there. The largest delay share
    first."""
    deep_keys = set(map(tuple, deep[KEYS].itertuples(index=False)))
    three_keys = set(map(tuple, three[KEYS].itertuples(index=False)))
    if deep_keys != three_keys:
        only = sorted(deep_keys ^ three_keys, key=repr)
        raise OrsacError(f"table excess: the tours hold different transitions, e.g. {only[0]} "
                         f"in one of them only")
    deep_groups, three_groups = dict(list(deep.groupby(KEYS))), dict(list(three.groupby(KEYS)))
    lines = []
    for key in sorted(deep_keys):
        line = dict(prev=int(key[0]), cur=int(key[1]), output=key[2])
        for name, column in QUANTITIES.items():
            _, deep_worst = _extremes(deep_groups[key], column, ["second", "hist"])
            _, three_worst = _extremes(three_groups[key], column, ["hist"])
            worst4, worst3 = float(deep_worst[column]), float(three_worst[column])
            excess = worst4 - worst3
            line.update({f"{name}_deep_ps": worst4,
                         f"{name}_deep_second": int(deep_worst["second"]),
                         f"{name}_deep_hist": int(deep_worst["hist"]),
                         f"{name}_history_ps": worst3,
                         f"{name}_history_hist": int(three_worst["hist"]),
                         f"{name}_excess_ps": excess,
                         f"{name}_excess_pct": excess / worst3 * 100,
                         f"{name}_share": excess / float(bound_ps(worst3))})
        lines.append(line)
    table = pd.DataFrame(lines)
    return table.sort_values(["delay_share"] + KEYS, ascending=[False, True, True, True],
                             kind="mergesort").reset_index(drop=True)


def excess_passes(excess: pd.DataFrame) -> bool:
    """Whether the deep tour's worst delay and slew lie within the bound of the tables' worst
    for every transition and output."""
    if excess.empty:
        raise OrsacError("table excess: an empty table")
    return bool(all((excess[f"{name}_share"] <= 1.0).all() for name in QUANTITIES))


def largest(table: pd.DataFrame, name: str) -> dict:
    """The row of largest share of one quantity; ties go to the first."""
    if table.empty:
        raise OrsacError(f"largest {name}: an empty table")
    row = table.loc[table[f"{name}_share"].idxmax()]
    return {k: (v.item() if hasattr(v, "item") else v) for k, v in row.to_dict().items()}


# == Short table ==============================================================================

def spread_lines(spread: pd.DataFrame, n: int, k: int = TOP_ROWS) -> list[str]:
    lines = [f"{'prev->cur':>10} {'out':>5} {'hist':>5} {'spread ps':>10} {'%':>6} "
             f"{'of bound':>9} {'slow after':>11}"]
    for r in spread.head(k).to_dict("records"):
        lines.append(f"{state_text(r['prev'], n) + '->' + state_text(r['cur'], n):>10} "
                     f"{r['output']:>5} {state_text(r['hist'], n):>5} "
                     f"{r['delay_spread_ps']:>10.2f} {r['delay_spread_pct']:>6.2f} "
                     f"{r['delay_share']:>9.2f} {state_text(r['delay_max_second'], n):>11}")
    return lines


def excess_lines(excess: pd.DataFrame, n: int, k: int = TOP_ROWS) -> list[str]:
    lines = [f"{'prev->cur':>10} {'out':>5} {'deep ps':>9} {'tables ps':>10} {'excess ps':>10} "
             f"{'of bound':>9}"]
    for r in excess.head(k).to_dict("records"):
        lines.append(f"{state_text(r['prev'], n) + '->' + state_text(r['cur'], n):>10} "
                     f"{r['output']:>5} {r['delay_deep_ps']:>9.2f} {r['delay_history_ps']:>10.2f} "
                     f"{r['delay_excess_ps']:>10.2f} {r['delay_share']:>9.2f}")
    return lines


# == Command ==================================================================================

def records(table: pd.DataFrame) -> list[dict]:
    return [{k: (v.item() if hasattr(v, "item") else v) for k, v in r.items()}
            for r in table.to_dict("records")]


def twoback_cell(corners_file, corner_name: str, cell: str, build: Path,
                 netlist: str = "plain") -> dict:
    """The deep and history tour decks of one cell at the reference point of one corner, the
    spread over second histories and the excess over the tables' worst, written."""
    from .char import ArcDeck, Cores, claim, run_arc_deck, run_aux, setup_run, window_for
    setup = setup_run(corners_file, corner_name, cell, build, netlist=netlist,
                      writes=("twoback",))
    n, files = setup.n, setup.files
    out_json = files.twoback
    cores = Cores(1)
    t0 = time.monotonic()
    with claim(setup):
        aux = run_aux(setup, cores)
        slew, load = setup.reference
        window = window_for(setup, slew, aux)

        # tours
        deep_tour, three_tour = deep_history_tour(n), history_tour(n)
        try:
            check_deep_tour(deep_tour, n)
            check_tour(three_tour, n)
        except ValueError as e:
            raise OrsacError(f"{setup.cell.name}: {e}") from None

        # decks
        deep_deck = ArcDeck("twoback_deep", slew, [load], window, deep_tour, [], 1)
        three_deck = ArcDeck("twoback_hist", slew, [load], window, three_tour,
                             list(single_input_transitions(n)), 1)
        setup.say(f"two-back decks: slew {slew:.6g} ns, load {load:.6g} pF, "
                  f"{len(deep_tour) - 1} deep tour windows, {len(three_tour) - 1} history "
                  f"tour windows and {len(three_deck.settled)} settled starts of "
                  f"{window * 1e9:.3g} ns")
        measured, deck_cpu_s = {}, {"aux": round(aux.tally.cpu_s, 1)}
        tally = aux.tally
        for deck in (deep_deck, three_deck):
            with cores.queue(deck.copy_windows):
                measured[deck.name], deck_tally = run_arc_deck(setup, deck, aux)
            deck_cpu_s[deck.name] = round(deck_tally.cpu_s, 1)
            tally = tally + deck_tally

        # spread and excess
        deep = deep_windows(setup.cell, measured[deep_deck.name], deep_tour)
        three = history_rows(setup.cell, measured[three_deck.name])
        spread = second_history_spread(deep, n)
        excess = table_excess(deep, three)
        top_excess = {name: largest(excess, name) for name in QUANTITIES}
        passes = excess_passes(excess)
        summary = dict(cell=setup.cell.name, corner=setup.corner.name,
                       netlist=setup.netlist_name(), netlist_sha256=setup.netlist_sha256(),
                       **provenance.run_fields(),
                       inputs=list(setup.cell.inputs), outputs=list(setup.cell.outputs),
                       reference_slew_ns=slew, reference_load_pf=load, window_ns=window * 1e9,
                       deep_tour_windows=len(deep_tour) - 1,
                       deep_windows_used=len(deep_tour) - 3,
                       history_tour_windows=len(three_tour) - 1,
                       settled_starts=len(three_deck.settled), ngspice_runs=tally.runs,
                       cpu_s=round(tally.cpu_s, 1), deck_cpu_s=deck_cpu_s,
                       measure_s=round(tally.measure_s, 1),
                       cached_decks=tally.cached, wall_s=round(time.monotonic() - t0, 1),
                       hazard_windows={name: int(rows["hazard"].sum())
                                       for name, rows in measured.items()},
                       glitch_windows={name: int(rows["glitch"].sum())
                                       for name, rows in measured.items()},
                       tol_pct=TOL_PCT, tol_ps=TOL_NS * 1e3,
                       largest_spread={name: largest(spread, name) for name in QUANTITIES},
                       largest_excess=top_excess, excess_passes=passes,
                       spread=records(spread), excess=records(excess))
        out_json.parent.mkdir(parents=True, exist_ok=True)
        out_json.write_text(json.dumps(summary, indent=1))

    lines = (["second-history spread of the delay, the largest first:"] + spread_lines(spread, n)
             + ["deep tour worst against the tables' worst, the largest excess first:"]
             + excess_lines(excess, n))
    for line in lines:
        print(f"orsac twoback: {line}", file=sys.stderr)
    setup.say(f"two-back done: {tally.text()}, largest excess "
              f"{top_excess['delay']['delay_excess_ps']:.2f} ps "
              f"({top_excess['delay']['delay_share']:.2f} of the bound), "
              f"{'passes' if passes else 'misses'} the bound -> {out_json}")
    return summary
