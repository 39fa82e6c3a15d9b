# ---------------------------------------------------------------------------------------------
# char.py    one cell at one corner, decks to arc tables
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import OrsacError
from . import decks, provenance
from .arcs import TOL_PCT, build_arcs, history_spread
from .build import (RunFiles, build_folder, cache_folder, extracted_netlist, library_name,
                    netlist_name, require_netlist_kind, writable)
from .cells import load_cell
from .compare import chord_rows
from .corners import get_corner, load_corners
from .extract import config_for, extracted
from .grid import (GRID_ROUNDS, cover_intervals, cover_points, largest_output_slew, load_axis,
                   one_neighbour_intervals, points_needed, timing_tables)
from .kit import Kit
from .liberty import write_cell_library
from .measure import MeasureError, Thresholds, Trace, first_input_time, output_edge
from .model import CellModel, InputPin, OutputPin
from .ngspice import Cache, RunLabel, file_digest, read_raw, require_vectors
from .runs import Cores, Job, Tally, hold, run, together
from .textfile import counted, say
from .transitions import bits, euler_circuit, history_tour, single_input_transitions

# == Deck sizes ===============================================================================

# A window is the full input ramp plus this many times the slowest delay or output slew that
# the pilot measured at the largest slew and load.
WINDOW_DELAYS    = 8
STEPS_PER_WINDOW = 10               # the maximum time step, a fraction of the window
PILOT_WINDOW_S   = 40e-9            # quadrupled while an output ends unsettled
PILOT_TRIES      = 3
RAW_LIMIT_BYTES  = 256 * 2**20
# One copy of the cell a transient analysis, its load altered between analyses ("alter"), or
# every load of a slew row as a copy in one analysis ("copies"). In one analysis every copy's
# edges set the time step of all the copies, so the copies layout costs more a copy-window.
LAYOUTS = ("alter", "copies")
LAYOUT = "alter"


@dataclass
class Setup:
    """What every deck of one cell at one corner shares."""
    cell: object                     # orsac.cells.Cell
    corner: object                   # orsac.corners.Corner
    models: list[str]                # the kit's model section, lines of the deck
    netlist: str                     # the file the decks include
    th: Thresholds
    ramp_factor: float               # full ramp = slew * ramp_factor
    slews: list[float]               # ns
    loads: list[float]               # pF
    files: RunFiles
    cache: Cache
    window_delays: float = WINDOW_DELAYS
    steps_per_window: int = STEPS_PER_WINDOW
    options: str = decks.OPTIONS
    aux_options: str = decks.AUX_OPTIONS
    layout: str = LAYOUT
    kit: object = None               # orsac.kit.Kit
    reference: tuple = ()            # (ns, pF), the middle entry of each axis of the shipped grid
    max_capacitance: dict = field(default_factory=dict)   # output -> pF, the kit's own
    shipped_last_load: float = 0.0   # pF, the shipped grid's last load before it was moved out

    @property
    def run_root(self) -> Path:
        return self.files.run_root

    @property
    def n(self) -> int:
        return len(self.cell.inputs)

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    @property
    def netlist_kind(self) -> str:
        return self.files.netlist_kind

    def netlist_sha256(self) -> str:
        return file_digest(Path(self.netlist))

    def netlist_name(self) -> str:
        """BUILD/extracted/CELL.spice or the kit's netlist under $PDK_ROOT."""
        return netlist_name(self.netlist, self.netlist_kind, self.files.build, self.kit.pdk_root)

    def label(self, deck: str) -> RunLabel:
        return RunLabel(self.cell.name, self.corner.name, deck)

    def say(self, text: str) -> None:
        extracted = "" if self.netlist_kind == "plain" else f" ({self.netlist_kind})"
        say(f"orsac: {self.cell.short}{extracted} at {self.corner.name}: {text}")

    def common(self) -> dict:
        return dict(cell=self.cell.name, corner=self.corner.name, models=self.models,
                    netlist=self.netlist, temp=self.corner.temp,
                    vdd=self.vdd, subckt=self.cell.name, options=self.options,
                    inputs=list(self.cell.inputs), outputs=list(self.cell.outputs))


# == Run folder ==============================================================================

def claim(setup: Setup):
    """The cell-corner's run folders, for this process alone, from its first deck to its
    last written file."""
    return hold(setup.run_root, f"{setup.cell.name} at {setup.corner.name}")


def same_netlist(setup: Setup, done: dict) -> None:
    """The netlist of a run is the one its characterisation was made from (its run summary's
    netlist, named under BUILD or $PDK_ROOT, and SHA-256), wherever the build folder lies."""
    name, digest = done.get("netlist"), done.get("netlist_sha256")
    if digest is None:
        raise OrsacError(f"{setup.cell.short} at {setup.corner.name}: the run summary "
                         f"{setup.files.summary} names no netlist digest; run orsac char again")
    if name != setup.netlist_name() or digest != setup.netlist_sha256():
        raise OrsacError(f"{setup.cell.short} at {setup.corner.name}: the netlist "
                         f"{setup.netlist_name()} is not the one the written tables were made "
                         f"from ({name}, SHA-256 {digest[:12]}); run orsac char again")


# == Auxiliary deck ===========================================================================

@dataclass
class Aux:
    dc: dict                 # state -> {output: volts}
    leak_w: dict             # state -> watts
    pincap: dict             # pin -> {"rise": F, "fall": F, "by_side": {(side, edge): F}}
    pilot: dict              # {"slowest": s}: slowest delay or output slew at the largest slew and load
    tally: Tally = field(default_factory=Tally)


def _pilot_walk(n: int) -> list[int]:
    """Every single-input transition once: an Euler circuit of the n-cube's directed edges."""
    circuit = euler_circuit(single_input_transitions(n), 0)
    return list(circuit)


