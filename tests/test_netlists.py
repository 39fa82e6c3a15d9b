# ---------------------------------------------------------------------------------------------
# test_netlists.py    plain and extracted netlists, their runs apart
# ---------------------------------------------------------------------------------------------
import hashlib
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from orsac import OrsacError
from orsac.build import (RunFiles, corner_library, extracted_netlist, library_name,
                         require_netlist_kind)
from orsac.cli import main

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__fa_1.spice"


# == Build layout =============================================================================

def test_extracted_runs_stand_beside_the_plain_ones(tmp_path):
    plain = RunFiles.of(tmp_path, "tt_025C_1v80", "sky130_fd_sc_hd__fa_1")
    ext = RunFiles.of(tmp_path, "tt_025C_1v80", "fa_1", "extracted")
    assert plain.liberty == tmp_path / "lib" / "tt_025C_1v80" / "fa_1.lib"
    assert ext.liberty == tmp_path / "lib_ext" / "tt_025C_1v80" / "fa_1.lib"
    assert ext.summary == tmp_path / "char_ext" / "tt_025C_1v80" / "fa_1.json"
    assert ext.verdict == tmp_path / "gate_ext" / "tt_025C_1v80" / "fa_1.json"
    assert ext.ranking == tmp_path / "ranked_ext" / "tt_025C_1v80" / "fa_1.csv"
    assert ext.run_root == tmp_path / "run_ext" / "tt_025C_1v80" / "fa_1"
    assert plain.run_root == tmp_path / "run" / "tt_025C_1v80" / "fa_1"


def test_library_names_and_files_of_each_netlist(tmp_path):
    assert library_name("ss_n40C_1v14") == "orsac_hd__ss_n40C_1v14"
    assert library_name("ss_n40C_1v14", "extracted") == "orsac_hd_ext__ss_n40C_1v14"
    assert corner_library(tmp_path, "tt_025C_1v20") == (
        tmp_path / "lib" / "orsac_hd__tt_025C_1v20.lib")
    assert corner_library(tmp_path, "tt_025C_1v20", "extracted") == (
        tmp_path / "lib_ext" / "orsac_hd_ext__tt_025C_1v20.lib")
    assert extracted_netlist(tmp_path, "sky130_fd_sc_hd__fa_1") == (
        tmp_path / "extracted" / "sky130_fd_sc_hd__fa_1.spice")


def test_a_run_is_labelled_by_its_netlist():
    from orsac.build import cell_label
    assert cell_label("sky130_fd_sc_hd__fa_1") == "fa_1"
    assert cell_label("fa_1", "extracted") == "fa_1 (extracted)"


@pytest.mark.parametrize("kind", ["rc", "", "Extracted"])
def test_an_unknown_netlist_kind_fails(kind):
    with pytest.raises(OrsacError, match="is not one of plain, extracted"):
        require_netlist_kind(kind)


def test_a_missing_extracted_file_names_the_command_with_its_netlist(tmp_path):
    with pytest.raises(OrsacError, match="run orsac char --netlist extracted"):
        RunFiles.of(tmp_path, "tt_025C_1v80", "fa_1", "extracted").require("liberty")


# == Configurations ===========================================================================

def _config(folder: Path, library: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "x.limits.toml").write_text(
        'kind = "models"\n[[corner]]\nname = "c1"\n[library]\ncells = ["x__fa_1"]\n' + library)
    (folder / "x.toml").write_text('include = "signoff/x.limits.toml"\n')
    return folder / "x.toml"


@pytest.mark.parametrize("library,kind", [('parasitics = "c"\n', "extracted"), ("", "plain")])
def test_a_configuration_names_its_netlist_by_its_parasitics(tmp_path, library, kind):
    from orsac.library import config_netlist_kind
    assert config_netlist_kind(_config(tmp_path, library)) == kind


