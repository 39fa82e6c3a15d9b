# ---------------------------------------------------------------------------------------------
# test_provenance.py    the commit and ngspice version of written files
# ---------------------------------------------------------------------------------------------
import hashlib
import json
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from orsac import provenance
from orsac.build import extracted_netlist
from orsac.ngspice import NgspiceError
from orsac.provenance import read_commit

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__fa_1.spice"
COMMIT  = "abc1234 (work tree modified)"


def git(repo, *args) -> str:
    return subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def repo(tmp_path, monkeypatch):
    """A work tree with one commit, build/ ignored, and nothing above it searched."""
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    work = tmp_path / "repo"
    (work / "orsac").mkdir(parents=True)
    git(work, "init", "-q")
    git(work, "config", "user.name", "test")
    git(work, "config", "user.email", "test@localhost")
    git(work, "config", "commit.gpgsign", "false")
    (work / ".gitignore").write_text("build/\n")
    (work / "orsac" / "char.py").write_text("x = 1\n")
    git(work, "add", ".")
    git(work, "commit", "-q", "-m", "one")
    return work


# == Commit ===================================================================================

def test_a_clean_tree_gives_the_short_hash_from_any_folder_in_it(repo):
    head = git(repo, "rev-parse", "--short", "HEAD")
    assert read_commit(repo) == head
    assert read_commit(repo / "orsac") == head


@pytest.mark.parametrize("change,modified", [
    ("tracked change", True),
    ("staged change", True),
    ("untracked file", True),
    ("ignored file", False),
])
def test_a_tree_that_differs_from_its_commit_is_marked(repo, change, modified):
    head = git(repo, "rev-parse", "--short", "HEAD")
    if change == "tracked change":
        (repo / "orsac" / "char.py").write_text("x = 2\n")
    elif change == "staged change":
        (repo / "orsac" / "char.py").write_text("x = 2\n")
        git(repo, "add", "orsac/char.py")
    elif change == "untracked file":
        (repo / "orsac" / "new.py").write_text("y = 1\n")
    else:
        (repo / "build").mkdir()
        (repo / "build" / "fa_1.json").write_text("{}\n")
    assert read_commit(repo / "orsac") == (f"{head} (work tree modified)" if modified else head)


def test_a_garbled_index_leaves_the_tree_state_unknown(repo):
    head = git(repo, "rev-parse", "--short", "HEAD")
    (repo / ".git" / "index").write_bytes(b"DIRC garbled")
    assert read_commit(repo) == f"{head} (work tree state unknown, git status failed)"