def aux_deck(setup: Setup, pilot_window: float) -> tuple[str, dict]:
    """The auxiliary deck's text and what its measurement needs: a DC operating point of
    every state, and two pilot copies walking every single-input transition, one at the
    largest slew and load and one at the reference point."""
    cell, n, vdd = setup.cell, setup.n, setup.vdd
    walk = _pilot_walk(n)
    ref = setup.reference

    # pilot copies
    pilot = []
    for k, (slew, load) in enumerate([(max(setup.slews), max(setup.loads)), ref]):
        sched = decks.Schedule(walk, pilot_window, slew * 1e-9 * setup.ramp_factor)
        srcs = [dict(pin=p, pwl_lines=decks.pwl_lines(sched.pin_points(i, n, vdd)))
                for i, p in enumerate(cell.inputs)]
        ports = decks.port_line(cell, {p: f"p{k}_{p}" for p in cell.inputs},
                                {o: f"p{k}_o_{o}" for o in cell.outputs}, f"vdd_p{k}")
        pilot.append(dict(k=k, slew=slew, load=decks.fmt(load), sources=srcs, ports=ports))

    # pilot transient
    tstop = (len(walk) - 1) * pilot_window
    tmax = pilot_window / setup.steps_per_window
    tran_vecs = []
    for cp in pilot:
        tran_vecs += [f"v(p{cp['k']}_{p})" for p in cell.inputs]
        tran_vecs += [f"i(v_p{cp['k']}_{p})" for p in cell.inputs]
        tran_vecs += [f"v(p{cp['k']}_o_{o})" for o in cell.outputs]

    # operating points
    states = []
    for st in range(1 << n):
        b = bits(st, n)
        states.append(dict(name="".join(map(str, b)),
                           levels=[(p, vdd * b[i]) for i, p in enumerate(cell.inputs)]))
    dc_ports = decks.port_line(cell, {p: f"dc_{p}" for p in cell.inputs},
                               {o: f"dc_o_{o}" for o in cell.outputs}, "vdd_dc")
    op_vecs = [f"v(dc_o_{o})" for o in cell.outputs] + ["i(vdd_dc)"]

    text = decks.render("aux.sp.j2", **(setup.common() | dict(options=setup.aux_options)),
                        dc_ports=dc_ports, pilot=pilot,
                        tstep=decks.fmt(tmax), tstop=decks.fmt(tstop), tmax=decks.fmt(tmax),
                        tran_vectors=" ".join(tran_vecs), op_vectors=" ".join(op_vecs),
                        states=states)
    meta = dict(walk=walk, window=pilot_window, ref_slew=ref[0], ref_load=ref[1],
                max_slew=max(setup.slews), max_load=max(setup.loads))
    return text, meta


def measure_aux(setup: Setup, run_dir: Path, meta: dict) -> Aux:
    """DC levels and leakage of every state, the pilot's slowest delay or slew, and each
    input's capacitance as charge over swing, from the auxiliary deck's raw files."""
    cell, n, vdd, th = setup.cell, setup.n, setup.vdd, setup.th
    label = setup.label("aux")

    # operating points
    ops = read_raw(run_dir / "op.raw", label)
    if len(ops) != 1 << n:
        raise OrsacError(f"{label}: {len(ops)} operating points for {1 << n} states")
    dc, leak = {}, {}
    for st, plot in enumerate(ops):
        require_vectors(plot, [f"v(dc_o_{o})" for o in cell.outputs] + ["i(vdd_dc)"], label)
        dc[st] = {o: float(plot[f"v(dc_o_{o})"][0]) for o in cell.outputs}
        leak[st] = float(-plot["i(vdd_dc)"][0]) * vdd
        for o in cell.outputs:
            want = cell.functions[o](st) * vdd
            if abs(dc[st][o] - want) > 0.1 * vdd:
                raise OrsacError(f"{label}: state {st:0{n}b} gives {o} = {dc[st][o]:.4g} V at DC, "
                                 f"but the function says {cell.functions[o](st)}")

    # pilot windows
    (tran,) = read_raw(run_dir / "tran.raw", label)
    walk, window = meta["walk"], meta["window"]
    names = [f"v(p{k}_{p})" for k in (0, 1) for p in cell.inputs]
    names += [f"v(p{k}_o_{o})" for k in (0, 1) for o in cell.outputs]
    names += [f"i(v_p1_{p})" for p in cell.inputs]
    trace = Trace(tran.time, {v: tran[v] for v in names},
                  [(w * window, (w + 1) * window) for w in range(len(walk) - 1)])
    slowest = 0.0
    pincap: dict = {p: {"rise": [], "fall": [], "by_side": {}} for p in cell.inputs}
    for w in range(len(walk) - 1):
        prev, cur = walk[w], walk[w + 1]
        i = next(q for q in range(n) if bits(prev, n)[q] != bits(cur, n)[q])
        pin, rising = cell.inputs[i], bits(cur, n)[i] == 1

        # slowest edge of copy 0
        for k in (0, 1):
            what = f"{label}, pilot copy {k}, window {w} ({prev:0{n}b}->{cur:0{n}b})"
            tin, _ = first_input_time({pin: (trace.wave(w, f"v(p{k}_{pin})"), rising)}, th, what)
            for o in cell.outputs:
                r = output_edge(trace.wave(w, f"v(p{k}_o_{o})"), cell.functions[o](prev),
                                cell.functions[o](cur), th, dc[cur][o], f"{what}, output {o}")
                if k == 0 and r.changes:
                    slowest = max(slowest, abs(r.last_cross - tin),
                                  r.slew * th.slew_derate_from_library)

        # input charge over swing
        q = trace.integral(w, f"i(v_p1_{pin})", sign=-1.0)
        c = abs(q) / vdd
        if c <= 0 or (q > 0) != rising:
            raise OrsacError(f"{label}: pin {pin} draws charge of the wrong sign when ramped "
                             f"({prev:0{n}b}->{cur:0{n}b}: {q:.3g} C)")
        pincap[pin]["rise" if rising else "fall"].append(c)
        side = cur & ~(1 << i)
        pincap[pin]["by_side"][(side, "rise" if rising else "fall")] = c

    # pin capacitance, each edge's mean
    for pin, caps in pincap.items():
        if not caps["rise"] or not caps["fall"]:
            raise OrsacError(f"{label}: pin {pin} was not ramped both ways in the pilot")
        caps["rise"], caps["fall"] = float(np.mean(caps["rise"])), float(np.mean(caps["fall"]))
    return Aux(dc, leak, pincap, {"slowest": slowest})