@pytest.mark.parametrize("library,message", [
    ('parasitics = "rc"\n', "parasitics = 'rc'"),
    ('parasitics = = "c"\n', "garbled TOML"),
])
def test_a_configuration_with_other_parasitics_fails(tmp_path, library, message):
    from orsac.library import config_netlist_kind
    with pytest.raises(OrsacError, match=message):
        config_netlist_kind(_config(tmp_path, library))


def test_the_locked_configurations_name_their_netlists():
    from orsac.library import config_netlist_kind
    kinds = {name: config_netlist_kind(ROOT / "signoff" / f"{name}.toml")
             for name in ("ci_sample", "hd_adders", "ci_sample_ext", "hd_adders_ext")}
    assert kinds == {"ci_sample": "plain", "hd_adders": "plain",
                     "ci_sample_ext": "extracted", "hd_adders_ext": "extracted"}


def test_a_configuration_and_another_netlist_are_refused(tmp_path, capsys):
    rc = main(["char", "--config", str(ROOT / "signoff" / "ci_sample_ext.toml"),
               "--netlist", "plain", "--build", str(tmp_path / "b")])
    assert rc == 2
    assert "from the extracted netlists, not from the plain ones" in capsys.readouterr().err


def test_merge_of_a_configuration_takes_no_netlist(tmp_path, capsys):
    rc = main(["merge", "--config", str(ROOT / "signoff" / "ci_sample_ext.toml"),
               "--netlist", "extracted", "--build", str(tmp_path / "b")])
    assert rc == 2 and "either --config or" in capsys.readouterr().err


@pytest.mark.parametrize("name,given,kind", [("hd_adders", None, "plain"),
                                              ("hd_adders_ext", None, "extracted"),
                                              ("hd_adders_ext", "extracted", "extracted")])
def test_checklib_keys_the_pending_rows_by_the_configurations_file_name(name, given, kind):
    from orsac.library import pending_config
    assert pending_config(ROOT / "signoff" / f"{name}.toml", given) == (name, kind)


def test_checklib_refuses_a_configuration_of_the_other_netlist():
    from orsac.library import pending_config
    with pytest.raises(OrsacError, match="hd_adders.toml is characterised from the plain "
                                         "netlists, not from the extracted ones"):
        pending_config(ROOT / "signoff" / "hd_adders.toml", "extracted")


def test_checklib_takes_the_configurations_path_not_its_name(tmp_path, capsys):
    rc = main(["checklib", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--build",
               str(tmp_path), "--pending", str(ROOT / "signoff" / "pending"),
               "--config", "hd_adders"])
    assert rc == 2 and "hd_adders: the sign-off configuration does not exist" in (
        capsys.readouterr().err)


# == One default, extracted ===================================================================

@pytest.mark.parametrize("argv,function", [
    (["char"], "char_cell"),
    (["gate"], "gate_cell"),
    (["merge"], "merge_corner"),
    (["point", "--slew", "0.1", "--load", "0.01"], "point_gate"),
    (["ranked"], "rank_cells"),
    (["deep"], "deep_cells"),
    (["histogram", "--out-dir", "x"], "write_histograms"),
])
def test_every_command_takes_the_extracted_netlist_by_default(tmp_path, monkeypatch, argv,
                                                              function):
    from orsac import cli
    seen = []

    def record(*a):
        seen.append(a[-2] if function == "char_cell" else a[-1])
        return {"gate_cell": True, "point_gate": [], "merge_corner": tmp_path,
                "deep_cells": []}.get(function)
    monkeypatch.setattr(cli, function, record)
    rc = main(argv + ["--corner", "tt_025C_1v20", "--cell", "fa_1", "--build", str(tmp_path)])
    assert seen == ["extracted"] and rc == 0


def test_the_help_of_char_and_merge_names_both_libraries():
    from orsac.cli import make_parser
    commands = make_parser()._subparsers._group_actions[0].choices
    assert "BUILD/lib_ext/CORNER/CELL.lib" in commands["char"].description
    assert "BUILD/lib/CORNER/CELL.lib" in commands["char"].description
    assert "BUILD/lib_ext/orsac_hd_ext__CORNER.lib" in commands["merge"].description


# == The extracted netlist of a run ===========================================================

