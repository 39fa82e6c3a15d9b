# ---------------------------------------------------------------------------------------------
# test_exit_status.py    errors exit 2, named, before any deck runs
# ---------------------------------------------------------------------------------------------
import json
import math
import os
import shutil
from pathlib import Path

import pytest

from orsac import OrsacError, char, cli, deep, faultdeck, gate, ranked, runs
from orsac.cli import main

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_LIB = ROOT / "samples" / "ci_sample" / "orsac_hd__tt_025C_1v20.lib"     # fa_1 alone
CORNER = "tt_025C_1v20"


@pytest.fixture
def no_decks(monkeypatch):
    """Any deck run fails the test, in every module that runs an auxiliary deck."""
    def ran(*args, **kwargs):
        pytest.fail("a deck ran")
    for module in (char, gate, ranked, deep, faultdeck):
        monkeypatch.setattr(module, "run_aux", ran)
    monkeypatch.setattr(runs, "run_deck", ran)


def written_run(build: Path, cell: str, netlist: str = "plain") -> dict:
    """A characterised cell-corner as the gate reads it: the fa_1 sample Liberty and a run
    summary longer than 700 bytes that names the cell's netlist and its SHA-256."""
    from orsac.build import RunFiles, extracted_netlist
    from orsac.kit import Kit
    kit = Kit()
    if netlist == "extracted":
        place = extracted_netlist(build, kit.full_name(cell))
        place.parent.mkdir(parents=True, exist_ok=True)
        place.symlink_to(kit.spice_path)
    setup = char.setup_run(ROOT / "corners.toml", CORNER, cell, build, netlist_kind=netlist)
    files = RunFiles.of(build, CORNER, cell, netlist)
    for path in (files.liberty, files.summary):
        path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(SAMPLE_LIB, files.liberty)
    summary = dict(cell=setup.cell.name, corner=CORNER, slews=setup.slews, loads=setup.loads,
                   netlist=setup.netlist_name(), netlist_kind=netlist,
                   netlist_sha256=setup.netlist_sha256(),
                   spread=[dict(quantity=q, table=t, factor=1.0)
                           for q in ("delay", "slew") for t in ("rise", "fall")],
                   reference_slew_ns=setup.reference[0], reference_load_pf=setup.reference[1])
    files.summary.write_text(json.dumps(summary, indent=1))
    assert files.summary.stat().st_size > 700
    return dict(files=files, summary=summary)


def err_of(capsys) -> str:
    err = capsys.readouterr().err
    assert "Traceback" not in err
    return err


# == Unforeseen errors ========================================================================

def test_an_unforeseen_error_prints_its_traceback_and_exits_2(monkeypatch, capsys):
    def planted(args):
        raise ValueError("planted")
    monkeypatch.setitem(cli.COMMANDS, "char", planted)
    rc = main(["char", "--corner", CORNER, "--cell", "ha_2"])
    err = capsys.readouterr().err
    assert rc == 2
    assert "Traceback" in err and "ValueError: planted" in err
    assert "orsac: error: char: unexpected ValueError: planted" in err


@pytest.mark.parametrize("outcome,rc", [(1, 1), (0, 0), (OrsacError("planted"), 2)])
def test_a_miss_still_exits_1_and_an_own_error_2(monkeypatch, capsys, outcome, rc):
    def command(args):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    monkeypatch.setitem(cli.COMMANDS, "gate", command)
    assert main(["gate", "--corner", CORNER, "--cell", "ha_2"]) == rc
    err_of(capsys)


# == A run summary cut short or garbled =======================================================

# what the run summary holds instead, what the error says
BAD_SUMMARIES = [
    (700,                              "is cut short"),
    (b"[]",                            "is not a JSON object but an array"),
    (b"",                              "is empty"),
    (b'{"slews": [0.01, 0.5}',         "is garbled at line 1"),
    (b'{"cell": "caf\xff"}',           "byte 0xff is not UTF-8"),
]


