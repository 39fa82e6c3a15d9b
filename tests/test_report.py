# ---------------------------------------------------------------------------------------------
# test_report.py    report figures by hand
# ---------------------------------------------------------------------------------------------
import re
from pathlib import Path

import pandas as pd
import pytest

from orsac import OrsacError
from orsac.report import settled_share

CASES = Path(__file__).parent / "cases"


def _rows(tmp_path, settled_a, tour_a, settled_b, tour_b, path=None):
    rows = []
    for cur, s, t in ((3, settled_a, tour_a), (2, settled_b, tour_b)):
        for hist, d in ((cur ^ 1, s), (0 if cur == 3 else 1, t)):   # hist == prev: settled
            rows.append(dict(pin="A", output="Y", changes=True, in_rise=cur == 3,
                             out_rise=cur == 3, cur=cur, prev=cur ^ 1, hist=hist,
                             slew=0.1, load=0.01, delay=d))
    p = path or tmp_path / "r.pkl"
    pd.DataFrame(rows).to_pickle(p)
    return p


@pytest.mark.parametrize("order", [0, 1])
def test_settled_share_by_hand(tmp_path, order):
    # entry 1: settled 110 ps against tour 100 ps (10 ps, 10 %); entry 2: settled 95 < 100
    a, b = ((110e-12, 100e-12), (95e-12, 100e-12))
    if order:
        a, b = b, a
    n, k, ps, pct = settled_share(_rows(tmp_path, *a, *b), "x")
    assert (n, k) == (2, 1)
    assert ps == pytest.approx(10.0) and pct == pytest.approx(10.0)


def test_settled_share_needs_its_rows(tmp_path):
    with pytest.raises(OrsacError, match="missing"):
        settled_share(tmp_path / "none.pkl", "x")


def test_settled_share_names_rows_cut_short_or_without_a_column(tmp_path):
    path = _rows(tmp_path, 110e-12, 100e-12, 95e-12, 100e-12)
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(OrsacError, match=f"the measured rows {path} does not unpickle"):
        settled_share(path, "x")
    pd.read_pickle(_rows(tmp_path, 1, 1, 1, 1)).drop(columns="hist").to_pickle(path)
    with pytest.raises(OrsacError, match=f"the measured rows {path} has no column hist"):
        settled_share(path, "x")


def _wider_case(tmp_path, delay_factor, wider):
    import json
    (tmp_path / "lim.limits.toml").write_text(
        'kind = "models"\n[[corner]]\nname = "c1"\n[library]\ncells = ["x__a_1"]\n')
    text = 'include = "signoff/lim.limits.toml"\n'
    if wider is not None:
        text += f'[models]\nwider = {{ delay = {{ factor = {wider}, reason = "r" }} }}\n'
    (tmp_path / "cfg.toml").write_text(text)
    d = tmp_path / "build" / "char" / "c1"
    d.mkdir(parents=True)
    spread = [dict(table="cell_rise", quantity="delay", factor=delay_factor),
              dict(table="rise_transition", quantity="slew", factor=0.5)]
    (d / "a_1.json").write_text(json.dumps(dict(spread=spread)))
    from orsac.report import check_wider
    return check_wider(tmp_path / "cfg.toml", tmp_path / "build")


@pytest.mark.parametrize("factor,wider,ok", [
    (1.13, 1.15, True),         # covered, rounded up by less than a step
    (1.16, 1.15, False),        # just past the configured factor
    (1.00, None, True),         # at the bound: no wider needed
    (1.01, None, False),        # just past the bound with no wider
    (0.90, 1.15, False),        # a wider with no measured reason
    (1.13, 1.50, False),        # a wider larger than the measurement needs
    (2.01, 2.0, False),         # past signoff's 2: a 'tool:' row
])
def test_wider_just_past_each_limit(tmp_path, factor, wider, ok):
    problems = _wider_case(tmp_path, factor, wider)
    assert (problems == []) == ok, problems


@pytest.mark.parametrize("order", [0, 1])
def test_needed_wider_takes_the_largest_cell_in_either_order(tmp_path, order):
    import json
    from orsac.report import needed_wider
    cells = ["x__a_1", "x__b_1"] if order == 0 else ["x__b_1", "x__a_1"]
    (tmp_path / "lim.limits.toml").write_text(
        f'kind = "models"\n[[corner]]\nname = "c1"\n[library]\ncells = {json.dumps(cells)}\n')
    (tmp_path / "cfg.toml").write_text('include = "signoff/lim.limits.toml"\n')
    d = tmp_path / "build" / "char" / "c1"
    d.mkdir(parents=True)
    for short, f in (("a_1", 1.3), ("b_1", 0.7)):
        (d / f"{short}.json").write_text(json.dumps(dict(spread=[
            dict(table="cell_rise", quantity="delay", factor=f),
            dict(table="rise_transition", quantity="slew", factor=2.0 - f)])))
    need = needed_wider(tmp_path / "cfg.toml", tmp_path / "build")
    assert need["delay"][0] == pytest.approx(1.3) and need["delay"][1].startswith("a_1")
    assert need["slew"][0] == pytest.approx(1.3) and need["slew"][1].startswith("b_1")


