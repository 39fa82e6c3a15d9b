# ---------------------------------------------------------------------------------------------
# test_extract.py    extracted netlists kept while their inputs hold
# ---------------------------------------------------------------------------------------------
import hashlib
import json
import os
import shutil
import threading
from pathlib import Path

import pytest

from orsac import OrsacError, extract
from orsac.build import extracted_netlist
from orsac.cli import main
from orsac.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__fa_1.spice"
FA_1 = "sky130_fd_sc_hd__fa_1"
CONFIG = ROOT / "signoff" / "hd_adders_ext.toml"

# signoff and magic stand-ins: `signoff extract CONFIG CELL --to DIR --out DIR` logs its
# arguments to FAKE/calls, waits FAKE/wait seconds and copies the extracted fa_1 to DIR/CELL.spice
FAKE_SIGNOFF = """#!/bin/sh
if [ "$1" = "--version" ]; then cat "$FAKE/version"; exit 0; fi
echo "$@" >> "$FAKE/calls"
[ -f "$FAKE/fail" ] && { echo "FAIL  $3: the layout does not match"; exit 1; }
sleep "$(cat "$FAKE/wait" 2>/dev/null || echo 0)"
mkdir -p "$5"
cp "$FAKE/netlist" "$5/$3.spice"
echo "wrote $5/$3.spice"
"""
FAKE_MAGIC = """#!/bin/sh
echo 8.3.0
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    folder = tmp_path / "fake"
    (folder / "bin").mkdir(parents=True)
    for name, text in (("signoff", FAKE_SIGNOFF), ("magic", FAKE_MAGIC)):
        (folder / "bin" / name).write_text(text)
        (folder / "bin" / name).chmod(0o755)
    (folder / "version").write_text("signoff 1.0\n")
    shutil.copy(FIXTURE, folder / "netlist")
    monkeypatch.setenv("FAKE", str(folder))
    monkeypatch.setenv("PATH", f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    extract._tool_versions.cache_clear()
    yield folder
    extract._tool_versions.cache_clear()


def calls(fake) -> list[str]:
    path = fake / "calls"
    return path.read_text().splitlines() if path.is_file() else []


# == Only where missing or stale ==============================================================

def test_a_missing_netlist_is_extracted_once_and_then_kept(fake, tmp_path, capsys):
    build = tmp_path / "b"
    path = extract.extracted(Kit(), build, FA_1, CONFIG)
    assert path == extracted_netlist(build, FA_1).resolve()
    assert path.read_bytes() == FIXTURE.read_bytes()
    assert calls(fake) == [f"extract {CONFIG} {FA_1} --to {path.parent} --out "
                           f"{path.parent / 'log' / FA_1}"]
    assert "because the netlist is missing" in capsys.readouterr().err

    # present, its stamp equal
    extract.extracted(Kit(), build, FA_1, CONFIG)
    assert len(calls(fake)) == 1


def test_the_stamp_names_the_inputs_of_the_extraction(fake, tmp_path):
    kit = Kit()
    path = extract.extracted(kit, tmp_path / "b", FA_1, CONFIG)
    held = json.loads(extract.stamp_path(path).read_text())
    inputs = held["inputs"]
    assert set(inputs["files"]) == {str(kit.layout_path), str(kit.spice_path),
                                    *map(str, kit.magic_files)}
    layout = hashlib.sha256(kit.layout_path.read_bytes()).hexdigest()
    assert inputs["files"][str(kit.layout_path)] == layout
    assert inputs["tools"] == {"signoff": "signoff 1.0", "magic": "8.3.0"}
    assert inputs["settings"]["library"] == {"parasitics": "c"}
    assert inputs["settings"]["kit"] == "sky130hd"
    assert held["netlist_sha256"] == hashlib.sha256(FIXTURE.read_bytes()).hexdigest()


def _changed_config(tmp_path) -> Path:
    folder = tmp_path / "signoff"
    folder.mkdir()
    shutil.copy(CONFIG, folder / CONFIG.name)
    limits = (ROOT / "signoff" / "hd_adders_ext.limits.toml").read_text()
    (folder / "hd_adders_ext.limits.toml").write_text(
        limits.replace('parasitics = "c"', 'parasitics = "c"\nrow = true'))
    return folder / CONFIG.name


@pytest.mark.parametrize("change,reason", [
    ("version", "signoff changed since its extraction"),
    ("settings", "the configuration's settings changed since its extraction"),
    ("netlist", "it was changed after its extraction"),
    ("stamp", "is unreadable"),
    ("no stamp", "has no stamp"),
])
def test_a_changed_input_extracts_again_once(fake, tmp_path, capsys, change, reason):
    build = tmp_path / "b"
    path = extract.extracted(Kit(), build, FA_1, CONFIG)
    config = CONFIG
    if change == "version":
        (fake / "version").write_text("signoff 1.1\n")
        extract._tool_versions.cache_clear()
    elif change == "settings":
        config = _changed_config(tmp_path)
    elif change == "netlist":
        path.write_text(path.read_text() + "* edited\n")
    elif change == "stamp":
        extract.stamp_path(path).write_text('{"inputs": ')
    else:
        extract.stamp_path(path).unlink()
    capsys.readouterr()
    extract.extracted(Kit(), build, FA_1, config)
    assert len(calls(fake)) == 2
    assert reason in capsys.readouterr().err
    extract.extracted(Kit(), build, FA_1, config)
    assert len(calls(fake)) == 2


def test_a_settings_change_is_named_and_only_the_cells_own_entry_counts(tmp_path):
    config = _changed_config(tmp_path)
    assert extract.config_settings(config, FA_1)["library"] == {"parasitics": "c", "row": True}
    assert extract.changed_inputs(
        {"files": {"a.gds": "1", "b.tech": "2"}, "tools": {"signoff": "x"}},
        {"files": {"a.gds": "1", "b.tech": "3"}, "tools": {"signoff": "y"}}) == [
        "b.tech", "signoff"]


def test_two_threads_of_one_cell_extract_it_once(fake, tmp_path):
    """The first holds the netlist's lock for the second of the stand-in's wait, so the second
    finds the stamp written."""
    (fake / "wait").write_text("1\n")
    build = tmp_path / "b"
    extract.tool_versions()
    start = threading.Barrier(2)
    errors = []

    def one():
        start.wait()
        try:
            extract.extracted(Kit(), build, FA_1, CONFIG)
        except Exception as e:
            errors.append(e)

    threads = [threading.Thread(target=one) for _ in range(2)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert errors == [] and len(calls(fake)) == 1


# == Failures =================================================================================

def test_a_failed_extraction_names_the_cell_and_leaves_no_stamp(fake, tmp_path):
    (fake / "fail").write_text("")
    with pytest.raises(OrsacError, match=rf"{FA_1}: `signoff extract .* exited 1 and wrote no "
                                         rf"netlist .*the layout does not match"):
        extract.extracted(Kit(), tmp_path / "b", FA_1, CONFIG)
    assert not extract.stamp_path(extracted_netlist(tmp_path / "b", FA_1).resolve()).exists()


def test_signoff_missing_from_path_fails(fake, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(OrsacError, match="signoff is not on PATH"):
        extract.extracted(Kit(), tmp_path / "b", FA_1, CONFIG)


def test_a_missing_configuration_fails(fake, tmp_path):
    with pytest.raises(OrsacError, match="the configuration .*nothing.toml to extract it with "
                                         "does not exist"):
        extract.extracted(Kit(), tmp_path / "b", FA_1, tmp_path / "nothing.toml")
    assert calls(fake) == []


@pytest.mark.parametrize("text,message", [
    ('include = "signoff/none.limits.toml"\n', "none.limits.toml: the limits file does not "
                                               "exist"),
    ('library = "c"\n', r"\[library\] is not a table"),
    ("[library\n", "garbled TOML"),
])
def test_a_garbled_configuration_fails(fake, tmp_path, text, message):
    config = tmp_path / "x.toml"
    config.write_text(text)
    with pytest.raises(OrsacError, match=message):
        extract.extracted(Kit(), tmp_path / "b", FA_1, config)
    assert calls(fake) == []


def test_the_configuration_that_lists_the_cell_extracts_it():
    ci = ROOT / "signoff" / "ci_sample_ext.toml"
    assert extract.config_for([ci], "fa_1") == ci
    assert extract.config_for([ci], FA_1) == ci
    assert extract.config_for([ci], "ha_2") == extract.DEFAULT_CONFIG
    assert extract.config_for([], "fa_1") == extract.DEFAULT_CONFIG


@pytest.mark.parametrize("order", [1, -1])
def test_a_plain_configuration_that_lists_the_cell_is_passed_over(order):
    """ci_sample lists fa_1 from the plain netlist; the extracted one is ci_sample_ext's."""
    plain, ext = ROOT / "signoff" / "ci_sample.toml", ROOT / "signoff" / "ci_sample_ext.toml"
    assert extract.config_for([plain, ext][::order], "fa_1") == ext
    assert extract.config_for([plain], "fa_1") == extract.DEFAULT_CONFIG