AUX_FIRST = float("inf")            # the auxiliary deck sizes every other deck of its cell-corner


def run_aux(setup: Setup, cores: Cores) -> Aux:
    """The auxiliary deck, its pilot window quadrupled while an output ends unsettled."""
    window = PILOT_WINDOW_S
    label = setup.label("aux")
    last_err = None
    spent = Tally()
    for attempt in range(PILOT_TRIES):
        text, meta = aux_deck(setup, window)
        job = Job(text, dict(kind="aux", meta=meta, th=setup.th.key_fields()), label,
                  setup.run_root / "aux", lambda folder: measure_aux(setup, folder, meta),
                  raw_names=("tran.raw", "op.raw"), timeout_s=1800)
        started = (lambda: setup.say(f"auxiliary deck started: {1 << setup.n} operating points, "
                                     f"two pilot copies of {len(meta['walk']) - 1} windows of "
                                     f"{window * 1e9:.3g} ns"))
        try:
            aux = run(job, setup.cache, spent, started, lambda: cores.queue(AUX_FIRST))
        except MeasureError as e:
            if "unsettled" not in str(e):
                raise
            last_err = e
            window *= 4
            continue
        aux.tally = spent
        setup.say("auxiliary deck from the cache" if spent.cached else
                  f"auxiliary deck done, {spent.cpu_s:.1f} s CPU")
        return aux
    raise OrsacError(f"{label}: the pilot stays unsettled after {PILOT_TRIES} windows "
                     f"up to {window / 4:.3g} s: {last_err}")


# == Arc decks ================================================================================

def window_for(setup: Setup, slew: float, aux: Aux) -> float:
    """Full ramp plus WINDOW_DELAYS times the slowest delay or output slew the pilot saw at
    the largest slew and load (an upper bound for every grid point)."""
    return slew * 1e-9 * setup.ramp_factor + setup.window_delays * aux.pilot["slowest"]


@dataclass
class ArcDeck:
    name: str
    slew: float                      # ns
    loads: list[float]               # pF
    window: float                    # s
    tour: list[int]                  # empty for a deck of settled starts only
    settled: list[tuple[int, ...]]   # states from a DC operating point, the last step measured
    copies: int = 1                  # cell copies a transient analysis

    @property
    def groups(self) -> list[list[float]]:
        """The loads of each analysis, in deck order."""
        if self.copies < 1 or len(self.loads) % self.copies:
            raise OrsacError(f"deck {self.name}: {len(self.loads)} loads do not split into "
                             f"analyses of {self.copies} copies")
        return [self.loads[i:i + self.copies] for i in range(0, len(self.loads), self.copies)]

    def runs(self) -> list[tuple[int, tuple[int, int] | None]]:
        """(load group, settled start or None for the tour) of each analysis, in deck order:
        every group's tour, then each settled start for every group, so that the long tour
        sources are never altered."""
        n = len(self.groups)
        tours = [(g, None) for g in range(n)] if self.tour else []
        return tours + [(g, pc) for pc in self.settled for g in range(n)]

    @property
    def windows(self) -> int:
        """Windows a copy, the tour's and every settled start's."""
        return max(len(self.tour) - 1, 0) + sum(len(seq) - 1 for seq in self.settled)

    @property
    def copy_windows(self) -> int:
        return len(self.loads) * self.windows


def _vectors(setup: Setup, copies: int) -> list[str]:
    vectors = [f"v(in_{p})" for p in setup.cell.inputs]
    for k in range(copies):
        vectors += [f"v(o{k}_{o})" for o in setup.cell.outputs] + [f"i(vdd{k})"]
    return vectors


def arc_deck(setup: Setup, deck: ArcDeck) -> str:
    """The arc deck's text: the tour (or the first settled start) in the input sources, then
    one analysis a load group and settled start, their sources and loads altered."""
    cell, n, vdd = setup.cell, setup.n, setup.vdd
    ramp = deck.slew * 1e-9 * setup.ramp_factor
    groups = deck.groups

    # input sources and cell copies
    sched = decks.Schedule(deck.tour or list(deck.settled[0]), deck.window, ramp)
    sources = [dict(pin=p, pwl_lines=decks.pwl_lines(sched.pin_points(i, n, vdd)))
               for i, p in enumerate(cell.inputs)]
    copies = []
    for k in range(deck.copies):
        ports = decks.port_line(cell, {p: f"in_{p}" for p in cell.inputs},
                                {o: f"o{k}_{o}" for o in cell.outputs}, f"vdd{k}")
        copies.append(dict(k=k, load=decks.fmt(groups[0][k] * 1e-12), ports=ports))

    def load_alters(g):
        return [f"Cl{k}_{o} = {decks.fmt(load * 1e-12)}" for k, load in enumerate(groups[g])
                for o in cell.outputs]

    # analyses
    tmax = decks.fmt(deck.window / setup.steps_per_window)
    analyses = []
    for g, pc in deck.runs():
        loads = ", ".join(f"{x:.6g}" for x in groups[g])
        if pc is None:
            analyses.append(dict(name=f"history tour, load {loads} pF", alters=load_alters(g),
                             tstep=tmax, tstop=decks.fmt(sched.tstop), tmax=tmax))
            continue
        alters = []
        one = decks.Schedule(list(pc), deck.window, ramp)
        if g == 0:
            alters = [f"@V_{q}[pwl] = [ {decks.pwl_flat(one.pin_points(i, n, vdd))} ]"
                      for i, q in enumerate(cell.inputs)]
        analyses.append(dict(name=f"settled start {_states_text(pc, n)}, load {loads} pF",
                             alters=alters + load_alters(g), tstep=tmax,
                             tstop=decks.fmt(one.tstop), tmax=tmax))
    return decks.render("arc.sp.j2", **setup.common(), slew=deck.slew, copies=copies,
                        sources=sources, runs=analyses,
                        vectors=" ".join(_vectors(setup, deck.copies)))


