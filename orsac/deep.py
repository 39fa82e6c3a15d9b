# ---------------------------------------------------------------------------------------------
# deep.py    states further back than the history, against the tables
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import sys
import time
from collections import Counter
from numbers import Real
from pathlib import Path

import numpy as np
import pandas as pd

from . import OrsacError, provenance
from .arcs import TOL_NS, TOL_PCT
from .build import RunFiles, short_name
from .char import ArcDeck, claim, run_aux, run_decks, setup_run, window_for
from .readback import check_keys
from .runs import together
from .transitions import (check_deep_tour, check_tour, deep_history_tour, deep_tuples,
                          history_tour, single_input_transitions, switching_input,
                          two_back_sequences)

# == Depths and limits ========================================================================

DEPTH        = 4            # single-input steps of the deep tour, the judged one last
DEEPER       = DEPTH + 1    # the tour one step deeper, run beside it
STANDS_SHARE = 0.1          # the deeper step must move every worst by less than this share

ROW_COLUMNS = ("window", "hist", "prev", "cur", "pin", "output", "changes", "delay",
               "out_slew")
QUANTITIES  = {"delay": "delay_ps", "slew": "slew_ps"}
KEYS        = ["prev", "cur", "output"]
TOP_ROWS    = 5

# judgement of a cell-corner
PASS        = "pass"
EXCESS      = "excess"
LOWER_BOUND = "lower bound"


def bound_ps(value_ps):
    """The arc tolerance at a value in ps: 5 % of it or 2 ps, the larger."""
    return np.maximum(TOL_PCT / 100.0 * np.abs(value_ps), TOL_NS * 1e3)


def state_text(state: int, n: int) -> str:
    """Input values in pin order, the first pin first."""
    return "".join(str((state >> i) & 1) for i in range(n))


NUMBER_WORDS = {2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


def back_name(depth: int) -> str:
    """What a figure of a tour of this depth varies: states up to four back."""
    return f"states up to {NUMBER_WORDS.get(depth, depth)} back"


# == Measured rows ============================================================================

def whole(value, low: int, high: int, what: str) -> int:
    """A whole number from a row, within low .. high."""
    number = float(value) if isinstance(value, Real) and not isinstance(value, bool) else 0.5
    if not number.is_integer() or not low <= number <= high:
        raise OrsacError(f"{what}: {value!r} is not a whole number in {low} .. {high}")
    return int(number)


def _checked(cell, rows: pd.DataFrame, what: str, extra: tuple = ()) -> pd.DataFrame:
    """Rows with every column, each changing or holding as the cell's function says, and each
    changing one a finite positive delay and slew. Returns the single-input changing rows in
    ps, with the states of the extra columns."""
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
                        output=r["output"], delay_ps=delay * 1e12, slew_ps=slew * 1e12)
                   | {c: whole(r[c], 0, top, f"{where}, {c}") for c in extra})
    if not out:
        raise OrsacError(f"{what}: no single-input window changed an output")
    return pd.DataFrame(out)


def tour_windows(cell, rows: pd.DataFrame, tour: list[int], depth: int) -> pd.DataFrame:
    """The changing rows of a deep tour deck of depth steps, each with the states before its
    history (column back, the earliest first).

    Window w is tour[w] -> tour[w + 1] after tour[w - 1], and it is judged from w = depth - 1
    on, where the whole walk tour[w - depth + 1 .. w + 1] lies in the tour. The windows before
    start from the DC operating point within depth - 1 windows and are left out. Every judged
    window must hold every output once, and every window's history must be tour[w - 1]."""
    what = f"{cell.name} deep tour of {depth} steps"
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
    first = depth - 1
    for w in range(first, last + 1):
        if w not in held.index or held[w] != outputs:
            got = held[w] if w in held.index else []
            raise OrsacError(f"{what}: window {w} holds outputs {got}, expected {outputs}")
    deep = _checked(cell, rows[rows["window"] >= first], what)
    deep.insert(1, "back", [tuple(tour[w - depth + 1:w - 1]) for w in deep["window"]])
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


