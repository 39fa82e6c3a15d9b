# ---------------------------------------------------------------------------------------------
# test_makefile.py    the Makefile's settings by dry run, and the gate's exit status
# ---------------------------------------------------------------------------------------------
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
JOBS_TARGETS = ["lib", "gate-merge", "ci-samples", "library", "library-char", "library-ranked",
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
    assert f"python3 -m venv --system-site-packages {venv}" in out.stdout
    assert not venv.exists()


# Netlists

@pytest.mark.parametrize("netlist", ["rc", "", "Extracted"])
def test_an_unknown_netlist_is_refused_before_any_run(netlist):
    out = dry_run("lib", f"NETLIST={netlist}")
    assert out.returncode == 2, out.stdout + out.stderr
    assert f"NETLIST={netlist}: give plain or extracted" in out.stderr
    assert "orsac.cli" not in out.stdout


def test_lib_builds_from_the_extracted_netlists_by_default():
    """orsac char extracts what it needs, after it has checked the corner and cells."""
    out = dry_run("lib")
    assert out.returncode == 0, out.stderr
    assert "signoff extract" not in out.stdout
    runs = re.findall(r"orsac\.cli (char|gate|merge) .*?--netlist (\S+)", out.stdout, re.S)
    assert runs == [("char", "extracted"), ("gate", "extracted"), ("merge", "extracted")]


@pytest.mark.parametrize("target,netlist,config", [("library", "plain", "hd_adders"),
                                                   ("library-ext", "extracted", "hd_adders_ext")])
def test_each_library_takes_its_own_netlist_and_configuration(target, netlist, config):
    out = dry_run(target, "JOBS=2")
    assert out.returncode == 0, out.stderr
    kinds = set(re.findall(r"--netlist (\S+)", out.stdout))
    assert kinds == {netlist}
    assert (f"--pending signoff/pending --config signoff/{config}.toml \\\n"
            f"  --netlist {netlist}") in out.stdout
    assert "signoff extract" not in out.stdout


# == Gate exit status =========================================================================

# Exits with the status the test gives, as orsac gate would.
FAKE_PYTHON = """#!/bin/sh
exit $ORSAC_FAKE_STATUS
"""


def gate_target(tmp_path, *settings, status=None):
    env = {"PATH": os.environ["PATH"]}
    if status is not None:
        env["ORSAC_FAKE_STATUS"] = str(status)
    return subprocess.run(["make", "-C", str(ROOT), "--no-print-directory",
                           "gate-tt_025C_1v20-ha_2", f"BUILD={tmp_path / 'b'}", *settings],
                          capture_output=True, text=True, timeout=120, env=env)


@pytest.mark.parametrize("status,stops", [(0, False), (1, False), (2, True), (3, True)])
def test_the_gate_target_takes_a_miss_and_stops_at_an_error(tmp_path, status, stops):
    python = tmp_path / "venv" / "bin" / "python"
    python.parent.mkdir(parents=True)
    python.write_text(FAKE_PYTHON)
    python.chmod(0o755)
    out = gate_target(tmp_path, f"VENV={python.parent.parent}", status=status)
    assert (out.returncode != 0) == stops, out.stdout + out.stderr


def test_a_run_summary_cut_short_stops_the_gate_target(tmp_path):
    from orsac.kit import Kit
    kit = Kit()
    build = tmp_path / "b"
    netlist = build / "extracted" / "sky130_fd_sc_hd__ha_2.spice"
    liberty = build / "lib_ext" / "tt_025C_1v20" / "ha_2.lib"
    summary = build / "char_ext" / "tt_025C_1v20" / "ha_2.json"
    for path in (netlist, liberty, summary):
        path.parent.mkdir(parents=True)
    netlist.symlink_to(kit.spice_path)
    liberty.write_text("library (cut) {}\n")
    text = json.dumps(dict(cell="sky130_fd_sc_hd__ha_2", slews=[0.01 * k for k in range(1, 99)]))
    summary.write_text(text[:700])
    out = gate_target(tmp_path, "NETLIST=extracted")
    assert out.returncode != 0, out.stdout + out.stderr
    assert f"the run summary {summary} does not parse as JSON, it is cut short" in out.stderr
    assert "Traceback" not in out.stderr


# == Help =====================================================================================

INTERNAL = {"library-steps", "gate-merge"}


def phony_targets() -> set[str]:
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    line = next(ln for ln in text.splitlines() if ln.startswith(".PHONY:"))
    return set(line.split(":", 1)[1].split())


def test_help_lists_every_public_target():
    out = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "help"],
                         capture_output=True, text=True, timeout=30,
                         env={"PATH": os.environ["PATH"]})
    assert out.returncode == 0, out.stderr
    listed = re.findall(r"^make (\S+) ", out.stdout, re.M)
    assert len(listed) == len(set(listed))
    assert set(listed) == phony_targets() - INTERNAL


def test_the_phony_list_is_read_whole():
    assert {"venv", "help", "cost", "ci-samples"} <= phony_targets()


# == CI samples ===============================================================================

CI_ALL = ("--config signoff/ci_sample.toml --config signoff/ci_sample_o2bb2ai_1.toml "
          "--config signoff/ci_sample_ext.toml")


def test_ci_samples_run_every_configuration_as_one_pool():
    out = dry_run("ci-samples", "JOBS=2")
    assert out.returncode == 0, out.stderr
    runs = re.findall(r"orsac\.cli (char|gate|merge) (.*)$", out.stdout, re.M)
    assert [command for command, _ in runs] == ["char", "gate", "merge"]
    assert all(line.startswith(CI_ALL) for _, line in runs)
    assert all("--cache" not in line for _, line in runs)


def test_ci_samples_start_empty_and_leave_extraction_to_char():
    """The extracted netlist goes with the other folders, and orsac char writes it afresh."""
    out = dry_run("ci-samples", "JOBS=2")
    assert out.returncode == 0, out.stderr
    assert "signoff extract" not in out.stdout
    assert out.stdout.index("rm -rf build/ci/cache") < out.stdout.index("orsac.cli char")
    for folder in ("cache", "extracted", "char", "gate", "run", "lib", "lib_o2bb2ai_1",
                   "char_ext", "gate_ext", "run_ext", "lib_ext", "cache_ext"):
        assert re.search(rf"build/ci/{folder}( |$)", out.stdout, re.M), folder


# == Deep tour ================================================================================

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