def test_needed_wider_without_a_slew_spread_fails(tmp_path):
    import json
    from orsac import OrsacError
    from orsac.report import needed_wider
    (tmp_path / "lim.limits.toml").write_text(
        'kind = "models"\n[[corner]]\nname = "c1"\n[library]\ncells = ["x__a_1"]\n')
    (tmp_path / "cfg.toml").write_text('include = "signoff/lim.limits.toml"\n')
    d = tmp_path / "build" / "char" / "c1"
    d.mkdir(parents=True)
    (d / "a_1.json").write_text(json.dumps(dict(spread=[
        dict(table="cell_rise", quantity="delay", factor=1.3)])))
    with pytest.raises(OrsacError, match="no slew history spread"):
        needed_wider(tmp_path / "cfg.toml", tmp_path / "build")


# == Deck layout cost =========================================================================

def _cost_run(folder, cpu, slews=7, loads=7, **extra):
    import json
    p = folder / "char" / "tt_025C_1v20" / "fa_1.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(dict(cpu_s=cpu, processes=8, slews=[0.1] * slews,
                                 loads=[0.01] * loads, source_corner="tt_025C_1v80", **extra)))
    return folder


def test_cost_by_hand(tmp_path):
    # fa_1: 264 tour windows and 24 settled starts a load, 7 x 7 grid: 14,112 copy-windows.
    # 635 s is 45.0 ms a copy-window; 296 s is 21.0 ms and 0.47 of the first run.
    from orsac.report import cost_section
    old = _cost_run(tmp_path / "old", 635.0)
    new = _cost_run(tmp_path / "new", 296.0, layout="alter", options="reltol=1e-4")
    text = cost_section([("old", old), ("new", new)], "tt_025C_1v20",
                        ["sky130_fd_sc_hd__fa_1"], "make cost", "abc1234")
    rows = [r for r in text.splitlines() if r.startswith("| fa_1")]
    assert rows[0].split(" | ")[2:] == ["not recorded", "not recorded", "8", "635", "14112",
                                        "45.0", "1.00 |"]
    assert rows[1].split(" | ")[2:] == ["alter", "reltol=1e-4", "8", "296", "14112", "21.0",
                                        "0.47 |"]


def test_cost_counts_the_gained_points(tmp_path):
    # one slew point gained: 8 x 7 x 288 = 16,128 copy-windows
    from orsac.report import cost_section
    a = _cost_run(tmp_path / "a", 100.0, slews=8)
    b = _cost_run(tmp_path / "b", 100.0)
    text = cost_section([("a", a), ("b", b)], "tt_025C_1v20", ["fa_1"], "make cost", "abc1234")
    assert "| 16128 |" in text and "| 14112 |" in text


def test_cost_needs_two_runs_and_each_summary(tmp_path):
    from orsac.report import cost_section
    a = _cost_run(tmp_path / "a", 100.0)
    with pytest.raises(OrsacError, match="two runs"):
        cost_section([("a", a)], "tt_025C_1v20", ["fa_1"], "make cost", "abc1234")
    with pytest.raises(OrsacError, match="missing"):
        cost_section([("a", a), ("b", tmp_path / "b")], "tt_025C_1v20", ["fa_1"], "make cost", "abc1234")


def test_cost_run_spec_must_name_label_and_folder(tmp_path):
    from orsac.cli import main
    assert main(["cost", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--run", "nolabel",
                 "--run", "b=x", "--command", "c", "--commit", "abc1234", "--out", str(tmp_path / "o.md")]) == 2


# == Corners and the device models' range =====================================================

def _summary(build, corner, short, temp, note):
    import json
    p = build / "char" / corner / f"{short}.json"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(dict(temp=temp, temperature_note=note)))


HOT = "temperature 150 C lies outside -40..125 C: an extrapolation of the device models"


def test_a_corner_outside_the_models_range_is_named(tmp_path):
    from orsac.report import corner_lines
    for short in ("fa_1", "o2bb2ai_1"):
        _summary(tmp_path, "tt_025C_1v20", short, 25, "")
        _summary(tmp_path, "tt_150C_1v20", short, 150, HOT)
    lines = corner_lines(tmp_path, ["tt_025C_1v20", "tt_150C_1v20"], ["fa_1", "o2bb2ai_1"])
    assert lines[-2:] == ["| tt_025C_1v20 | 25 | within their -40..125 C |",
                          f"| tt_150C_1v20 | 150 | {HOT} |"]


def test_corner_lines_need_one_temperature_a_corner_and_the_fields(tmp_path):
    from orsac.report import corner_lines
    _summary(tmp_path, "tt_025C_1v20", "fa_1", 25, "")
    _summary(tmp_path, "tt_025C_1v20", "o2bb2ai_1", 150, HOT)
    with pytest.raises(OrsacError, match="different temperatures"):
        corner_lines(tmp_path, ["tt_025C_1v20"], ["fa_1", "o2bb2ai_1"])
    (tmp_path / "char" / "tt_025C_1v20" / "fa_1.json").write_text('{"temp": 25}')
    with pytest.raises(OrsacError, match="no temperature_note"):
        corner_lines(tmp_path, ["tt_025C_1v20"], ["fa_1"])


# == Library sections =========================================================================

def test_wider_factor_rounds_up_past_the_bound():
    from orsac.report import wider_factor
    assert wider_factor(1.0) is None
    assert wider_factor(0.4) is None
    assert wider_factor(1.0001) == 1.05
    assert wider_factor(1.05) == 1.05
    assert wider_factor(1.0501) == 1.10
    assert wider_factor(2.01) == 2.05


