# ---------------------------------------------------------------------------------------------
# test_histogram.py    error histogram figures by hand
# ---------------------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from orsac import OrsacError
from orsac.cli import main
from orsac.histogram import (EDGES_PCT, PLOT_EDGES_PCT, bin_counts, bin_index, bin_labels,
                             table_figures, corner_rows, markdown_lines, read_gate_rows,
                             write_png)

CASES = Path(__file__).resolve().parent / "cases"


def _build(tmp_path, corner="c1", stage="gate", **files):
    """A build folder holding gate rows: cell short name -> case file."""
    d = tmp_path / "build" / stage / corner
    d.mkdir(parents=True)
    for short, case in files.items():
        shutil.copy(CASES / case, d / f"{short}.csv")
    return tmp_path / "build"


# == Bins =====================================================================================

# An edge value goes to the bin nearer zero; just past it, to the next bin out.
@pytest.mark.parametrize("edge", EDGES_PCT)
def test_edge_values_go_to_the_bin_nearer_zero(edge):
    k = EDGES_PCT.index(edge)
    inner = k + 1 if edge < 0 else k
    outer = k if edge < 0 else k + 1
    assert bin_index([edge])[0] == inner
    assert bin_index([edge * (1 - 1e-9)])[0] == inner
    assert bin_index([edge * (1 + 1e-9)])[0] == outer


def test_bin_labels_show_the_edge_rule():
    labels = bin_labels()
    assert labels[0] == "below -10" and labels[-1] == "above 10"
    assert "[-10, -5)" in labels and "[-0.5, 0.5]" in labels and "(2, 5]" in labels
    assert len(labels) == len(EDGES_PCT) + 1


def test_bin_counts_by_hand():
    # cell_rise in %: -10.25 -10 -9.5 -5.5 -5 -4.5 -0.75 -0.5 0 0.5 0.75 4.5 5 5.5 10 10.5
    rows = read_gate_rows(CASES / "hist_bins.csv")
    f = table_figures(rows, "cell_rise")
    assert f["counts"] == [1, 3, 2, 0, 1, 3, 1, 0, 2, 2, 1]
    assert f["points"] == 16
    assert f["median_pct"] == pytest.approx(-0.25, abs=1e-12)
    assert f["worst_pct"] == pytest.approx(10.5, abs=1e-12)
    assert (f["floor_only"], f["misses"]) == (0, 7)


def test_plot_bins_add_up_to_the_text_bins():
    rows = read_gate_rows(CASES / "hist_bins.csv")
    pct = rows["error_pct"].to_numpy()
    fine = bin_counts(pct, PLOT_EDGES_PCT)
    coarse = bin_counts(pct)
    where = [0] + [PLOT_EDGES_PCT.index(e) + 1 for e in EDGES_PCT]
    assert [sum(fine[a:b]) for a, b in zip(where, where[1:] + [len(fine)])] == coarse


# == Error sign and size ======================================================================