@pytest.mark.parametrize("content,word", [(None, "missing"), ("", "empty")])
def test_a_missing_or_empty_extracted_netlist_stops_the_run(tmp_path, content, word):
    from orsac.char import setup_run
    if content is not None:
        path = extracted_netlist(tmp_path, "sky130_fd_sc_hd__fa_1")
        path.parent.mkdir(parents=True)
        path.write_text(content)
    with pytest.raises(OrsacError, match=rf"sky130_fd_sc_hd__fa_1: the extracted netlist .* "
                                         rf"is {word}; write it with `signoff extract"):
        setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", tmp_path,
                  netlist_kind="extracted")


def test_the_extracted_netlist_is_included_whole_and_named_by_its_digest(tmp_path):
    from orsac.char import setup_run
    path = extracted_netlist(tmp_path, "sky130_fd_sc_hd__fa_1")
    path.parent.mkdir(parents=True)
    shutil.copy(FIXTURE, path)
    setup = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", tmp_path,
                      netlist_kind="extracted")
    assert setup.netlist == str(path.resolve()) and setup.common()["netlist"] == setup.netlist
    assert setup.netlist_kind == "extracted"
    assert setup.netlist_name() == "BUILD/extracted/sky130_fd_sc_hd__fa_1.spice"
    assert setup.netlist_sha256() == hashlib.sha256(FIXTURE.read_bytes()).hexdigest()
    assert setup.files.liberty == tmp_path / "lib_ext" / "tt_025C_1v80" / "fa_1.lib"
    assert setup.cell.inputs == ["A", "B", "CIN"] and setup.cell.outputs == ["COUT", "SUM"]