def _library_build(tmp_path, factors, cpu):
    """Two cells at one corner: spread factors (delay) and CPU a stage."""
    import json
    b = tmp_path / "build"
    for (short, f), (c, g, r) in zip(factors, cpu):
        for stage, s in (("char", c), ("gate", g), ("ranked", r)):
            d = b / stage / "c1"
            d.mkdir(parents=True, exist_ok=True)
            body = dict(cpu_s=s, cached_decks=1)
            if stage == "char":
                body["check_cpu_s"] = s / 10
                body["spread"] = [dict(table="cell_fall", quantity="delay", factor=f,
                                       spread_pct=f * 5, spread_ps=f * 2),
                                  dict(table="fall_transition", quantity="slew", factor=0.3,
                                       spread_pct=1.5, spread_ps=0.6)]
            (d / f"{short}.json").write_text(json.dumps(body))
    return b


@pytest.mark.parametrize("order", [0, 1])
def test_spread_lines_take_the_largest_cell(tmp_path, order):
    from orsac.report import spread_lines
    factors = [("a_1", 1.12), ("b_1", 0.7)]
    if order:
        factors = factors[::-1]
    b = _library_build(tmp_path, factors, [(1, 1, 1), (1, 1, 1)])
    lines = spread_lines(b, ["c1"], ["x__a_1", "x__b_1"])
    delay = next(l for l in lines if l.startswith("| c1 | delay"))
    assert "| 1.12 |" in delay and "a_1 cell_fall" in delay and delay.endswith("| 1.15 |")
    slew = next(l for l in lines if l.startswith("| c1 | slew"))
    assert slew.endswith("| none |")


# the section, what a stage summary holds instead, what the error says
@pytest.mark.parametrize("section,stage,text,says", [
    ("cpu_lines",    "ranked", "[]",                                "is not a JSON object"),
    ("cpu_lines",    "char",   '{"cpu_s": 1, "spr',                 "is cut short"),
    ("spread_lines", "char",   '{"spread": [{"quantity": "slew", "factor": 0.3}, '
                               '{"quantity": "slew"}]}',            "has no 'factor'"),
])
def test_a_bad_stage_summary_is_named(tmp_path, section, stage, text, says):
    from orsac import report
    b = _library_build(tmp_path, [("a_1", 1)], [(1, 1, 1)])
    path = b / stage / "c1" / "a_1.json"
    path.write_text(text)
    with pytest.raises(OrsacError, match=says) as e:
        getattr(report, section)(b, ["c1"], ["x__a_1"])
    assert str(path) in str(e.value)


def test_spread_past_signoffs_two_is_a_tool_row(tmp_path):
    from orsac.report import spread_lines
    b = _library_build(tmp_path, [("a_1", 2.31)], [(1, 1, 1)])
    delay = next(l for l in spread_lines(b, ["c1"], ["x__a_1"]) if "| delay |" in l)
    assert delay.endswith("| tool: 2.35 |")


def test_cpu_lines_by_hand(tmp_path):
    from orsac.report import cpu_lines
    b = _library_build(tmp_path, [("a_1", 1), ("b_1", 1)], [(600, 60, 30), (1200, 90, 20)])
    lines = cpu_lines(b, ["c1"], ["x__a_1", "x__b_1"])
    # 600 + 1200 = 1800 (checks 60 + 120 = 180), 60 + 90 = 150, 30 + 20 = 50: 2000 s =
    # 33.3 CPU-min, 6 cached decks
    assert "| c1 | 1800 | 180 | 150 | 50 | 33.3 | 6 |" in lines
    assert lines[-1].startswith("The whole library took 0.56 CPU-hours")


def test_cpu_lines_need_every_summary(tmp_path):
    from orsac.report import cpu_lines
    b = _library_build(tmp_path, [("a_1", 1)], [(1, 1, 1)])
    (b / "ranked" / "c1" / "a_1.json").unlink()
    with pytest.raises(OrsacError, match="missing"):
        cpu_lines(b, ["c1"], ["x__a_1"])


# == CI report ================================================================================

def _ci_config(folder, name, cells, corners, netlist="plain"):
    """A sign-off configuration and its limits file, as signoff/NAME.toml has them."""
    import json
    body = "".join(f'[[corner]]\nname = "{c}"\n' for c in corners)
    parasitics = 'parasitics = "c"\n' if netlist == "extracted" else ""
    (folder / f"{name}.limits.toml").write_text(
        f'kind = "models"\n{body}[library]\ncells = {json.dumps(cells)}\n{parasitics}')
    (folder / f"{name}.toml").write_text(f'include = "signoff/{name}.limits.toml"\n')
    return folder / f"{name}.toml"


def _ci_run(build, short, corner, measure=(10.0, 2.0), cpu=(200.0, 40.0), netlist="plain"):
    """Run summary, gate verdict and measured rows of one cell-corner."""
    import json
    from orsac.build import STAGE_SUFFIX
    for stage, m, c in (("char", measure[0], cpu[0]), ("gate", measure[1], cpu[1])):
        d = build / (stage + STAGE_SUFFIX[netlist]) / corner
        d.mkdir(parents=True, exist_ok=True)
        body = dict(processes=3, cpu_s=c, cached_decks=0, measure_s=m, orsac_commit="abc1234",
                    ngspice="ngspice-45")
        if m is None:
            del body["measure_s"]
        if stage == "char":
            body.update(temp=25, temperature_note="", added_slews=[], added_loads=[],
                        when_arcs=2, hazards=0, glitches=1,
                        spread=[dict(table="cell_rise", spread_pct=1.0, spread_ps=0.5,
                                     factor=0.2)])
            _rows(None, 110e-12, 100e-12, 95e-12, 100e-12, path=d / f"{short}.pkl")
        else:
            body["tables"] = [dict(table="cell_rise", points=4, worst_error_pct=1.0,
                                    worst_error_ps=0.5, ratio=0.2, at="A->Y")]
        (d / f"{short}.json").write_text(json.dumps(body))


