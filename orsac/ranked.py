# ---------------------------------------------------------------------------------------------
# ranked.py    worst transitions against the delay STA predicts
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import re
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import OrsacError, provenance
from .arcs import interpolate
from .build import under_build
from .char import ArcDeck, claim, run_arc_deck, run_aux, same_netlist, setup_run, window_for
from .liberty import read_tables
from .readback import read_csv_rows, read_json
from .runs import together
from .transitions import check_full_tour, full_tour

BUDGET_CPU_S = 120.0             # report decks, a cell-corner
DELAY_TABLES = {True: "cell_rise", False: "cell_fall"}
SENSES       = {True: "positive_unate", False: "negative_unate"}
ROW_COLUMNS  = ("kind", "hist", "prev", "cur", "output", "changes", "out_rise", "delay",
                "switching_delay", "skew", "hazard", "glitch")
CSV_COLUMNS  = ("rank", "cell", "corner", "pins", "prev", "cur", "hist", "worst_kind",
                "histories", "inputs", "outputs", "last_output", "last_edge", "switching_delay_ps",
                "skew_ps", "sta_ps", "sta_input", "sta_output", "sta_sense", "sta_table",
                "sta_offset_ps", "departure_ps", "departure_pct", "hazard", "glitch")


# == Reference point ==========================================================================

def reference_point(summary_path) -> tuple[float, float]:
    """(slew ns, load pF): the run summary's reference point (BUILD/char/CORNER/CELL.json), the
    middle entry of each axis of the shipped grid, which must lie on the grid the cell's tables
    were made on."""
    path = Path(summary_path)
    summary = read_json(path, "run summary")
    for key in ("slews", "loads"):
        axis = summary.get(key)
        if (not isinstance(axis, list) or not axis
                or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in axis)):
            raise OrsacError(f"run summary {path}: {key!r} is not a list of numbers")
        if any(not math.isfinite(x) or x <= 0 for x in axis) or axis != sorted(set(axis)):
            raise OrsacError(f"run summary {path}: {key!r} is not a rising list of positive "
                             f"numbers: {axis}")
    point = []
    for key, at in (("slews", "reference_slew_ns"), ("loads", "reference_load_pf")):
        value = summary.get(at)
        if value not in summary[key]:
            raise OrsacError(f"run summary {path}: {at} {value!r} is not a point of its "
                             f"{key}")
        point.append(float(value))
    return point[0], point[1]


# == Report deck ==============================================================================

def report_deck(setup, aux, slew: float, load: float):
    """One copy at (slew, load) walking every transition after every history, then every
    transition once more from its own DC operating point."""
    tour = full_tour(setup.n)
    check_full_tour(tour, setup.n)
    m = 1 << setup.n
    settled = [(p, c) for p in range(m) for c in range(m) if p != c]
    return ArcDeck(name="ranked", slew=slew, loads=[load], window=window_for(setup, slew, aux),
                   tour=tour, settled=settled, copies=1)


# == Windows ==================================================================================

def state_text(state: int, n: int) -> str:
    """Input values in pin order, the first pin first."""
    return "".join(str((state >> i) & 1) for i in range(n))