def two_back_rows(cell, rows: pd.DataFrame) -> pd.DataFrame:
    """The changing rows of the two-back deck, each with its second history (column second).

    Every (second history, history, previous, current) of single-input steps must be there
    once with every output, measured in the last of its three windows from the DC operating
    point at the second history."""
    what = f"{cell.name} two-back deck"
    if "start" not in rows.columns:
        raise OrsacError(f"{what}: measured rows lack start, the state of the DC point")
    if rows.empty:
        raise OrsacError(f"{what}: no measured rows")
    n = len(cell.inputs)
    top = (1 << n) - 1
    held = Counter()
    for r in rows[["start", "hist", "prev", "cur", "window", "output"]].to_dict("records"):
        seq = tuple(whole(r[c], 0, top, f"{what}, {c}") for c in ("start", "hist", "prev", "cur"))
        if whole(r["window"], 0, 2, f"{what}, {seq}, window") != 2:
            raise OrsacError(f"{what}: {seq} was measured in window {r['window']}, not in the "
                             f"last of three")
        held[seq + (r["output"],)] += 1
    want = Counter(seq + (o,) for seq in two_back_sequences(n) for o in cell.outputs)
    if held != want:
        odd = sorted(set(want) ^ set(held) | {k for k in want if held[k] != want[k]}, key=repr)
        raise OrsacError(f"{what}: {len(odd)} (second history, history, previous, current, "
                         f"output) are missing, doubled or not walks of single-input steps, "
                         f"e.g. {odd[0]}")
    return _checked(cell, rows, what, ("start",)).rename(columns={"start": "second"})


# == Spread and excess ========================================================================

def _extremes(group: pd.DataFrame, column: str, by: list[str]) -> tuple:
    """The rows of least and of greatest value of a column; ties go to the smallest by."""
    low = group.sort_values([column] + by, kind="mergesort").iloc[0]
    high = group.sort_values([column] + by, ascending=[False] + [True] * len(by),
                             kind="mergesort").iloc[0]
    return low, high


def _plain(value):
    """A value as JSON takes it: tuples as lists, numpy scalars as Python ones."""
    if isinstance(value, tuple):
        return [_plain(v) for v in value]
    return value.item() if hasattr(value, "item") else value


def spread_over(table: pd.DataFrame, over: str, expected, what: str) -> pd.DataFrame:
    """For every single-input transition, output and history, the spread of delay and slew over
    column over, in ps, in % of the least and as a share of the bound at the least. The column
    must hold each of expected(hist, prev, cur) once. The largest delay share first."""
    if table.empty:
        raise OrsacError(f"{what}: no rows")
    lines = []
    for (prev, cur, output, hist), group in table.groupby(KEYS + ["hist"], sort=True):
        want = sorted(expected(hist, prev, cur))
        if sorted(group[over]) != want:
            raise OrsacError(f"{what}: {prev}->{cur} output {output} after {hist} has "
                             f"{over} {sorted(group[over])}, expected each of {want} once")
        line = dict(prev=int(prev), cur=int(cur), output=output, hist=int(hist))
        for name, column in QUANTITIES.items():
            low, high = _extremes(group, column, [over])
            spread = high[column] - low[column]
            line.update({f"{name}_min_ps": low[column], f"{name}_max_ps": high[column],
                         f"{name}_min_{over}": _plain(low[over]),
                         f"{name}_max_{over}": _plain(high[over]),
                         f"{name}_spread_ps": spread,
                         f"{name}_spread_pct": spread / low[column] * 100,
                         f"{name}_share": spread / float(bound_ps(low[column]))})
        lines.append(line)
    table = pd.DataFrame(lines)
    return table.sort_values(["delay_share"] + KEYS + ["hist"],
                             ascending=[False, True, True, True, True],
                             kind="mergesort").reset_index(drop=True)


def second_history_spread(two_back: pd.DataFrame, n: int) -> pd.DataFrame:
    """The spread over the n second histories, each copy started from the DC point there."""
    return spread_over(two_back, "second",
                       lambda hist, prev, cur: {hist ^ (1 << i) for i in range(n)},
                       "second-history spread")


def back_spread(deep: pd.DataFrame, n: int, depth: int) -> pd.DataFrame:
    """The spread over the states before the history that a tour of depth steps walks."""
    befores: dict = {}
    for walk in deep_tuples(n, depth):
        befores.setdefault(walk[-3:], set()).add(walk[:-3])
    return spread_over(deep, "back", lambda hist, prev, cur: befores[(hist, prev, cur)],
                       f"spread over {back_name(depth)}")