@pytest.mark.parametrize("netlist", ["plain", "extracted"])
@pytest.mark.parametrize("text,says", BAD_SUMMARIES)
def test_a_bad_run_summary_stops_the_gate_naming_it(tmp_path, capsys, no_decks, netlist, text,
                                                    says):
    build = tmp_path / "build"
    files = written_run(build, "ha_2", netlist)["files"]
    if isinstance(text, int):
        files.summary.write_bytes(files.summary.read_bytes()[:text])
    else:
        files.summary.write_bytes(text)
    rc = main(["gate", "--corner", CORNER, "--cell", "ha_2", "--netlist", netlist,
               "--build", str(build), "--jobs", "1"])
    err = err_of(capsys)
    assert rc == 2 and str(files.summary) in err and says in err
    assert "run summary" in err
    assert not files.verdict.exists()


# what the run summary lacks or holds wrongly, what the error says
@pytest.mark.parametrize("change,says", [
    (dict(slews=None),              "has no 'slews'"),
    (dict(loads=[]),                "'loads' is not a list of finite numbers"),
    (dict(slews=[0.01, "x"]),       "'slews' is not a list of finite numbers"),
    (dict(slews=[0.01, math.inf]),  "'slews' is not a list of finite numbers"),
])
def test_a_run_summary_without_its_grid_stops_the_point(tmp_path, capsys, no_decks, change,
                                                        says):
    build = tmp_path / "build"
    run = written_run(build, "fa_1")
    summary = {k: v for k, v in (run["summary"] | change).items() if v is not None}
    run["files"].summary.write_text(json.dumps(summary))
    rc = main(["point", "--corner", CORNER, "--cell", "fa_1", "--slew", "0.3", "--load", "0.01",
               "--build", str(build), "--jobs", "1", "--netlist", "plain"])
    err = err_of(capsys)
    assert rc == 2 and str(run["files"].summary) in err and says in err


# == The Liberty parsed first =================================================================

@pytest.mark.parametrize("command", [["point", "--slew", "0.3", "--load", "0.01"], ["gate"]])
@pytest.mark.parametrize("cell,liberty,says", [
    ("fa_1", "cut", "does not parse"),
    ("ha_2", "fa_1", "holds no timing table of sky130_fd_sc_hd__ha_2"),
])
def test_the_liberty_is_read_before_any_deck_runs(tmp_path, capsys, no_decks, command, cell,
                                                  liberty, says):
    build = tmp_path / "build"
    files = written_run(build, cell)["files"]
    if liberty == "cut":
        files.liberty.write_text(SAMPLE_LIB.read_text()[:1500])
    rc = main([command[0], "--corner", CORNER, "--cell", cell, "--build", str(build),
               "--jobs", "1", "--netlist", "plain"] + command[1:])
    err = err_of(capsys)
    assert rc == 2 and str(files.liberty) in err and says in err


# == Point arguments ==========================================================================

@pytest.mark.parametrize("option,value,says", [
    ("--slew", "-1", "not a finite number above zero"),
    ("--slew", "nan", "not a finite number above zero"),
    ("--slew", "0", "not a finite number above zero"),
    ("--slew", "-0.0", "not a finite number above zero"),
    ("--slew", "abc", "is not a number"),
    ("--load", "inf", "not a finite number above zero"),
    ("--load", "1e999", "not a finite number above zero"),
    ("--load", "-1e-9", "not a finite number above zero"),
    ("--load", "", "is not a number"),
])
def test_a_point_off_the_numbers_is_refused_before_any_deck(tmp_path, capsys, option, value,
                                                           says):
    build = tmp_path / "build"
    given = {"--slew": "0.3", "--load": "0.01", option: value}
    with pytest.raises(SystemExit) as stop:
        main(["point", "--corner", CORNER, "--cell", "fa_1", "--build", str(build)]
             + [f"{name}={text}" for name, text in given.items()])
    err = capsys.readouterr().err
    assert stop.value.code == 2 and f"argument {option}: " in err and says in err
    assert not build.exists()


@pytest.mark.parametrize("text,value", [("1e-12", 1e-12), ("0.3", 0.3), ("5", 5.0)])
def test_a_point_just_above_zero_is_taken(text, value):
    assert cli.positive_number(text) == value


# == Verdicts against what they judge =========================================================