def test_errors_land_on_their_own_side():
    # rise_transition: Liberty 3 % over ngspice; fall_transition: 1.5 % under
    rows = read_gate_rows(CASES / "hist_bins.csv")
    rise = table_figures(rows, "rise_transition")
    fall = table_figures(rows, "fall_transition")
    assert rise["counts"][EDGES_PCT.index(2.0) + 1] == 1          # (2, 5]
    assert rise["counts"][EDGES_PCT.index(-5.0) + 1] == 0         # [-5, -2)
    assert fall["counts"][EDGES_PCT.index(-2.0) + 1] == 1         # [-2, -1)
    assert fall["counts"][EDGES_PCT.index(1.0) + 1] == 0          # (1, 2]
    assert rise["worst_pct"] == pytest.approx(3.0, abs=1e-12)     # of ngspice, not Liberty
    assert rise["worst_ps"] == pytest.approx(11.71875, abs=1e-9)  # 3/256 ns
    assert fall["worst_pct"] == pytest.approx(-1.5, abs=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_the_largest_magnitude_sign_kept(reverse):
    # cell_rise: -6 % at A, +4 % at B; cell_fall: +6 % at A, -4 % at B
    rows = read_gate_rows(CASES / "hist_worst.csv")
    if reverse:
        rows = rows.iloc[::-1].reset_index(drop=True)
    rise = table_figures(rows, "cell_rise")
    fall = table_figures(rows, "cell_fall")
    assert rise["worst_pct"] == pytest.approx(-6.0, abs=1e-12)
    assert rise["worst_ps"] == pytest.approx(-23.4375, abs=1e-9)
    assert rise["worst_at"].startswith("fa_1 A->COUT positive_unate default")
    assert fall["worst_pct"] == pytest.approx(6.0, abs=1e-12)
    assert fall["worst_at"] == "fa_1 A->COUT positive_unate default (1.288 ns, 0.0541 pF)"


def test_floor_count_by_hand():
    # cell_fall at 20 ps: +7.5 % (1.5 ps), -7.5 %, +9.95 % (1.99 ps) pass by the floor only;
    # +10.05 % (2.01 ps) misses; +4.5 % passes by the 5 % bound
    rows = read_gate_rows(CASES / "hist_bins.csv")
    f = table_figures(rows, "cell_fall")
    assert (f["floor_only"], f["misses"], f["points"]) == (3, 1, 5)
    assert f["counts"] == [0, 1, 0, 0, 0, 0, 0, 0, 1, 2, 1]
    assert f["median_pct"] == pytest.approx(7.5, abs=1e-9)
    assert f["worst_pct"] == pytest.approx(10.05, abs=1e-9)
    assert f["worst_ps"] == pytest.approx(2.01, abs=1e-9)


# == Markdown and figure ======================================================================

def test_markdown_table_by_hand(tmp_path):
    rows = corner_rows(_build(tmp_path, fa_1="hist_bins.csv"), "c1", ["sky130_fd_sc_hd__fa_1"])
    lines = markdown_lines("c1", rows)
    assert lines[0].startswith("The unseen-point errors of fa_1 at c1 ")
    assert lines[1] == ""
    assert lines[2].startswith("| error % | delay rise (cell_rise) | delay fall (cell_fall) |")
    assert "| (5, 10] | 2 | 2 | 0 | 0 |" in lines
    assert "| [-2, -1) | 0 | 0 | 0 | 1 |" in lines
    assert "| median % | -0.25 | +7.50 | +3.00 | -1.50 |" in lines
    assert "| past 5 %, within 2 ps | 0 | 3 | 0 | 0 |" in lines
    assert "| misses | 7 | 1 | 0 | 0 |" in lines
    assert "| points | 16 | 5 | 1 | 1 |" in lines


def test_png_is_written(tmp_path):
    rows = read_gate_rows(CASES / "hist_bins.csv")
    out = tmp_path / "sub" / "errors_c1.png"
    write_png("c1", rows, out)
    data = out.read_bytes()
    assert len(data) > 1000
    assert data[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_writes_both_files_for_each_corner(tmp_path, capsys):
    b = _build(tmp_path, "c1", fa_1="hist_bins.csv")
    shutil.copytree(b / "gate" / "c1", b / "gate" / "c2")
    out = tmp_path / "out"
    rc = main(["histogram", "--corner", "c1", "--corner", "c2", "--cell", "fa_1",
               "--build", str(b), "--out-dir", str(out), "--netlist", "plain"])
    assert rc == 0
    for c in ("c1", "c2"):
        assert (out / f"errors_{c}.md").read_text().startswith(f"# Unseen-point errors at {c}")
        assert (out / f"errors_{c}.png").read_bytes()[:4] == b"\x89PNG"


def test_command_without_gate_rows_fails(tmp_path, capsys):
    rc = main(["histogram", "--corner", "c1", "--cell", "fa_1", "--build", str(tmp_path),
               "--out-dir", str(tmp_path / "out")])
    assert rc == 2 and "fa_1.csv" in capsys.readouterr().err
    assert not (tmp_path / "out" / "errors_c1.md").exists()


# == Bad input ================================================================================

@pytest.mark.parametrize("case,message", [
    ("hist_empty.csv", "is empty"),
    ("hist_header_only.csv", "holds no rows"),
    ("hist_missing_column.csv", "no column ngspice_ns"),
    ("hist_garbled_number.csv", "line 5: liberty_ns '0.37x5' is not a number"),
    ("hist_swapped_error.csv", "line 4: error_ns is not liberty_ns - ngspice_ns"),
    ("hist_unknown_table.csv", "line 6: table is not one of"),
    ("hist_zero_ngspice.csv", "line 7: ngspice_ns is zero"),
    ("hist_other_bound.csv", "line 3: allowed_ns is not 5 % or 2 ps"),
])
def test_bad_gate_rows_fail_naming_the_file(case, message):
    with pytest.raises(OrsacError) as e:
        read_gate_rows(CASES / case)
    assert case in str(e.value) and message in str(e.value)


def test_missing_gate_rows_fail(tmp_path):
    with pytest.raises(OrsacError, match="no gate rows .*none.csv"):
        read_gate_rows(tmp_path / "none.csv")


def test_a_class_with_no_point_fails(tmp_path):
    b = _build(tmp_path, fa_1="hist_one_class.csv")
    with pytest.raises(OrsacError, match="no cell_fall point at c1"):
        corner_rows(b, "c1", ["fa_1"])


def test_rows_of_another_cell_fail(tmp_path):
    b = _build(tmp_path, ha_1="hist_bins.csv")
    with pytest.raises(OrsacError, match="ha_1.csv holds rows of sky130_fd_sc_hd__fa_1"):
        corner_rows(b, "c1", ["ha_1"])


def test_no_cell_fails(tmp_path):
    with pytest.raises(OrsacError, match="no cell given"):
        corner_rows(tmp_path, "c1", [])


@pytest.mark.parametrize("cells", [["fa_1", "ha_1"], ["ha_1", "fa_1"]])
def test_cells_of_a_corner_are_pooled(tmp_path, cells):
    # ha_1 holds the rows of hist_worst.csv: cell_rise -6 %, +4 %; cell_fall +6 %, -4 %
    b = _build(tmp_path, fa_1="hist_bins.csv", ha_1="hist_ha_1.csv")
    rows = corner_rows(b, "c1", cells)
    assert len(rows) == 29
    rise = table_figures(rows, "cell_rise")
    assert rise["points"] == 18 and rise["worst_pct"] == pytest.approx(10.5, abs=1e-12)
    assert rise["worst_at"].startswith("fa_1 ")
    assert table_figures(rows, "rise_transition")["worst_pct"] == pytest.approx(3.0, abs=1e-12)
    assert markdown_lines("c1", rows)[0].startswith("The unseen-point errors of fa_1, ha_1 ")


def test_extracted_rows_come_from_gate_ext(tmp_path, capsys):
    # the plain rows of fa_1 lack cell_fall and would fail; the extracted rows pool to 29
    b = _build(tmp_path, stage="gate_ext", fa_1="hist_bins.csv", ha_1="hist_ha_1.csv")
    _build(tmp_path, fa_1="hist_one_class.csv")
    assert len(corner_rows(b, "c1", ["fa_1", "ha_1"], "extracted")) == 29
    with pytest.raises(OrsacError, match="no gate rows .*gate/c1/ha_1.csv"):
        corner_rows(b, "c1", ["ha_1"])
    out = tmp_path / "out"
    assert main(["histogram", "--corner", "c1", "--cell", "fa_1", "--cell", "ha_1",
                 "--netlist", "extracted", "--build", str(b), "--out-dir", str(out)]) == 0
    assert "| points | 18 |" in (out / "errors_c1.md").read_text()
    (b / "gate_ext" / "c1" / "ha_1.csv").unlink()
    with pytest.raises(OrsacError, match="no gate rows .*gate_ext/c1/ha_1.csv; run orsac gate "
                                         "--netlist extracted"):
        corner_rows(b, "c1", ["fa_1", "ha_1"], "extracted")