def table_excess(deep: pd.DataFrame, deeper: pd.DataFrame, three: pd.DataFrame) -> pd.DataFrame:
    """For every single-input transition and output, the worst delay and slew over the deep
    tour and over the tour one step deeper against the worst over the history tour, which the
    tables take. The excess of the greater of the two in ps, in % of the history-tour worst and
    as a share of the bound there; the move of the deeper tour's worst from the deep one's, in
    ps and as a share of the bound at the deep one. The largest delay share first."""
    frames = {"deep tour": deep, "deeper tour": deeper, "history tour": three}
    keys = {name: set(map(tuple, f[KEYS].itertuples(index=False))) for name, f in frames.items()}
    for name, held in keys.items():
        if held != keys["history tour"]:
            only = sorted(held ^ keys["history tour"], key=repr)
            raise OrsacError(f"table excess: the {name} and the history tour hold different "
                             f"transitions, e.g. {only[0]} in one of them only")
    groups = {name: dict(list(f.groupby(KEYS))) for name, f in frames.items()}
    lines = []
    for key in sorted(keys["history tour"]):
        line = dict(prev=int(key[0]), cur=int(key[1]), output=key[2])
        for name, column in QUANTITIES.items():
            _, d = _extremes(groups["deep tour"][key], column, ["window"])
            _, e = _extremes(groups["deeper tour"][key], column, ["window"])
            _, h = _extremes(groups["history tour"][key], column, ["hist"])
            deep_ps, deeper_ps, table_ps = float(d[column]), float(e[column]), float(h[column])
            worst = max(deep_ps, deeper_ps)
            move = deeper_ps - deep_ps
            line.update({f"{name}_deep_ps": deep_ps, f"{name}_deep_window": int(d["window"]),
                         f"{name}_deep_states": _plain(tuple(d["back"]) + (int(d["hist"]),
                                                       key[0], key[1])),
                         f"{name}_deeper_ps": deeper_ps,
                         f"{name}_deeper_window": int(e["window"]),
                         f"{name}_deeper_states": _plain(tuple(e["back"]) + (int(e["hist"]),
                                                         key[0], key[1])),
                         f"{name}_history_ps": table_ps,
                         f"{name}_history_hist": int(h["hist"]),
                         f"{name}_worst_ps": worst,
                         f"{name}_worst_tour": "deeper" if deeper_ps > deep_ps else "deep",
                         f"{name}_excess_ps": worst - table_ps,
                         f"{name}_excess_pct": (worst - table_ps) / table_ps * 100,
                         f"{name}_share": (worst - table_ps) / float(bound_ps(table_ps)),
                         f"{name}_move_ps": move,
                         f"{name}_move_share": abs(move) / float(bound_ps(deep_ps))})
        lines.append(line)
    table = pd.DataFrame(lines)
    return table.sort_values(["delay_share"] + KEYS, ascending=[False, True, True, True],
                             kind="mergesort").reset_index(drop=True)


def excess_passes(excess: pd.DataFrame) -> bool:
    """Whether the deep tours' worst delay and slew lie within the bound of the tables' worst
    for every transition and output."""
    if excess.empty:
        raise OrsacError("table excess: an empty table")
    return bool(all((excess[f"{name}_share"] <= 1.0).all() for name in QUANTITIES))


def figure_stands(excess: pd.DataFrame) -> bool:
    """Whether the step one deeper moves every worst delay and slew by less than STANDS_SHARE
    of the bound."""
    if excess.empty:
        raise OrsacError("table excess: an empty table")
    return bool(all((excess[f"{name}_move_share"] < STANDS_SHARE).all() for name in QUANTITIES))


def judgement(excess: pd.DataFrame) -> str:
    """pass, excess (past the bound), or lower bound (within it, but the deeper step moved a
    worst by STANDS_SHARE of the bound or more, so that the figure is not the worst). Only an
    excess leaves the cell out of its library; a lower bound is reported."""
    if not excess_passes(excess):
        return EXCESS
    return PASS if figure_stands(excess) else LOWER_BOUND


def largest(table: pd.DataFrame, name: str, column: str | None = None) -> dict:
    """The row of largest share of one quantity; ties go to the first."""
    column = column or f"{name}_share"
    if table.empty:
        raise OrsacError(f"largest {name}: an empty table")
    row = table.loc[table[column].idxmax()]
    return {k: _plain(v) for k, v in row.to_dict().items()}


# == Short table ==============================================================================

def spread_lines(spread: pd.DataFrame, n: int, over: str, k: int = TOP_ROWS) -> list[str]:
    lines = [f"{'prev->cur':>10} {'out':>5} {'hist':>5} {'spread ps':>10} {'%':>6} "
             f"{'of bound':>9}  slow after"]
    for r in spread.head(k).to_dict("records"):
        slow = r[f"delay_max_{over}"]
        slow = [slow] if isinstance(slow, int) else slow
        lines.append(f"{state_text(r['prev'], n) + '->' + state_text(r['cur'], n):>10} "
                     f"{r['output']:>5} {state_text(r['hist'], n):>5} "
                     f"{r['delay_spread_ps']:>10.2f} {r['delay_spread_pct']:>6.2f} "
                     f"{r['delay_share']:>9.2f}  {'/'.join(state_text(s, n) for s in slow)}")
    return lines


