# ---------------------------------------------------------------------------------------------
# test_deck_measure.py    a synthetic arc deck's raw file against fixed figures
# ---------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from orsac.char import ArcDeck, Aux, measure_arc_deck
from orsac.decks import Schedule
from orsac.measure import Thresholds
from test_char import _cell

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "measured_synthetic_deck.csv"

VDD = 1.2
WINDOW = 2e-9                       # s
RAMP = 0.1e-9                       # s, 0-100 %
LOADS = [0.002, 0.02]               # pF
TOUR = [0b000, 0b010, 0b011, 0b111, 0b110, 0b100, 0b000]
SETTLED = [(0b010, 0b011), (0b011, 0b010), (0b000, 0b100)]
HAZARD_WINDOW = 2                   # 011 -> 111: SUM rises through 0 -> 1 -> 0 -> 1
POINTS = 400                        # samples a window

FLOATS = ["load", "skew", "delay", "out_slew", "switching_delay", "energy", "energy_share"]
EXACT = ["kind", "window", "hist", "prev", "cur", "pin", "in_rise", "output", "changes",
         "out_rise", "n_cross", "hazard", "glitch"]


# == Synthetic cell and waveforms =============================================================

def _setup():
    cell = _cell()
    return SimpleNamespace(cell=cell, n=3, th=Thresholds(vdd=VDD), vdd=VDD,
                           label=lambda deck: f"cell fa_t, corner synthetic, deck {deck}")


def _aux(cell):
    dc = {s: {o: VDD * cell.functions[o](s) for o in cell.outputs} for s in range(8)}
    leak = {s: 1e-9 * (s + 1) for s in range(8)}
    return Aux(dc, leak, {}, {"slowest": 0.2e-9})


def _step(t, start, length, a, b):
    """Cubic smoothstep from a to b over [start, start + length]; arithmetic only, so the
    samples are the same on every machine."""
    x = np.clip((t - start) / length, 0.0, 1.0)
    return a + (b - a) * x * x * (3.0 - 2.0 * x)


def _times(windows: int) -> np.ndarray:
    k = np.arange(POINTS) / POINTS
    frac = 0.5 * k + 0.5 * k * k                       # denser at each window's start
    t = [w * WINDOW + WINDOW * frac for w in range(windows)]
    t += [np.array([w * WINDOW + RAMP for w in range(windows)] + [windows * WINDOW])]
    return np.unique(np.concatenate(t))


def _plot(cell, states, load, hazard_window):
    """Inputs, outputs and supply current of one analysis walking states."""
    n = len(cell.inputs)
    windows = len(states) - 1
    t = _times(windows)
    sched = Schedule(states, WINDOW, RAMP)
    waves = {}
    for i, p in enumerate(cell.inputs):
        pts = sched.pin_points(i, n, VDD)
        waves[f"v(in_{p})"] = np.interp(t, [q[0] for q in pts], [q[1] for q in pts])
    supply = np.zeros_like(t)
    for o, slow in zip(cell.outputs, (1.0, 1.6)):
        f = cell.functions[o]
        v = np.full_like(t, VDD * f(states[0]))
        for w in range(windows):
            t0 = w * WINDOW
            a, b = VDD * f(states[w]), VDD * f(states[w + 1])
            start = t0 + 0.03e-9 * slow + 2e-9 * load * slow
            length = 0.05e-9 + 4e-9 * load
            if a != b and w == hazard_window:
                v += _step(t, start, length, 0.0, b - a) + _step(t, start + 2 * length,
                                                                  length, 0.0, a - b)
                v += _step(t, start + 4 * length, length, 0.0, b - a)
            elif a != b:
                v += _step(t, start, length, 0.0, b - a)
            elif w == hazard_window:
                dip = 0.3 * VDD - a if a else 0.7 * VDD
                v += _step(t, start, length, 0.0, dip) - _step(t, start + length, length, 0.0, dip)
            if a != b:
                peak = 1e-4 * (1.0 + 50.0 * load)
                supply -= (_step(t, start, length, 0.0, peak)
                           - _step(t, start + length, length, 0.0, peak))
        waves[f"v(o0_{o})"] = v
    leak = np.array([1e-9 * (states[min(int(x // WINDOW), windows - 1)] + 1) for x in t])
    waves["i(vdd0)"] = supply - leak / VDD
    return t, waves


def write_raw(path: Path, cell, deck: ArcDeck):
    """Every analysis of the deck, in deck order, as ngspice writes a binary raw file."""
    names = ["time"] + [f"v(in_{p})" for p in cell.inputs]
    names += [f"v(o0_{o})" for o in cell.outputs] + ["i(vdd0)"]
    with open(path, "wb") as fh:
        for g, pc in deck.runs():
            states = deck.tour if pc is None else list(pc)
            t, waves = _plot(cell, states, deck.loads[g], HAZARD_WINDOW if pc is None else -1)
            data = np.column_stack([t] + [waves[n] for n in names[1:]])
            head = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis",
                    "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(t)}",
                    "Variables:"]
            head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
            fh.write(("\n".join(head + ["Binary:"]) + "\n").encode())
            fh.write(data.astype("<f8").tobytes())


def measured(folder: Path) -> pd.DataFrame:
    s = _setup()
    deck = ArcDeck("synthetic", 0.0, list(LOADS), WINDOW, TOUR, SETTLED, 1)
    write_raw(folder / "run.raw", s.cell, deck)
    rows = measure_arc_deck(s, deck, folder, _aux(s.cell))
    return rows[EXACT + FLOATS]


# == Fixed figures ============================================================================

def _text(column: pd.Series) -> pd.Series:
    return column.map(lambda x: "" if x is None or (isinstance(x, float) and np.isnan(x))
                      else str(x))


def test_deck_figures_equal_the_fixed_ones(tmp_path):
    """The figures of one deck equal those in tests/cases/measured_synthetic_deck.csv, written
    from the same synthetic raw file by the window-by-window measurement of commit 4790649."""
    got = measured(tmp_path)
    want = pd.read_csv(CASE, comment="#", keep_default_na=False, na_values=[""])
    assert len(got) == len(want) == 2 * (len(TOUR) - 1 + len(SETTLED)) * len(LOADS)
    for col in EXACT:
        assert list(_text(got[col])) == list(_text(want[col])), col
    for col in FLOATS:
        a, b = got[col].to_numpy(float), want[col].to_numpy(float)
        assert np.array_equal(np.isnan(a), np.isnan(b)), col
        ok = ~np.isnan(b)
        assert np.allclose(a[ok], b[ok], rtol=1e-12, atol=0.0), col
    # the case holds what it is for: a hazard, a glitch and both edges
    assert got["hazard"].sum() == len(LOADS) and got["glitch"].sum() == len(LOADS)
    assert set(got.loc[got["changes"], "out_rise"]) == {True, False}


def test_case_file_is_not_empty():
    text = CASE.read_text()
    assert text.startswith("# ") and text.count("\n") > 20


if __name__ == "__main__":
    # python tests/test_deck_measure.py OUT.csv: the figures of the synthetic deck
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        rows = measured(Path(d))
    with open(sys.argv[1], "w") as fh:
        fh.write("# Figures of the synthetic arc deck of tests/test_deck_measure.py, written by "
                 "`python tests/test_deck_measure.py FILE` with the window-by-window measurement "
                 "of commit 4790649.\n")
        rows.to_csv(fh, index=False, float_format="%.17g")
