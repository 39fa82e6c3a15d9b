# ---------------------------------------------------------------------------------------------
# test_arcs.py    worst values, when arcs, interpolation and spread
# ---------------------------------------------------------------------------------------------

import subprocess
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from orsac import OrsacError
from orsac.arcs import (build_arcs, history_spread, interpolate, within_tolerance, worst)
from orsac.compare import side_of
from orsac.gate import unseen_points


# == Worst values and tolerance ===============================================================

def test_worst_picks_the_largest_in_either_order():
    a = pd.DataFrame({"k": [1, 1], "v": [0.30, 0.25]})
    b = pd.DataFrame({"k": [1, 1], "v": [0.25, 0.30]})
    assert worst(a, ["k"], "v")[1] == 0.30
    assert worst(b, ["k"], "v")[1] == 0.30


def test_worst_refuses_a_missing_value():
    with pytest.raises(OrsacError):
        worst(pd.DataFrame({"k": [1, 1], "v": [0.3, np.nan]}), ["k"], "v")
    with pytest.raises(OrsacError):
        worst(pd.DataFrame({"k": [], "v": []}), ["k"], "v")


def test_tolerance_just_past_each_limit():
    # 5 % of 1 ns = 50 ps
    assert within_tolerance(1.0499, 1.0)
    assert not within_tolerance(1.0501, 1.0)
    # at 10 ps, 2 ps rules (5 % would be 0.5 ps)
    assert within_tolerance(0.0119, 0.010)
    assert not within_tolerance(0.0121, 0.010)
    assert not within_tolerance(0.0079, 0.010)


# == Interpolation ============================================================================

# a table whose corners all differ: v = 1 + 2 x + 3 y + 5 x y on a non-uniform grid
I1 = [0.01, 0.1, 0.5, 1.5]
I2 = [0.001, 0.01, 0.1]
V = np.array([[1 + 2 * x + 3 * y + 5 * x * y + 0.37 * (i * 3 + j) for j, y in enumerate(I2)]
              for i, x in enumerate(I1)])


def bilinear_by_hand(x, y, i, j):
    x0, x1, y0, y1 = I1[i], I1[i + 1], I2[j], I2[j + 1]
    fx, fy = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (V[i, j] * (1 - fx) * (1 - fy) + V[i + 1, j] * fx * (1 - fy)
            + V[i, j + 1] * (1 - fx) * fy + V[i + 1, j + 1] * fx * fy)


def test_corners_all_differ():
    assert len(set(V.ravel())) == V.size


@pytest.mark.parametrize("x,y,i,j", [
    (0.05, 0.005, 0, 0),        # off the grid in both axes, first intervals
    (0.3, 0.05, 1, 1),          # inside
    (1.2, 0.07, 2, 1),          # last interval in both axes
    (1.2, 0.003, 2, 0),         # last slew interval, first load interval
])
def test_interpolation_off_grid(x, y, i, j):
    assert interpolate(I1, I2, V, x, y) == pytest.approx(bilinear_by_hand(x, y, i, j), rel=1e-12)


def test_interpolation_at_grid_points_and_beyond():
    assert interpolate(I1, I2, V, 0.5, 0.01) == pytest.approx(V[2, 1])
    # beyond the grid OpenSTA extrapolates on the end interval
    assert interpolate(I1, I2, V, 2.0, 0.2) == pytest.approx(bilinear_by_hand(2.0, 0.2, 2, 1))
    assert interpolate(I1, I2, V, 0.001, 0.0001) == pytest.approx(
        bilinear_by_hand(0.001, 0.0001, 0, 0))