def excess_lines(excess: pd.DataFrame, n: int, k: int = TOP_ROWS) -> list[str]:
    lines = [f"{'prev->cur':>10} {'out':>5} {'deep ps':>9} {'deeper ps':>10} {'tables ps':>10} "
             f"{'excess ps':>10} {'of bound':>9} {'moved':>6}"]
    for r in excess.head(k).to_dict("records"):
        lines.append(f"{state_text(r['prev'], n) + '->' + state_text(r['cur'], n):>10} "
                     f"{r['output']:>5} {r['delay_deep_ps']:>9.2f} {r['delay_deeper_ps']:>10.2f} "
                     f"{r['delay_history_ps']:>10.2f} {r['delay_excess_ps']:>10.2f} "
                     f"{r['delay_share']:>9.2f} {r['delay_move_share']:>6.3f}")
    return lines


# == Verdict ==================================================================================

# keys of a deep verdict and of the run summary it is judged against, with their kinds
VERDICT_KEYS = {"cell": str, "corner": str, "passes": bool, "judgement": str,
                "netlist_sha256": str, "reference_slew_ns": float, "reference_load_pf": float,
                "inputs": list, "largest_excess": dict, "largest_move": dict}
EXCESS_KEYS  = {"prev": int, "cur": int, "output": str, "quantity": str, "excess_ps": float,
                "excess_pct": float, "share": float}
MOVE_KEYS    = {"prev": int, "cur": int, "output": str, "quantity": str, "move_ps": float,
                "share": float}
SUMMARY_KEYS = {"netlist_sha256": str, "reference_slew_ns": float, "reference_load_pf": float}


def records(table: pd.DataFrame) -> list[dict]:
    return [{k: _plain(v) for k, v in r.items()} for r in table.to_dict("records")]


def deep_figure(verdict: dict) -> str:
    """The figure a deep verdict is judged on, as the pending list and the merge name it."""
    top, move = verdict["largest_excess"], verdict["largest_move"]
    n = len(verdict["inputs"])
    where = (f"{state_text(top['prev'], n)}->{state_text(top['cur'], n)} {top['output']} "
             f"{top['quantity']}")
    text = (f"{top['excess_ps']:+.1f} ps ({top['excess_pct']:+.2f} %, {top['share']:.2f} of the "
            f"bound) over the tables' worst at {where}")
    if verdict["judgement"] == LOWER_BOUND:
        text += (f", a lower bound: the step one deeper moved a worst by {move['share']:.2f} of "
                 f"the bound")
    return text


def read_verdict(files: RunFiles) -> dict:
    """A deep verdict as written, every field the merge and the report read checked."""
    verdict = files.read_json("deep", VERDICT_KEYS)
    check_keys(verdict["largest_excess"], EXCESS_KEYS, "largest_excess")
    check_keys(verdict["largest_move"], MOVE_KEYS, "largest_move")
    where = f"{files.cell} at {files.corner}: the deep verdict {files.deep}"
    if verdict["judgement"] not in (PASS, EXCESS, LOWER_BOUND) or \
            verdict["passes"] != (verdict["judgement"] == PASS):
        raise OrsacError(f"{where} judges {verdict['judgement']!r} and passes "
                         f"{verdict['passes']}, which do not agree")
    if (short_name(verdict["cell"]), verdict["corner"]) != (files.cell, files.corner):
        raise OrsacError(f"{where} is of {verdict['cell']} at {verdict['corner']}")
    return verdict


