# ---------------------------------------------------------------------------------------------
# test_sim.py    short ngspice runs of fa_1 against second simulations
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import re
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from orsac.cells import load_cell
from orsac.char import ArcDeck, make_setup, run_arc_deck, run_aux, window_for
from orsac.corners import get_corner, load_corners
from orsac.kit import Kit
from orsac.ngspice import Cache
from orsac.runs import Cores
from orsac.transitions import euler_circuit, single_input_transitions

ROOT = Path(__file__).resolve().parent.parent
SLEW, LOAD = 0.0531329, 0.0033953           # a grid point of fa_1's kit grid (ns, pF)
SMALL, LARGE = 0.00130294, 0.0230561        # two more loads of that grid (pF)

# A B CIN bits: 0b010 is B=1, and A rising from there moves COUT up and SUM down
SETTLED = [(0b010, 0b011), (0b011, 0b010), (0b000, 0b100)]
TOUR = [0b000, 0b010, 0b011, 0b111, 0b110, 0b100, 0b000]

# Simulator options of the reference run, with a maximum step ten times finer. The default
# chgtol of 1e-14 C sets the step on the small internal nodes, so reltol alone leaves the
# reference 1.9 ps off at tt_025C_1v20.
REFERENCE_OPTIONS = "reltol=1e-6 trtol=1 chgtol=1e-16"
DELAY_BOUND = (0.005, 0.5e-12)              # 0.5 % or 0.5 ps, whichever is larger
SLEW_BOUND = 0.01                           # 1 %

# Groups of tests that share module fixtures, each kept on one worker under --dist loadgroup so
# that the fixtures run once: one corner's reference runs a group, and the small deck.
GROUP_A = pytest.mark.xdist_group("sim_a")
GROUP_B = pytest.mark.xdist_group("sim_b")
SMALL_DECK = pytest.mark.xdist_group("sim_small")
CORNERS = [pytest.param("tt_025C_1v80", marks=GROUP_A),
           pytest.param("tt_025C_1v20", marks=GROUP_B)]


def _setup(tmp, corner_name="tt_025C_1v80"):
    kit = Kit()
    corner = get_corner(load_corners(ROOT / "corners.toml", kit), corner_name)
    cell = load_cell(kit, corner.source_corner, "fa_1")
    return make_setup(kit, corner, cell, tmp, Cache(tmp / "cache"))


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    s = _setup(tmp_path_factory.mktemp("sim"))
    s.slews, s.loads = [SLEW], [LOAD]
    return s, run_aux(s, Cores(1))


@pytest.fixture(scope="module")
def base(setup):
    """The small deck at the setup's own options and step, run once for the module."""
    s, aux = setup
    rows, _ = run_arc_deck(s, _deck(s, aux, "base"), aux)
    return rows


def _deck(s, aux, name, window=None, loads=(LOAD,), copies=1):
    return ArcDeck(name, SLEW, list(loads), window or window_for(s, SLEW, aux), TOUR, SETTLED,
                   copies)


def _changing(rows):
    keys = ["kind", "window", "hist", "prev", "cur", "output", "load"]
    return rows[rows["changes"]].set_index(keys).sort_index()


def errors(rows, ref):
    """Worst delay error against its bound and worst relative slew error, row by row."""
    a, b = _changing(rows), _changing(ref)
    if not a.index.equals(b.index):
        raise AssertionError("the two runs measured different windows")
    delay = np.abs(a["delay"] - b["delay"])
    bound = np.maximum(DELAY_BOUND[0] * np.abs(b["delay"]), DELAY_BOUND[1])
    slew = np.abs(a["out_slew"] - b["out_slew"]) / b["out_slew"]
    return float((delay / bound).max()), float(slew.max())


# == Options against a reference ==============================================================

# fa_1 at the fastest slew and smallest load of the kit grid, where the step error of the
# option study was largest. The step error peaks on the multi-input steps that join the
# library's tour, so this deck takes every step between two different states once after a tour
# history, and every single-input step once from its settled start. That is 80 windows of the
# library deck's 288, and at tt_025C_1v20 the default chgtol still misses both bounds on it.
def _options_deck(s, aux) -> ArcDeck:
    steps = [(p, c) for p in range(1 << s.n) for c in range(1 << s.n) if p != c]
    slew, load = s.slews[0], s.loads[0]
    return ArcDeck("options", slew, [load], window_for(s, slew, aux), euler_circuit(steps, 0),
                   list(single_input_transitions(s.n)))


