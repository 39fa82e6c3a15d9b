# ---------------------------------------------------------------------------------------------
# test_makefile.py    the Makefile's JOBS and NETLIST, by dry run
# ---------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
JOBS_TARGETS = ["lib", "gate-merge", "ci-samples", "library", "library-char", "library-ranked",
                "check-lib", "cost"]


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


# CI samples

CI_ALL = ("--config signoff/ci_sample.toml --config signoff/ci_sample_o2bb2ai_1.toml "
          "--config signoff/ci_sample_ext.toml")


def test_ci_samples_run_every_configuration_as_one_pool():
    out = dry_run("ci-samples", "JOBS=2")
    assert out.returncode == 0, out.stderr
    runs = re.findall(r"orsac\.cli (char|gate|merge) (.*)$", out.stdout, re.M)
    assert [command for command, _ in runs] == ["char", "gate", "merge"]
    assert all(line.startswith(CI_ALL) for _, line in runs)
    assert all("--cache" not in line for _, line in runs)


def test_ci_samples_extract_before_the_pool_from_an_empty_start():
    out = dry_run("ci-samples", "JOBS=2")
    assert out.returncode == 0, out.stderr
    extract = out.stdout.index("signoff extract signoff/$cfg.toml --to build/ci/extracted")
    assert "for cfg in ci_sample_ext; do" in out.stdout
    assert out.stdout.index("rm -rf build/ci/cache") < extract < out.stdout.index("orsac.cli char")
    for folder in ("cache", "extracted", "char", "gate", "run", "lib", "lib_o2bb2ai_1",
                   "char_ext", "gate_ext", "run_ext", "lib_ext", "cache_ext"):
        assert re.search(rf"build/ci/{folder}( |$)", out.stdout, re.M), folder
