# ---------------------------------------------------------------------------------------------
# test_runs.py    one deck's run and the queue of cores
# ---------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from orsac import OrsacError, runs
from orsac.ngspice import Cache, RunLabel, RunStats
from orsac.runs import Cores, Job, Stopped, Tally, run

LABEL = RunLabel("sky130_fd_sc_hd__fa_1", "tt_025C_1v20", "row0")


@pytest.fixture
def ngspice(monkeypatch):
    """A stand-in ngspice run: writes run.raw into the run folder, takes 2.5 s of CPU."""
    calls = []

    def fake(text, folder, label, raw_names=("run.raw",), timeout_s=0):
        calls.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "run.raw").write_text("raw\n")
        return RunStats(str(label), 2.5, 3.0)
    monkeypatch.setattr(runs, "cache_key", lambda text, context, label="": f"{len(text):064d}")
    monkeypatch.setattr(runs, "run_deck", fake)
    return calls


def job(folder: Path, measure=lambda folder: {"delay": 0.1}, text="deck\n") -> Job:
    return Job(text, {"kind": "arc"}, LABEL, folder, measure)


# == Cache look-up, run, measurement, store ===================================================

def test_a_miss_runs_measures_stores_and_drops_the_raw(tmp_path, ngspice):
    cache, spent, said = Cache(tmp_path / "cache"), Tally(), []
    result = run(job(tmp_path / "row0"), cache, spent, lambda: said.append("started"))
    assert result == {"delay": 0.1} and ngspice == ["deck\n"] and said == ["started"]
    assert spent.runs == 1 and spent.cached == 0 and spent.cpu_s == 2.5
    assert not list((tmp_path / "row0").glob("*.raw"))

    # the same deck again comes from the cache, no run, nothing said
    again = Tally()
    assert run(job(tmp_path / "row0"), cache, again, pytest.fail) == result
    assert again == Tally(runs=0, cached=1) and len(ngspice) == 1


def test_a_failed_measurement_counts_its_run_and_stores_nothing(tmp_path, ngspice):
    def broken(folder):
        raise OrsacError("row0: the output never settles")
    cache, spent = Cache(tmp_path / "cache"), Tally()
    with pytest.raises(OrsacError, match="never settles"):
        run(job(tmp_path / "row0", broken), cache, spent)
    assert spent.runs == 1 and spent.cpu_s == 2.5
    assert not list((tmp_path / "row0").glob("*.raw"))
    assert not (tmp_path / "cache").exists() or not list((tmp_path / "cache").iterdir())


# == Places on the queue ======================================================================

def test_the_auxiliary_core_is_queued_only_for_a_run(tmp_path, ngspice):
    """One core held elsewhere: a deck from the cache returns at once, its core never asked
    for, and a deck that must run asks for a core only after its cache look-up."""
    cache, cores = Cache(tmp_path / "cache"), Cores(1)
    run(job(tmp_path / "warm"), cache, Tally())
    held = cores.queue(1e9)
    held.__enter__()
    asked = []

    def core():
        asked.append(True)
        return cores.queue(1)
    assert run(job(tmp_path / "row0"), cache, Tally(), core=core) == {"delay": 0.1}
    assert asked == [] and cores._queued == []
    held.__exit__(None, None, None)
    run(job(tmp_path / "row1", text="another deck\n"), cache, Tally(), core=core)
    assert asked == [True] and cores._queued == [] and cores._free == 1


def test_a_stopped_pool_starts_no_queued_deck(tmp_path, ngspice):
    cores = Cores(1)
    cores.stop("row1 failed")
    with pytest.raises(Stopped, match="not started, because row1 failed"):
        run(job(tmp_path / "row0"), Cache(tmp_path / "cache"), Tally(),
            core=lambda: cores.queue(1))
    assert ngspice == [] and cores._queued == []
