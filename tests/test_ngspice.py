# ---------------------------------------------------------------------------------------------
# test_ngspice.py    cache key, includes and loud failures
# ---------------------------------------------------------------------------------------------
import hashlib
import os
import struct

import pandas as pd
import pytest

from orsac import ngspice as N
from orsac.ngspice import Cache, NgspiceError, RunLabel, cache_key, included_files, run_deck


@pytest.fixture
def models(tmp_path):
    lib = tmp_path / "models.lib"
    (tmp_path / "inner.spice").write_text("* inner\n.param a=1\n")
    (tmp_path / "other.spice").write_text("* other section's file\n")
    lib.write_text(".lib tt\n.include inner.spice\n.endl\n.lib ss\n.include other.spice\n.endl\n")
    return tmp_path


def deck(models):
    return f"* t\n.lib \"{models / 'models.lib'}\" tt\nR1 a 0 1k\n.end\n"


def test_includes_follow_the_section(models):
    files = included_files(deck(models), models)
    assert [p.name for p in files] == ["models.lib", "inner.spice"]


def test_missing_include_fails(models):
    with pytest.raises(NgspiceError, match="missing"):
        included_files(".include nowhere.spice\n", models)
    with pytest.raises(NgspiceError, match="no section"):
        included_files(f".lib \"{models / 'models.lib'}\" ff\n", models)


def test_each_key_part_changes_the_key(models, monkeypatch):
    base = cache_key(deck(models), {"a": 1}, models)
    assert cache_key(deck(models), {"a": 1}, models) == base
    # the deck text
    assert cache_key(deck(models) + "* x\n", {"a": 1}, models) != base
    # the measuring context
    assert cache_key(deck(models), {"a": 2}, models) != base
    # an included file's contents (a model change in place)
    (models / "inner.spice").write_text("* inner\n.param a=2\n")
    changed = cache_key(deck(models), {"a": 1}, models)
    assert changed != base
    # a file of another section does not reach the deck
    (models / "other.spice").write_text("* changed\n")
    assert cache_key(deck(models), {"a": 1}, models) == changed
    # the ngspice version
    monkeypatch.setattr(N, "ngspice_version", lambda: "ngspice-0 test")
    v = cache_key(deck(models), {"a": 1}, models)
    assert v != changed
    # the measuring modules' source
    monkeypatch.setattr(N, "measuring_source_digest", lambda: "0" * 64)
    assert cache_key(deck(models), {"a": 1}, models) != v


def test_measuring_source_digest_covers_measure_py(tmp_path, monkeypatch):
    for name in N.MEASURING_MODULES:
        (tmp_path / name).write_text(f"# {name}\n")
    monkeypatch.setattr(N, "MODULE_DIR", tmp_path)
    a = N.measuring_source_digest()
    (tmp_path / "measure.py").write_text("# changed\n")
    assert N.measuring_source_digest() != a


# == Sources that measure alike ===============================================================

OLD, NEW, THIRD = "a" * 64, "b" * 64, "c" * 64
EVIDENCE = "orsac char of fa_1 gave equal rows"


def alike_file(tmp_path, *entries, name="measuring.toml") -> "Path":
    lines = ["# registry\n"]
    for entry in entries:
        lines.append("[[alike]]\n" + "".join(f"{k} = {v!r}\n".replace("'", '"')
                                               for k, v in entry.items()))
    path = tmp_path / name
    path.write_text("\n".join(lines))
    return path


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """The measuring modules in a folder of their own, and no entry registered."""
    src = tmp_path / "src"
    src.mkdir()
    for name in N.MEASURING_MODULES:
        (src / name).write_text(f"# {name}\n")
    monkeypatch.setattr(N, "MODULE_DIR", src)
    monkeypatch.setattr(N, "ALIKE_FILE", alike_file(tmp_path))
    return src


def test_the_shipped_registry_reads():
    assert isinstance(N.alike_digests(), dict)
    for digest, measures in N.alike_digests().items():
        assert digest != measures


def test_an_empty_registry_changes_no_digest(tree):
    assert N.alike_digests() == {}
    assert N.measuring_source_digest() == N.measuring_source_digest(alike=False)