def test_interpolation_agrees_with_opensta(tmp_path):
    """A second route: OpenSTA's report_dcalc on a written library at an off-grid point."""
    from orsac.liberty import write_cell_library
    from orsac.model import (CellModel, InputPin, LibraryHeader, OutputPin, PgPin, Table,
                             TimingArc)
    t = Table(I1, I2, V)
    arc = TimingArc("A", "positive_unate", cell_rise=t, cell_fall=Table(I1, I2, V + 0.1),
                    rise_transition=Table(I1, I2, V * 0.1),
                    fall_transition=Table(I1, I2, V * 0.2))
    cell = CellModel("buf_t", 1.0, None,
                     [PgPin("VPWR", "primary_power", "VPWR"), PgPin("VGND", "primary_ground", "VGND")],
                     [InputPin("A", 0.002, 0.002, 0.002, 1.5)],
                     [OutputPin("X", "A", 0.1, 1.0, [arc], [])], [("A", 1.0), ("!A", 1.0)])
    hdr = LibraryHeader("tlib", "c1", "tt", 1.8, 25.0, 1.0, "1ns", "1V", "1mA", "1nW", "1kohm",
                        (1.0, "pf"), 50, 50, 50, 50, 20, 20, 80, 80, 1.0, 1.5,
                        [("VPWR", 1.8), ("VGND", 0.0)], "tt_025C_1v80")
    lib = tmp_path / "t.lib"
    write_cell_library(hdr, [cell], lib)
    (tmp_path / "t.v").write_text("module top(a, x); input a; output x; buf_t u(.A(a), .X(x)); endmodule\n")
    x, y = 1.2, 0.07            # last interval of both axes, off the grid
    tcl = (f"read_liberty {lib}\nread_verilog {tmp_path / 't.v'}\nlink_design top\n"
           f"set_input_transition {x} [get_ports a]\nset_load {y} [get_ports x]\n"
           f"report_dcalc -from u/A -to u/X -digits 6\n")
    (tmp_path / "t.tcl").write_text(tcl)
    out = subprocess.run(["sta", "-no_init", "-exit", str(tmp_path / "t.tcl")],
                         capture_output=True, text=True, timeout=120).stdout
    delays = [float(ln.split("=")[1]) for ln in out.splitlines() if ln.startswith("Delay =")]
    assert len(delays) == 2, out
    # rise first (A ^ -> X ^), then fall; both bilinear on the last interval of both axes
    assert delays[0] == pytest.approx(bilinear_by_hand(x, y, 2, 1), abs=1e-5)
    assert delays[1] == pytest.approx(bilinear_by_hand(x, y, 2, 1) + 0.1, abs=1e-5)


# == Arc tables ===============================================================================

def _fake_cell():
    """Two inputs, Y = A & B: A->Y is positive unate and moves only when B = 1."""
    return SimpleNamespace(name="and_t", inputs=["A", "B"], outputs=["Y"],
                           when_string=lambda side: "&".join(p if v else f"!{p}" for p, v in side.items()),
                           sdf_cond=lambda side: " && ".join(f"{p} == 1'b{v}" for p, v in side.items()))


def _rows(delays):
    """delays: {(pin, out_rise, hist): seconds} at one grid point."""
    rows = []
    for (pin, rise, hist), d in delays.items():
        other = "B" if pin == "A" else "A"
        i = ["A", "B"].index(pin)
        cur = (1 << i) | (1 << (1 - i)) if rise else (1 << (1 - i))
        prev = cur ^ (1 << i)
        rows.append(dict(kind="tour", slew=0.1, load=0.01, hist=hist, prev=prev, cur=cur, pin=pin,
                         in_rise=rise, output="Y", changes=True, out_rise=rise, delay=d,
                         out_slew=d / 2, energy_share=1e-15))
    return pd.DataFrame(rows)


def test_build_arcs_takes_the_worst_history():
    d = {("A", True, 0): 100e-12, ("A", True, 1): 130e-12, ("A", False, 3): 90e-12,
         ("A", False, 1): 80e-12, ("B", True, 0): 110e-12, ("B", False, 3): 95e-12}
    arcs = build_arcs(_fake_cell(), _rows(d), [0.1], [0.01])
    a = [t for t in arcs.timing["Y"] if t.related_pin == "A"]
    assert len(a) == 1 and a[0].when is None and a[0].timing_sense == "positive_unate"
    assert a[0].cell_rise.values[0, 0] == pytest.approx(0.130)
    assert a[0].cell_fall.values[0, 0] == pytest.approx(0.090)
    assert a[0].rise_transition.values[0, 0] == pytest.approx(0.065)


def test_missing_grid_point_fails():
    d = {("A", True, 0): 100e-12, ("A", False, 3): 90e-12}
    with pytest.raises(OrsacError, match="no measurement"):
        build_arcs(_fake_cell(), _rows(d), [0.1, 0.2], [0.01])


# == Unseen-points gate =======================================================================

def test_side_state_round_trip():
    cell = SimpleNamespace(name="fa", inputs=["A", "B", "CIN"])
    assert side_of(cell, "A", "B&!CIN") == 0b010
    assert side_of(cell, "CIN", "!A&B") == 0b010
    with pytest.raises(OrsacError):
        side_of(cell, "A", "B")
    with pytest.raises(OrsacError):
        side_of(cell, "A", "A&B")


def test_unseen_points_lie_off_the_grid():
    s = [0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5]
    l = [0.0005, 0.0013, 0.0034, 0.0088, 0.023, 0.06, 0.157]
    pts = unseen_points(s, l)
    assert all(p[0] not in s and p[1] not in l for p in pts)
    assert any(s[-2] < p[0] < s[-1] for p in pts)          # the last slew interval
    assert any(l[-2] < p[1] < l[-1] for p in pts)          # the last load interval
    assert any(s[1] < p[0] < s[-2] and l[1] < p[1] < l[-2] for p in pts)   # inside