@pytest.fixture
def ci(tmp_path, monkeypatch):
    """fa_1 at c1 and c2 (ci_sample, PASS), o2bb2ai_1 at c2 (ci_sample_o2bb2ai_1, FAIL)."""
    import json
    from orsac import report
    monkeypatch.setattr(report, "SIGNOFF_OUT", tmp_path / "so")
    fa = _ci_config(tmp_path, "ci_sample", ["x__fa_1"], ["c1", "c2"])
    o2 = _ci_config(tmp_path, "ci_sample_o2bb2ai_1", ["x__o2bb2ai_1"], ["c2"])
    for name, verdict, figures in (("ci_sample", "PASS", {"kit_median_error_c1_plain_pct": 16.24}),
                                   ("ci_sample_o2bb2ai_1", "FAIL", {})):
        d = tmp_path / "so" / name
        d.mkdir(parents=True)
        (d / "report.json").write_text(json.dumps(dict(version="1.6c", verdict=verdict,
                                                       checks={}, figures=figures)))
    build = tmp_path / "build"
    for short, corner in (("fa_1", "c1"), ("fa_1", "c2"), ("o2bb2ai_1", "c2")):
        _ci_run(build, short, corner)
    return fa, o2, build


def _cell_rows(text):
    """(cell, corner) of the per cell-corner table, in its order."""
    head = text.index("| cell | corner | sign-off items | when arcs")
    rows = text[head:].split("\n\n")[0].splitlines()[2:]
    return [tuple(r.split(" | ")[:2]) for r in rows]


@pytest.mark.parametrize("order", [0, 1])
def test_two_configurations_in_one_report_in_either_order(ci, order):
    # each configuration's verdict line, its pairs in its own order, corners once each
    from orsac.report import render_ci
    fa, o2, build = ci
    configs = [fa, o2] if order == 0 else [o2, fa]
    text = render_ci(configs, build)
    assert text.startswith("# CI sample: characterisation and sign-off summary\n")
    verdicts = [l for l in text.splitlines() if l.startswith("Sign-off (")]
    expected = ["Sign-off (`signoff run signoff/ci_sample.toml`, signoff 1.6c): **PASS**.",
                "Sign-off (`signoff run signoff/ci_sample_o2bb2ai_1.toml`, signoff 1.6c): "
                "**FAIL**."]
    assert verdicts == (expected if order == 0 else expected[::-1])
    fa_rows = [("| fa_1", "c1"), ("| fa_1", "c2")]
    assert _cell_rows(text) == (fa_rows + [("| o2bb2ai_1", "c2")] if order == 0 else
                                [("| o2bb2ai_1", "c2")] + fa_rows)
    corners = [l.split(" | ")[0] for l in text.splitlines() if l.endswith("-40..125 C |")]
    assert corners == (["| c1", "| c2"] if order == 0 else ["| c2", "| c1"])
    assert "- kit_median_error_c1_plain_pct = 16.24 % (bound 25 % for plain netlists)" in text
    assert text.count("| 2 | 1 | 10.00 | 10.00 |") == 3          # settled start, each pair
    assert "Second review" not in text


@pytest.mark.parametrize("measure,shown", [
    ((10.0, 2.0), "| 10.0 + 2.0 | 0.05 |"),                    # 12.0 / 240 = 0.05
    ((20.0, 3.9), "| 20.0 + 3.9 | 0.10 |"),                    # 23.9 / 240 = 0.0996, under
    ((20.0, 4.0), "| 20.0 + 4.0 | 0.10, past the bound |"),    # 24.0 / 240 = 0.1, not under
])
def test_measuring_time_against_ngspice_by_hand(ci, measure, shown):
    # ngspice 200 s (char) + 40 s (gate) = 240 s
    from orsac.report import render_ci
    fa, _, build = ci
    _ci_run(build, "fa_1", "c1", measure=measure)
    row = next(l for l in render_ci([fa], build).splitlines() if l.startswith("| fa_1 | c1 | no"))
    assert f"| 200 + 40 {shown}" in row


def test_measuring_time_needs_measure_s_and_ngspice_cpu(ci):
    from orsac.report import measure_share, render_ci
    fa, _, build = ci
    _ci_run(build, "fa_1", "c2", measure=(None, 2.0))
    with pytest.raises(OrsacError, match="fa_1 at c2 has no measure_s"):
        render_ci([fa], build)
    with pytest.raises(OrsacError, match="no ngspice CPU"):
        measure_share(1.0, 0.0, "fa_1 at c1")


def test_a_missing_signoff_report_names_its_configuration(ci, tmp_path):
    from orsac.report import render_ci
    fa, o2, build = ci
    (tmp_path / "so" / "ci_sample_o2bb2ai_1" / "report.json").unlink()
    with pytest.raises(OrsacError, match="sign-off report of ci_sample_o2bb2ai_1"):
        render_ci([fa, o2], build)


def test_made_by_knows_both_ci_configurations(ci, tmp_path):
    from orsac.report import MADE_BY, render_ci
    assert MADE_BY["ci_sample_o2bb2ai_1"] == MADE_BY["ci_sample"]
    assert MADE_BY["ci_sample"].startswith("`make test`")
    fa, _, build = ci
    nokit = _ci_config(tmp_path, "nokit_sample", ["x__fa_1"], ["c1"])
    (tmp_path / "so" / "nokit_sample").mkdir()
    (tmp_path / "so" / "nokit_sample" / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(OrsacError, match="no command is known to make configuration nokit"):
        render_ci([fa, nokit], build)


# == Commits ==================================================================================

def _git(repo, *args) -> str:
    import subprocess
    return subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True,
                          text=True).stdout.strip()