def test_a_registered_tree_keys_as_the_tree_it_measures_as(tree, tmp_path, monkeypatch, models):
    old = N.measuring_source_digest()
    old_key = cache_key(deck(models), {"a": 1}, models)
    (tree / "char.py").write_text("# char.py, its run layer moved out\n")
    new = N.measuring_source_digest(alike=False)
    assert new != old and cache_key(deck(models), {"a": 1}, models) != old_key

    # registered
    entry = dict(digest=new, measures=old, evidence=EVIDENCE)
    monkeypatch.setattr(N, "ALIKE_FILE", alike_file(tmp_path, entry, name="one.toml"))
    assert N.measuring_source_digest() == old
    assert cache_key(deck(models), {"a": 1}, models) == old_key

    # a further change of measure.py is not registered and misses
    (tree / "measure.py").write_text("# last input crossing\n")
    assert N.measuring_source_digest() not in (old, new)
    assert cache_key(deck(models), {"a": 1}, models) != old_key


def test_an_edited_registry_is_read_again(tree, tmp_path):
    own = N.measuring_source_digest(alike=False)
    assert N.measuring_source_digest() == own
    N.ALIKE_FILE.write_text(f'[[alike]]\ndigest = "{own}"\nmeasures = "{OLD}"\n'
                            f'evidence = "{EVIDENCE}"\n')
    assert N.measuring_source_digest() == OLD


GOOD = dict(digest=NEW, measures=OLD, evidence=EVIDENCE)


@pytest.mark.parametrize("entries,error", [
    ([dict(measures=OLD, evidence=EVIDENCE)], r"entry 1 has no digest"),
    ([dict(digest=NEW, evidence=EVIDENCE)], r"entry 1 has no measures"),
    ([GOOD, dict(digest=THIRD, measures=OLD)], r"entry 2 has no evidence"),
    ([GOOD | dict(reason="x")], r"entry 1 has an unknown key 'reason'"),
    ([GOOD | dict(digest="B" * 64)], r"entry 1: digest 'B+' is not 64 lower-case hex"),
    ([GOOD | dict(digest="b" * 63)], r"entry 1: digest 'b{63}' is not 64 lower-case hex"),
    ([GOOD | dict(digest="b" * 65)], r"entry 1: digest 'b{65}' is not 64 lower-case hex"),
    ([GOOD | dict(measures="g" * 64)], r"entry 1: measures 'g+' is not 64 lower-case hex"),
    ([GOOD | dict(evidence=" ")], r"entry 1: evidence is empty"),
    ([GOOD, GOOD | dict(measures=THIRD)], rf"entry 2: digest {NEW} is listed by entry 1 too"),
    ([GOOD | dict(measures=THIRD), GOOD], rf"entry 2: digest {NEW} is listed by entry 1 too"),
    ([GOOD, dict(digest=OLD, measures=THIRD, evidence=EVIDENCE)],
     rf"entry 1: measures {OLD} is itself listed by entry 2"),
    ([dict(digest=OLD, measures=THIRD, evidence=EVIDENCE), GOOD],
     rf"entry 2: measures {OLD} is itself listed by entry 1"),
    ([GOOD | dict(measures=NEW)], rf"entry 1: measures {NEW} is itself listed by entry 1"),
])
def test_a_bad_entry_fails_naming_file_and_entry(tree, tmp_path, monkeypatch, entries, error):
    path = alike_file(tmp_path, *entries, name="bad.toml")
    monkeypatch.setattr(N, "ALIKE_FILE", path)
    with pytest.raises(NgspiceError, match=rf"^{path}: \[\[alike\]\] {error}"):
        N.measuring_source_digest()


@pytest.mark.parametrize("text,error", [
    ("[[alike]\ndigest = 1\n", r"registry of sources that measure alike is garbled TOML"),
    ("alike = 3\n", r"alike is not a list of \[\[alike\]\] tables"),
    ("alike = [1, 2]\n", r"alike is not a list of \[\[alike\]\] tables"),
    ("[alias]\ndigest = 1\n", r"unknown key 'alias'"),
    ("\xff\n", r"line 1: byte 0xff is not UTF-8"),
])
def test_a_garbled_registry_fails_naming_the_file(tree, tmp_path, monkeypatch, text, error):
    path = tmp_path / "garbled.toml"
    path.write_bytes(text.encode("latin-1"))
    monkeypatch.setattr(N, "ALIKE_FILE", path)
    with pytest.raises(NgspiceError, match=rf"^{path}: .*{error}"):
        N.measuring_source_digest()


def test_a_missing_registry_fails(tree, tmp_path, monkeypatch):
    monkeypatch.setattr(N, "ALIKE_FILE", tmp_path / "none.toml")
    with pytest.raises(NgspiceError, match=r"none.toml: registry of sources .* cannot be read"):
        N.measuring_source_digest()