# == When arcs and history spread =============================================================

def _maj_rows(d_side_b, d_side_c):
    """Y = maj(A, B, C); A->Y moves with side B&!C or !B&C. Delays given per side, two
    histories each (the second 3 ps faster)."""
    rows = []
    for side_bits, d in ((0b010, d_side_b), (0b100, d_side_c)):
        for rise in (True, False):
            cur = side_bits | (1 if rise else 0)
            prev = cur ^ 1
            for hist, dd in ((7 if rise else 6, d), (5 if rise else 4, d - 3e-12)):
                rows.append(dict(kind="tour", slew=0.1, load=0.01, hist=hist, prev=prev, cur=cur,
                                 pin="A", in_rise=rise, output="Y", changes=True, out_rise=rise,
                                 delay=dd, out_slew=dd / 2, energy_share=1e-15))
    return pd.DataFrame(rows)


def _maj_cell():
    c = _fake_cell()
    c.name, c.inputs = "maj_t", ["A", "B", "C"]
    return c


@pytest.mark.parametrize("first_slower", [True, False])
def test_when_arcs_appear_past_the_tolerance(first_slower):
    # 200 ps against 211 ps: 5.5 % apart -> one when arc per side beside the default
    a, b = (211e-12, 200e-12) if first_slower else (200e-12, 211e-12)
    arcs = build_arcs(_maj_cell(), _maj_rows(a, b), [0.1], [0.01])
    t = arcs.timing["Y"]
    assert arcs.when_arcs == 2 and len(t) == 3
    default = [x for x in t if x.when is None][0]
    assert default.cell_rise.values[0, 0] == pytest.approx(0.211)
    whens = {x.when: x.cell_rise.values[0, 0] for x in t if x.when}
    assert whens == pytest.approx({"B&!C": a * 1e9, "!B&C": b * 1e9})
    assert all(x.sdf_cond for x in t if x.when)


def test_no_when_arcs_within_the_tolerance():
    # 200 ps against 209 ps: 4.3 % apart (delay and slew alike) -> the default arc alone
    arcs = build_arcs(_maj_cell(), _maj_rows(209e-12, 200e-12), [0.1], [0.01])
    assert arcs.when_arcs == 0 and len(arcs.timing["Y"]) == 1


def test_history_spread_against_the_settled_start():
    rows = _maj_rows(211e-12, 200e-12)
    # mark the slower history as the settled start of side B&!C: spread there is 0, and the
    # other side's worst (200 ps) departs from its settled 197 ps by 3 ps = 1.5 %
    rows.loc[rows["hist"].isin([7, 6]) & (rows["cur"] & 0b110 == 0b010), "hist"] = \
        rows.loc[rows["hist"].isin([7, 6]) & (rows["cur"] & 0b110 == 0b010), "prev"]
    rows.loc[rows["hist"].isin([5, 4]) & (rows["cur"] & 0b110 == 0b100), "hist"] = \
        rows.loc[rows["hist"].isin([5, 4]) & (rows["cur"] & 0b110 == 0b100), "prev"]
    sp = history_spread(_maj_cell(), rows).set_index("table")
    assert sp.loc["cell_rise", "spread_ps"] == pytest.approx(3.0)
    # 3 ps against max(5 % of 197 ps, 2 ps) = 9.85 ps
    assert sp.loc["cell_rise", "factor"] == pytest.approx(3.0 / 9.85, rel=1e-3)


# == Gate summary =============================================================================

@pytest.mark.parametrize("order", [0, 1])
def test_gate_summary_names_the_worst_point_in_either_order(order):
    from orsac.compare import GateRow
    from orsac.gate import summary
    a = GateRow("c", "Y", "A", "positive_unate", "", "cell_rise", 0.1, 0.01, 0.104, 0.100)   # 4 %
    b = GateRow("c", "Y", "B", "positive_unate", "", "cell_rise", 0.1, 0.01, 0.1062, 0.100)  # 6.2 %
    rows = [a, b] if order == 0 else [b, a]
    s = summary(rows).set_index("table")
    assert s.loc["cell_rise", "worst_error_pct"] == pytest.approx(6.2)
    assert s.loc["cell_rise", "at"].startswith("B->Y")
    assert not s.loc["cell_rise", "passes"]


def test_gate_row_just_past_each_limit():
    from orsac.compare import GateRow
    row = lambda lib, sim: GateRow("c", "Y", "A", "positive_unate", "", "cell_rise", 0.1, 0.01, lib, sim)
    assert row(0.10499, 0.1).passes and not row(0.10501, 0.1).passes      # 5 % of 100 ps
    assert row(0.0119, 0.010).passes and not row(0.0121, 0.010).passes    # 2 ps at 10 ps