def test_a_report_from_a_modified_tree_says_so(ci, tmp_path, monkeypatch):
    from orsac import provenance
    from orsac.cli import main
    fa, o2, build = ci
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    repo = tmp_path / "repo"
    repo.mkdir()
    for args in (["init", "-q"], ["config", "user.name", "test"],
                 ["config", "user.email", "test@localhost"], ["config", "commit.gpgsign", "false"]):
        _git(repo, *args)
    (repo / "a.py").write_text("x = 1\n")
    _git(repo, "add", ".")
    _git(repo, "commit", "-q", "-m", "one")
    (repo / "a.py").write_text("x = 2\n")
    monkeypatch.setattr(provenance, "commit_text", lambda: provenance.read_commit(repo))
    out = tmp_path / "ci.md"
    assert main(["report", "--config", str(fa), "--config", str(o2), "--build", str(build),
                 "--out", str(out)]) == 0
    head = _git(repo, "rev-parse", "--short", "HEAD")
    made_by = out.read_text().splitlines()[2]
    assert made_by.endswith(f"The runs were made at commit abc1234 with ngspice-45, as their "
                            f"summaries name them, and this report by orsac/report.py at "
                            f"commit {head} (work tree modified).")


@pytest.mark.parametrize("order", [0, 1])
def test_runs_at_two_commits_are_both_named_in_either_order(order):
    from orsac.report import runs_text
    runs = [(dict(orsac_commit="abc1234", ngspice="ngspice-45"), "fa_1 at c1 (char)"),
            (dict(orsac_commit="def5678 (work tree modified)", ngspice="ngspice-45"),
             "fa_1 at c1 (gate)")]
    text = runs_text(runs[::-1] if order else runs)
    commits = ["abc1234", "def5678 (work tree modified)"]
    assert text == (f"commits {' and '.join(commits[::-1] if order else commits)} with "
                    f"ngspice-45")


@pytest.mark.parametrize("built_at,ok", [("abc1234", True), ("abc1235", False)])
def test_built_at_must_be_the_commit_the_runs_name(built_at, ok):
    from orsac.report import runs_text
    runs = [(dict(orsac_commit="abc1234", ngspice="ngspice-45"), "fa_1 at c1 (char)")]
    if ok:
        assert runs_text(runs, built_at) == "commit abc1234 with ngspice-45"
    else:
        with pytest.raises(OrsacError, match="not at commit abc1235"):
            runs_text(runs, built_at)


@pytest.mark.parametrize("field", ["orsac_commit", "ngspice"])
def test_a_run_summary_without_its_commit_fails(ci, field):
    import json
    from orsac.report import render_ci
    fa, _, build = ci
    path = build / "gate" / "c2" / "fa_1.json"
    body = json.loads(path.read_text())
    del body[field]
    path.write_text(json.dumps(body))
    with pytest.raises(OrsacError, match=f"fa_1 at c2 \\(gate\\) has no {field}"):
        render_ci([fa], build)


# == CI stages ================================================================================

def test_stage_budgets_total_56_minutes():
    from orsac.report import STAGE_BUDGET_MIN
    assert sum(STAGE_BUDGET_MIN.values()) == 56


def test_stage_budgets_of_each_stage():
    from orsac.report import STAGE_BUDGET_MIN
    assert STAGE_BUDGET_MIN == {"install": 1, "unit-tests": 3, "ci-samples": 34, "mis": 3,
                                "chains": 4, "estimators": 4, "power": 3, "signoff": 3,
                                "report": 1}


def test_every_stage_of_ci_sh_has_a_budget():
    from orsac.report import STAGE_BUDGET_MIN
    script = (Path(__file__).parent / "ci.sh").read_text()
    stages = re.findall(r"^stage_start (\S+)$", script, re.M)
    assert stages == ["install", "unit-tests", "ci-samples", "signoff", "report"]
    assert set(stages) <= set(STAGE_BUDGET_MIN)


def test_stages_just_within_and_just_past_their_budgets():
    # install 60 s on 1 min: at its budget, within. unit-tests 181 s on 3 min: 1 s past,
    # rounded up to 0.1 min. ci-samples 2039 s on 34 min: 1 s short. Total 2280 s on
    # 1 + 3 + 34 = 38 min: at its budget, within.
    from orsac.report import stage_lines
    lines = stage_lines(CASES / "report_stages.tsv")
    assert lines[-4:] == ["| install | 1.0 | 1 | yes |",
                          "| unit-tests | 3.0 | 3 | past by 0.1 min |",
                          "| ci-samples | 34.0 | 34 | yes |",
                          "| total | 38.0 | 38 | yes |"]


def test_stages_past_in_total():
    # install 59 s, 1 s short. unit-tests 180 s, at its budget. ci-samples 2042 s, 2 s past.
    # Total 2281 s on 38 min: 1 s past.
    from orsac.report import stage_lines
    lines = stage_lines(CASES / "report_stages_total.tsv")
    assert lines[-4:] == ["| install | 1.0 | 1 | yes |",
                          "| unit-tests | 3.0 | 3 | yes |",
                          "| ci-samples | 34.0 | 34 | past by 0.1 min |",
                          "| total | 38.0 | 38 | past by 0.1 min |"]


