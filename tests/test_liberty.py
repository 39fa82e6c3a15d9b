# ---------------------------------------------------------------------------------------------
# test_liberty.py    Liberty written, read back, merged and refused
# ---------------------------------------------------------------------------------------------

from __future__ import annotations

import copy
import dataclasses
import re
import subprocess

import numpy as np
import pytest

from orsac import OrsacError
from orsac.liberty import merge_libraries, read_tables, write_cell_library
from orsac.model import (CellModel, InputPin, LibraryHeader, OutputPin, PgPin, PowerArc,
                         Table, TimingArc)

# The tables are made-up numbers, every entry different. No shipped table is used.
SLEW = [0.013, 0.071, 0.42]                 # ns
LOAD = [0.0007, 0.0031, 0.0117, 0.0452]     # pF
TIMING_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# == Made-up library ==========================================================================

def make_header(**changes) -> LibraryHeader:
    h = LibraryHeader(
        library_name="orsac_test__tt_025C_1v20", corner="tt_025C_1v20", process="tt",
        voltage=1.2, temperature=25.0, nom_process=1.0,
        time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
        pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0, default_max_transition=1.5,
        voltage_map=[("VPWR", 1.2), ("VGND", 0.0), ("VPB", 1.2), ("VNB", 0.0)],
        source_corner="tt_025C_1v80",
        comments=["test library: made-up numbers"])
    return dataclasses.replace(h, **changes)


class Numbers:
    """Made-up table entries, each one different from every other."""

    def __init__(self, seed: int):
        self.k = 0
        self.seed = seed

    def table(self) -> Table:
        vals = np.empty((len(SLEW), len(LOAD)))
        for i in range(len(SLEW)):
            for j in range(len(LOAD)):
                self.k += 1
                vals[i, j] = 0.0123 * self.k + 0.000731 * self.k ** 2 + 0.0017 * self.seed
        return Table(list(SLEW), list(LOAD), vals)


def make_cell(name: str = "orsac_test__ha_1", seed: int = 1) -> CellModel:
    n = Numbers(seed)

    def tarc(rel, sense, when=None, sdf=None):
        return TimingArc(rel, sense, when, sdf, n.table(), n.table(), n.table(), n.table())

    def parc(rel, when=None):
        return PowerArc(rel, when, n.table(), n.table())

    return CellModel(
        name=name, area=11.26, footprint="orsac_test__ha",
        pg_pins=[PgPin("VGND", "primary_ground", "VGND", related_bias_pin="VNB"),
                 PgPin("VNB", "pwell", "VNB", physical_connection="device_layer"),
                 PgPin("VPB", "nwell", "VPB", physical_connection="device_layer"),
                 PgPin("VPWR", "primary_power", "VPWR", related_bias_pin="VPB")],
        inputs=[InputPin("A", 0.00321, 0.00334, 0.00308, 1.5),
                InputPin("B", 0.00287, 0.00296, 0.00278, 1.5)],
        outputs=[
            OutputPin("COUT", "(A&B)", 0.0452, 1.49,
                      timing=[tarc("A", "positive_unate"), tarc("B", "positive_unate")],
                      internal_power=[parc("A"), parc("B")]),
            OutputPin("SUM", "(A&!B) | (!A&B)", 0.0452, 1.48,
                      timing=[tarc("A", "negative_unate", "B", "B == 1'b1"),
                              tarc("A", "positive_unate", "!B", "B == 1'b0"),
                              tarc("B", "negative_unate", "A", "A == 1'b1"),
                              tarc("B", "positive_unate", "!A", "A == 1'b0")],
                      internal_power=[parc("A", "B"), parc("A", "!B"), parc("B")]),
        ],
        leakage=[("!A&!B", 0.0113 * seed), ("!A&B", 0.0071 * seed),
                 ("A&!B", 0.0069 * seed), ("A&B", 0.0024 * seed)],
        comments=["made-up test cell"])


def test_made_up_entries_all_differ():
    cell = make_cell()
    vals = [v for o in cell.outputs for a in o.timing for t in TIMING_NAMES
            for v in getattr(a, t).values.ravel()]
    vals += [v for o in cell.outputs for a in o.internal_power
             for v in np.concatenate([a.rise_power.values.ravel(), a.fall_power.values.ravel()])]
    assert len(vals) == len(set(vals))


