# ---------------------------------------------------------------------------------------------
# test_stop.py    a stopped or killed run leaves no ngspice behind
# ---------------------------------------------------------------------------------------------
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Answers -v as ngspice does; a run records its number and then sleeps in that same process.
FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo $$ > "$ORSAC_FAKE_PIDS/$$"
exec sleep 60
"""


@pytest.fixture
def fake_bin(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text(FAKE_NGSPICE)
    exe.chmod(0o755)
    return bin_dir


def start_char(tmp_path, bin_dir, build: Path, name: str):
    pids = tmp_path / f"pids_{name}"
    pids.mkdir()
    env = dict(os.environ, PYTHONPATH=str(ROOT), ORSAC_FAKE_PIDS=str(pids),
               PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    proc = subprocess.Popen([sys.executable, "-m", "orsac.cli", "char",
                             "--corners", str(ROOT / "corners.toml"),
                             "--corner", "tt_025C_1v20", "--cell", "ha_2", "--jobs", "2",
                             "--build", str(build), "--netlist", "plain"],
                            cwd=tmp_path, env=env, stdout=subprocess.DEVNULL,
                            stderr=subprocess.PIPE, text=True)
    return proc, pids


def started(proc, pids: Path, limit_s: float = 30.0) -> list[int]:
    """The numbers of the fake runs, once the first has started."""
    t0 = time.monotonic()
    while not any(pids.iterdir()):
        if proc.poll() is not None:
            pytest.fail(f"orsac ended ({proc.returncode}) before its first ngspice run: "
                        f"{proc.stderr.read()}")
        if time.monotonic() - t0 > limit_s:
            proc.kill()
            pytest.fail(f"no ngspice run started within {limit_s:.0f} s")
        time.sleep(0.02)
    time.sleep(0.1)
    return [int(p.name) for p in pids.iterdir()]


def running(pid: int) -> bool:
    """False once the process is gone or is a zombie (dead, left for its new parent to reap)."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return False
    return stat.rsplit(")", 1)[1].split()[0] not in ("Z", "X")


def all_gone(pids: list[int], limit_s: float) -> list[int]:
    t0 = time.monotonic()
    while time.monotonic() - t0 < limit_s:
        left = [p for p in pids if running(p)]
        if not left:
            return []
        time.sleep(0.02)
    return [p for p in pids if running(p)]


def end(pids: list[int]) -> None:
    for p in pids:
        if running(p):
            os.kill(p, signal.SIGKILL)


# == SIGTERM, SIGKILL and the rerun ===========================================================

def test_sigterm_ends_the_runs_and_exits_143(tmp_path, fake_bin):
    proc, folder = start_char(tmp_path, fake_bin, tmp_path / "build", "first")
    pids = started(proc, folder)
    try:
        proc.send_signal(signal.SIGTERM)
        try:
            rc = proc.wait(timeout=10)
        except subprocess.TimeoutExpired:
            proc.kill()
            pytest.fail("orsac did not end within 10 s of SIGTERM")
        err = proc.stderr.read()
        assert rc == 143, err
        assert "orsac: stopped by SIGTERM" in err
        assert all_gone(pids, 2.0) == []
    finally:
        end(pids)


def test_sigkill_ends_the_runs_through_the_parent_death_signal(tmp_path, fake_bin):
    proc, folder = start_char(tmp_path, fake_bin, tmp_path / "build", "first")
    pids = started(proc, folder)
    try:
        proc.kill()
        proc.wait(timeout=10)
        assert all_gone(pids, 2.0) == []
    finally:
        end(pids)


def test_a_rerun_after_sigterm_is_not_refused(tmp_path, fake_bin):
    build = tmp_path / "build"
    first, folder = start_char(tmp_path, fake_bin, build, "first")
    pids = started(first, folder)
    first.send_signal(signal.SIGTERM)
    try:
        first.wait(timeout=10)
    finally:
        end(pids)
    first.stderr.read()

    second, folder = start_char(tmp_path, fake_bin, build, "second")
    pids = started(second, folder)
    try:
        second.send_signal(signal.SIGTERM)
        rc = second.wait(timeout=10)
        err = second.stderr.read()
        assert "is held by another Orsac run" not in err
        assert rc == 143, err
    finally:
        end(pids)