def test_a_bad_registry_exits_2_through_the_command(tree, tmp_path, monkeypatch, capsys):
    from orsac import cli, runs
    path = alike_file(tmp_path, GOOD | dict(digest="x"), name="bad.toml")
    monkeypatch.setattr(N, "ALIKE_FILE", path)
    monkeypatch.setattr(runs, "run_deck", lambda *a, **k: pytest.fail("ngspice ran"))
    rc = cli.main(["char", "--corner", "tt_025C_1v20", "--cell", "fa_1", "--netlist", "plain",
                   "--build", str(tmp_path / "build")])
    err = capsys.readouterr().err
    assert rc == 2 and "Traceback" not in err
    assert (f"orsac: error: cell sky130_fd_sc_hd__fa_1, corner tt_025C_1v20, deck aux: {path}: "
            f"[[alike]] entry 1: digest 'x' is not 64 lower-case hex digits") in err


def test_cache_round_trip(tmp_path):
    c = Cache(tmp_path / "c")
    assert c.get("k") is None
    c.put("k", {"x": 1})
    assert c.get("k") == {"x": 1}


def _stored_rows(tmp_path):
    c = Cache(tmp_path / "c")
    c.put("k", pd.DataFrame({"delay": [1.234567e-10, 2.5e-10]}))
    return c, c.folder / "k.pkl"


def test_a_truncated_cache_entry_is_named_and_dropped(tmp_path, capsys):
    c, entry = _stored_rows(tmp_path)
    with open(entry, "r+b") as fh:
        fh.truncate(200)
    assert c.get("k", LABEL) is None
    err = capsys.readouterr().err
    assert str(entry) in err and "deck row0" in err and "refused" in err
    assert not entry.exists()


def test_an_edited_cache_entry_is_refused(tmp_path, capsys):
    """One delay raised by 10 % in the stored bytes, as an edit would leave it."""
    c, entry = _stored_rows(tmp_path)
    blob = entry.read_bytes()
    old, new = struct.pack("<d", 1.234567e-10), struct.pack("<d", 1.234567e-10 * 1.1)
    assert blob.count(old) == 1
    entry.write_bytes(blob.replace(old, new))
    assert c.get("k", LABEL) is None
    assert "does not match its digest" in capsys.readouterr().err
    assert not entry.exists()


@pytest.mark.parametrize("blob", [b"", b"garbage", b"orsac-cache 1 sha256=" + b"0" * 64 + b"\n"])
def test_a_garbled_cache_entry_is_refused(tmp_path, capsys, blob):
    c = Cache(tmp_path / "c")
    c.folder.mkdir()
    (c.folder / "k.pkl").write_bytes(blob)
    assert c.get("k", LABEL) is None
    assert "refused" in capsys.readouterr().err


def test_a_cache_entry_with_a_right_digest_but_no_pickle_is_refused(tmp_path, capsys):
    c = Cache(tmp_path / "c")
    c.folder.mkdir()
    payload = b"not a pickle"
    (c.folder / "k.pkl").write_bytes(Cache.MAGIC + hashlib.sha256(payload).hexdigest().encode()
                                     + b"\n" + payload)
    assert c.get("k", LABEL) is None
    assert "does not unpickle" in capsys.readouterr().err


LABEL = RunLabel("sky130_fd_sc_hd__fa_1", "tt_025C_1v80", "row0")


def test_ngspice_error_names_cell_corner_and_deck(tmp_path):
    bad = "* bad\nX1 a b nosuchsubckt\n.control\nrun\nwrite run.raw\n.endc\n.end\n"
    with pytest.raises(NgspiceError) as e:
        run_deck(bad, tmp_path / "r", LABEL, timeout_s=120)
    msg = str(e.value)
    assert "sky130_fd_sc_hd__fa_1" in msg and "tt_025C_1v80" in msg and "row0" in msg


def test_missing_raw_file_fails(tmp_path):
    ok = "* no write\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(NgspiceError, match="wrote no run.raw"):
        run_deck(ok, tmp_path / "r", LABEL, timeout_s=120)