def deep_verdict(build: Path, corner: str, cell: str, netlist_kind: str = "plain"
                 ) -> dict | None:
    """The deep verdict of a cell-corner (BUILD/deep/CORNER/CELL.json), None where none was
    made. A garbled one, one older than the run summary or one made from another netlist or
    at another reference point is refused."""
    files = RunFiles.of(build, corner, cell, netlist_kind)
    path = files.deep
    if not path.exists():
        return None
    where = f"{files.cell} at {corner}: the deep verdict {path}"
    verdict = read_verdict(files)

    # against the run summary
    done = files.read_json("summary", SUMMARY_KEYS)
    summary = files.summary
    if path.stat().st_mtime < summary.stat().st_mtime:
        raise OrsacError(f"{where} is older than the run summary {summary}{files.again('deep')}")
    if done["netlist_sha256"] != verdict["netlist_sha256"]:
        raise OrsacError(f"{where} was made from the netlist of SHA-256 "
                         f"{verdict['netlist_sha256'][:12]}, the run summary {summary} from "
                         f"{done['netlist_sha256'][:12]}{files.again('deep')}")
    for field in ("reference_slew_ns", "reference_load_pf"):
        if done[field] != verdict[field]:
            raise OrsacError(f"{where} was made at {field} {verdict[field]}, the run summary "
                             f"{summary} at {done.get(field)}")
    return verdict


# == Command ==================================================================================

def deep_cell(corners_file, corner_name: str, cell: str, build: Path, cache, cores,
              netlist_kind: str = "plain") -> dict:
    """The deep tour, the tour one step deeper, the history tour and the two-back decks of one
    cell at the reference point of one corner, judged and written as its deep verdict."""
    t0 = time.monotonic()
    setup = setup_run(corners_file, corner_name, cell, build, cache, netlist_kind=netlist_kind,
                      writes=("deep",), extract_configs=())
    n, files, name = setup.n, setup.files, setup.cell.name
    with claim(setup):
        aux = run_aux(setup, cores)
        slew, load = setup.reference
        window = window_for(setup, slew, aux)

        # tours
        tours = {depth: deep_history_tour(n, depth) for depth in (DEPTH, DEEPER)}
        history = history_tour(n)
        try:
            for depth, tour in tours.items():
                check_deep_tour(tour, n, depth)
            check_tour(history, n)
        except ValueError as e:
            raise OrsacError(f"{name}: {e}") from None

        # decks
        plan = [ArcDeck(f"deep{depth}", slew, [load], window, tours[depth], [], 1)
                for depth in (DEPTH, DEEPER)]
        plan += [ArcDeck("history", slew, [load], window, history,
                         list(single_input_transitions(n)), 1),
                 ArcDeck("twoback", slew, [load], window, [], two_back_sequences(n), 1)]
        setup.say(f"deep tour decks: slew {slew:.6g} ns, load {load:.6g} pF, windows of "
                  f"{window * 1e9:.4g} ns, "
                  + ", ".join(f"{deck.name} {deck.windows}" for deck in plan))
        per_deck: dict = {}
        rows, tally = run_decks(setup, aux, plan, cores, "deep tour decks", per_deck)
        tally = tally + aux.tally
        measured = {deck.name: rows[rows["deck"] == deck.name] for deck in plan}

        # figures
        deep = tour_windows(setup.cell, measured[f"deep{DEPTH}"], tours[DEPTH], DEPTH)
        deeper = tour_windows(setup.cell, measured[f"deep{DEEPER}"], tours[DEEPER], DEEPER)
        three = history_rows(setup.cell, measured["history"])
        two_back = two_back_rows(setup.cell, measured["twoback"])
        excess = table_excess(deep, deeper, three)
        spread = second_history_spread(two_back, n)
        further = back_spread(deep, n, DEPTH)
        judged = judgement(excess)

        # verdict
        top = {}
        for quantity in QUANTITIES:
            row = largest(excess, quantity)
            top[quantity] = dict(prev=row["prev"], cur=row["cur"], output=row["output"],
                                 quantity=quantity, excess_ps=row[f"{quantity}_excess_ps"],
                                 excess_pct=row[f"{quantity}_excess_pct"],
                                 share=row[f"{quantity}_share"])
        moves = [largest(excess, q, f"{q}_move_share") | {"quantity": q} for q in QUANTITIES]
        move = max(moves, key=lambda r: r[f"{r['quantity']}_move_share"])
        verdict = dict(
            cell=name, corner=setup.corner.name, passes=judged == PASS, judgement=judged,
            **provenance.run_fields(), netlist=setup.netlist_name(),
            netlist_kind=setup.netlist_kind,
            netlist_sha256=setup.netlist_sha256(), inputs=list(setup.cell.inputs),
            outputs=list(setup.cell.outputs), process=setup.corner.process, vdd=setup.vdd,
            temp=setup.corner.temp, reference_slew_ns=slew, reference_load_pf=load,
            ramp_s=slew * 1e-9 * setup.ramp_factor, window_s=window, depth=DEPTH,
            deeper=DEEPER, tol_pct=TOL_PCT, tol_ps=TOL_NS * 1e3, stands_share=STANDS_SHARE,
            deck_windows={deck.name: deck.windows for deck in plan},
            judged_windows={f"deep{d}": (1 << n) * n ** d for d in (DEPTH, DEEPER)}
                           | {"twoback": len(two_back_sequences(n))},
            ngspice_runs=tally.runs, cpu_s=round(tally.cpu_s, 1),
            deck_cpu_s={"aux": round(aux.tally.cpu_s, 1)}
                       | {k: round(v.cpu_s, 1) for k, v in per_deck.items()},
            measure_s=round(tally.measure_s, 1), cached_decks=tally.cached,
            wall_s=round(time.monotonic() - t0, 1),
            hazard_windows={k: int(v["hazard"].sum()) for k, v in measured.items()},
            glitch_windows={k: int(v["glitch"].sum()) for k, v in measured.items()},
            largest_excess=max(top.values(), key=lambda r: r["share"]),
            largest_excess_by_quantity=top,
            largest_move=dict(prev=move["prev"], cur=move["cur"], output=move["output"],
                              quantity=move["quantity"],
                              move_ps=move[f"{move['quantity']}_move_ps"],
                              share=move[f"{move['quantity']}_move_share"]),
            largest_two_back={q: largest(spread, q) for q in QUANTITIES},
            largest_back={q: largest(further, q) for q in QUANTITIES},
            excess=records(excess), two_back_spread=records(spread),
            back_spread=records(further))
        files.deep.parent.mkdir(parents=True, exist_ok=True)
        files.deep.write_text(json.dumps(verdict, indent=1))

    lines = (["spread over the second history, each copy from the DC point there:"]
             + spread_lines(spread, n, "second")
             + [f"spread over {back_name(DEPTH)} in the deep tour:"]
             + spread_lines(further, n, "back")
             + ["worst over the deep tours against the tables' worst:"]
             + excess_lines(excess, n))
    for line in lines:
        print(f"orsac deep: {line}", file=sys.stderr)
    setup.say(f"deep tour {judged.upper()}: {tally.text()}, {deep_figure(verdict)} -> "
              f"{files.deep}")
    return verdict