@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    """corner -> (setup, auxiliary run, options deck, its reference rows), each run once for
    the module, with the kit grid and Orsac's options."""
    runs = {}

    def get(corner):
        if corner not in runs:
            s = _setup(tmp_path_factory.mktemp(corner), corner)
            aux = run_aux(s, Cores(1))
            deck = _options_deck(s, aux)
            ref_setup = replace(s, options=REFERENCE_OPTIONS,
                                steps_per_window=10 * s.steps_per_window)
            ref, _ = run_arc_deck(ref_setup, replace(deck, name="reference"), aux)
            runs[corner] = s, aux, deck, ref
        return runs[corner]
    return get


def test_options_deck_takes_every_step_once():
    s = SimpleNamespace(n=3, slews=[SLEW], loads=[LOAD], ramp_factor=1.0, window_delays=8)
    deck = _options_deck(s, SimpleNamespace(pilot={"slowest": 1e-10}))
    steps = list(zip(deck.tour, deck.tour[1:]))
    assert len(steps) == len(set(steps)) == 8 * 7
    assert all(p != c for p, c in steps)
    assert sorted(deck.settled) == sorted(single_input_transitions(3))


@pytest.mark.parametrize("corner", CORNERS)
def test_options_against_the_reference(corner_runs, corner):
    s, aux, deck, ref = corner_runs(corner)
    rows, _ = run_arc_deck(s, deck, aux)
    delay, slew_err = errors(rows, ref)
    assert delay <= 1.0, f"{corner}: delay error {delay:.2f} of the bound"
    assert slew_err <= SLEW_BOUND, f"{corner}: slew error {100 * slew_err:.2f} %"


@GROUP_B
def test_default_chgtol_misses_both_bounds(corner_runs):
    s, aux, deck, ref = corner_runs("tt_025C_1v20")
    options = re.sub(r"chgtol=\S+", "chgtol=1e-14", s.options)
    assert options != s.options
    rows, _ = run_arc_deck(replace(s, options=options), replace(deck, name="chgtol"), aux)
    delay, slew_err = errors(rows, ref)
    assert delay > 1.0 and slew_err > SLEW_BOUND, (delay, slew_err)


@SMALL_DECK
def test_errors_catch_a_swapped_edge_and_a_doubled_slew(base):
    """The comparison itself: identical runs give zero, a 1 ps shift on a 0.1 ns delay is
    2 of the bound, a doubled slew is 100 %."""
    rows = base
    assert errors(rows, rows) == (0.0, 0.0)
    shifted = rows.copy()
    shifted["delay"] = shifted["delay"] + 1e-12
    d, _ = errors(shifted, rows)
    assert d >= 1.0
    doubled = rows.copy()
    doubled["out_slew"] = 2 * doubled["out_slew"]
    assert errors(doubled, rows)[1] == pytest.approx(1.0)
    with pytest.raises(AssertionError, match="different windows"):
        errors(rows[rows["output"] == "SUM"], rows)


@SMALL_DECK
def test_ten_times_finer_step_moves_nothing(setup, base):
    s, aux = setup
    fine, _ = run_arc_deck(replace(s, steps_per_window=10 * s.steps_per_window),
                           _deck(s, aux, "fine"), aux)
    delay, slew = errors(base, fine)
    assert delay <= 1.0 and slew <= SLEW_BOUND, (delay, slew)


# == Deck layout and models ===================================================================

@SMALL_DECK
def test_altered_loads_equal_copies_in_one_analysis(setup):
    """Two loads, one copy an analysis with its load altered, against two copies in one
    analysis: a load that was not altered would move the delays by tens of ps."""
    s, aux = setup
    loads = (SMALL, LARGE)
    one, _ = run_arc_deck(s, _deck(s, aux, "alter", loads=loads, copies=1), aux)
    two, _ = run_arc_deck(s, _deck(s, aux, "copies", loads=loads, copies=2), aux)
    delay, slew = errors(one, two)
    assert delay <= 1.0 and slew <= SLEW_BOUND, (delay, slew)
    by_load = _changing(one).groupby(level="load")["delay"].mean()
    assert by_load[loads[1]] > by_load[loads[0]] + 50e-12


