"""Short ngspice runs of fa_1 at tt_025C_1v80: the time-step bound, a second simulation that
checks the measured figures, and the energy's independence of the window (R7)."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from orsac.cells import load_cell
from orsac.char import ArcDeck, make_setup, run_arc_deck, run_aux
from orsac.corners import get_corner, load_corners
from orsac.kit import Kit
from orsac.ngspice import Cache

ROOT = Path(__file__).resolve().parent.parent
SLEW, LOAD = 0.0531329, 0.0033953           # a grid point of fa_1's kit grid (ns, pF)
# A B CIN bits: 0b010 is B=1; A rising from there moves COUT up and SUM down (R1's case)
SETTLED = [(0b010, 0b011), (0b011, 0b010), (0b000, 0b100)]
TOUR = [0b000, 0b010, 0b011, 0b111, 0b110, 0b100, 0b000]


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("sim")
    kit = Kit()
    corner = get_corner(load_corners(ROOT / "corners.toml", kit), "tt_025C_1v80")
    cell = load_cell(kit, corner.source_corner, "fa_1")
    s = make_setup(kit, corner, cell, tmp, Cache(tmp / "cache"))
    s.slews, s.loads = [SLEW], [LOAD]
    return s, run_aux(s)


def _deck(s, aux, name, window=None):
    from orsac.char import window_for
    return ArcDeck(name, SLEW, [LOAD], window or window_for(s, SLEW, aux), TOUR, SETTLED)


def test_ten_times_finer_step_moves_nothing(setup):
    s, aux = setup
    coarse, _, _ = run_arc_deck(s, _deck(s, aux, "coarse"), aux)
    steps = s.steps_per_window
    s.steps_per_window = steps * 10
    try:
        fine, _, _ = run_arc_deck(s, _deck(s, aux, "fine"), aux)
    finally:
        s.steps_per_window = steps
    a = coarse[coarse["changes"]].reset_index(drop=True)
    b = fine[fine["changes"]].reset_index(drop=True)
    for col in ("delay", "out_slew"):
        diff = np.abs(a[col] - b[col])
        assert np.all(diff <= np.maximum(0.005 * np.abs(b[col]), 0.5e-12)), (col, diff.max())


def test_second_simulation_by_ngspice_meas(setup, tmp_path):
    """The settled start 010 -> 011 (A rises with B=1): Orsac's delays, slews and transition
    delay against ngspice's own .meas on a separate deck with a 1 ps maximum step."""
    s, aux = setup
    rows, _, _ = run_arc_deck(s, _deck(s, aux, "second"), aux)
    r = rows[(rows["kind"] == "settled") & (rows["prev"] == 0b010) & (rows["cur"] == 0b011)
             & (rows["window"] == 0) & (rows["hist"] == 0b010)]
    by = {o: g.iloc[-1] for o, g in r.groupby("output")}
    ramp = SLEW * 1e-9 / 0.6
    vdd = s.vdd
    deck = f"""* second simulation
.lib "{s.models_lib}" tt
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
.end
"""
    (tmp_path / "d.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300).stdout
    m = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-\d.eE+]+)", out, re.M)}
    assert by["COUT"]["out_rise"] and not by["SUM"]["out_rise"]
    # 1 ps or 1 %: tight enough to catch a swapped edge or a factor of 2
    for got, want in ((by["COUT"]["delay"], m["dcout"]), (by["SUM"]["delay"], m["dsum"]),
                      (by["COUT"]["out_slew"], m["scout"]), (by["SUM"]["out_slew"], m["ssum"]),
                      (by["SUM"]["tdelay"], max(m["dcout"], m["dsum"]))):
        assert abs(got - want) <= max(0.01 * abs(want), 1e-12), (got, want)


def test_energy_does_not_grow_with_the_window(setup):
    """Doubling the window must move each window's internal energy by less than the 0.5 fJ
    bound: leakage is taken out per state (R7)."""
    s, aux = setup
    d1 = _deck(s, aux, "w1")
    d2 = _deck(s, aux, "w2", window=2 * d1.window)
    a, _, _ = run_arc_deck(s, d1, aux)
    b, _, _ = run_arc_deck(s, d2, aux)
    a = a[a["output"] == "COUT"].reset_index(drop=True)
    b = b[b["output"] == "COUT"].reset_index(drop=True)
    assert len(a) == len(b)
    assert np.all(np.abs(a["energy"] - b["energy"]) < 0.5e-15), np.abs(a["energy"] - b["energy"]).max()