def gated(build: Path, cell: str = "fa_1") -> dict:
    """A written run with a passing gate verdict, ten seconds after its summary and Liberty."""
    run = written_run(build, cell)
    files = run["files"]
    files.verdict.parent.mkdir(parents=True, exist_ok=True)
    files.verdict.write_text(json.dumps(dict(cell=run["summary"]["cell"], corner=CORNER,
                                             passes=True, tables=[])))
    for path, at in ((files.liberty, 1990), (files.summary, 1990), (files.verdict, 2000)):
        os.utime(path, (at, at))
    return run


def checklib(build: Path, pending: Path) -> int:
    return main(["checklib", "--corner", CORNER, "--cell", "fa_1", "--build", str(build),
                 "--pending", str(pending), "--config", str(ROOT / "signoff" / "hd_adders.toml")])


def test_checklib_refuses_a_verdict_older_than_the_summary_cut_after_it(tmp_path, capsys):
    build = tmp_path / "build"
    files = gated(build)["files"]
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    merged = build / "lib" / f"orsac_hd__{CORNER}.lib"
    assert checklib(build, pending) == 0
    assert merged.is_file()
    err_of(capsys)
    merged.unlink()

    files.summary.write_bytes(files.summary.read_bytes()[:700])
    rc = checklib(build, pending)
    err = err_of(capsys)
    assert rc == 2 and f"the gate verdict {files.verdict} is older than {files.summary}" in err
    assert not merged.exists()


# what the verdict holds, what the error says
@pytest.mark.parametrize("text,says", [
    (b'{"cell": "sky130_fd_sc_hd__fa_1", "passes": tr', "is cut short"),
    (b"[]", "is not a JSON object but an array"),
    (b'{"cell": "sky130_fd_sc_hd__fa_1", "tables": []}', "has no 'passes'"),
    (b'{"cell": "sky130_fd_sc_hd__fa_1", "passes": "yes", "tables": []}',
     "'passes' is not true or false"),
])
@pytest.mark.parametrize("command", ["checklib", "merge"])
def test_a_bad_verdict_stops_merge_and_checklib_naming_it(tmp_path, capsys, text, says,
                                                          command):
    build = tmp_path / "build"
    files = gated(build)["files"]
    files.verdict.write_bytes(text)
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    if command == "checklib":
        rc = checklib(build, pending)
    else:
        rc = main(["merge", "--corner", CORNER, "--cell", "fa_1", "--build", str(build),
                   "--netlist", "plain"])
    err = err_of(capsys)
    assert rc == 2 and f"the gate verdict {files.verdict}" in err and says in err
    assert not (build / "lib" / f"orsac_hd__{CORNER}.lib").exists()


def test_a_missed_verdict_without_its_table_figures_is_named(tmp_path, capsys):
    build = tmp_path / "build"
    files = gated(build)["files"]
    files.verdict.write_text(json.dumps(dict(cell="sky130_fd_sc_hd__fa_1", passes=False,
                                             tables=[dict(table="cell_rise")])))
    rc = main(["merge", "--corner", CORNER, "--cell", "fa_1", "--build", str(build),
                   "--netlist", "plain"])
    err = err_of(capsys)
    assert rc == 2 and str(files.verdict) in err and "has no 'ratio'" in err


# == Folders that cannot be written ===========================================================

def writes(folder: Path) -> bool:
    try:
        (folder / "probe").write_text("x")
    except OSError:
        return False
    (folder / "probe").unlink()
    return True


@pytest.fixture
def block():
    """Makes a folder unwritable as the OS enforces it: mode 0o555, or, where that stops no
    write because the tests run as root, a file in the folder's place."""
    made = []

    def unwritable(folder: Path) -> None:
        folder.mkdir(parents=True, exist_ok=True)
        folder.chmod(0o555)
        made.append(folder)
        if writes(folder):
            folder.chmod(0o755)
            folder.rmdir()
            folder.write_text("a file in the folder's place\n")
        assert not folder.is_dir() or not writes(folder)
    yield unwritable
    for folder in made:
        if folder.is_dir():
            folder.chmod(0o755)