@SMALL_DECK
def test_model_section_equals_the_kit_library(setup, base):
    """The deck's model lines against the kit's whole `.lib` section on the same deck."""
    s, aux = setup
    kit_lib = replace(s, models=[f'.lib "{Kit().models_lib}" {s.corner.process}'])
    theirs, _ = run_arc_deck(kit_lib, _deck(s, aux, "kit"), aux)
    cols = ["delay", "out_slew", "energy"]
    assert np.array_equal(_changing(base)[cols].to_numpy(), _changing(theirs)[cols].to_numpy())


# == Second simulation ========================================================================

@SMALL_DECK
def test_second_simulation_by_ngspice_meas(setup, base, tmp_path):
    """The settled start 010 -> 011 (A rises with B=1): Orsac's delays, slews and transition
    delay against ngspice's own .meas on a separate deck with a 1 ps maximum step and the
    kit's whole model section."""
    s, _ = setup
    rows = base
    r = rows[(rows["kind"] == "settled") & (rows["prev"] == 0b010) & (rows["cur"] == 0b011)
             & (rows["window"] == 0) & (rows["hist"] == 0b010)]
    by = {o: g.iloc[-1] for o, g in r.groupby("output")}
    ramp = SLEW * 1e-9 / 0.6
    vdd = s.vdd

    # One thread, as in Orsac's decks. ngspice takes its thread count from num_threads, not
    # from OMP_NUM_THREADS, and its two threads beside another worker's run spin 5x slower.
    deck = f"""* second simulation
.lib "{Kit().models_lib}" tt
.include "{s.netlist}"
.temp 25
.options reltol=1e-5
va a 0 pwl(0 0 {ramp:.6e} {vdd})
vb b 0 {vdd}
vc cin 0 0
vdd vpwr 0 {vdd}
x1 a b cin 0 0 vpwr vpwr cout sum sky130_fd_sc_hd__fa_1
c1 cout 0 {LOAD}p
c2 sum 0 {LOAD}p
.tran 1p 3n 0 1p
.meas tran dcout trig v(a) val={vdd / 2} rise=1 targ v(cout) val={vdd / 2} rise=1
.meas tran dsum trig v(a) val={vdd / 2} rise=1 targ v(sum) val={vdd / 2} fall=1
.meas tran scout trig v(cout) val={0.2 * vdd} rise=1 targ v(cout) val={0.8 * vdd} rise=1
.meas tran ssum trig v(sum) val={0.8 * vdd} fall=1 targ v(sum) val={0.2 * vdd} fall=1
.control
set num_threads=1
.endc
.end
"""
    (tmp_path / "d.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    m = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-\d.eE+]+)", out, re.M)}
    assert by["COUT"]["out_rise"] and not by["SUM"]["out_rise"]

    # 1 ps or 1 %, tight enough to catch a swapped edge or a factor of 2
    for got, want in ((by["COUT"]["delay"], m["dcout"]), (by["SUM"]["delay"], m["dsum"]),
                      (by["COUT"]["out_slew"], m["scout"]), (by["SUM"]["out_slew"], m["ssum"]),
                      (by["SUM"]["switching_delay"], max(m["dcout"], m["dsum"]))):
        assert abs(got - want) <= max(0.01 * abs(want), 1e-12), (got, want)


@SMALL_DECK
def test_energy_does_not_grow_with_the_window(setup, base):
    """Doubling the window must move each window's internal energy by less than the 0.5 fJ
    bound, since leakage is taken out per state."""
    s, aux = setup
    d2 = _deck(s, aux, "w2", window=2 * window_for(s, SLEW, aux))
    b, _ = run_arc_deck(s, d2, aux)
    a = base[base["output"] == "COUT"].reset_index(drop=True)
    b = b[b["output"] == "COUT"].reset_index(drop=True)
    assert len(a) == len(b)
    assert np.all(np.abs(a["energy"] - b["energy"]) < 0.5e-15), np.abs(a["energy"] - b["energy"]).max()


@pytest.mark.parametrize("corner", CORNERS)
def test_pin_capacitance_against_the_reference(corner_runs, corner):
    """Charge over swing on every input of fa_1, both edges, within 0.05 fF of the reference
    run of the auxiliary deck."""
    s, aux, _, _ = corner_runs(corner)
    ref = run_aux(replace(s, aux_options=REFERENCE_OPTIONS,
                          steps_per_window=10 * s.steps_per_window), Cores(1)).pincap
    worst = max(abs(aux.pincap[p][e] - ref[p][e]) for p in aux.pincap for e in ("rise", "fall"))
    assert worst <= 0.05e-15, f"{corner}: pin capacitance {worst * 1e15:.3f} fF off"