def _states_text(states, n: int) -> str:
    """00->01 for a settled start of one step, 10/00->01 for one begun further back."""
    text = [f"{s:0{n}b}" for s in states]
    return "/".join(text[:-2] + ["->".join(text[-2:])])


def measure_window(setup: Setup, aux: Aux, trace: Trace, w: int, states: tuple, loads: list,
                   slew: float, kind: str, what: str) -> list[dict]:
    """Rows of window w of a trace, one an output of every copy (copy k carries loads[k]).
    states is (hist, prev, cur): the window steps prev -> cur after hist."""
    cell, n, th, vdd = setup.cell, setup.n, setup.th, setup.vdd
    hist, prev, cur = states
    t0, t1 = trace.bounds[w]

    # switching inputs
    bp, bc = bits(prev, n), bits(cur, n)
    changing = {cell.inputs[i]: (trace.wave(w, f"v(in_{cell.inputs[i]})"), bc[i] == 1)
                for i in range(n) if bp[i] != bc[i]}
    t_first, t_last = first_input_time(changing, th, what)
    single = len(changing) == 1
    pin = next(iter(changing)) if single else ""
    in_rise = changing[pin][1] if single else None

    rows = []
    for k, load in enumerate(loads):
        # supply energy less leakage
        e_supply = vdd * trace.integral(w, f"i(vdd{k})", sign=-1.0)
        e_leak = aux.leak_w[prev] * (t_first - t0) + aux.leak_w[cur] * (t1 - t_first)

        # output edges
        results = {}
        e_load = 0.0
        for o in cell.outputs:
            r = output_edge(trace.wave(w, f"v(o{k}_{o})"), cell.functions[o](prev),
                            cell.functions[o](cur), th, aux.dc[cur][o],
                            f"{what}, load {load} pF, output {o}")
            results[o] = r
            if r.changes and r.rising:
                # the supply's energy into the load: C x swing x VDD (Liberty's switching part)
                e_load += load * 1e-12 * (aux.dc[cur][o] - aux.dc[prev][o]) * vdd
        e_int = e_supply - e_leak - e_load
        switching = [o for o, r in results.items() if r.changes]
        switching_delay = ((max(results[o].last_cross for o in switching) - t_first)
                           if switching else np.nan)

        # one row an output
        for o, r in results.items():
            rows.append(dict(kind=kind, window=w, slew=slew, load=load, hist=hist, prev=prev,
                             cur=cur, pin=pin, in_rise=in_rise, skew=t_last - t_first,
                             output=o, changes=r.changes, out_rise=r.rising,
                             delay=(r.last_cross - t_first) if r.changes else np.nan,
                             out_slew=r.slew if r.changes else np.nan,
                             n_cross=r.n_cross, hazard=r.hazard, glitch=r.glitch,
                             switching_delay=switching_delay, energy=e_int,
                             energy_share=(e_int / len(switching)) if r.changes else np.nan))
    return rows


def measure_arc_deck(setup: Setup, deck: ArcDeck, run_dir: Path, aux: Aux) -> pd.DataFrame:
    """Rows of every measured window of an arc deck's raw file, in deck order."""
    label = setup.label(deck.name)
    analyses = deck.runs()
    plots = read_raw(run_dir / "run.raw", label)
    if len(plots) != len(analyses):
        raise OrsacError(f"{label}: {len(plots)} plots in the raw file, expected {len(analyses)}")
    vectors = _vectors(setup, deck.copies)
    groups = deck.groups
    n = setup.n
    tour_bounds = [(w * deck.window, (w + 1) * deck.window) for w in range(len(deck.tour) - 1)]
    rows = []
    for plot, (g, pc) in zip(plots, analyses):
        require_vectors(plot, vectors, label)
        loads = groups[g]
        data = np.array(plot.data)          # one read of the plot; the windows slice it
        waves = {v: data[:, plot.index(v)] for v in vectors}

        # history tour
        if pc is None:
            trace = Trace(data[:, 0], waves, tour_bounds)
            for w in range(len(deck.tour) - 1):
                prev, cur = deck.tour[w], deck.tour[w + 1]
                hist = deck.tour[w - 1] if w > 0 else prev
                what = f"{label}, tour window {w} ({hist:0{n}b}/{prev:0{n}b}->{cur:0{n}b})"
                rows += measure_window(setup, aux, trace, w, (hist, prev, cur), loads,
                                       deck.slew, "tour" if w > 0 else "settled", what)
            continue

        # settled start
        # A start further back than the history is measured in its last window only, and its
        # rows name the state of its DC operating point.
        last = len(pc) - 2
        p, c = pc[-2:]
        hist = pc[-3] if last else p
        what = f"{label}, settled start {_states_text(pc, n)}"
        bounds = [(w * deck.window, (w + 1) * deck.window) for w in range(last + 1)]
        trace = Trace(data[:, 0], waves, bounds)
        found = measure_window(setup, aux, trace, last, (hist, p, c), loads, deck.slew,
                               "settled", what)
        if last > 1:
            found = [row | dict(start=pc[0]) for row in found]
        rows += found
    return pd.DataFrame(rows)


def copies_for(setup: Setup, loads: int) -> int:
    return loads if setup.layout == "copies" else 1


