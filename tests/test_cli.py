"""Bad input at the command line: a clear error, exit status 2, and nothing already built lost."""
import os
from pathlib import Path

import pandas as pd
import pytest

from orsac.cli import main
from orsac.faultdeck import check

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def build(tmp_path):
    b = tmp_path / "build"
    (b / "lib").mkdir(parents=True)
    keep = b / "lib" / "orsac_hd__tt_025C_1v20.lib"
    keep.write_text("library (kept) {}\n")
    return b, keep


@pytest.mark.parametrize("args,message", [
    (["--corner", "tt_025C_1v20", "--cell", "nosuchcell_1"], "nosuchcell_1"),
    (["--corner", "tt_099C_0v50", "--cell", "fa_1"], "tt_099C_0v50"),
    (["--corners", str(ROOT / "tests/cases/corners_missing_field.toml"),
      "--corner", "tt_025C_1v20", "--cell", "fa_1"], "corners_missing_field.toml"),
])
def test_char_refuses_bad_input_and_keeps_what_was_built(build, capsys, args, message):
    b, keep = build
    rc = main(["char", "--build", str(b), "--cache", str(b / "cache")] + args)
    err = capsys.readouterr().err
    assert rc == 2
    assert "error" in err and message in err
    assert keep.read_text() == "library (kept) {}\n"


def test_gate_without_a_written_library_fails(build, capsys):
    b, _ = build
    rc = main(["gate", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(b),
               "--cache", str(b / "cache"), "--netlist", "plain"])
    assert rc == 2 and "no written library" in capsys.readouterr().err


def test_merge_of_a_cell_not_characterised_fails(build, capsys):
    b, keep = build
    rc = main(["merge", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(b),
               "--netlist", "plain"])
    assert rc == 2 and "no written library" in capsys.readouterr().err
    assert keep.read_text() == "library (kept) {}\n"


def test_fault_deck_check_sees_a_table_below_a_history():
    """The fault deck's own check, on made-up windows: an entry at the slower history passes,
    an entry at the faster one (the planted fault's effect) is reported."""
    from types import SimpleNamespace
    from orsac.model import Table, TimingArc
    cell = SimpleNamespace(name="and_t", inputs=["A", "B"], outputs=["Y"])
    rows = pd.DataFrame([
        dict(pin="A", output="Y", changes=True, in_rise=r, out_rise=r, cur=(3 if r else 2),
             prev=(2 if r else 3), hist=h, delay=d * 1e-12, out_slew=d * 0.5e-12)
        for r in (True, False) for h, d in ((0, 100.0), (1, 120.0))])

    def arcset(v):
        t = lambda x: Table([0.1], [0.01], [[x]])
        arc = TimingArc("A", "positive_unate", None, None, t(v), t(v), t(v / 2), t(v / 2))
        return SimpleNamespace(timing={"Y": [arc]})

    assert check(cell, rows, arcset(0.120)) == []
    problems = check(cell, rows, arcset(0.100))
    assert problems and "worst measured 0.120000" in problems[0]


# == Build folder and a second run ============================================================

class _Stop(BaseException):
    pass


def test_the_cache_lives_in_the_named_build_folder(tmp_path, monkeypatch):
    """make lib BUILD=x passes only --build: the cache must follow it."""
    from orsac import char
    seen = {}

    def stop(s, jobs):
        seen["cache"] = s.cache.folder
        raise _Stop
    monkeypatch.setattr(char, "characterise", stop)
    with pytest.raises(_Stop):
        main(["char", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(tmp_path / "x")])
    assert seen["cache"] == tmp_path / "x" / "cache"


def test_a_second_char_of_one_cell_corner_stops_and_names_the_first(build, capsys, monkeypatch):
    from types import SimpleNamespace
    from orsac import char
    from orsac.char import claim
    b, _ = build
    mine = b / "run" / "tt_025C_1v20" / "fa_1" / "row0"
    mine.mkdir(parents=True)
    (mine / "ngspice.log").write_text("the first run's log\n")
    monkeypatch.setattr(char, "run_aux", lambda s: pytest.fail("the second run simulated"))
    first = SimpleNamespace(run_root=b / "run" / "tt_025C_1v20" / "fa_1",
                            cell=SimpleNamespace(name="sky130_fd_sc_hd__fa_1"),
                            corner=SimpleNamespace(name="tt_025C_1v20"))
    with claim(first):
        rc = main(["char", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(b),
                   "--netlist", "plain"])
    err = capsys.readouterr().err
    assert rc == 2 and "held by another Orsac run" in err and f"process {os.getpid()}" in err
    assert (mine / "ngspice.log").read_text() == "the first run's log\n"