@pytest.mark.parametrize("case,message", [
    ("report_stages_unknown.tsv", "stage 'history-spread', which has no budget"),
    ("report_stages_old_name.tsv", "stage 'extracted-sample', which has no budget"),
    ("report_stages_budget.tsv", "budget of 20 min, the specification 34 min"),
    ("report_stages_garbled.tsv", "line 2 is not NAME<TAB>SECONDS<TAB>BUDGET_MINUTES"),
    ("report_stages_twice.tsv", "lists stage install twice"),
    ("report_stages_negative.tsv", "line 1 has no wall time"),
    ("report_stages_empty.tsv", "are empty"),
    ("report_stages_missing.tsv", "are missing"),
])
def test_stages_refuse_bad_files(case, message):
    from orsac.report import stage_lines
    with pytest.raises(OrsacError, match=message):
        stage_lines(CASES / case)


# == Slowest unit tests =======================================================================

def test_durations_section_from_a_short_sample():
    # three duration lines in the fenced block; the hidden count and pytest's tally stay out
    from orsac.report import duration_lines
    lines = duration_lines(CASES / "report_durations.txt")
    assert lines[0].startswith("The 3 slowest unit tests")
    assert lines[2:] == ["```", "73.60s call     tests/test_sim.py::test_x[tt_025C_1v80]",
                         "41.02s call     tests/test_sim.py::test_x[tt_025C_1v20]",
                         "2.51s setup    tests/test_gate.py::test_points", "```"]


@pytest.mark.parametrize("case,message", [
    ("report_durations_no_heading.txt", "no 'slowest 15 durations' heading"),
    ("report_durations_none.txt", "holds 0 durations"),
    ("report_durations_sixteen.txt", "holds 16 durations"),
    ("report_durations_garbled.txt", "not a duration: '41.02 call"),
    ("report_durations_missing.txt", "are missing"),
])
def test_durations_refuse_bad_files(case, message):
    from orsac.report import duration_lines
    with pytest.raises(OrsacError, match=message):
        duration_lines(CASES / case)


# == The report command =======================================================================

def test_ci_report_command_over_two_configurations(ci, tmp_path):
    from orsac.cli import main
    fa, o2, build = ci
    out = tmp_path / "ci.md"
    assert main(["report", "--config", str(fa), "--config", str(o2), "--build", str(build),
                 "--out", str(out), "--stages", str(CASES / "report_stages.tsv"),
                 "--durations", str(CASES / "report_durations.txt")]) == 0
    text = out.read_text()
    assert "## CI stages" in text and "## Slowest unit tests" in text
    assert text.index("## Settled start") < text.index("## CI stages")


@pytest.mark.parametrize("extra", [["--config", "b.toml"],
                                   ["--stages", str(CASES / "report_stages.tsv")]])
def test_library_report_takes_one_configuration_and_no_ci_sections(tmp_path, capsys, extra):
    from orsac.cli import main
    assert main(["report", "--config", "a.toml", "--out", str(tmp_path / "r.md"),
                 "--png-dir", str(tmp_path / "png")] + extra) == 2
    assert "library report" in capsys.readouterr().err


# == Netlist of a configuration ===============================================================

def _spread_run(build, stage, short, factor):
    import json
    d = build / stage / "c1"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{short}.json").write_text(json.dumps(dict(spread=[
        dict(table="cell_rise", quantity="delay", factor=factor),
        dict(table="rise_transition", quantity="slew", factor=0.5)])))


def test_needed_wider_reads_the_runs_of_the_extracted_netlist(tmp_path):
    # char_ext holds 1.3 and char 0.7: the extracted configuration needs 1.3
    from orsac.report import needed_wider
    cfg = _ci_config(tmp_path, "cfg_ext", ["x__a_1"], ["c1"], "extracted")
    b = tmp_path / "build"
    _spread_run(b, "char_ext", "a_1", 1.3)
    _spread_run(b, "char", "a_1", 0.7)
    assert needed_wider(cfg, b)["delay"][0] == pytest.approx(1.3)
    (b / "char_ext" / "c1" / "a_1.json").unlink()
    with pytest.raises(OrsacError, match="char_ext/c1/a_1.json is missing"):
        needed_wider(cfg, b)


def test_wider_command_judges_the_extracted_runs(tmp_path, capsys):
    # the plain run's 1.5 would need a wider factor; the extracted run's 0.9 needs none
    from orsac.cli import main
    cfg = _ci_config(tmp_path, "cfg_ext", ["x__a_1"], ["c1"], "extracted")
    b = tmp_path / "build"
    _spread_run(b, "char_ext", "a_1", 0.9)
    _spread_run(b, "char", "a_1", 1.5)
    assert main(["wider", "--config", str(cfg), "--build", str(b)]) == 0
    assert "the runs from the extracted netlists" in capsys.readouterr().err