def test_outside_git_the_commit_is_unknown(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    (tmp_path / "plain").mkdir()
    assert read_commit(tmp_path / "plain") == "unknown (no git work tree)"


def test_a_tree_without_a_commit_is_unknown(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    git(tmp_path, "init", "-q")
    assert read_commit(tmp_path) == "unknown (the git work tree has no commit)"


def test_without_git_the_commit_is_unknown(repo, tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert read_commit(repo) == "unknown (git is not on PATH)"


def test_a_git_directory_is_not_taken_from_the_environment(repo, tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_DIR", str(tmp_path / "elsewhere"))
    assert read_commit(repo) == git(repo, "--git-dir", str(repo / ".git"), "rev-parse",
                                    "--short", "HEAD")


def test_the_commit_is_read_once_a_process(repo, monkeypatch):
    monkeypatch.setattr(provenance, "PACKAGE", repo / "orsac")
    provenance.commit_text.cache_clear()
    try:
        first = provenance.commit_text()
        (repo / "orsac" / "char.py").write_text("x = 2\n")
        assert provenance.commit_text() == first
        assert "modified" not in first
    finally:
        provenance.commit_text.cache_clear()


# == ngspice ==================================================================================

def test_the_ngspice_version_is_its_banners_first_word(monkeypatch):
    monkeypatch.setattr(provenance, "ngspice_version",
                        lambda: "ngspice-45 : Circuit level simulation program")
    assert provenance.ngspice_text() == "ngspice-45"


def test_without_ngspice_its_version_is_unknown(tmp_path, monkeypatch):
    def missing():
        raise NgspiceError("ngspice is not on PATH")

    monkeypatch.setattr(provenance, "ngspice_version", missing)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert provenance.ngspice_text() == "ngspice unknown (not on PATH)"


# == Written files ============================================================================

@pytest.fixture
def fixed(monkeypatch):
    monkeypatch.setattr(provenance, "commit_text", lambda: COMMIT)
    monkeypatch.setattr(provenance, "ngspice_text", lambda: "ngspice-45")


def extracted_setup(build: Path):
    from orsac.char import setup_run
    path = extracted_netlist(build, "sky130_fd_sc_hd__fa_1")
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(FIXTURE, path)
    return setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", build,
                     netlist_kind="extracted")


def test_a_liberty_comment_names_the_run_and_the_netlist_by_its_digest(tmp_path, fixed):
    from orsac.char import GridGain, model_comments
    setup = extracted_setup(tmp_path / "build")
    plan = [SimpleNamespace(tour=[0, 1, 0], settled=[(0, 1)])]
    rows = pd.DataFrame({"hazard": [False], "glitch": [True]})
    comments = model_comments(setup, plan, SimpleNamespace(when_arcs=4), rows, GridGain())
    assert f"made at Orsac commit {COMMIT}, ngspice-45" in comments
    line = next(c for c in comments if c.startswith("netlist "))
    found = re.fullmatch(r"netlist (\S+) \(extracted, SHA-256 ([0-9a-f]{64})\)", line)
    assert found and found[1] == "BUILD/extracted/sky130_fd_sc_hd__fa_1.spice"
    assert found[2] == hashlib.sha256(FIXTURE.read_bytes()).hexdigest()
    assert str(tmp_path) not in "\n".join(comments)


def test_a_run_summary_names_the_run_and_the_netlist(tmp_path, fixed, monkeypatch):
    from orsac import char
    from orsac.char import CharResult, GridGain, write_char
    from orsac.runs import Tally
    setup = extracted_setup(tmp_path / "build")
    headers = []
    monkeypatch.setattr(char, "write_cell_library",
                        lambda header, cells, path: headers.append(header))
    rows = pd.DataFrame({"hazard": [False], "glitch": [False]})
    result = CharResult(setup, SimpleNamespace(pilot={"slowest": 1e-10}), rows, None, 0,
                        pd.DataFrame(), Tally(), [], [], GridGain())
    write_char(setup, result, 1.0)
    summary = json.loads(setup.files.summary.read_text())
    assert summary["orsac_commit"] == COMMIT and summary["ngspice"] == "ngspice-45"
    assert summary["netlist"] == "BUILD/extracted/sky130_fd_sc_hd__fa_1.spice"
    assert summary["netlist_sha256"] == hashlib.sha256(FIXTURE.read_bytes()).hexdigest()
    assert headers[0].comments[-1] == f"made at Orsac commit {COMMIT}, ngspice-45"


def test_a_gate_verdict_names_the_run_and_the_netlist(tmp_path, fixed, monkeypatch):
    from orsac import gate
    from orsac.compare import GateRow
    from orsac.runs import Cores, Tally
    setup = extracted_setup(tmp_path / "build")

    @contextmanager
    def written(*args, **kwargs):
        yield setup, SimpleNamespace(tally=Tally()), {}

    row = GateRow("sky130_fd_sc_hd__fa_1", "SUM", "A", "positive_unate", "", "cell_rise",
                  0.1, 0.01, 0.2, 0.2)
    monkeypatch.setattr(gate, "written_grid", written)
    monkeypatch.setattr(gate, "run_gate",
                        lambda setup, aux, tables, cores: ([row], gate.summary([row]), Tally()))
    assert gate.gate_cell(None, "tt_025C_1v80", "fa_1", tmp_path / "build", None, Cores(1),
                          "extracted")
    verdict = json.loads(setup.files.verdict.read_text())
    assert verdict["orsac_commit"] == COMMIT and verdict["ngspice"] == "ngspice-45"
    assert verdict["netlist"] == "BUILD/extracted/sky130_fd_sc_hd__fa_1.spice"
    assert verdict["netlist_sha256"] == hashlib.sha256(FIXTURE.read_bytes()).hexdigest()


def test_a_merged_library_header_names_the_merge(tmp_path, fixed, monkeypatch):
    from orsac import library
    headers = []
    monkeypatch.setattr(library, "corner_verdicts",
                        lambda *args: ([(SimpleNamespace(liberty="a.lib", cell="fa_1"), {})],
                                       [], [], []))
    monkeypatch.setattr(library, "merge_libraries",
                        lambda header, paths, out: headers.append(header))
    library.merge_corner(tmp_path, ROOT / "corners.toml", "tt_025C_1v20", ["fa_1"],
                         tmp_path / "out.lib")
    assert headers[0].comments[-1] == f"merged at Orsac commit {COMMIT}, ngspice-45"


def test_the_deck_and_its_cache_key_do_not_change_with_the_commit(tmp_path, monkeypatch):
    from orsac.char import ArcDeck, arc_deck, setup_run
    from orsac.ngspice import cache_key
    setup = setup_run(ROOT / "corners.toml", "tt_025C_1v80", "fa_1", tmp_path)
    deck = ArcDeck("row0", 0.1, [0.001], 1e-8, [0, 1, 0], [(0, 1)], 1)
    made = []
    for commit in ("abc1234", "def5678 (work tree modified)"):
        monkeypatch.setattr(provenance, "commit_text", lambda: commit)
        text = arc_deck(setup, deck)
        made.append((text, cache_key(text, dict(kind="arc", deck=deck.__dict__))))
    assert made[0] == made[1] and "abc1234" not in made[0][0]