def deep_cells(corners_file, corner: str, cells, build: Path, cache, cores,
               netlist_kind: str = "plain") -> list[dict]:
    """deep_cell of every cell at one corner, their decks sharing cores."""
    return together(list(cells), lambda cell: deep_cell(corners_file, corner, cell, build, cache,
                                                        cores, netlist_kind),
                    cores, lambda cell: f"{cell} at {corner}")


# == Report ===================================================================================

def _count(value: int) -> str:
    return f"{value:,}"


def _where(row: dict, n: int) -> str:
    return f"{state_text(row['prev'], n)} -> {state_text(row['cur'], n)} {row['output']}"


def _replay_lines(replay: dict) -> list[str]:
    checks = replay.get("checks")
    if not isinstance(checks, list) or not checks or "agrees" not in replay:
        raise OrsacError("deep report: the replay result holds no checks")
    lines = ["| figure | Orsac ps | replay ps | difference ps | bound ps |",
             "|---|---:|---:|---:|---:|"]
    bounds = set()
    for c in checks:
        bound = f"{c['bound_ps']:.2f}" if "bound_ps" in c else "(the two above)"
        if "bound" in c:
            bounds.add(c["bound"])
        lines.append(f"| {c['figure']} | {c['orsac_ps']:.2f} | {c['replay_ps']:.2f} | "
                     f"{c['difference_ps']:+.2f} | {bound} |")
    worst = max((abs(c["difference_ps"]) for c in checks if "bound_ps" in c), default=0.0)
    verdict = "agree within their bounds" if replay["agrees"] else "DISAGREE"
    return lines + ["", f"The two simulations {verdict}. The largest difference of one delay "
                        f"is {worst:.2f} ps, and the bound is {' or '.join(sorted(bounds))}. "
                        "Orsac's deck tolerances were set to a step error within 0.5 % or "
                        "0.5 ps of the delay against a reference at reltol 1e-6, so a delay of "
                        "several ns may differ from this reference by several ps. The bound "
                        "still catches a factor of 2 or a swapped edge, either of which moves "
                        "these delays by nanoseconds."]