def test_ci_report_takes_the_extracted_sample_beside_the_plain_ones(ci, tmp_path):
    # fa_1 at c1 from both netlists: the extracted run's CPU (300 + 60 s) on its own row
    import json
    from orsac.report import MADE_BY, render_ci
    fa, o2, build = ci
    ext = _ci_config(tmp_path, "ci_sample_ext", ["x__fa_1"], ["c1"], "extracted")
    (tmp_path / "so" / "ci_sample_ext").mkdir()
    (tmp_path / "so" / "ci_sample_ext" / "report.json").write_text(json.dumps(dict(
        version="1.6c", verdict="PASS", checks={}, figures={"kit_median_error_c1_c_pct": 8.0})))
    _ci_run(build, "fa_1", "c1", cpu=(300.0, 60.0), netlist="extracted")
    text = render_ci([fa, o2, ext], build)
    assert MADE_BY["ci_sample_ext"] == MADE_BY["ci_sample"]
    assert "- kit_median_error_c1_c_pct = 8.00 % (bound 10 % for extracted netlists)" in text
    assert _cell_rows(text)[-1] == ("| fa_1 (extracted)", "c1")
    row = next(l for l in text.splitlines() if l.startswith("| fa_1 (extracted) | c1 | no"))
    assert "| 300 + 60 |" in row
    corners = [l.split(" | ")[0] for l in text.splitlines() if l.endswith("-40..125 C |")]
    assert corners == ["| c1", "| c2"]
    assert text.count("| 2 | 1 | 10.00 | 10.00 |") == 4


@pytest.mark.parametrize("netlist,value,past", [
    ("extracted", 10.0, False),        # at the bound
    ("extracted", 10.01, True),        # just past it
    ("plain", 25.0, False),
    ("plain", 25.01, True),
    ("plain", 10.01, False),           # a plain figure is not judged on the extracted bound
])
def test_kit_median_bound_per_netlist(netlist, value, past):
    from orsac.report import KIT_MEDIAN_BOUND_PCT, signoff_lines
    assert KIT_MEDIAN_BOUND_PCT == {"plain": 25, "extracted": 10}
    so = dict(version="1.6c", verdict="PASS", figures={"kit_median_error_c1_x_pct": value})
    line = signoff_lines("cfg", so, netlist)[-1]
    bound = KIT_MEDIAN_BOUND_PCT[netlist]
    assert line == (f"- kit_median_error_c1_x_pct = {value:.2f} % (bound {bound} % for "
                    f"{netlist} netlists)" + (", past the bound" if past else ""))


# == Plain against extracted netlists =========================================================

PLAIN_LIB = CASES / "report_ext_plain.lib"
EXTRACTED_LIB = CASES / "report_ext_extracted.lib"


def test_median_change_by_hand():
    # A->Y is in both; the plain grid is 0.01, 0.1, 0.5 by 0.001, 0.01 and the extracted one
    # 0.01, 0.05, 0.1 by 0.001, 0.005, 0.01, so 4 points are common.
    # cell_rise:       plain 0.1, 0.2, 0.3, 0.4 median 0.25; extracted 0.11, 0.22, 0.33, 0.44
    #                  median 0.275: +10 %. Every point taken would give 0.35 and 0.5.
    # cell_fall:       0.2, 0.2, 0.4, 0.4 (0.3) against 0.16, 0.16, 0.32, 0.32 (0.24): -20 %
    # rise_transition: 0.05, 0.05, 0.1, 0.1 (0.075) against 0.06, 0.06, 0.12, 0.12 (0.09): +20 %
    # fall_transition: 0.04, 0.04, 0.08, 0.08 (0.06) against 0.03, 0.03, 0.06, 0.06 (0.045):
    #                  -25 %
    from orsac.report import median_change
    change = median_change(PLAIN_LIB, EXTRACTED_LIB, "rx_fa")
    for kind, pct in (("cell_rise", 10), ("cell_fall", -20), ("rise_transition", 20),
                      ("fall_transition", -25)):
        assert change[kind][0] == pytest.approx(pct, abs=1e-9)
        assert change[kind][1] == 4


def test_an_arc_in_one_library_only_is_left_out(tmp_path):
    # B->Y (plain) and A->Y when !B (extracted), every entry 3, are in one library each. Taken
    # in, B->Y would move the plain cell_rise median to 1.7. Without the when arc the changes
    # stay the same.
    import re
    from orsac.report import median_change
    change = median_change(PLAIN_LIB, EXTRACTED_LIB, "rx_fa")
    assert (change["in both"], change["in one only"]) == (1, 2)
    trimmed = tmp_path / "trimmed.lib"
    trimmed.write_text(re.sub(r'      timing \(\) \{\n[^{]*when : "!B";.*?\n      \}\n', "",
                              EXTRACTED_LIB.read_text(), count=1, flags=re.S))
    again = median_change(PLAIN_LIB, trimmed, "rx_fa")
    assert (again["in both"], again["in one only"]) == (1, 1)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert again[kind] == change[kind]


@pytest.mark.parametrize("plain,extracted,cell,message", [
    ("none.lib", EXTRACTED_LIB, "rx_fa", "none.lib: cannot read"),
    (PLAIN_LIB, "none.lib", "rx_fa", "none.lib: cannot read"),
    (PLAIN_LIB, EXTRACTED_LIB, "rx_absent", "holds no cell rx_absent"),
    (PLAIN_LIB, EXTRACTED_LIB, "rx_nogrid", "rx_nogrid has no cell_rise entry"),
    (PLAIN_LIB, EXTRACTED_LIB, "rx_nokind", "rx_nokind has no fall_transition entry"),
    (PLAIN_LIB, "garbled.lib", "rx_fa", "does not parse"),
])
def test_median_change_fails_without_a_library_or_a_common_entry(tmp_path, plain, extracted,
                                                                cell, message):
    from orsac.report import median_change
    (tmp_path / "garbled.lib").write_text('library (x) {\n  time_unit : "1ns";\n'
                                          '  capacitive_load_unit (1, pf);\n  cell (rx_fa) {\n')
    paths = [p if isinstance(p, Path) else tmp_path / p for p in (plain, extracted)]
    with pytest.raises(OrsacError, match=message):
        median_change(*paths, cell)