# == Write and read back ======================================================================

@pytest.fixture
def lib_file(tmp_path):
    path = tmp_path / "ha.lib"
    write_cell_library(make_header(), [make_cell()], path)
    return path


def test_round_trip(lib_file):
    cell = make_cell()
    got = read_tables(lib_file)
    n_tables = 0
    for o in cell.outputs:
        for a in o.timing:
            for t in TIMING_NAMES:
                key = (cell.name, o.name, a.related_pin, a.timing_sense, a.when or "", t)
                tab = getattr(a, t)
                np.testing.assert_allclose(got[key], tab.values, rtol=1e-9, atol=0)
                np.testing.assert_allclose(got[key[:5] + (t + ".index_1",)], tab.index_1, rtol=1e-9)
                np.testing.assert_allclose(got[key[:5] + (t + ".index_2",)], tab.index_2, rtol=1e-9)
                n_tables += 1
        for a in o.internal_power:
            for t in ("rise_power", "fall_power"):
                key = (cell.name, o.name, a.related_pin, "", a.when or "", t)
                np.testing.assert_allclose(got[key], getattr(a, t).values, rtol=1e-9, atol=0)
                n_tables += 1
    assert n_tables == 6 * 4 + 5 * 2
    for p in cell.inputs:
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            assert got[(cell.name, p.name, "", "", "", attr)] == pytest.approx(getattr(p, attr), rel=1e-9)
    for when, v in cell.leakage:
        assert got[(cell.name, "", "", "", when, "leakage_power")] == pytest.approx(v, rel=1e-9)
    assert got[(cell.name, "", "", "", "", "cell_leakage_power")] == pytest.approx(
        cell.cell_leakage_power, rel=1e-9)


def test_driver_waveform_is_a_ramp(lib_file):
    text = lib_file.read_text()
    assert 'normalized_driver_waveform ("driver_waveform_template")' in text
    # slew 0.42 ns at 20-80 % thresholds, derate 1: the full swing takes 0.42 / 0.6 ns
    assert '"0, 0.35, 0.7"' in text
    assert "Written by Orsac (orsac/liberty.py) from its own ngspice runs; header matched " \
           "from the shipped corner tt_025C_1v80" in text
    assert 'lu_table_template ("del_1_3_4")' in text
    assert 'power_lut_template ("power_outputs_1_3_4")' in text


# == OpenSTA and Yosys ========================================================================

def run(cmd, cwd):
    return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=120)