def render_deep_report(build: Path, corner: str, cells, netlist_kind: str, replay: dict,
                       command: str, report_commit: str) -> str:
    """reports/deep_tour.md from the deep verdicts of the cells at one corner and the result
    of the second simulation."""
    verdicts = [read_verdict(RunFiles.of(build, corner, cell, netlist_kind)) for cell in cells]
    commits = sorted({v.get("orsac_commit", "unknown") for v in verdicts})
    tours = f"{DEPTH}-step"
    lines = [f"# Deep tour of the adder cells at {corner}", "",
             f"The figures of this report come from the deep verdicts "
             f"BUILD/deep{'' if netlist_kind == 'plain' else '_ext'}/{corner}/CELL.json, which "
             f"{command} wrote at commit {' and '.join(commits)} from the {netlist_kind} netlists, "
             f"and from the second simulation of scripts/deep_replay.py, which "
             f"`{replay.get('command', 'unknown')}` wrote at commit "
             f"{replay.get('commit', 'unknown')}. `make report-deep` wrote this report at "
             f"commit {report_commit}.", "",
             "## 1. Measurement", "",
             "The arc tables take the worst delay and slew over one state back, every "
             "single-input transition after every history with the settled start among them. "
             "Where an internal node floats, states further back still move a delay. Four decks "
             "of one copy of each cell measure how far, at the reference point of the shipped "
             "grid (the middle slew and load). The decks are listed in the following table.", "",
             "| deck | walk | windows judged | what varies |", "|---|---|---|---|",
             f"| deep tour | an Euler circuit over every walk of {NUMBER_WORDS[DEPTH]} "
             f"single-input steps | "
             f"2^n n^{DEPTH} | {back_name(DEPTH)} |",
             f"| deeper tour | the same over walks of {NUMBER_WORDS[DEEPER]} steps | "
             f"2^n n^{DEEPER} | "
             f"{back_name(DEEPER)} |",
             "| history tour | the characterisation's tour, every single-input transition after "
             "every history and from its own DC operating point | n 2^n (2^n - 1) + n 2^n | "
             "the history |",
             "| two-back decks | every (second history, history, previous, current) of "
             "single-input steps, each copy started from the DC operating point at the second "
             "history | 2^n n^3 | the state two back |", "",
             "The excess of one single-input transition and output is the worst delay (or "
             "slew) over the deep and the deeper tour less the worst over the history tour, "
             "which the tables hold. It is judged against the arc tolerance, 5 % of the "
             "history-tour worst or 2 ps, the larger. The deep figure stands where the deeper "
             f"tour moves the worst of every transition, output and quantity by less than "
             f"{STANDS_SHARE:g} of the bound at the deep tour's worst. A cell passes where every "
             "excess lies within the bound and the figure stands. An excess past the bound is a "
             "miss: the cell is left out of this corner's library by the merge and must stand "
             "on signoff/pending as NAME:liberty:CELL/CORNER/present with its figure. A figure "
             "that does not stand is a lower bound. `orsac deep` exits 1 for it as for an "
             "excess, since the worst is not decided, but the cell stays in the library, since "
             "no excess past the bound was measured.", "",
             "## 2. Conditions", "",
             "The decks ran at the following points and cost the following ngspice CPU. The "
             "window counts are those of one copy, the tours' lead-in windows included.", "",
             "| cell | inputs | slew ns | load pF | window ns | deep tour | deeper tour | "
             "history tour | two-back | ngspice runs | CPU s |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for v in verdicts:
        windows = v.get("deck_windows", {})
        lines.append(f"| {short_name(v['cell'])} | {', '.join(v['inputs'])} | "
                     f"{v['reference_slew_ns']:.6g} | {v['reference_load_pf']:.6g} | "
                     f"{v.get('window_s', float('nan')) * 1e9:.1f} | "
                     f"{_count(windows.get(f'deep{DEPTH}', 0))} | "
                     f"{_count(windows.get(f'deep{DEEPER}', 0))} | "
                     f"{_count(windows.get('history', 0))} | {_count(windows.get('twoback', 0))} | "
                     f"{v.get('ngspice_runs', 0)} | {v.get('cpu_s', 0):,.0f} |")
    total = sum(v.get("cpu_s", 0) for v in verdicts)
    lines += ["", f"The decks took {total:,.0f} s of ngspice CPU in all, the auxiliary decks "
                  f"included.", "",
              "## 3. Results", "",
              "States are written as the input values in pin order, the first pin first. The "
              "following table gives each cell's judgement, its largest excess of the delay and "
              "of the slew, and the largest move of a worst by the deeper step, each as a share "
              "of its bound.", "",
              "| cell | judgement | delay excess ps | % | of the bound | at | slew excess, of "
              "the bound | deeper step moved a worst, of the bound | at |",
              "|---|---|---:|---:|---:|---|---:|---:|---|"]
    for v in verdicts:
        n = len(v["inputs"])
        by = v.get("largest_excess_by_quantity", {})
        if not {"delay", "slew"} <= set(by):
            raise OrsacError(f"deep report: the deep verdict of {v['cell']} holds no largest "
                             f"excess of the delay and the slew")
        delay, slew, move = by["delay"], by["slew"], v["largest_move"]
        lines.append(f"| {short_name(v['cell'])} | {v['judgement']} | "
                     f"{delay['excess_ps']:+.2f} | {delay['excess_pct']:+.3f} | "
                     f"{delay['share']:.3f} | {_where(delay, n)} | {slew['share']:.3f} | "
                     f"{move['share']:.3f} | {_where(move, n)} {move['quantity']} |")
    lines += ["", "The following table gives, for each cell, the largest delay spread over the "
                  "second history with each copy started from the DC operating point there (the "
                  f"state two back), and the largest delay spread over the "
                  f"{back_name(DEPTH)} in the deep tour. Each is taken at one (history, previous, "
                  "current, output) and given in ps, in % of the least delay and as a share of "
                  "the bound there. The slowest second history, and the slowest states before "
                  "the history (the earliest first), are named in brackets.", "",
              "| cell | two-back spread ps | % | of the bound | at, after history (slowest) | "
              f"spread over {back_name(DEPTH)} ps | % | of the bound | at, after history "
              "(slowest) |", "|---|---:|---:|---:|---|---:|---:|---:|---|"]
    for v in verdicts:
        n = len(v["inputs"])
        two = v.get("largest_two_back", {}).get("delay")
        back = v.get("largest_back", {}).get("delay")
        if not two or not back:
            raise OrsacError(f"deep report: the deep verdict of {v['cell']} holds no spread")
        slow = "/".join(state_text(s, n) for s in back["delay_max_back"])
        lines.append(f"| {short_name(v['cell'])} | {two['delay_spread_ps']:.2f} | "
                     f"{two['delay_spread_pct']:.2f} | {two['delay_share']:.3f} | "
                     f"{_where(two, n)}, {state_text(two['hist'], n)} "
                     f"({state_text(two['delay_max_second'], n)}) | "
                     f"{back['delay_spread_ps']:.2f} | {back['delay_spread_pct']:.2f} | "
                     f"{back['delay_share']:.3f} | {_where(back, n)}, "
                     f"{state_text(back['hist'], n)} ({slow}) |")
    hazards = sum(sum(v.get("hazard_windows", {}).values()) for v in verdicts)
    glitches = sum(sum(v.get("glitch_windows", {}).values()) for v in verdicts)
    out = [short_name(v["cell"]) for v in verdicts if v["judgement"] == EXCESS]
    lower = [short_name(v["cell"]) for v in verdicts if v["judgement"] == LOWER_BOUND]
    lines += ["", f"The decks flagged {hazards} hazard and {glitches} glitch windows in all. "
                  + (f"{', '.join(out)} {'is' if len(out) == 1 else 'are'} left out of the "
                     f"{corner} library. " if out else
                     f"No cell is left out of the {corner} library. ")
                  + (f"The deep figure of {', '.join(lower)} is a lower bound." if lower else
                     "Every deep figure stands."),
              "", "## 4. Second simulation", "",
              "scripts/deep_replay.py writes plain ngspice decks apart from Orsac's templates "
              "and measurement, with its own sources, tolerances "
              f"({replay.get('options', 'unknown')}) and a maximum step of "
              f"1/{replay.get('steps_per_window', '?')} of the window, and measures each delay "
              "by .meas, from the input's 50 % crossing to the output's last 50 % crossing. It "
              "replays the largest delay excess along the deep tour's own input sequence up to "
              "its window, and both ends of the largest two-back spread, each from the DC "
              "operating point at its second history. The results are given in the following "
              "table.", ""] + _replay_lines(replay)
    lines += ["", "## 5. Special cases", "",
              "Every step of both deep tours and of the two-back decks changes one input. A "
              "history or an earlier state reached through a step of two or more inputs is "
              "outside them and is not measured here. The first "
              f"{NUMBER_WORDS[DEPTH - 1]} windows of the deep tour and the first "
              f"{NUMBER_WORDS[DEEPER - 1]} of the deeper "
              "tour follow the DC operating point too closely to hold a whole walk, and are left "
              f"out. The figures hold at the reference point and at {corner} only, and the "
              "deeper tour is run once a cell at this corner.", ""]
    return "\n".join(lines)