def _median_reports(plain_pct, extracted_pct):
    corners = ["tt_025C_1v80", "tt_025C_1v20"]
    plain = ("hd", dict(figures={"kit_median_error_tt_025C_1v80_plain_pct": plain_pct,
                                 "kit_median_error_tt_025C_1v20_plain_pct": 30.0}), corners)
    extracted = ("hd_ext", dict(figures={"kit_median_error_tt_025C_1v80_c_pct": extracted_pct}),
                 corners)
    return plain, extracted


@pytest.mark.parametrize("plain_pct,extracted_pct,row", [
    (19.34, 8.5, "| tt_025C_1v80 | 19.34 | 25 | 8.50 | 10 |"),
    (9.0, 12.5, "| tt_025C_1v80 | 9.00 | 25 | 12.50, past the bound | 10 |"),
])
def test_kit_median_table_with_either_figure_larger(plain_pct, extracted_pct, row):
    # tt_025C_1v20 has a plain figure only and is left out
    from orsac.report import kit_median_lines
    lines = kit_median_lines(*_median_reports(plain_pct, extracted_pct))
    assert lines[-2:] == ["|---|---|---|---|---|", row]


def test_kit_median_table_needs_a_common_corner_and_known_keys():
    from orsac.report import kit_median_lines
    plain, extracted = _median_reports(19.0, 8.0)
    extracted[1]["figures"] = {"kit_median_error_tt_025C_1v20_c_pct": 8.0}
    plain[1]["figures"].pop("kit_median_error_tt_025C_1v20_plain_pct")
    with pytest.raises(OrsacError, match="kit median at no common corner"):
        kit_median_lines(plain, extracted)
    extracted[1]["figures"] = {"kit_median_error_nokit_c_pct": 8.0}
    with pytest.raises(OrsacError, match="names no corner of hd_ext"):
        kit_median_lines(plain, extracted)


@pytest.fixture
def pair(tmp_path, monkeypatch):
    """hd (plain) and hd_ext (extracted), rx_fa at tt_025C_1v80, with both written libraries."""
    import json
    import shutil
    from orsac import report
    monkeypatch.setattr(report, "SIGNOFF_OUT", tmp_path / "so")
    configs = {}
    for name, netlist, key, figure, lib in (
            ("hd", "plain", "plain", 19.34, PLAIN_LIB),
            ("hd_ext", "extracted", "c", 8.5, EXTRACTED_LIB)):
        configs[netlist] = _ci_config(tmp_path, name, ["rx_fa"], ["tt_025C_1v80"], netlist)
        (tmp_path / "so" / name).mkdir(parents=True)
        (tmp_path / "so" / name / "report.json").write_text(json.dumps(dict(
            verdict="PASS", checks={},
            figures={f"kit_median_error_tt_025C_1v80_{key}_pct": figure})))
        d = tmp_path / "build" / ("lib" if netlist == "plain" else "lib_ext") / "tt_025C_1v80"
        d.mkdir(parents=True)
        shutil.copy(lib, d / "rx_fa.lib")
    return configs, tmp_path / "build"


@pytest.mark.parametrize("order", [0, 1])
def test_netlist_section_reads_each_netlists_library(pair, order):
    # the changes of test_median_change_by_hand, and the kit medians of both reports
    from orsac.report import netlist_lines
    configs, build = pair
    first, second = ("extracted", "plain") if order == 0 else ("plain", "extracted")
    lines = netlist_lines(configs[first], configs[second], build)
    assert "| tt_025C_1v80 | 19.34 | 25 | 8.50 | 10 |" in lines
    assert any("build/lib/tt_025C_1v80/CELL.lib and" in l and
               "build/lib_ext/tt_025C_1v80/CELL.lib" in l for l in lines)
    assert lines[-1] == ("| rx_fa | +10.00 (4) | -20.00 (4) | +20.00 (4) | -25.00 (4) | 1 | "
                         "2 |")


def test_netlist_section_fails_on_a_missing_library(pair):
    from orsac.report import netlist_lines
    configs, build = pair
    (build / "lib_ext" / "tt_025C_1v80" / "rx_fa.lib").unlink()
    with pytest.raises(OrsacError, match="rx_fa at tt_025C_1v80: no written library .*; run "
                                         "orsac char --netlist extracted"):
        netlist_lines(configs["extracted"], configs["plain"], build)


def test_against_is_refused_for_a_ci_report(pair, tmp_path, capsys):
    from orsac.cli import main
    configs, build = pair
    assert main(["report", "--config", str(configs["plain"]), "--build", str(build),
                 "--out", str(tmp_path / "ci.md"), "--against",
                 str(configs["extracted"])]) == 2
    assert "--against belongs to the library report" in capsys.readouterr().err
    assert not (tmp_path / "ci.md").exists()


@pytest.mark.parametrize("netlist", ["plain", "extracted"])
def test_against_is_refused_for_two_configurations_of_one_netlist(pair, tmp_path, capsys,
                                                                   netlist):
    from orsac.cli import main
    configs, build = pair
    other = _ci_config(tmp_path, "other", ["rx_fa"], ["tt_025C_1v80"], netlist)
    assert main(["report", "--config", str(configs[netlist]), "--build", str(build),
                 "--out", str(tmp_path / "lib.md"), "--png-dir", str(tmp_path / "png"),
                 "--against", str(other)]) == 2
    assert f"both characterised from the {netlist} netlists" in capsys.readouterr().err