def windows(cell, rows: pd.DataFrame) -> pd.DataFrame:
    """One line a measured window from the deck's rows, which come one a window and output in
    the cell's output order. Rows that disagree with the cell's function or with each other
    are an error."""
    missing = [c for c in ROW_COLUMNS if c not in rows.columns]
    if missing:
        raise OrsacError(f"{cell.name}: measured rows lack {', '.join(missing)}")
    outputs = list(cell.outputs)
    k = len(outputs)
    if rows.empty or len(rows) % k:
        raise OrsacError(f"{cell.name}: {len(rows)} measured rows do not split into windows "
                         f"of {k} outputs")
    n = len(cell.inputs)
    out = []
    records = rows.to_dict("records")
    for w in range(len(records) // k):
        block = records[w * k:(w + 1) * k]
        first = block[0]
        where = (f"{cell.name}, window {w} ({state_text(first['hist'], n)}/"
                 f"{state_text(first['prev'], n)}->{state_text(first['cur'], n)})")
        if [r["output"] for r in block] != outputs:
            raise OrsacError(f"{where}: outputs {[r['output'] for r in block]}, expected {outputs}")
        for key in ("kind", "hist", "prev", "cur", "skew"):
            if any(r[key] != first[key] for r in block):
                raise OrsacError(f"{where}: its rows differ in {key}")
        prev, cur = int(first["prev"]), int(first["cur"])
        changing = []
        for r in block:
            moves = cell.functions[r["output"]](prev) != cell.functions[r["output"]](cur)
            if bool(r["changes"]) != moves:
                raise OrsacError(f"{where}: output {r['output']} "
                                 f"{'changes' if r['changes'] else 'holds'}, but the function "
                                 f"says it {'changes' if moves else 'holds'}")
            if moves:
                if not np.isfinite(r["delay"]):
                    raise OrsacError(f"{where}: output {r['output']} has no delay")
                changing.append(r)
        line = dict(window=w, kind=first["kind"], hist=int(first["hist"]), prev=prev, cur=cur,
                    skew=float(first["skew"]), hazard=any(bool(r["hazard"]) for r in block),
                    glitch=any(bool(r["glitch"]) for r in block),
                    outputs=" ".join(r["output"] for r in changing), switching_delay=np.nan,
                    last_output="", last_rise=None)
        if changing:
            last = max(changing, key=lambda r: r["delay"])
            switching_delay = float(first["switching_delay"])
            if any(r["switching_delay"] != switching_delay for r in block) or abs(switching_delay - last["delay"]) > 1e-15:
                raise OrsacError(f"{where}: switching delay {switching_delay!r} s is not the last "
                                 f"changing output's delay {last['delay']!r} s")
            line.update(switching_delay=switching_delay, last_output=last["output"],
                        last_rise=bool(last["out_rise"]))
        out.append(line)
    return pd.DataFrame(out)


def worst_windows(cell, win: pd.DataFrame) -> pd.DataFrame:
    """For every transition that changes an output, its window of largest switching delay over
    all histories, the settled start included. Every history must be there."""
    n = len(cell.inputs)
    m = 1 << n
    changing = win[win["last_output"] != ""]
    if changing["switching_delay"].isna().any():
        raise OrsacError(f"{cell.name}: a changing window has no switching delay")
    picked = []
    for p in range(m):
        for c in range(m):
            if p == c or all(f(p) == f(c) for f in cell.functions.values()):
                continue
            group = changing[(changing["prev"] == p) & (changing["cur"] == c)]
            what = f"{cell.name} transition {state_text(p, n)}->{state_text(c, n)}"
            seen = set(group["hist"])
            if seen != set(range(m)):
                gone = sorted(set(range(m)) - seen)
                raise OrsacError(f"{what}: no window after histories "
                                 f"{[state_text(h, n) for h in gone]}")
            best = group.loc[group["switching_delay"].idxmax()].to_dict()
            best["histories"] = len(group)
            picked.append(best)
    if not picked:
        raise OrsacError(f"{cell.name}: no transition changes an output")
    return pd.DataFrame(picked)


# == STA delay ================================================================================

def arrival_offsets(rising: dict[str, bool], skew_ns: float, th) -> dict[str, float]:
    """Each switching input's threshold time after the first input's, in ns.

    Every input ramps from the same start over the same ramp, so an input crosses at a fixed
    fraction of the ramp set by its edge and the header's thresholds. The inputs of the earliest
    edge get 0 and those of the other edge the window's measured skew."""
    fraction = {True: th.input_threshold_pct_rise / 100.0,
                False: 1.0 - th.input_threshold_pct_fall / 100.0}
    earliest = min(fraction[r] for r in rising.values())
    return {pin: (0.0 if fraction[r] == earliest else skew_ns) for pin, r in rising.items()}


def sta_delay(tables: dict, cell, prev: int, cur: int, slew: float, load: float,
              skew_ns: float, th) -> dict:
    """The delay STA predicts for prev -> cur, in ns from the first input's threshold: over the
    changing outputs and the switching inputs with a default arc of the output's edge and the
    matching sense, the largest arc delay at (slew, load) plus the input's arrival offset.

    Every changing output needs at least one such arc; one without is an error."""
    n = len(cell.inputs)
    what = f"{cell.name} transition {state_text(prev, n)}->{state_text(cur, n)}"
    switching = [i for i in range(n) if (prev ^ cur) >> i & 1]
    if not switching:
        raise OrsacError(f"{what}: no input switches")
    rising = {cell.inputs[i]: bool(cur >> i & 1) for i in switching}
    offsets = arrival_offsets(rising, skew_ns, th)
    best = None
    for out in cell.outputs:
        before, after = cell.functions[out](prev), cell.functions[out](cur)
        if before == after:
            continue
        out_rise = after == 1
        table = DELAY_TABLES[out_rise]
        found = 0
        for pin, in_rise in rising.items():
            sense = SENSES[in_rise == out_rise]
            key = (cell.name, out, pin, sense, "", table)
            if key not in tables:
                continue
            index = []
            for axis in ("index_1", "index_2"):
                if key[:5] + (f"{table}.{axis}",) not in tables:
                    raise OrsacError(f"{what}: arc {pin}->{out} {sense} {table} has no {axis}")
                index.append(tables[key[:5] + (f"{table}.{axis}",)])
            arc_ns = interpolate(index[0], index[1], tables[key], slew, load)
            found += 1
            total = arc_ns + offsets[pin]
            if best is None or total > best["sta_ns"]:
                best = dict(sta_ns=total, arc_ns=arc_ns, offset_ns=offsets[pin], input=pin,
                            output=out, sense=sense, table=table)
        if not found:
            raise OrsacError(f"{what}: output {out} {'rises' if out_rise else 'falls'} but no "
                             f"switching input ({', '.join(rising)}) has a default {table} arc "
                             f"of the matching sense to it")
    if best is None:
        raise OrsacError(f"{what}: no output changes")
    return best


# == Ranking ==================================================================================

def rank(cell, corner: str, rows: pd.DataFrame, tables: dict, slew: float, load: float,
         th) -> pd.DataFrame:
    """Every output-changing transition with its worst history, against STA, the largest
    departure first."""
    n = len(cell.inputs)
    worst = worst_windows(cell, windows(cell, rows))
    lines = []
    for w in worst.to_dict("records"):
        prev, cur = int(w["prev"]), int(w["cur"])
        skew_ns = w["skew"] * 1e9
        sta = sta_delay(tables, cell, prev, cur, slew, load, skew_ns, th)
        if sta["sta_ns"] <= 0:
            raise OrsacError(f"{cell.name} transition {state_text(prev, n)}->"
                             f"{state_text(cur, n)}: STA delay {sta['sta_ns']:.4g} ns is not "
                             f"positive")
        switching_delay_ns = w["switching_delay"] * 1e9
        departure_ns = switching_delay_ns - sta["sta_ns"]
        lines.append(dict(
            cell=cell.name, corner=corner, pins=" ".join(cell.inputs),
            prev=state_text(prev, n), cur=state_text(cur, n), hist=state_text(int(w["hist"]), n),
            worst_kind=w["kind"], histories=int(w["histories"]),
            inputs=" ".join(cell.inputs[i] for i in range(n) if (prev ^ cur) >> i & 1),
            outputs=w["outputs"], last_output=w["last_output"],
            last_edge="rise" if w["last_rise"] else "fall",
            switching_delay_ps=switching_delay_ns * 1e3, skew_ps=skew_ns * 1e3, sta_ps=sta["sta_ns"] * 1e3,
            sta_input=sta["input"], sta_output=sta["output"], sta_sense=sta["sense"],
            sta_table=sta["table"], sta_offset_ps=sta["offset_ns"] * 1e3,
            departure_ps=departure_ns * 1e3, departure_pct=departure_ns / sta["sta_ns"] * 100,
            hazard=bool(w["hazard"]), glitch=bool(w["glitch"]), prev_state=prev,
            cur_state=cur))
    table = pd.DataFrame(lines).sort_values(["departure_ps", "prev_state", "cur_state"],
                                            ascending=[False, True, True], kind="mergesort")
    table.insert(0, "rank", range(1, len(table) + 1))
    return table[list(CSV_COLUMNS)].reset_index(drop=True)


# == Report table =============================================================================

def read_ranking(csv_path) -> pd.DataFrame:
    path = Path(csv_path)
    table = read_csv_rows(path, "ranking", CSV_COLUMNS,
                          dtype={"prev": str, "cur": str, "hist": str}, keep_default_na=False)
    if table.empty:
        raise OrsacError(f"ranking {path} holds no transition")
    for c in ("switching_delay_ps", "sta_ps", "departure_ps", "departure_pct"):
        if not pd.api.types.is_numeric_dtype(table[c]) or table[c].dtype == bool:
            raise OrsacError(f"ranking {path}: column {c} holds a value that is not a number")
    return table


def top_table(csv_path, k: int) -> list[str]:
    """The first k rows of a written ranking as markdown table lines."""
    if k < 1:
        raise OrsacError(f"top_table: k must be at least 1, not {k}")
    table = read_ranking(csv_path)
    pins = table["pins"].iloc[0]
    lines = [f"| rank | prev -> cur ({pins}) | inputs | worst history | last output | "
             f"switching delay (ps) | STA arc | STA delay (ps) | departure (ps) | "
             f"departure (%) | flags |",
             "|---:|---|---|---|---|---:|---|---:|---:|---:|---|"]
    for r in table.head(k).to_dict("records"):
        edge = {"cell_rise": "rise", "cell_fall": "fall"}.get(r["sta_table"], r["sta_table"])
        flags = " ".join(f for f in ("hazard", "glitch") if str(r[f]) == "True") or "-"
        lines.append(f"| {r['rank']} | {r['prev']} -> {r['cur']} | {r['inputs']} | "
                     f"{r['hist']} ({r['worst_kind']}) | {r['last_output']} {r['last_edge']} | "
                     f"{r['switching_delay_ps']:.1f} | {r['sta_input']} -> {r['sta_output']} {edge} | "
                     f"{r['sta_ps']:.1f} | {r['departure_ps']:.1f} | "
                     f"{r['departure_pct']:.1f} | {flags} |")
    return lines


# == Liberty ==================================================================================

def liberty_tables(lib_path, cell_name: str) -> dict:
    """The cell's tables from a written Liberty file in ns and pF."""
    path = Path(lib_path)
    try:
        text = path.read_text()
    except OSError as e:
        raise OrsacError(f"Liberty file {path}: cannot read: {e.strerror}") from None
    time_unit = re.search(r'\btime_unit\s*:\s*"?1ns"?\s*;', text)
    load_unit = re.search(r'\bcapacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)', text,
                          re.I)
    if not (time_unit and load_unit):
        raise OrsacError(f"Liberty file {path}: time_unit is not 1ns or capacitive_load_unit "
                         f"is not 1 pF")
    tables = read_tables(path, cells=[cell_name])
    if not any(k[0] == cell_name for k in tables):
        raise OrsacError(f"Liberty file {path} holds no cell {cell_name}")
    return tables


# == Command ==================================================================================

def ranked_cell(corners_file, corner_name: str, cell: str, build: Path, cache, cores,
                netlist_kind: str = "plain") -> dict:
    """One cell at one corner: the report deck, the ranking and its summary, written."""
    setup = setup_run(corners_file, corner_name, cell, build, cache, netlist_kind=netlist_kind,
                      writes=("ranking", "ranking_summary"))
    corner, files = setup.corner, setup.files
    out_csv, out_json = files.ranking, files.ranking_summary
    with claim(setup):
        slew, load = reference_point(files.require("summary").summary)
        same_netlist(setup, files.read_json("summary"))
        tables = liberty_tables(files.liberty, setup.cell.name)
        aux = run_aux(setup, cores)

        deck = report_deck(setup, aux, slew, load)
        tour_windows, settled = len(deck.tour) - 1, len(deck.settled)
        setup.say(f"report deck: slew {slew:.6g} ns, load {load:.6g} pF, {tour_windows} tour "
                  f"windows and {settled} settled starts of {deck.window * 1e9:.3g} ns")
        t0 = time.monotonic()
        with cores.queue(deck.copy_windows):
            rows, tally = run_arc_deck(setup, deck, aux)

        # A deck from the cache has no CPU of its own here, so the budget is not judged.
        cached = tally.cached > 0
        deck_cpu_s = None if cached else round(tally.cpu_s, 1)
        tally = tally + aux.tally

        table = rank(setup.cell, corner.name, rows, tables, slew, load, setup.th)
        out_csv.parent.mkdir(parents=True, exist_ok=True)
        table.to_csv(out_csv, index=False, float_format="%.6g")
        single = table[~table["inputs"].str.contains(" ")]
        top = table.iloc[0].to_dict()
        summary = dict(cell=setup.cell.name, corner=corner.name, netlist_kind=setup.netlist_kind,
                       netlist=setup.netlist_name(), netlist_sha256=setup.netlist_sha256(),
                       **provenance.run_fields(), inputs=list(setup.cell.inputs),
                       outputs=list(setup.cell.outputs), reference_slew_ns=slew,
                       reference_load_pf=load, window_ns=deck.window * 1e9,
                       tour_windows=tour_windows, settled_starts=settled,
                       windows=tour_windows + settled, transitions_ranked=len(table),
                       ngspice_runs=tally.runs, cpu_s=round(tally.cpu_s, 1),
                       deck_cpu_s=deck_cpu_s, cached_decks=tally.cached,
                       budget_cpu_s=BUDGET_CPU_S,
                       within_budget=None if cached else deck_cpu_s <= BUDGET_CPU_S,
                       wall_s=round(time.monotonic() - t0, 1),
                       hazard_windows=int(rows["hazard"].sum()),
                       glitch_windows=int(rows["glitch"].sum()),
                       single_input_max_departure_ps=(float(single["departure_ps"].max())
                                                      if len(single) else None),
                       skew_rule="inputs of the edge that crosses its threshold first arrive "
                                 "at 0, those of the other edge at the window's measured skew",
                       liberty=under_build(files.liberty, build),
                       run_summary=under_build(files.summary, build),
                       top={k: (v.item() if hasattr(v, "item") else v) for k, v in top.items()})
        out_json.write_text(json.dumps(summary, indent=1))
    if summary["within_budget"] is False:
        setup.say(f"report deck took {summary['deck_cpu_s']:.0f} s CPU, over the "
                  f"{BUDGET_CPU_S:.0f} s budget")
    setup.say(f"ranked report done: {len(table)} transitions, {tally.text()}, top "
              f"{top['prev']}->{top['cur']} departs {top['departure_ps']:.1f} ps "
              f"({top['departure_pct']:.1f} %) -> {out_csv}")
    return summary


def rank_cells(corners_file, corner: str, cells, build: Path, cache, cores,
               netlist_kind: str = "plain") -> list[dict]:
    """The ranked report of each cell at one corner, their decks sharing cores."""
    return together(list(cells), lambda cell: ranked_cell(corners_file, corner, cell, build,
                                                          cache, cores, netlist_kind),
                    cores, lambda cell: f"{cell} at {corner}")