# == In this process ==========================================================================

def test_sigterm_during_a_run_in_the_main_thread_ends_that_run(tmp_path, fake_bin, monkeypatch):
    """The fault deck runs its auxiliary deck in the main thread: the signal's exception leaves
    os.wait4 there, and that run is killed and reaped before it goes on."""
    import threading
    from orsac.ngspice import RunLabel, StopSignal, run_deck, runs_end_with_orsac
    pids = tmp_path / "pids"
    pids.mkdir()
    monkeypatch.setenv("ORSAC_FAKE_PIDS", str(pids))
    monkeypatch.setenv("PATH", f"{fake_bin}{os.pathsep}{os.environ['PATH']}")
    before = signal.getsignal(signal.SIGTERM)

    def send():
        while not any(pids.iterdir()):
            time.sleep(0.01)
        os.kill(os.getpid(), signal.SIGTERM)

    sender = threading.Thread(target=send)
    sender.start()
    label = RunLabel("sky130_fd_sc_hd__ha_2", "tt_025C_1v20", "aux")
    try:
        with pytest.raises(StopSignal) as e:
            with runs_end_with_orsac():
                run_deck("* t\n.end\n", tmp_path / "r", label, timeout_s=30)
    finally:
        sender.join()
    recorded = [int(p.name) for p in pids.iterdir()]
    try:
        assert e.value.signum == signal.SIGTERM and str(e.value) == "stopped by SIGTERM"
        assert [p for p in recorded if running(p)] == []
        assert signal.getsignal(signal.SIGTERM) is before
    finally:
        end(recorded)


def test_an_interrupt_exits_130(monkeypatch, capsys):
    from orsac import cli

    def interrupted(args):
        raise KeyboardInterrupt

    monkeypatch.setitem(cli.COMMANDS, "char", interrupted)
    assert cli.main(["char", "--corner", "tt_025C_1v20", "--cell", "ha_2"]) == 130
    assert "orsac: stopped by SIGINT" in capsys.readouterr().err


@pytest.mark.parametrize("where", ["pidfd_open", "timer"])
def test_a_stop_while_the_main_thread_starts_a_run_kills_and_reaps_it(tmp_path, fake_bin,
                                                                      monkeypatch, where):
    """SIGTERM sent from inside the start of a run in the main thread, before the run is
    registered (pidfd_open) or after it (the timer's start): the run is killed and reaped, so
    that no process of that number is left, running or zombie."""
    import threading
    from orsac import ngspice
    from orsac.ngspice import RunLabel, StopSignal, run_deck, runs_end_with_orsac
    pids = tmp_path / "pids"
    pids.mkdir()
    monkeypatch.setenv("ORSAC_FAKE_PIDS", str(pids))
    monkeypatch.setenv("PATH", f"{fake_bin}{os.pathsep}{os.environ['PATH']}")
    started_pids = []

    def stop_now():
        os.kill(os.getpid(), signal.SIGTERM)
        time.sleep(0.05)                     # the handler runs here, in the main thread

    real_pidfd_open, real_timer = os.pidfd_open, threading.Timer

    def pidfd_open(pid, *args):
        started_pids.append(pid)
        if where == "pidfd_open":
            stop_now()
        return real_pidfd_open(pid, *args)

    class Timer(real_timer):
        def start(self):
            super().start()
            if where == "timer":
                stop_now()

    monkeypatch.setattr(ngspice.os, "pidfd_open", pidfd_open)
    monkeypatch.setattr(ngspice.threading, "Timer", Timer)
    label = RunLabel("sky130_fd_sc_hd__ha_2", "tt_025C_1v20", "aux")
    try:
        with pytest.raises(StopSignal):
            with runs_end_with_orsac():
                run_deck("* t\n.end\n", tmp_path / "r", label, timeout_s=30)
        assert started_pids and not Path(f"/proc/{started_pids[0]}").exists()
    finally:
        end(started_pids)