def test_a_second_fault_deck_in_one_folder_stops_before_emptying_it(tmp_path, capsys):
    from orsac.char import hold
    folder = tmp_path / "faultdeck"
    (folder / "run").mkdir(parents=True)
    (folder / "run" / "kept").write_text("the first run's\n")
    with hold(folder, "fault deck"):
        rc = main(["faultcheck", "--build", str(folder)])
    assert rc == 2 and "held by another Orsac run" in capsys.readouterr().err
    assert (folder / "run" / "kept").read_text() == "the first run's\n"


# == Cell-corners of a command ================================================================

def _config(tmp_path, cells, corners, lib=None):
    import json
    (tmp_path / "signoff").mkdir(parents=True, exist_ok=True)
    limits = 'kind = "models"\n' + "".join(f'[[corner]]\nname = "{c}"\n' for c in corners)
    (tmp_path / "signoff" / "x.limits.toml").write_text(
        limits + f"[library]\ncells = {json.dumps(cells)}\n")
    text = 'include = "signoff/x.limits.toml"\n'
    for c in corners:
        text += f'[[corner]]\nname = "{c}"\nlib = {json.dumps([lib or f"b/lib/{c}.lib"])}\n'
    (tmp_path / "signoff" / "x.toml").write_text(text)
    return str(tmp_path / "signoff" / "x.toml")


def test_units_of_a_configuration_and_of_corners_and_cells(tmp_path):
    """Two cells at one corner and one at another, from two configurations, a pair given twice
    counted once; --corner and --cell give every cell at every corner."""
    from argparse import Namespace
    from orsac.cli import units
    a = _config(tmp_path / "a", ["x__fa_1"], ["c1", "c2"])
    b = _config(tmp_path / "b", ["x__o2_1", "x__fa_1"], ["c2"])
    assert units(Namespace(config=[a, b], corner=[], cell=[], netlist_kind=None)) == [
        ("c1", "x__fa_1", "plain"), ("c2", "x__fa_1", "plain"), ("c2", "x__o2_1", "plain")]
    assert units(Namespace(config=[], corner=["c1", "c2"], cell=["fa_1", "ha_2"],
                           netlist_kind=None)) == [
        ("c1", "fa_1", "extracted"), ("c1", "ha_2", "extracted"), ("c2", "fa_1", "extracted"),
        ("c2", "ha_2", "extracted")]
    assert units(Namespace(config=[], corner=["c1"], cell=["fa_1"], netlist_kind="plain")) == [
        ("c1", "fa_1", "plain")]


@pytest.mark.parametrize("args,message", [
    (["--corner", "tt_025C_1v20"], "give --corner and --cell, or --config"),
    (["--cell", "fa_1"], "give --corner and --cell, or --config"),
    (["--config", "signoff/ci_sample.toml", "--cell", "fa_1"], "either --config or"),
])
def test_char_refuses_units_it_cannot_read(build, capsys, args, message):
    b, keep = build
    rc = main(["char", "--build", str(b)] + args)
    assert rc == 2 and message in capsys.readouterr().err
    assert keep.read_text() == "library (kept) {}\n"


@pytest.mark.parametrize("lib,message", [
    ("elsewhere/lib.lib", "outside the build folder"),
    ("b/lib/*.lib", "must name one library file"),
])
def test_merge_of_a_configuration_writes_only_one_file_inside_the_build(tmp_path, capsys, lib,
                                                                       message):
    config = _config(tmp_path, ["sky130_fd_sc_hd__fa_1"], ["tt_025C_1v20"], lib)
    rc = main(["merge", "--config", config, "--build", str(tmp_path / "b")])
    assert rc == 2 and message in capsys.readouterr().err