def raw_bytes_estimate(setup: Setup, windows: int, loads: int) -> int:
    copies = copies_for(setup, loads)
    nvar = 1 + setup.n + copies * (len(setup.cell.outputs) + 1)
    points = windows * (setup.steps_per_window + 100)     # ~100 edge points a window, measured
    return nvar * points * (loads // copies) * 8


def split_loads(setup: Setup, loads: list[float], windows: int) -> list[list[float]]:
    """Split a slew row's loads into decks whose raw file stays under RAW_LIMIT_BYTES."""
    per = len(loads)
    while per > 1 and raw_bytes_estimate(setup, windows, per) > RAW_LIMIT_BYTES:
        per -= 1
    return [loads[i:i + per] for i in range(0, len(loads), per)]


def run_arc_deck(setup: Setup, deck: ArcDeck, aux: Aux,
                 place: str = "") -> tuple[pd.DataFrame, Tally]:
    """The deck's rows, from the cache or run on the core the caller holds. place says which
    deck of a plan it is."""
    context = dict(kind="arc", deck=deck.__dict__, th=setup.th.key_fields(), dc=aux.dc,
                   leak=aux.leak_w)
    job = Job(arc_deck(setup, deck), context, setup.label(deck.name), setup.run_root / deck.name,
              lambda folder: measure_arc_deck(setup, deck, folder, aux),
              timeout_s=600 + 0.5 * (deck.copy_windows + len(deck.loads)))
    started = (lambda: setup.say(f"deck {deck.name} started{place}: slew {deck.slew:.4g} ns, "
                                 f"{counted(len(deck.loads), 'load')} x "
                                 f"{counted(deck.windows, 'window')}, {deck.copies} "
                                 f"{'copy' if deck.copies == 1 else 'copies'} an analysis"))
    spent = Tally()
    rows = run(job, setup.cache, spent, started)
    return rows, spent


def plan_decks(setup: Setup, aux: Aux, slews=None, loads=None, prefix="row") -> list[ArcDeck]:
    """A deck a slew (the setup's, or slews with loads[i] at slews[i]), split where its raw
    file would pass RAW_LIMIT_BYTES, each walking the history tour and every settled start."""
    tour = history_tour(setup.n)
    settled = list(single_input_transitions(setup.n))
    slews = setup.slews if slews is None else slews
    out = []
    for i, slew in enumerate(slews):
        row_loads = setup.loads if loads is None else loads[i]
        window = window_for(setup, slew, aux)
        for j, part in enumerate(split_loads(setup, row_loads, len(tour) + len(settled))):
            out.append(ArcDeck(f"{prefix}{i}" + (f"_{j}" if j else ""), slew, part, window, tour,
                               settled, copies_for(setup, len(part))))
    return out


def _place(order: list[int], i: int) -> str:
    return f" ({order.index(i) + 1} of {len(order)})"


def run_decks(setup: Setup, aux: Aux, plan: list[ArcDeck], cores: Cores,
              stage: str = "arc decks", per_deck: dict | None = None
              ) -> tuple[pd.DataFrame, Tally]:
    """Every deck of the plan, each on a core of cores as one comes free, the largest first,
    and a line on stderr as each deck starts and ends. Returns the rows in plan order, each
    with its deck's name, and what ran; per_deck, where given, takes each deck's Tally."""
    # places on the queue, the largest first
    order = sorted(range(len(plan)), key=lambda i: -plan[i].copy_windows)
    setup.say(f"{stage}: {counted(len(plan), 'deck')}, the largest first, "
              f"{min(cores.count, len(plan))} at once")
    done = {}
    said = threading.Lock()
    turns = {i: cores.queue(plan[i].copy_windows) for i in order}

    def one(i):
        with turns[i]:
            result = run_arc_deck(setup, plan[i], aux, _place(order, i))
        with said:
            done[i] = result
            how = (f"{result[1].cpu_s:.1f} s CPU" if result[1].runs else "from the cache")
            setup.say(f"deck {plan[i].name} done ({len(done)} of {len(plan)}), {how}")

    together(order, one, cores, lambda i: setup.label(plan[i].name))

    # rows in plan order
    frames = [done[i][0].assign(deck=plan[i].name) for i in range(len(plan))]
    if per_deck is not None:
        per_deck.update({plan[i].name: done[i][1] for i in range(len(plan))})
    tally = sum((done[i][1] for i in range(len(plan))), Tally())
    return pd.concat(frames, ignore_index=True), tally


# == One cell-corner ==========================================================================

@dataclass
class CharResult:
    setup: Setup
    aux: Aux
    rows: pd.DataFrame
    model: object                    # orsac.model.CellModel
    when_arcs: int
    spread: pd.DataFrame
    tally: Tally
    added_slews: list = field(default_factory=list)
    added_loads: list = field(default_factory=list)
    gained: object = None            # GridGain


def check_header_units(header: dict) -> None:
    units = (header["time_unit"], header["capacitive_load_unit"])
    if units != ((1.0, "ns"), (1.0, "pf")):
        raise OrsacError(f"the shipped header's units {units} are not ns and pF, which Orsac "
                         f"writes")


def make_setup(kit, corner, cell, build: Path, cache: Cache, netlist=None,
               layout: str = LAYOUT, netlist_kind: str = "plain") -> Setup:
    """Grids: the cell's index grids from the nearest shipped corner (corner.source_corner).
    netlist is the file the decks include (default the cell's own); netlist_kind names it,
    plain or extracted, and picks the run's folders."""
    header = kit.header(corner.source_corner)
    check_header_units(header)
    grids = {cell.grids[o] for o in cell.outputs}
    slews = sorted({x for g in grids for x in g[0]})
    if len({g[0] for g in grids}) != 1:
        raise OrsacError(f"{cell.name}: its outputs have different slew grids at "
                         f"{corner.source_corner}")
    # one load axis a cell
    limits = {o: cell.kit_cell.output(o).max_capacitance for o in cell.outputs}
    shipped = cell.grids[cell.outputs[0]][1]
    try:
        loads = load_axis(shipped, limits.values())
    except ValueError as e:
        raise OrsacError(f"{cell.name} at {corner.source_corner}: {e}") from None
    if layout not in LAYOUTS:
        raise OrsacError(f"deck layout {layout!r} is not one of {', '.join(LAYOUTS)}")
    return Setup(cell=cell, corner=corner, models=kit.model_lines(corner.process),
                 netlist=str(netlist or cell.netlist),
                 th=Thresholds.from_header(header, corner.vdd),
                 ramp_factor=kit.ramp_check(corner.source_corner), slews=slews, loads=loads,
                 files=RunFiles.of(build, corner.name, cell.short, netlist_kind), cache=cache,
                 layout=layout,
                 kit=kit, reference=(slews[(len(slews) - 1) // 2], loads[(len(loads) - 1) // 2]),
                 max_capacitance=limits, shipped_last_load=float(shipped[-1]))


def setup_run(corners_file, corner_name: str, cell_name: str, build: Path, cache=None,
              layout: str = LAYOUT, netlist_kind: str = "plain", writes=(),
              extract_configs=None) -> Setup:
    """The setup of one cell at one corner of a corners file, its cache the one given or the
    build folder's. netlist_kind: the kit's SPICE (plain), or BUILD/extracted/CELL.spice as
    `signoff extract` wrote it (extracted). With extract_configs, configurations (none for the
    library's own), the extracted netlist is extracted first where it is missing or its inputs
    changed, with the first of them that lists the cell from the extracted netlists. The run
    folder, the cache and the folders of the files that writes names (RunFiles names) must take
    a probe file."""
    # The commit is read once a process, here before any deck runs, so that every file of the
    # run names the source it started from.
    provenance.commit_text()

    kit = Kit()
    corner = get_corner(load_corners(corners_file, kit), corner_name)
    full = kit.require_cell(corner.source_corner, cell_name)
    build = build_folder(build)

    # folders probed first
    RunFiles.of(build, corner.name, full, netlist_kind).writable("run_root", *writes)
    writable(cache_folder(build, cache), "the result cache")

    # extracted netlist, made if stale
    path = None
    if require_netlist_kind(netlist_kind) == "extracted":
        if extract_configs is not None:
            extracted(kit, build, full, config_for(extract_configs, full))
        path = extracted_netlist(build, kit.full_name(cell_name)).resolve()
        if not path.is_file() or path.stat().st_size == 0:
            raise OrsacError(f"{kit.full_name(cell_name)}: the extracted netlist {path} is "
                             f"{'empty' if path.is_file() else 'missing'}; write it with "
                             f"`signoff extract CONFIG {kit.full_name(cell_name)} --to "
                             f"{build / 'extracted'}`")
    cell = load_cell(kit, corner.source_corner, cell_name, netlist=path)
    return make_setup(kit, corner, cell, build, Cache(cache_folder(build, cache)),
                      netlist=path, layout=layout, netlist_kind=netlist_kind)


def cell_model(setup: Setup, aux: Aux, arcset, comments=()) -> CellModel:
    """The cell's Liberty model: pins, timing and power arcs, leakage of every state."""
    cell, kc = setup.cell, setup.cell.kit_cell

    # input pins
    inputs = []
    for p in cell.inputs:
        c = aux.pincap[p]
        rise, fall = c["rise"] * 1e12, c["fall"] * 1e12
        inputs.append(InputPin(p, (rise + fall) / 2, rise, fall, max(setup.slews)))

    # output pins
    outputs = []
    for o in cell.outputs:
        tr = [max(float(a.rise_transition.values.max()), float(a.fall_transition.values.max()))
              for a in arcset.timing[o]]
        outputs.append(OutputPin(o, cell.function_strings[o], setup.max_capacitance[o], max(tr),
                                 arcset.timing[o], arcset.power[o]))

    # leakage
    leakage = [(cell.when_string(cell.env(st)), aux.leak_w[st] * 1e9)
               for st in range(cell.n_states)]
    return CellModel(cell.name, kc.area, kc.cell_footprint, list(kc.pg_pins), inputs, outputs,
                     leakage, list(comments))


# == Grid points gained =======================================================================

def grid_text(values) -> str:
    """Grid points as the Liberty writes them, in brackets."""
    return "[" + ", ".join("%.10g" % x for x in values) + "]"


@dataclass
class GridGain:
    """Grid points gained over the rounds, the slews added past the last, and the intervals
    settled by simulation."""
    slews: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    cover: list = field(default_factory=list)    # (largest output slew, slews past the last)
    open: list = field(default_factory=list)     # intervals to settle next round
    settled: set = field(default_factory=set)    # intervals judged by simulation
    kept: dict = field(default_factory=lambda: {0: [], 1: []})  # midpoints kept next round
    checks: list = field(default_factory=list)   # one record a check
    tally: Tally = field(default_factory=Tally)  # the check decks

    def settled_on(self, axis: int) -> set:
        return {(i.low, i.high) for i in self.settled if i.axis == axis}

    def take(self, intervals) -> None:
        self.open += intervals
        self.settled |= set(intervals)


@dataclass
class Check:
    interval: object                 # grid.Interval
    decks: list


def check_decks(setup: Setup, aux: Aux, interval, slews, loads, name: str) -> list[ArcDeck]:
    """The interval's midpoint at the two ends of the other axis."""
    if interval.axis == 0:
        return plan_decks(setup, aux, slews=[interval.mid], loads=[[loads[0], loads[-1]]],
                          prefix=name)
    return plan_decks(setup, aux, slews=[slews[0], slews[-1]],
                      loads=[[interval.mid], [interval.mid]], prefix=name)


def gain_round(setup: Setup, aux: Aux, arcset, round_: int,
               gained: GridGain) -> tuple[list[ArcDeck], list[Check]]:
    """The decks of one round of gained grid points and of interval checks, none when the grid
    holds. The setup's grid takes the points."""
    tables = timing_tables(arcset)

    # slews past the last
    largest = largest_output_slew(arcset)
    past = []
    if round_ == 0 or largest > max(setup.slews) * (1 + TOL_PCT / 100):
        try:
            past = cover_points(setup.slews, largest)
        except ValueError as e:
            raise OrsacError(f"{setup.cell.name} at {setup.corner.name}: {e}") from None
    if past:
        gained.take(cover_intervals(max(setup.slews), past))

    # midpoints by parabola or check
    add_slews = sorted(set(points_needed(setup.slews, tables, 0, gained.settled_on(0)))
                       | set(past) | set(gained.kept[0]))
    add_loads = sorted(set(points_needed(setup.loads, tables, 1, gained.settled_on(1)))
                       | set(gained.kept[1]))
    gained.kept = {0: [], 1: []}
    opened, gained.open = gained.open, []
    if not (add_slews or add_loads or opened):
        return [], []
    if round_ == GRID_ROUNDS - 1:
        raise OrsacError(f"{setup.cell.name} at {setup.corner.name}: the grid still needs slews "
                         f"{grid_text(add_slews)} ns and loads {grid_text(add_loads)} pF and "
                         f"{counted(len(opened), 'interval check')} after {GRID_ROUNDS - 1} "
                         f"rounds")

    # decks of the new points
    tag = "" if not round_ else f"_r{round_}_"
    extra = []
    if add_loads:
        extra += plan_decks(setup, aux, slews=setup.slews, loads=[add_loads] * len(setup.slews),
                            prefix=f"addload{tag}")
    if add_slews:
        all_loads = sorted(setup.loads + add_loads)
        extra += plan_decks(setup, aux, slews=add_slews, loads=[all_loads] * len(add_slews),
                            prefix=f"addslew{tag}")

    # interval checks
    slews_after = sorted(setup.slews + add_slews)
    loads_after = sorted(setup.loads + add_loads)
    checks = [Check(interval, check_decks(setup, aux, interval, slews_after, loads_after,
                                          f"check{tag or '_'}{k}_"))
              for k, interval in enumerate(opened)]

    # progress and the grown grid
    if past:
        gained.cover.append((largest, past))
        setup.say(f"largest output slew at max_capacitance {largest:.4g} ns is past the last "
                  f"slew {max(setup.slews):.4g} ns: slews {grid_text(past)} ns added")
    if add_slews or add_loads:
        setup.say(f"grid points added: slews {grid_text(add_slews)} ns, loads "
                  f"{grid_text(add_loads)} pF")
    if checks:
        setup.say(f"{counted(len(checks), 'interval')} settled by simulation at the midpoint: "
                  + ", ".join(c.interval.text() for c in checks))
    gained.slews += add_slews
    gained.loads += add_loads
    setup.slews, setup.loads = slews_after, loads_after
    return extra, checks


def judge_checks(setup: Setup, arcset, checks: list[Check], rows: pd.DataFrame,
                 gained: GridGain) -> None:
    """Each checked interval's midpoint against its chord. A miss keeps the midpoint next
    round and opens both halves."""
    for check in checks:
        names = {deck.name for deck in check.decks}
        found = chord_rows(setup.cell, arcset, rows[rows["deck"].isin(names)])
        worst_row = max(found, key=lambda r: abs(r.error_ns) / r.allowed_ns)
        held = all(r.passes for r in found)
        gained.checks.append(dict(axis=check.interval.axis, low=check.interval.low,
                                  high=check.interval.high, held=held,
                                  ratio=abs(worst_row.error_ns) / worst_row.allowed_ns,
                                  at=f"{worst_row.table} {worst_row.related_pin}->"
                                     f"{worst_row.pin} {worst_row.when or 'default'}"))
        if not held:
            gained.kept[check.interval.axis].append(check.interval.mid)
            gained.take(check.interval.halves())
        setup.say(f"{check.interval.text()}: midpoint "
                  f"{'holds' if held else 'misses'} its chord, "
                  f"{abs(worst_row.error_ns) / worst_row.allowed_ns:.2f} of the bound "
                  f"({gained.checks[-1]['at']})")


def model_comments(setup: Setup, plan: list[ArcDeck], arcset, rows: pd.DataFrame,
                   gained: GridGain) -> list[str]:
    hazards = int(rows["hazard"].sum())
    glitches = int(rows["glitch"].sum())
    comments = [f"{setup.cell.name} at {setup.corner.name}: {len(plan)} arc decks, "
                f"{len(plan[0].tour) - 1} tour windows and {len(plan[0].settled)} settled "
                f"starts a copy; {arcset.when_arcs} when arcs; {hazards} hazard and "
                f"{glitches} glitch windows seen",
                f"netlist {setup.netlist_name()} ({setup.netlist_kind}, SHA-256 "
                f"{setup.netlist_sha256()})",
                f"made at {provenance.run_text()}"]
    if gained.slews or gained.loads:
        comments.append(f"grid points added to the shipped corner's grid: slews "
                        f"{grid_text(sorted(gained.slews))} ns, loads "
                        f"{grid_text(sorted(gained.loads))} pF")
    if max(setup.loads) > setup.shipped_last_load:
        comments.append(f"last load moved out from the shipped {setup.shipped_last_load:.6g} pF "
                        f"to {max(setup.loads):.6g} pF, the largest max_capacitance of the "
                        f"outputs")
    for largest, past in gained.cover:
        comments.append(f"slews {grid_text(past)} ns past the grid's last cover the largest "
                        f"output slew at max_capacitance, {largest:.4g} ns")
    if gained.checks:
        missed = [c for c in gained.checks if not c["held"]]
        comments.append(f"{counted(len(gained.checks), 'interval')} with one neighbour settled "
                        f"by simulating the midpoint, {len(missed)} of them kept as grid points")
    comments.append(f"reference point {setup.reference[0]:.6g} ns, {setup.reference[1]:.6g} pF")
    return comments + list(setup.corner.comment_lines())


def characterise(setup: Setup, cores: Cores) -> CharResult:
    """One cell at one corner, its run folders held by the caller (claim)."""
    for line in setup.corner.comment_lines():
        setup.say(line)

    # auxiliary deck
    aux = run_aux(setup, cores)

    # the kit's grid
    plan = plan_decks(setup, aux)
    rows, tally = run_decks(setup, aux, plan, cores)
    arcset = build_arcs(setup.cell, rows, setup.slews, setup.loads)

    # grid points gained
    gained = GridGain()
    gained.take(one_neighbour_intervals(setup.slews, setup.loads))
    for round_ in range(GRID_ROUNDS):
        extra, checks = gain_round(setup, aux, arcset, round_, gained)
        if not (extra or checks):
            break
        check_plan = [deck for check in checks for deck in check.decks]
        per_deck = {}
        more, more_tally = run_decks(setup, aux, extra + check_plan, cores,
                                     "decks of the added grid points and interval checks",
                                     per_deck)
        gained.tally = sum((per_deck[deck.name] for deck in check_plan), gained.tally)
        grid_rows = more["deck"].isin({deck.name for deck in extra})
        rows = pd.concat([rows, more[grid_rows]], ignore_index=True)
        tally = tally + more_tally
        plan = plan + extra
        arcset = build_arcs(setup.cell, rows, setup.slews, setup.loads)
        judge_checks(setup, arcset, checks, more[~grid_rows], gained)

    # model and history spread
    model = cell_model(setup, aux, arcset, model_comments(setup, plan, arcset, rows, gained))
    spread = history_spread(setup.cell, rows)
    return CharResult(setup, aux, rows, model, arcset.when_arcs, spread, tally + aux.tally,
                      sorted(gained.slews), sorted(gained.loads), gained)


# == Written results ==========================================================================

def write_char(setup: Setup, r: CharResult, wall_s: float) -> None:
    """The cell's Liberty, its measured rows and its run summary."""
    corner, files = setup.corner, setup.files
    header = setup.kit.library_header(corner.name, corner.process, corner.vdd, corner.temp,
                                      corner.source_corner,
                                      corner.comment_lines()
                                      + [f"made at {provenance.run_text()}"],
                                      library_name(corner.name, setup.netlist_kind))

    # Liberty and rows
    files.liberty.parent.mkdir(parents=True, exist_ok=True)
    write_cell_library(header, [r.model], files.liberty)
    files.rows.parent.mkdir(parents=True, exist_ok=True)
    r.rows.to_pickle(files.rows)

    # run summary
    summary = dict(cell=setup.cell.name, corner=corner.name, cpu_s=round(r.tally.cpu_s, 1),
                   measure_s=round(r.tally.measure_s, 1), processes=r.tally.runs,
                   cached_decks=r.tally.cached, wall_s=round(wall_s, 1),
                   when_arcs=r.when_arcs, hazards=int(r.rows["hazard"].sum()),
                   glitches=int(r.rows["glitch"].sum()), slews=setup.slews, loads=setup.loads,
                   slowest_ns=r.aux.pilot["slowest"] * 1e9,
                   spread=r.spread.to_dict("records"), netlist=setup.netlist_name(),
                   netlist_kind=setup.netlist_kind, netlist_sha256=setup.netlist_sha256(),
                   added_slews=r.added_slews, added_loads=r.added_loads,
                   interval_checks=r.gained.checks, check_cpu_s=round(r.gained.tally.cpu_s, 1),
                   check_runs=r.gained.tally.runs,
                   reference_slew_ns=setup.reference[0], reference_load_pf=setup.reference[1],
                   source_corner=corner.source_corner, layout=setup.layout, options=setup.options,
                   temp=corner.temp, temperature_note="; ".join(corner.comment_lines()),
                   **provenance.run_fields())
    files.summary.write_text(json.dumps(summary, indent=1))
    setup.say(f"characterisation done: {r.tally.text()}, {r.when_arcs} when arcs, "
              f"{wall_s:.0f} s -> {files.liberty}")


def check_units(corners_file, units, build=None, cache=None, writes=()) -> None:
    """Every corner of (corner, cell, netlist kind) in the corners file and every cell in the kit,
    and with build, the run folder, the cache and the folders of the files that writes names
    for every unit, before anything runs, so that no unit's decks start where another's
    folder refuses a write."""
    kit = Kit()
    corners = load_corners(corners_file, kit)
    fulls = [kit.require_cell(get_corner(corners, corner_name).source_corner, cell)
             for corner_name, cell, _ in units]
    if build is None:
        return
    for (corner_name, _, netlist_kind), full in zip(units, fulls):
        RunFiles.of(build, corner_name, full, netlist_kind).writable("run_root", *writes)
    writable(cache_folder(build, cache), "the result cache")


def char_cell(corners_file, corner: str, cell: str, build: Path, cache, layout: str,
              cores: Cores, netlist_kind: str = "plain", configs=()) -> None:
    """Characterise one cell at one corner from its plain or extracted netlist and write its
    results, its decks on cores. An extracted netlist is extracted first where it is missing or
    stale, with the first of configs that lists the cell, or the library's configuration."""
    t0 = time.monotonic()
    setup = setup_run(corners_file, corner, cell, build, cache, layout or LAYOUT, netlist_kind,
                      writes=("liberty", "rows", "summary"), extract_configs=configs)
    with claim(setup):
        setup.say(f"characterisation started: {counted(cores.count, 'deck')} at once over every "
                  f"cell-corner of the run, build folder {build}, cache {setup.cache.folder}")
        r = characterise(setup, cores)
        write_char(setup, r, time.monotonic() - t0)