# == Through orsac char =======================================================================

# A BaseException, so that orsac's main, which turns any Exception into exit 2, lets it pass
class _Stop(BaseException):
    pass


def test_char_extracts_a_missing_netlist_then_characterises(fake, tmp_path, monkeypatch):
    from orsac import char
    seen = {}

    def stop(setup, cores):
        seen["netlist"] = setup.netlist
        raise _Stop
    monkeypatch.setattr(char, "characterise", stop)
    with pytest.raises(_Stop):
        main(["char", "--corner", "tt_025C_1v80", "--cell", "fa_1", "--build", str(tmp_path)])
    assert seen["netlist"] == str(extracted_netlist(tmp_path, FA_1).resolve())
    assert len(calls(fake)) == 1 and f"extract {CONFIG.relative_to(ROOT)} " in calls(fake)[0]


def test_char_of_a_configuration_extracts_with_it(fake, tmp_path, monkeypatch):
    from orsac import char
    monkeypatch.setattr(char, "characterise", lambda setup, cores: (_ for _ in ()).throw(_Stop))
    with pytest.raises(_Stop):
        main(["char", "--config", "signoff/ci_sample_ext.toml", "--build", str(tmp_path)])
    assert calls(fake)[0].startswith(f"extract signoff/ci_sample_ext.toml {FA_1} ")