def test_opensta_reads_without_warning(lib_file, tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib_file}\n"
                   "puts \"cells: [llength [get_lib_cells */*]]\"\n"
                   "report_lib_cell orsac_test__tt_025C_1v20/orsac_test__ha_1\n")
    r = run(["sta", "-no_init", "-exit", str(tcl)], tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "cells: 1" in out, out
    assert "Warning" not in out and "Error" not in out, out


def test_opensta_looks_up_the_written_tables(lib_file, tmp_path):
    """At an index point OpenSTA's table value is the written entry: index_1 is slew, index_2 load."""
    (tmp_path / "top.v").write_text(
        "module top(a, b, c, s);\n  input a, b;\n  output c, s;\n"
        "  orsac_test__ha_1 u (.A(a), .B(b), .COUT(c), .SUM(s));\nendmodule\n")
    tcl = tmp_path / "dcalc.tcl"
    tcl.write_text(f"read_liberty {lib_file}\nread_verilog top.v\nlink_design top\n"
                   f"set_input_transition {SLEW[1]} [get_ports a]\n"
                   f"set_load {LOAD[2]} [get_ports c]\n"
                   "report_dcalc -from u/A -to u/COUT -digits 8\n")
    r = run(["sta", "-no_init", "-exit", str(tcl)], tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "Warning" not in out and "Error" not in out, out
    got = [float(v) for v in re.findall(r"Table value = (\S+)", out)]
    arc = make_cell().outputs[0].timing[0]
    want = [getattr(arc, t).values[1, 2]
            for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    assert got == pytest.approx(want, rel=1e-6), out


def test_yosys_reads(lib_file, tmp_path):
    r = run(["yosys", "-p", f"read_liberty -lib {lib_file}"], tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "ERROR" not in out, out


RUN_COMMENTS = [
    "made at Orsac commit 560437f (work tree modified), ngspice-45",
    "merged at Orsac commit unknown (no git work tree), ngspice unknown (not on PATH)",
    f"netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (plain, "
    f"SHA-256 {'0' * 64})",
]


def test_opensta_and_yosys_read_the_comments_that_name_the_run(tmp_path):
    from orsac.provenance import run_text
    comments = RUN_COMMENTS + [f"made at {run_text()}"]
    path = tmp_path / "runs.lib"
    write_cell_library(make_header(comments=comments),
                       [dataclasses.replace(make_cell(), comments=comments)], path)
    text = path.read_text()
    assert all(f" * {c}\n" in text and f"/* {c} */" in text for c in comments)
    sta = run(["sta", "-no_init", "-exit", str(_tcl(tmp_path, path))], tmp_path)
    out = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "cells: 1" in out, out
    assert "Warning" not in out and "Error" not in out, out
    yosys = run(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert yosys.returncode == 0 and "ERROR" not in yosys.stdout + yosys.stderr, yosys.stdout


# == Merge ====================================================================================

def test_merge(tmp_path):
    h = make_header()
    a, b = tmp_path / "a.lib", tmp_path / "b.lib"
    write_cell_library(h, [make_cell("orsac_test__ha_1", 1)], a)
    write_cell_library(h, [make_cell("orsac_test__ha_2", 2)], b)
    out = merge_libraries(h, [a, b], tmp_path / "merged.lib")
    got = read_tables(out)
    assert {k[0] for k in got} == {"orsac_test__ha_1", "orsac_test__ha_2"}
    expect = {**read_tables(a), **read_tables(b)}
    assert got.keys() == expect.keys()
    for k, v in expect.items():
        np.testing.assert_array_equal(got[k], v)
    r = run(["sta", "-no_init", "-exit", str(_tcl(tmp_path, out))], tmp_path)
    assert "cells: 2" in r.stdout and "Warning" not in r.stdout + r.stderr, r.stdout + r.stderr

    c = tmp_path / "c.lib"
    write_cell_library(make_header(voltage=1.3, voltage_map=[("VPWR", 1.3), ("VGND", 0.0),
                                                             ("VPB", 1.3), ("VNB", 0.0)]),
                       [make_cell("orsac_test__ha_4", 4)], c)
    with pytest.raises(OrsacError, match="header does not match"):
        merge_libraries(h, [a, c], tmp_path / "bad.lib")
    with pytest.raises(OrsacError, match="appears twice"):
        merge_libraries(h, [a, b, a], tmp_path / "dup.lib")


def _tcl(folder, lib):
    tcl = folder / "count.tcl"
    tcl.write_text(f"read_liberty {lib}\nputs \"cells: [llength [get_lib_cells */*]]\"\n")
    return tcl


# == Validation ===============================================================================

def _broken(change):
    cell = make_cell()
    change(cell)
    return cell


def _sum_arc(cell, i=0):
    return cell.outputs[1].timing[i]


BAD_CELLS = {
    "missing table": (lambda c: setattr(_sum_arc(c), "cell_fall", None), "table cell_fall is missing"),
    "unsorted index": (lambda c: setattr(_sum_arc(c), "rise_transition",
                                         Table([0.071, 0.013, 0.42], LOAD, _sum_arc(c).rise_transition.values)),
                       "not strictly increasing"),
    "when without sdf_cond": (lambda c: setattr(_sum_arc(c), "sdf_cond", None),
                              "both set or both unset"),
    "related_pin not an input": (lambda c: setattr(_sum_arc(c), "related_pin", "COUT"),
                                 "not an input pin"),
    "duplicate group": (lambda c: c.outputs[1].timing.append(copy.deepcopy(_sum_arc(c, 1))),
                        "same \\(related_pin, timing_sense, when\\)"),
}


@pytest.mark.parametrize("case", sorted(BAD_CELLS))
def test_validation_refuses(case, tmp_path):
    change, message = BAD_CELLS[case]
    path = tmp_path / "bad.lib"
    with pytest.raises(OrsacError, match=message):
        write_cell_library(make_header(), [_broken(change)], path)
    assert not path.exists()