def test_a_plain_run_includes_the_kits_netlist(tmp_path):
    from orsac.char import setup_run
    setup = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", tmp_path)
    assert setup.netlist_kind == "plain" and "extracted" not in setup.netlist
    assert setup.netlist_name() == (
        "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    assert setup.files.liberty == tmp_path / "lib" / "tt_025C_1v80" / "fa_1.lib"


# == Netlist names ============================================================================

@pytest.mark.parametrize("kind,path,name", [
    ("extracted", "b/extracted/x__fa_1.spice", "BUILD/extracted/x__fa_1.spice"),
    ("plain",     "pdk/sky130A/x.spice",       "$PDK_ROOT/sky130A/x.spice"),
    ("plain",     "b/extracted/x__fa_1.spice", "TMP/b/extracted/x__fa_1.spice"),
    ("extracted", "pdk/sky130A/x.spice",       "TMP/pdk/sky130A/x.spice"),
])
def test_a_netlist_is_named_under_its_own_root(tmp_path, kind, path, name):
    from orsac.build import netlist_name
    got = netlist_name(tmp_path / path, kind, tmp_path / "b", tmp_path / "pdk")
    assert got == name.replace("TMP", str(tmp_path))


def test_a_netlist_under_a_linked_build_folder_is_named_under_it(tmp_path):
    from orsac.build import netlist_name
    (tmp_path / "real" / "extracted").mkdir(parents=True)
    (tmp_path / "link").symlink_to(tmp_path / "real")
    path = (tmp_path / "link" / "extracted" / "x__fa_1.spice").resolve()
    assert netlist_name(path, "extracted", tmp_path / "link", "/nokit") == (
        "BUILD/extracted/x__fa_1.spice")


# == Gate against the netlist characterised ===================================================

def _setup(tmp_path, text: str):
    path = tmp_path / "n.spice"
    path.write_text(text)
    return SimpleNamespace(netlist=str(path), netlist_name=lambda: str(path),
                           netlist_sha256=lambda: hashlib.sha256(path.read_bytes()).hexdigest(),
                           cell=SimpleNamespace(short="fa_1"), corner=SimpleNamespace(name="c1"),
                           files=SimpleNamespace(summary="s.json"))


def test_the_gate_takes_the_netlist_its_tables_were_made_from(tmp_path):
    from orsac.char import same_netlist
    setup = _setup(tmp_path, "* one\n")
    same_netlist(setup, dict(netlist=setup.netlist, netlist_sha256=setup.netlist_sha256()))


@pytest.mark.parametrize("change,message", [
    ("contents", "is not the one the written tables were made from"),
    ("path", "is not the one the written tables were made from"),
    ("no digest", "names no netlist digest"),
])
def test_the_gate_refuses_another_netlist(tmp_path, change, message):
    from orsac.char import same_netlist
    setup = _setup(tmp_path, "* one\n")
    done = dict(netlist=setup.netlist, netlist_sha256=setup.netlist_sha256())
    if change == "contents":
        Path(setup.netlist).write_text("* two\n")
    elif change == "path":
        done["netlist"] = str(tmp_path / "other.spice")
    else:
        del done["netlist_sha256"]
    with pytest.raises(OrsacError, match=message):
        same_netlist(setup, done)


@pytest.mark.parametrize("kind", ["extracted", "plain"])
def test_a_build_folder_copied_elsewhere_keeps_its_netlist(tmp_path, kind):
    from orsac.char import setup_run
    from orsac.char import same_netlist
    first = tmp_path / "one" / "build"
    path = extracted_netlist(first, "sky130_fd_sc_hd__fa_1")
    path.parent.mkdir(parents=True)
    shutil.copy(FIXTURE, path)
    setup = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", first, netlist_kind=kind)
    done = dict(netlist=setup.netlist_name(), netlist_sha256=setup.netlist_sha256())
    assert str(tmp_path) not in done["netlist"]

    copy = tmp_path / "two" / "build"
    shutil.copytree(first, copy)
    moved = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", copy, netlist_kind=kind)
    assert moved.netlist != setup.netlist or kind == "plain"
    same_netlist(moved, done)


def test_a_copied_build_folder_with_another_extracted_netlist_is_refused(tmp_path):
    from orsac.char import setup_run
    from orsac.char import same_netlist
    first = tmp_path / "one"
    path = extracted_netlist(first, "sky130_fd_sc_hd__fa_1")
    path.parent.mkdir(parents=True)
    shutil.copy(FIXTURE, path)
    setup = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", first,
                      netlist_kind="extracted")
    done = dict(netlist=setup.netlist_name(), netlist_sha256=setup.netlist_sha256())
    copy = tmp_path / "two"
    shutil.copytree(first, copy)
    other = extracted_netlist(copy, "sky130_fd_sc_hd__fa_1")
    other.write_text(other.read_text() + "* one more line\n")
    moved = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", copy,
                      netlist_kind="extracted")
    with pytest.raises(OrsacError, match="is not the one the written tables were made from"):
        same_netlist(moved, done)


# == Cache key ================================================================================

def test_a_changed_extracted_netlist_misses_the_cache(tmp_path):
    """One capacitor of the extracted fa_1 scaled in place: the deck text is the same, the key
    is not."""
    from orsac.ngspice import cache_key
    path = tmp_path / "extracted" / "sky130_fd_sc_hd__fa_1.spice"
    path.parent.mkdir()
    shutil.copy(FIXTURE, path)
    deck = f'* deck\n.include "{path}"\n.end\n'
    base = cache_key(deck, {}, tmp_path)
    text = path.read_text()
    first_cap = next(ln for ln in text.splitlines() if ln.startswith("C"))
    name, a, b, value = first_cap.split()
    path.write_text(text.replace(first_cap, f"{name} {a} {b} {float(value) * 2:g}"))
    assert cache_key(deck, {}, tmp_path) != base
    path.write_text(text)
    assert cache_key(deck, {}, tmp_path) == base


# == Files named under the build folder =======================================================

def test_a_file_is_named_under_its_build_folder(tmp_path):
    from orsac.build import under_build
    assert under_build(tmp_path / "b" / "lib" / "x.lib", tmp_path / "b") == "BUILD/lib/x.lib"
    with pytest.raises(OrsacError, match="lies outside the build folder"):
        under_build(tmp_path / "other" / "x.lib", tmp_path / "b")