def test_a_plain_char_extracts_nothing(fake, tmp_path, monkeypatch):
    from orsac import char
    monkeypatch.setattr(char, "characterise", lambda setup, cores: (_ for _ in ()).throw(_Stop))
    with pytest.raises(_Stop):
        main(["char", "--corner", "tt_025C_1v80", "--cell", "fa_1", "--build", str(tmp_path),
              "--netlist", "plain"])
    assert calls(fake) == []


@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_a_bad_corner_stops_char_before_any_extraction(fake, tmp_path, capsys, netlist):
    rc = main(["char", "--corner", "tt_099C_0v50", "--cell", "fa_1", "--cell", "ha_2",
               "--build", str(tmp_path), "--netlist", netlist])
    assert rc == 2 and "unknown corner 'tt_099C_0v50'" in capsys.readouterr().err
    assert calls(fake) == []


@pytest.mark.parametrize("command", ["char", "gate"])
@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_a_cell_not_in_the_kit_is_named_before_anything_runs(fake, tmp_path, capsys, command,
                                                             netlist):
    """fa_9 beside fa_1: neither is extracted, and the error names the kit's adders."""
    rc = main([command, "--corner", "tt_025C_1v20", "--cell", "fa_1", "--cell", "fa_9",
               "--build", str(tmp_path), "--netlist", netlist])
    err = capsys.readouterr().err
    assert rc == 2 and "fa_9 is not a cell of the kit's sky130_fd_sc_hd" in err
    assert "adder cells are fa_1, fa_2, fa_4, fah_1, fahcin_1, fahcon_1, ha_1, ha_2, ha_4" in err
    assert "extracted netlist" not in err
    assert calls(fake) == [] and not (tmp_path / "run_ext").exists()
