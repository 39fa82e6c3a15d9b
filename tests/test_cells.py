"""orsac.boolexpr (Liberty function/when strings) and orsac.cells (pins, functions, ports)."""
import itertools
import os
from pathlib import Path

import pytest

from orsac import OrsacError
from orsac import boolexpr
from orsac.cells import load_cell, read_subckt
from orsac.kit import Kit

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TT = "tt_025C_1v80"


def table(expr, names):
    f = boolexpr.parse(expr)
    return [f(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def ref(fn, n):
    return [int(bool(fn(*bits))) for bits in itertools.product((0, 1), repeat=n)]


# -- boolexpr: operators -------------------------------------------------------

@pytest.mark.parametrize("expr,fn", [
    ("!A", lambda a, b: not a),
    ("A'", lambda a, b: not a),
    ("A&B", lambda a, b: a and b),
    ("A*B", lambda a, b: a and b),
    ("A B", lambda a, b: a and b),
    ("A !B", lambda a, b: a and not b),
    ("(A)(B)", lambda a, b: a and b),
    ("A|B", lambda a, b: a or b),
    ("A+B", lambda a, b: a or b),
    ("A^B", lambda a, b: a != b),
    ("(A|B)'", lambda a, b: not (a or b)),
    ("A&1", lambda a, b: a),
    ("A|0", lambda a, b: a),
    ("A&0|B", lambda a, b: b),
    ("!!A", lambda a, b: a),
    ("A''", lambda a, b: a),
])
def test_operators(expr, fn):
    assert table(expr, ["A", "B"]) == ref(fn, 2)


# -- boolexpr: precedence (inversion > ^ > & > |, as OpenSTA and Yosys read Liberty) -----

@pytest.mark.parametrize("expr,fn", [
    ("A|B&C", lambda a, b, c: a or (b and c)),
    ("A&B|C", lambda a, b, c: (a and b) or c),
    ("A^B&C", lambda a, b, c: (a != b) and c),          # ^ binds tighter than &
    ("A&B^C", lambda a, b, c: a and (b != c)),
    ("A|B^C", lambda a, b, c: a or (b != c)),
    ("A^B|C", lambda a, b, c: (a != b) or c),
    ("!A&B", lambda a, b, c: (not a) and b),
    ("!A^B", lambda a, b, c: (not a) != b),
    ("A B|C", lambda a, b, c: (a and b) or c),
    ("A'B+C", lambda a, b, c: ((not a) and b) or c),
    ("!(A|B)&C", lambda a, b, c: (not (a or b)) and c),
    ("A^B^C", lambda a, b, c: (a != b) != c),
])
def test_precedence(expr, fn):
    assert table(expr, ["A", "B", "C"]) == ref(fn, 3)


def test_variables():
    assert boolexpr.variables("(A&!B&!CIN) | (!A&B&!CIN)") == {"A", "B", "CIN"}
    assert boolexpr.variables("A1_N A2_N + 1") == {"A1_N", "A2_N"}
    assert boolexpr.variables("0") == set()


@pytest.mark.parametrize("expr,msg", [
    ("(A&B", "unbalanced '\\('"),
    ("A&B)", "unbalanced '\\)'"),
    ("A&", "dangling '&'"),
    ("A|", "dangling '\\|'"),
    ("A^", "dangling '\\^'"),
    ("A&&B", "dangling '&'"),
    ("&A", "unexpected '&'"),
    ("!", "dangling '!'"),
    ("A $ B", "unknown character '\\$'"),
    ("A = B", "unknown character '='"),
    ("()", "empty parentheses"),
    ("", "empty"),
    ("   ", "empty"),
    ("A & 2", "neither 0 nor 1"),
])
def test_garbled_expressions(expr, msg):
    with pytest.raises(OrsacError, match=msg):
        boolexpr.parse(expr)


def test_missing_or_bad_value():
    f = boolexpr.parse("A&B")
    with pytest.raises(OrsacError, match="pin B"):
        f({"A": 1})
    with pytest.raises(OrsacError, match="pin A has value 2"):
        f({"A": 2, "B": 1})


# -- cells ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return Kit()


def bits(state, n):
    return [(state >> i) & 1 for i in range(n)]


EXPECT = {   # output -> reference function of the input bits in Liberty order
    "fa_1": {"COUT": lambda a, b, c: a + b + c >= 2, "SUM": lambda a, b, c: (a + b + c) % 2},
    "fa_4": {"COUT": lambda a, b, c: a + b + c >= 2, "SUM": lambda a, b, c: (a + b + c) % 2},
    "ha_2": {"COUT": lambda a, b: a & b, "SUM": lambda a, b: a ^ b},
    "maj3_2": {"X": lambda a, b, c: a + b + c >= 2},
    "xor3_1": {"X": lambda a, b, c: (a + b + c) % 2},
    "o2bb2ai_1": {"Y": lambda a1n, a2n, b1, b2: not ((not a1n or not a2n) and (b1 or b2))},
}


@pytest.mark.parametrize("short", sorted(EXPECT))
def test_load_cell_and_truth(kit, short):
    cell = load_cell(kit, TT, short)
    assert cell.short == short and cell.name == "sky130_fd_sc_hd__" + short
    assert cell.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert set(cell.ports) == set(cell.inputs + cell.outputs + cell.supplies)
    assert cell.outputs == list(EXPECT[short])
    for state in range(cell.n_states):
        want = {o: int(bool(fn(*bits(state, len(cell.inputs))))) for o, fn in EXPECT[short].items()}
        assert cell.truth(state) == want, state
    for out in cell.outputs:
        i1, i2 = cell.grids[out]
        assert len(i1) > 1 and len(i2) > 1


def test_fa_1_port_order_from_kit(kit):
    cell = load_cell(kit, TT, "sky130_fd_sc_hd__fa_1")
    assert cell.ports == ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
    assert cell.inputs == ["A", "B", "CIN"]
    assert cell.function_strings["COUT"] == "(A&B) | (A&CIN) | (B&CIN)"
    assert cell.netlist == kit.spice_path


def test_o2bb2ai_order(kit):
    cell = load_cell(kit, TT, "o2bb2ai_1")
    assert cell.inputs == ["A1_N", "A2_N", "B1", "B2"]
    # bit 0 is A1_N: state 0b0011 sets A1_N and A2_N, which forces Y high
    assert cell.truth(0b0011) == {"Y": 1} and cell.truth(0b0100) == {"Y": 0}


def test_truth_state_limits(kit):
    cell = load_cell(kit, TT, "fa_1")
    assert cell.truth(7) == {"COUT": 1, "SUM": 1}
    assert cell.truth(0) == {"COUT": 0, "SUM": 0}
    for bad in (8, -1, True, "1"):
        with pytest.raises(OrsacError, match="sky130_fd_sc_hd__fa_1.*not in 0..7"):
            cell.truth(bad)


def test_when_and_sdf_cond(kit):
    cell = load_cell(kit, TT, "fa_1")
    for side in ({"B": 1, "CIN": 0}, {"CIN": 0, "B": 1}):
        assert cell.when_string(side) == "B&!CIN"
        assert cell.sdf_cond(side) == "B == 1'b1 && CIN == 1'b0"
    assert cell.when_string({"A": 0}) == "!A"
    assert cell.sdf_cond({"A": 0, "B": 0, "CIN": 1}) == "A == 1'b0 && B == 1'b0 && CIN == 1'b1"
    assert cell.state_of({"CIN": 1, "A": 1, "B": 0}) == 0b101


@pytest.mark.parametrize("side,msg", [
    ({}, "empty"),
    ({"SUM": 1}, "SUM not input pins"),
    ({"X": 0, "B": 1}, "X not input pins"),
    ({"B": 2}, "B not 0 or 1"),
    ({"B": True}, "B not 0 or 1"),
])
def test_when_string_refuses(kit, side, msg):
    cell = load_cell(kit, TT, "fa_1")
    with pytest.raises(OrsacError, match=msg):
        cell.when_string(side)
    with pytest.raises(OrsacError, match=msg):
        cell.sdf_cond(side)


def test_state_of_needs_every_input(kit):
    cell = load_cell(kit, TT, "fa_1")
    with pytest.raises(OrsacError, match="no value for CIN"):
        cell.state_of({"A": 1, "B": 0})


def test_own_netlist_port_order(kit):
    cell = load_cell(kit, TT, "fa_1", netlist=CASES / "cells_ok.sp")
    assert cell.ports == ["VPWR", "VPB", "VNB", "VGND", "SUM", "COUT", "CIN", "B", "A"]
    assert cell.netlist == CASES / "cells_ok.sp"


@pytest.mark.parametrize("case,msg", [
    ("cells_missing_port.sp", r"sky130_fd_sc_hd__fa_1: subckt in netlist .*cells_missing_port\.sp"
                              r".* lacks port\(s\) CIN"),
    ("cells_renamed_ports.sp", r"sky130_fd_sc_hd__fa_1: subckt in netlist .*cells_renamed_ports\.sp"
                               r".* lacks port\(s\) CIN, COUT, SUM, VGND, VPWR and has port\(s\) "
                               r"CI, VSS, VDD, CO, S"),
    ("cells_garbled.sp", r"sky130_fd_sc_hd__fa_1: netlist .*cells_garbled\.sp: subckt "
                         r"sky130_fd_sc_hd__fa_1 \(line 3\) has no \.ends"),
    ("cells_duplicate_port.sp", r"cells_duplicate_port\.sp: subckt sky130_fd_sc_hd__fa_1 .*A listed twice"),
    ("cells_other.sp", r"sky130_fd_sc_hd__fa_1: netlist .*cells_other\.sp has no subckt"),
    ("cells_absent.sp", r"sky130_fd_sc_hd__fa_1: netlist .*cells_absent\.sp does not exist"),
])
def test_bad_netlists(kit, case, msg):
    with pytest.raises(OrsacError, match=msg):
        load_cell(kit, TT, "fa_1", netlist=CASES / case)


def test_garbled_netlist_spares_other_subckts():
    # ha_2 in the same file is well formed and is still readable
    assert read_subckt(CASES / "cells_garbled.sp", "sky130_fd_sc_hd__ha_2").ports == [
        "A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]


def test_unknown_cell_names_cell_and_corner(kit):
    with pytest.raises(OrsacError, match="sky130_fd_sc_hd__nocell_1.*tt_025C_1v80"):
        load_cell(kit, TT, "nocell_1")


def test_function_reading_a_non_input(kit, monkeypatch):
    from dataclasses import replace
    kc = kit.cell(TT, "ha_2")
    bad = replace(kc, outputs=[replace(kc.outputs[0], function="A&CIN")] + kc.outputs[1:])
    monkeypatch.setattr(Kit, "cell", lambda self, corner, name: bad)
    with pytest.raises(OrsacError, match="ha_2, corner tt_025C_1v80: function of COUT reads CIN"):
        load_cell(kit, TT, "ha_2")


def test_function_garbled(kit, monkeypatch):
    from dataclasses import replace
    kc = kit.cell(TT, "ha_2")
    bad = replace(kc, outputs=[replace(kc.outputs[0], function="(A&B")] + kc.outputs[1:])
    monkeypatch.setattr(Kit, "cell", lambda self, corner, name: bad)
    with pytest.raises(OrsacError, match="ha_2, corner tt_025C_1v80, output COUT.*unbalanced"):
        load_cell(kit, TT, "ha_2")
