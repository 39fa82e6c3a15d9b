# ---------------------------------------------------------------------------------------------
# test_makefile.py    the Makefile's JOBS and NETLIST, by dry run
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
JOBS_TARGETS = ["lib", "gate-merge", "ci-sample", "library", "library-char", "library-ranked",
                "check-lib", "cost", "deep-tour"]


def dry_run(*args):
    return subprocess.run(["make", "-C", str(ROOT), "-n", *args], capture_output=True,
                          text=True, timeout=30, env={"PATH": os.environ["PATH"]})


# Refused JOBS

@pytest.mark.parametrize("target", JOBS_TARGETS)
@pytest.mark.parametrize("jobs", ["-1", "abc", "1.5", ""])
def test_bad_jobs_is_refused_before_any_run(target, jobs):
    out = dry_run(target, f"JOBS={jobs}")
    assert out.returncode == 2, out.stdout + out.stderr
    assert f"JOBS={jobs}: " in out.stderr
    assert "orsac.cli" not in out.stdout


# Accepted JOBS

def test_jobs_two_runs_two_at_once():
    out = dry_run("library-char", "JOBS=2")
    assert out.returncode == 0, out.stderr
    assert re.findall(r"^make -j(\S*) ", out.stdout, re.M) == ["2"]


def test_jobs_zero_runs_every_core_at_once():
    nproc = subprocess.run(["nproc"], capture_output=True, text=True, check=True)
    cores = nproc.stdout.strip()
    out = dry_run("library-char", "JOBS=0")
    assert out.returncode == 0, out.stderr
    assert re.findall(r"^make -j(\S*) ", out.stdout, re.M) == [cores]


# Dry run of venv

def test_dry_run_creates_no_venv(tmp_path):
    venv = tmp_path / "venv"
    out = dry_run("venv", f"VENV={venv}")
    assert out.returncode == 0, out.stderr
    assert f"python3 -m venv {venv}" in out.stdout
    assert not venv.exists()


# Netlists

@pytest.mark.parametrize("netlist", ["rc", "", "Extracted"])
def test_an_unknown_netlist_is_refused_before_any_run(netlist):
    out = dry_run("lib", f"NETLIST={netlist}")
    assert out.returncode == 2, out.stdout + out.stderr
    assert f"NETLIST={netlist}: give plain or extracted" in out.stderr
    assert "orsac.cli" not in out.stdout


def test_lib_builds_from_the_extracted_netlists_by_default():
    out = dry_run("lib")
    assert out.returncode == 0, out.stderr
    assert "signoff extract signoff/hd_adders_ext.toml --to build/extracted" in out.stdout
    runs = re.findall(r"orsac\.cli (char|gate|merge) .*?--netlist (\S+)", out.stdout, re.S)
    assert runs == [("char", "extracted"), ("gate", "extracted"), ("merge", "extracted")]


@pytest.mark.parametrize("target,netlist,config", [("library", "plain", "hd_adders"),
                                                   ("library-ext", "extracted", "hd_adders_ext")])
def test_each_library_takes_its_own_netlist_and_configuration(target, netlist, config):
    out = dry_run(target, "JOBS=2")
    assert out.returncode == 0, out.stderr
    kinds = set(re.findall(r"--netlist (\S+)", out.stdout))
    assert kinds == {netlist}
    assert f"--pending signoff/pending --config {config} --netlist {netlist}" in out.stdout
    assert ("signoff extract" in out.stdout) == (netlist == "extracted")


# Deep tour

def test_the_deep_tour_runs_every_cell_at_the_coldest_corner_from_the_extracted_netlists():
    out = dry_run("deep-tour", "JOBS=3")
    assert out.returncode == 0, out.stderr
    assert re.findall(r"^make -j(\S*) ", out.stdout, re.M) == ["3"]
    runs = re.findall(r"orsac\.cli deep --corner (\S+) --cell (\S+) .*?--jobs (\S+) .*?"
                      r"--netlist (\S+) \|\| \[ \$\? -eq 1 \]", out.stdout, re.S)
    assert runs == [("ss_n40C_1v14", cell, "1", "extracted")
                    for cell in ("o2bb2ai_1", "fa_4", "fa_1", "xor3_1", "maj3_2", "ha_2")]


def test_the_library_steps_run_the_deep_tour_before_checklib():
    out = dry_run("library-ext", "JOBS=2")
    assert out.returncode == 0, out.stderr
    deep = out.stdout.index("orsac.cli deep --corner ss_n40C_1v14")
    assert out.stdout.rindex("orsac.cli char ") < deep < out.stdout.index("orsac.cli checklib")


def test_the_deep_report_reads_the_replay_of_its_corner():
    out = dry_run("report-deep", "DEEP_CORNER=tt_025C_1v00")
    assert out.returncode == 0, out.stderr
    assert "--replay build/deep_replay/tt_025C_1v00-extracted.json" in out.stdout
    assert "--out reports/deep_tour.md" in out.stdout