RUN   = ["--corner", CORNER, "--cell", "ha_2", "--jobs", "1", "--netlist", "plain"]
POINT = ["point", "--slew", "0.3", "--load", "0.01"] + RUN
# command, the folder made unwritable (b the build folder, c the cache), --cache given
WRITERS = [
    pytest.param(["char"] + RUN,    "b",                   False, id="char-build"),
    pytest.param(["char"] + RUN,    "c",                   True,  id="char-cache"),
    pytest.param(["char"] + RUN,    f"b/lib/{CORNER}",     False, id="char-lib"),
    pytest.param(["char"] + RUN,    f"b/char/{CORNER}",    False, id="char-summary"),
    pytest.param(["char"] + RUN,    f"b/run/{CORNER}",     False, id="char-run"),
    pytest.param(["gate"] + RUN,    "b",                   False, id="gate-build"),
    pytest.param(["gate"] + RUN,    "c",                   True,  id="gate-cache"),
    pytest.param(["gate"] + RUN,    f"b/gate/{CORNER}",    False, id="gate-verdict"),
    pytest.param(["merge", "--corner", CORNER, "--cell", "ha_2", "--netlist", "plain"],
                 "b",                                      False, id="merge-build"),
    pytest.param(["merge", "--corner", CORNER, "--cell", "ha_2", "--netlist", "plain"],
                 "b/lib",                                  False, id="merge-lib"),
    pytest.param(POINT,             "c",                   True,  id="point-cache"),
    pytest.param(POINT,             f"b/run/{CORNER}",     False, id="point-run"),
    pytest.param(["ranked"] + RUN,  f"b/ranked/{CORNER}",  False, id="ranked-ranking"),
    pytest.param(["ranked"] + RUN,  "c",                   True,  id="ranked-cache"),
    pytest.param(["deep"] + RUN,    f"b/deep/{CORNER}",    False, id="deep-verdict"),
]


@pytest.mark.parametrize("args,blocked,cache", WRITERS)
def test_an_unwritable_folder_is_named_before_any_deck(tmp_path, capsys, no_decks, block,
                                                       args, blocked, cache):
    build, folder = tmp_path / "b", tmp_path / blocked
    block(folder)
    rc = main(args + ["--build", str(build)] + (["--cache", str(tmp_path / "c")] if cache
                                                else []))
    err = err_of(capsys)
    assert rc == 2 and str(folder) in err
    assert "cannot be written" in err or f"the build folder {build} is a file" in err


def test_an_unwritable_fault_deck_folder_is_named(tmp_path, capsys, no_decks, block,
                                                  monkeypatch):
    monkeypatch.chdir(ROOT)
    block(tmp_path / "fd")
    rc = main(["faultcheck", "--build", str(tmp_path / "fd" / "faultdeck")])
    err = err_of(capsys)
    assert rc == 2 and str(tmp_path / "fd") in err
    assert "cannot be written" in err or "is a file" in err


def test_a_lock_that_cannot_be_written_is_named(tmp_path, capsys, no_decks, monkeypatch):
    monkeypatch.chdir(ROOT)
    lock = tmp_path / "faultdeck.lock"
    lock.mkdir()
    rc = main(["faultcheck", "--build", str(tmp_path / "faultdeck")])
    err = err_of(capsys)
    assert rc == 2 and f"the lock {lock} of its run folder cannot be written" in err


@pytest.mark.parametrize("command,folder", [("char", "lib"), ("gate", "gate")])
@pytest.mark.parametrize("blocked", [CORNER, "tt_025C_1v80"])
def test_one_units_unwritable_folder_stops_every_unit_before_any_deck(tmp_path, capsys, no_decks,
                                                                      block, command, folder,
                                                                      blocked):
    """Two corners in one command, either one's folder refused: no deck of the other starts."""
    build = tmp_path / "b"
    if command == "gate":
        for corner in (CORNER, "tt_025C_1v80"):
            (build / "lib" / corner).mkdir(parents=True, exist_ok=True)
    block(build / folder / blocked)
    rc = main([command, "--corner", CORNER, "--corner", "tt_025C_1v80", "--cell", "ha_2",
               "--netlist", "plain", "--jobs", "2", "--build", str(build)])
    err = err_of(capsys)
    assert rc == 2 and str(build / folder / blocked) in err