def test_a_build_folder_that_is_a_file_is_refused(tmp_path, capsys):
    f = tmp_path / "f"
    f.write_text("x\n")
    rc = main(["char", "--corner", "tt_025C_1v20", "--cell", "ha_2", "--build", str(f)])
    err = capsys.readouterr().err
    assert rc == 2 and f"the build folder {f} is a file" in err
    assert f.read_text() == "x\n"


def _gated_fa_1(b: Path, liberty_age_s: float) -> Path:
    """fa_1 at tt_025C_1v20 with a passed gate verdict, a run summary ten seconds older and a
    Liberty liberty_age_s younger."""
    import json
    import shutil
    lib = b / "lib" / "tt_025C_1v20" / "fa_1.lib"
    summary = b / "char" / "tt_025C_1v20" / "fa_1.json"
    verdict = b / "gate" / "tt_025C_1v20" / "fa_1.json"
    for p in (lib, summary, verdict):
        p.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "samples/ci_sample/orsac_hd__tt_025C_1v20.lib", lib)
    summary.write_text(json.dumps(dict(cell="sky130_fd_sc_hd__fa_1", corner="tt_025C_1v20")))
    verdict.write_text(json.dumps(dict(cell="sky130_fd_sc_hd__fa_1", corner="tt_025C_1v20",
                                       passes=True, tables=[])))
    os.utime(summary, (1990, 1990))
    os.utime(verdict, (2000, 2000))
    os.utime(lib, (2000 + liberty_age_s, 2000 + liberty_age_s))
    return lib


@pytest.mark.parametrize("liberty_age_s,rc,message", [
    (1, 2, "is older than"),        # a number edited after the gate
    (0, 0, "1 cell ->"),
    (-1, 0, "1 cell ->"),
])
def test_merge_refuses_a_liberty_newer_than_its_gate(tmp_path, capsys, liberty_age_s, rc,
                                                     message):
    b = tmp_path / "b"
    _gated_fa_1(b, liberty_age_s)
    out = tmp_path / "merged.lib"
    assert main(["merge", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(b),
                 "--out", str(out), "--netlist", "plain"]) == rc
    assert message in capsys.readouterr().err
    assert out.is_file() == (rc == 0)


def test_a_non_utf8_byte_in_the_pending_list_names_its_line(tmp_path, capsys):
    b = tmp_path / "b"
    _gated_fa_1(b, -1)
    pending = tmp_path / "pending"
    pending.write_bytes(b"# rows\nmiss:x  a reason\nmiss:y  caf\xff\n")
    rc = main(["checklib", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(b),
               "--pending", str(pending), "--config", str(ROOT / "signoff" / "hd_adders.toml")])
    err = capsys.readouterr().err
    assert rc == 2 and str(pending) in err and "line 3" in err and "0xff" in err


def test_a_non_utf8_byte_in_a_corners_comment_names_its_line(tmp_path, capsys):
    corners = tmp_path / "corners.toml"
    text = (ROOT / "corners.toml").read_bytes()
    corners.write_bytes(b"# caf\xff\n" + text)
    rc = main(["char", "--corners", str(corners), "--corner", "tt_025C_1v20", "--cell", "ha_2",
               "--build", str(tmp_path / "b")])
    err = capsys.readouterr().err
    assert rc == 2 and str(corners) in err and "line 1" in err and "0xff" in err


@pytest.mark.parametrize("jobs", ["-1", "1.5", "x"])
def test_a_job_count_that_is_not_whole_is_refused(build, capsys, jobs):
    b, keep = build
    with pytest.raises(SystemExit) as stop:
        main(["char", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(b),
              "--jobs", jobs])
    assert stop.value.code == 2 and "--jobs" in capsys.readouterr().err
    assert keep.read_text() == "library (kept) {}\n"


def test_a_point_without_a_written_library_fails(build, capsys):
    b, _ = build
    rc = main(["point", "--corner", "tt_025C_1v00", "--cell", "maj3_2", "--slew", "5.217",
               "--load", "0.0005653", "--build", str(b), "--netlist", "plain"])
    assert rc == 2 and "no written library" in capsys.readouterr().err