def test_missing_vector_fails(tmp_path):
    ok = ("* one vector\nV1 a 0 1\nR1 a 0 1k\n.control\nset filetype=binary\nop\n"
          "write run.raw v(a)\nquit\n.endc\n.end\n")
    run_deck(ok, tmp_path / "r", LABEL, timeout_s=120)
    (plot,) = N.read_raw(tmp_path / "r" / "run.raw", LABEL)
    N.require_vectors(plot, ["v(a)"], LABEL)
    with pytest.raises(NgspiceError, match="v\\(b\\)"):
        N.require_vectors(plot, ["v(a)", "v(b)"], LABEL)


@pytest.mark.parametrize("control", [
    "alter C9 = 2p",                        # Error: no such device
    "alter C1 foo = 2p",                    # Cannot alter parameters
    "alter @V1[pwl] = [ " + " ".join(["0"] * 1200) + " ]",     # alter: too many args
])
def test_a_failed_alter_fails_the_run(tmp_path, control):
    """ngspice reports a failed alter and runs on with the old value, exit status 0."""
    deck = ("* alter\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\nset filetype=binary\n"
            f"{control}\ntran 10p 2n\nwrite run.raw v(b)\nquit\n.endc\n.end\n")
    with pytest.raises(NgspiceError, match="ngspice failed"):
        run_deck(deck, tmp_path / "r", LABEL, timeout_s=120)


# == CPU of one run among others ==============================================================

# A stand-in ngspice: the deck's first line names a file to wait for (or -), how many loop turns
# to burn, and a file to write when done; it writes an empty run.raw.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys, time
_, wait, turns, done = open(sys.argv[-1]).readline().split()
while wait != "-" and not os.path.exists(wait):
    time.sleep(0.01)
n = 0
for _ in range(int(turns)):
    n += 1
open(done, "w").close()
open("run.raw", "w").close()
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE_NGSPICE)
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_each_run_counts_its_own_cpu(fake_ngspice):
    """A run that waits for another to burn its CPU and end: the first counts only its own CPU
    (Python's start, about 0.2 s), not the other's."""
    import threading
    out = {}
    busy_done = fake_ngspice / "busy.done"

    def go(name, deck):
        out[name] = run_deck(deck, fake_ngspice / name, LABEL, timeout_s=60)

    runs = [threading.Thread(target=go, args=("quiet", f"* {busy_done} 1000 q.done\n")),
            threading.Thread(target=go, args=("busy", f"* - 20000000 {busy_done}\n"))]
    for r in runs:
        r.start()
    for r in runs:
        r.join()
    assert out["busy"].cpu_s > 0.6
    assert out["quiet"].cpu_s < 0.5, out["quiet"].cpu_s


def test_a_run_past_its_time_fails(fake_ngspice):
    with pytest.raises(NgspiceError, match="did not finish within 1 s"):
        run_deck(f"* {fake_ngspice / 'never'} 1 x\n", fake_ngspice / "r", LABEL, timeout_s=1)


# == ngspice or setpriv missing ===============================================================

@pytest.fixture
def bare_path(tmp_path, monkeypatch):
    """PATH of one empty folder, and no version remembered from before."""
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    N.ngspice_version.cache_clear()
    yield empty
    N.ngspice_version.cache_clear()


def test_ngspice_missing_names_cell_corner_and_deck_in_the_key(bare_path, models):
    with pytest.raises(NgspiceError) as e:
        cache_key(deck(models), {"a": 1}, models, label=LABEL)
    msg = str(e.value)
    assert "ngspice is not on PATH" in msg
    assert "sky130_fd_sc_hd__fa_1" in msg and "tt_025C_1v80" in msg and "row0" in msg


def test_ngspice_missing_names_cell_corner_and_deck_in_the_run(bare_path, tmp_path):
    with pytest.raises(NgspiceError) as e:
        run_deck("* t\n.end\n", tmp_path / "r", LABEL, timeout_s=10)
    msg = str(e.value)
    assert "ngspice is not on PATH" in msg
    assert "sky130_fd_sc_hd__fa_1" in msg and "tt_025C_1v80" in msg and "row0" in msg


def test_setpriv_missing_fails_the_run(bare_path, tmp_path):
    """ngspice alone on PATH: the run is refused, not started without its parent death signal."""
    exe = bare_path / "ngspice"
    exe.write_text("#!/bin/sh\nexit 0\n")
    exe.chmod(0o755)
    with pytest.raises(NgspiceError) as e:
        run_deck("* t\n.end\n", tmp_path / "r", LABEL, timeout_s=10)
    msg = str(e.value)
    assert "setpriv is not on PATH" in msg and "row0" in msg
    assert not (tmp_path / "r").exists()
